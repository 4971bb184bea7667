"""Block fits"""

from dataclasses import dataclass
from functools import partial

import numpy as np

from arkspread import decks, measure
from arkspread.bench import FRAC, TARGET_HZ, BenchError, log, run_ngspice, side_by_side, word
from arkspread.measure import MeasureError


# DCO tuning

def tuning(corner, folder, runs, name):
    """DCO frequency of each (band, fine code) pair, stand-in loads."""
    run_ngspice(decks.tuning_deck(corner, folder, runs, name), f"DCO tuning ({len(runs)} runs)")
    frequencies = []
    for run in range(len(runs)):
        data = measure.read_wrdata(folder / f"{name}{run}.txt")
        frequencies.append(measure.frequency(data["time"], data["v(clk)"], corner.vdd / 2, start=4e-9))
    return np.array(frequencies)


def choose_band(corner, folder, predicted=False):
    """Band and fine code nearest the target: every fourth band first, then the bands between.

    With predicted, only two of the bands between are run: the one whose mid-code frequency, from
    1/f^2 interpolated linearly in the band code, lies nearest the target, and its neighbour on
    the target's side.
    """
    coarse = list(range(0, 32, 4)) + [31]
    middle = tuning(corner, folder, [(band, 256) for band in coarse], "tune_coarse")
    rising = np.all(np.diff(middle) > 0)
    if not rising:
        raise BenchError("the DCO frequency does not rise with the band code")
    index = int(np.searchsorted(middle, TARGET_HZ))
    first, last = coarse[max(index - 1, 0)], coarse[min(index, len(coarse) - 1)]
    bands = list(range(first, last + 1))
    if predicted:
        estimated = 1 / np.sqrt(np.interp(np.arange(32), coarse, 1 / middle ** 2))
        nearest = bands[int(np.argmin(np.abs(estimated[first:last + 1] - TARGET_HZ)))]
        side = nearest + (1 if estimated[nearest] < TARGET_HZ else -1)
        bands = sorted({nearest, min(max(side, first), last)})
    runs = [(band, code) for band in bands for code in (0, 511)]
    found = tuning(corner, folder, runs, "tune_fine")
    best = None
    for position, band in enumerate(bands):
        low, high = found[2 * position], found[2 * position + 1]
        if not low < high:
            raise BenchError(f"band {band}: the fine word does not raise the frequency")
        if low <= TARGET_HZ <= high:
            code = int(round(511 * (TARGET_HZ - low) / (high - low)))
            if best is None or abs(code - 256) < abs(best[1] - 256):
                best = (band, code, (high - low) / 511)
    if best is None:
        raise BenchError(f"no band between {first} and {last} reaches {TARGET_HZ / 1e9} GHz")
    return best


def fitted_dco(corner, folder):
    """Preset band and code, frequency there, fine step and band step for the behavioural DCO."""
    band, code, step = choose_band(corner, folder)
    runs = [(neighbour, code) for neighbour in (band - 1, band, band + 1) if 0 <= neighbour <= 31]
    found = tuning(corner, folder, runs, "tune_band")
    centre = found[[neighbour for neighbour, _ in runs].index(band)]
    band_step = (found[-1] - found[0]) / (runs[-1][0] - runs[0][0])
    log(f"behavioural DCO: band {band}, code {code}, {centre / 1e9:.5f} GHz, "
        f"{step / 1e3:.0f} kHz a code, {band_step / 1e6:.1f} MHz a band")
    return band, code, centre, step, band_step


# TADR gains

@dataclass
class TadrCycle:
    tdiv_delay: float
    x: float
    y: float
    early: int
    late: int
    row: dict = None


def tadr_cycles(corner, folder):
    """Per cycle of the TADR deck run in folder: t_div after its div rise, t_div - t_ref,
    t_aux - t_main (None where an edge is missing or in trim mode), the trim-mode readings of
    ramp_time[1] and ramp_time[4] (0 outside trim mode), and the schedule row it ran."""
    from arkspread.benches import tadr as tadr_bench
    found = tadr_bench.load(folder, corner.vdd)
    words = {}
    if any(cycle["row"]["role"] == tadr_bench.TRIM for cycle in found):
        words = {reading["cycle"]: reading["word"] for reading in tadr_bench.trim_readings(found, corner.vdd)}
    result = []
    for cycle in found:
        point, row = cycle["point"], cycle["row"]
        word = words.get(row["cycle"]) if row["role"] == tadr_bench.TRIM else None
        word = word or [0] * len(tadr_bench.RAMP_TIME)
        tdiv = point["tdiv"] - cycle["start"] if point else None
        x, y = (point["error"], point["aux"] - point["main"]) if point else (None, None)
        result.append(TadrCycle(tdiv, x, y, word[tadr_bench.WINDOW_FIRST], word[tadr_bench.WINDOW_LAST], row))
    return result


TRIM_CODES = 16
SHIFT_SPREAD = (0.97, 1.03)
FIT_HALF = 4e-12
FIT_STEP = 10e-12
NEAR_RUNS = 3


def first_clear_code(read, workers):
    """First trim code whose reading has early = 0, where every code below it reads 1.

    read(codes) returns a reading with an `early` field for each code. The codes still in doubt
    are split at `workers` codes a round. Returns the code (TRIM_CODES where none reads 0) and
    every reading taken.
    """
    found = {}
    low, high = 0, TRIM_CODES
    while low < high:
        width = high - low
        codes = sorted({low + width * (index + 1) // (workers + 1) for index in range(workers)})
        found.update(read(codes))
        for code in codes:
            if found[code].early:
                low = max(low, code + 1)
            else:
                high = min(high, code)
    return low, found


def tadr_trim(cycles, workers=1):
    """Trim code by the sequencer's rule from the trim-mode cycles of a TADR deck.

    The rule keeps the first code, counted up from 0, whose main-ramp crossing in trim mode reads
    ramp_time[1] = 0 and ramp_time[4] = 1. The deck reads only the codes its search needs, so a
    code it did not read takes the reading that a code below it read 0 or a code above it read 1
    implies, and a reading against that order fails.
    """
    read = {}
    for cycle in cycles:
        if cycle.row["role"] == 1:
            read[cycle.row["trim"]] = cycle
    if not read:
        raise MeasureError("TADR: no trim code was read")
    early = [code for code, cycle in read.items() if cycle.early]
    clear = [code for code, cycle in read.items() if not cycle.early]
    if early and clear and max(early) > min(clear):
        raise MeasureError(f"TADR: trim code {max(early)} fires before instant 1 and code {min(clear)} after it")

    def implied(codes):
        found = {}
        for code in codes:
            if code in read:
                found[code] = read[code]
            elif early and code < max(early):
                found[code] = TadrCycle(None, None, None, 1, 1)
            elif clear and code > min(clear):
                found[code] = TadrCycle(None, None, None, 0, 1)
            else:
                raise MeasureError(f"TADR: trim code {code} was not read and no reading implies it")
        return found

    trim, _ = first_clear_code(implied, workers)
    if trim >= TRIM_CODES:
        raise MeasureError("TADR: every trim code fires before ramp_time instant 1")
    if trim not in read:
        raise MeasureError(f"TADR: the first clear trim code {trim} was not read")
    if not read[trim].late:
        raise MeasureError(f"TADR: no trim code reads inside the ramp window (code {trim} reads "
                           f"ramp_time[1] = 0, ramp_time[4] = 0)")
    delays = [cycle.tdiv_delay for cycle in cycles if cycle.tdiv_delay is not None]
    log("TADR trim codes: " + ", ".join(f"{code} reads {cycle.early}{cycle.late}" for code, cycle in sorted(read.items())))
    log(f"TADR trim code {trim}, t_div {np.median(delays) * 1e9:.3f} ns after div rise")
    return trim


def codes_used(positive, negative, fractions, cycles=256):
    """How often the logic's dtc_code picks each coarse step over `cycles` reference cycles of
    each channel fraction (24 bits), for branch shifts `positive` and `negative` of the ideal."""
    from collections import Counter
    from arkspread import model
    scale = 1024
    counts = Counter()
    for fraction in fractions:
        mash = model.Mash11()
        for _ in range(cycles):
            _, tq = mash.clock(fraction)
            counts[model.DtcCode.step_of(tq, scale, round(scale * positive), round(scale * negative))] += 1
    return counts


def fit_codes(fractions):
    """Non-zero coarse codes that the logic picks for the channels at branch shifts within 3% of
    the ideal, so that one deck covers the codes of any shift the TADR is likely to have."""
    codes = set()
    for positive in SHIFT_SPREAD:
        for negative in SHIFT_SPREAD:
            codes |= set(codes_used(positive, negative, fractions))
    codes.discard(0)
    return sorted(codes)


def fit_searches(codes, period, estimates=None):
    """The deck's searches for the codes, at nominal supply.

    Without estimates, m = 0 comes first from a single point, then the largest code of each side
    from a single point at its ideal null, and the other codes as pairs about the line through
    the nulls at m = 0 and at the largest code of their side. With estimates, every code is a
    pair about its estimate.
    """
    def row(m, rough=0, ia=0, ib=0, ca=0.0, cb=0.0, cc=0.0):
        return {"m": m, "sign": int(m < 0), "rough": rough, "ia": ia, "ib": ib, "ic": 0,
                "ca": ca, "cb": cb, "cd": 0.0, "cc": cc}

    if estimates is not None:
        return [row(m, cc=estimates[m]) for m in codes]
    searches = [row(0, rough=1)]
    for side in (1, -1):
        own = sorted((m for m in codes if m * side > 0), key=abs, reverse=True)
        if not own:
            continue
        reference = len(searches)
        searches.append(row(own[0], rough=1, ca=1.0, cc=own[0] * period / 8))
        for m in own[1:]:
            share = m / own[0]
            searches.append(row(m, ib=reference, ca=1 - share, cb=share))
    return searches


def tadr_balance(found, name):
    """Balance input and local slope from the two points of one code."""
    first, second = found
    for cycle in found:
        if cycle.x is None or cycle.y is None:
            raise MeasureError(f"TADR {name}: a cycle lacks a reference or comparator edge")
    slope = (second.y - first.y) / (second.x - first.x)
    if not -14 < slope < -4:
        raise MeasureError(f"TADR {name}: slope {slope:.2f} between {first.x * 1e12:.1f} and "
                           f"{second.x * 1e12:.1f} ps")
    return first.x - first.y / slope, slope


def tadr_pairs(cycles, trim):
    """Balance and local slope of every code from the last pair the deck took for it."""
    pending, pairs = {}, {}
    for cycle in cycles:
        row = cycle.row
        if row["search"] < 0 or row["role"] not in (3, 4):
            continue
        if row["trim"] != trim or row["supply"] != 0:
            raise MeasureError(f"TADR: cycle {row['cycle']} ran at trim code {row['trim']}, supply step {row['supply']}")
        if row["role"] == 3:
            pending[row["m"]] = cycle
        elif row["m"] in pending:
            pairs[row["m"]] = (pending.pop(row["m"]), cycle)
    return {m: tadr_balance(pair, f"m = {m:+d}") for m, pair in pairs.items()}


def branch_shifts(balances, counts, period):
    """Coarse shift of each branch, in ideal T/8 steps, as the count-weighted least-squares line
    through the balance at m = 0 and the balances of that branch's codes."""
    zero = balances[0]
    shifts = []
    for side in (1, -1):
        codes = [m for m in balances if m * side > 0]
        if not codes:
            raise MeasureError(f"TADR: no {'positive' if side > 0 else 'negative'} code was measured")
        weights = np.array([counts.get(m, 1) for m in codes], dtype=float)
        steps = np.array(codes, dtype=float) * period / 8
        moved = np.array([balances[m] - zero for m in codes])
        shifts.append(float(np.sum(weights * steps * moved) / np.sum(weights * steps * steps)))
    return tuple(shifts)


def used_shifts(found, fractions, period, uses=None):
    """Codes the logic picks, and the branch shifts fitted over those codes alone, repeated until
    the codes settle; None for the shifts where a code picked was not measured.

    uses(positive, negative) counts the codes picked at those shifts, by default over 256 cycles of
    each fraction."""
    uses = uses or partial(codes_used, fractions=fractions)
    balances = {m: value[0] for m, value in found.items()}
    positive, negative = branch_shifts(balances, {}, period)
    for _ in range(NEAR_RUNS):
        counts = uses(positive, negative)
        if not set(counts) <= set(balances):
            return counts, None
        used = {m: balances[m] for m in counts}
        used[0] = balances[0]
        shifts = branch_shifts(used, counts, period)
        if set(uses(*shifts)) == set(counts):
            return counts, shifts
        positive, negative = shifts
    log(f"TADR: the codes used still change after {NEAR_RUNS} fits, so the last shifts stand")
    return counts, shifts


def tadr_gains(corner, folder, workers=1, fractions=(FRAC,), uses=None):
    """Trim code, gain, and branch shifts fitted at the coarse codes that the channels use.

    One TADR deck searches the trim code by the sequencer's rule and then the null of m = 0 and of
    every code that the logic picks at branch shifts within 3% of the ideal, each from a pair of
    points 8 ps apart about it, one reference cycle a point. Where the fitted shifts make the
    logic pick a code outside that set, a second deck at the same trim code adds it. The deck
    runs on one thread, and `workers` sets the split that checks its trim search.

    Given uses, a function of the branch shifts that counts the coarse codes a run picks at them
    (as `codes_used` does for the channels), the first deck searches the codes that it picks at the
    ideal shifts instead, and those counts weigh the fit.
    """
    period = 1 / TARGET_HZ
    codes = fit_codes(fractions) if uses is None else sorted(set(uses(1.0, 1.0)) - {0})
    run_ngspice(decks.tadr_deck(corner, folder, "tadr_fit", fit_searches(codes, period), half=FIT_HALF, step=FIT_STEP),
                f"TADR fit ({len(codes) + 1} codes)")
    cycles = tadr_cycles(corner, folder)
    trim = tadr_trim(cycles, workers)
    found = tadr_pairs(cycles, trim)
    missing = [m for m in [0] + codes if m not in found]
    if missing:
        raise MeasureError(f"TADR: the deck closed in on no null at m = {missing}")
    counts, shifts = used_shifts(found, fractions, period, uses)
    for attempt in range(NEAR_RUNS):
        if shifts is not None:
            break
        extra = sorted(m for m in counts if m not in found)
        positive, negative = branch_shifts({m: value[0] for m, value in found.items()}, {}, period)
        estimates = {m: found[0][0] + (positive if m > 0 else negative) * m * period / 8 for m in extra}
        log(f"TADR: the logic also picks m = {extra}, so a second deck adds them")
        name = f"tadr_more{attempt}"
        more = folder / name
        more.mkdir(exist_ok=True)
        run_ngspice(decks.tadr_deck(corner, more, name, fit_searches(extra, period, estimates), trim, FIT_HALF,
                                    FIT_STEP),
                    f"TADR fit at {len(extra)} more codes")
        found.update(tadr_pairs(tadr_cycles(corner, more), trim))
        counts, shifts = used_shifts(found, fractions, period, uses)
    if shifts is None:
        raise MeasureError(f"TADR: the codes used {sorted(counts)} were not all measured")
    positive, negative = shifts
    total = sum(counts.values())
    gain = -sum(count * found[m][1] for m, count in counts.items()) / total
    offset = gain * found[0][0]
    log("TADR near balance: " + ", ".join(f"m = {m:+d} at {found[m][0] * 1e12:.1f} ps, slope {found[m][1]:.2f}, "
                                          f"{counts.get(m, 0)} uses" for m in sorted(found)))
    log(f"TADR gain {gain:.2f} over the codes used, coarse shifts of {positive:.3f} and {negative:.3f} "
        f"of the ideal")
    if not (0.6 < positive < 1.3 and 0.6 < negative < 1.3):
        raise MeasureError(f"TADR coarse shifts out of range: {positive:.3f}, {negative:.3f}")
    return TadrFit(trim, gain, positive, negative, offset)


@dataclass
class TadrFit:
    trim: int
    gain: float
    positive: float
    negative: float
    offset: float


# fine-DTC slope

def fine_dtc_lsb(corner, folder):
    """Fine-DTC LSB from its delay at codes 0 and 511."""
    vdd = corner.vdd
    deck = decks.fine_dtc_deck(corner, folder)
    run_ngspice(deck, "fine-DTC slope")
    delays = []
    for name in ("fine0", "fine1"):
        data = measure.read_wrdata(folder / f"{name}.txt")
        delays.append(measure.delays(data["time"], data["v(in)"], data["v(out)"], vdd / 2, start=12e-9)[0])
    lsb = (delays[1] - delays[0]) / 511
    log(f"fine DTC {delays[0] * 1e12:.1f} ps at code 0, LSB {lsb * 1e12:.3f} ps")
    if not 0.05e-12 < lsb < 2e-12:
        raise MeasureError(f"fine-DTC LSB {lsb * 1e12:.3f} ps is out of range")
    return lsb


def tdc_fit(corner, folder):
    """TDC LSB and offset from a sweep of t_stop - t_start from -100 to +100 ps in 10 ps steps.

    The sweep spans about ten words at the slowest corner (21 ps LSB) and runs past the +-8 LSB
    range at the fastest (7 ps), which is enough for the slope and the zero that the model takes.
    """
    from arkspread.benches import tdc as tdc_bench
    vdd = corner.vdd
    deck = decks.tdc_fit_deck(corner, folder)
    run_ngspice(deck, "TDC sweep")
    differences, words = tdc_bench.sweep(measure.read_wrdata(folder / "tdc.txt"), vdd)
    found = tdc_bench.figures(differences, words)
    codes = [measure.tdc_decode(bits) for _, bits in sorted(zip(differences, words))]
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError("the TDC word falls somewhere in its fit sweep")
    return found["lsb_ps"] * 1e-12, found["offset_ps"] * 1e-12


def dco_fit(corner, folder):
    """Band frequencies at mid-code (every fourth band, the rest by 1/f^2) and fine gains."""
    from arkspread import model
    measured = list(range(0, 32, 4)) + [31]
    middle = tuning(corner, folder, [(band, model.FINE_MID) for band in measured], "fit_bands")
    if not np.all(np.diff(middle) > 0):
        raise BenchError("the DCO frequency does not rise with the band code")

    # Band capacitance is linear in the code, so interpolate 1/f^2.
    inverse = np.interp(np.arange(32), measured, 1 / middle ** 2)
    bands = 1 / np.sqrt(inverse)

    # fine curve at the band nearest the target and its neighbour
    index = int(np.argmin(np.abs(bands - TARGET_HZ)))
    pair = sorted({index, min(index + 1, 31) if bands[index] < TARGET_HZ else max(index - 1, 0)})
    codes = [0, model.FINE_MID, 511]
    runs = [(band, code) for band in pair for code in codes]
    found = tuning(corner, folder, runs, "fit_fine").reshape(len(pair), len(codes))
    slopes, curvatures = [], []
    for band, row in zip(pair, found):
        offsets = np.array(codes) - model.FINE_MID
        curvature, slope, centre = np.polyfit(offsets, row, 2)
        if slope <= 0:
            raise BenchError(f"band {band}: the fine word does not raise the frequency")
        slopes.append(slope * (bands[index] / centre) ** 3)
        curvatures.append(curvature)
        bands[band] = centre
    slope = float(np.mean(slopes))
    gains = tuple(float(slope * (frequency / bands[index]) ** 3) for frequency in bands)
    if not np.all(np.diff(bands) > 0):
        raise BenchError("the fitted band table does not rise with the band code")
    return tuple(float(value) for value in bands), gains, float(np.mean(curvatures))


def fit_blocks(corner):
    """Every block fit at this corner, two simulations at a time, each in its own folder."""
    from arkspread import model
    # longest first, so the two workers finish together
    jobs = {"tadr": tadr_gains, "tdc": tdc_fit, "dco": dco_fit, "fine_dtc": fine_dtc_lsb}
    results = side_by_side(corner, jobs, "fit")
    bands, gains, curvature = results["dco"]
    tadr = results["tadr"]
    gain, positive, negative, offset = tadr.gain, tadr.positive, tadr.negative, tadr.offset
    tdc_lsb, tdc_offset = results["tdc"]
    blocks = model.Blocks(band_hz=bands, fine_hz_per_code=gains, fine_curvature=curvature,
                          tadr_gain=gain, tadr_positive=positive, tadr_negative=negative,
                          tadr_null_s=offset / gain, fine_dtc_lsb_s=results["fine_dtc"],
                          tdc_lsb_s=tdc_lsb, tdc_offset_s=tdc_offset)
    blocks.check()
    return blocks


def log_fit(blocks):
    log(f"fit: DCO {blocks.band_hz[0] / 1e9:.4f} to {blocks.band_hz[-1] / 1e9:.4f} GHz at mid-code, "
        f"largest band step {np.max(np.diff(blocks.band_hz)) / 1e6:.2f} MHz")
    step = blocks.fine_hz_per_code
    log(f"fit: DCO fine gain {min(step) / 1e3:.1f} to {max(step) / 1e3:.1f} kHz a code, "
        f"curvature {blocks.fine_curvature:.3g} Hz a code squared")
    log(f"fit: TADR gain {blocks.tadr_gain:.3f}, branch gains {blocks.tadr_positive:.4f} (m > 0) and "
        f"{blocks.tadr_negative:.4f} (m < 0), null {blocks.tadr_null_s * 1e12:.2f} ps")
    log(f"fit: fine DTC LSB {blocks.fine_dtc_lsb_s * 1e12:.4f} ps")
    log(f"fit: TDC LSB {blocks.tdc_lsb_s * 1e12:.3f} ps, offset {blocks.tdc_offset_s * 1e12:.2f} ps")
