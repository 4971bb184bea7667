"""Block fits"""

from dataclasses import dataclass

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


def choose_band(corner, folder):
    """Band and fine code nearest the target: every fourth band first, then the bands between."""
    coarse = list(range(0, 32, 4)) + [31]
    middle = tuning(corner, folder, [(band, 256) for band in coarse], "tune_coarse")
    rising = np.all(np.diff(middle) > 0)
    if not rising:
        raise BenchError("the DCO frequency does not rise with the band code")
    index = int(np.searchsorted(middle, TARGET_HZ))
    first, last = coarse[max(index - 1, 0)], coarse[min(index, len(coarse) - 1)]
    bands = list(range(first, last + 1))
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


def tadr_cycles(corner, path, count):
    """Per scheduled cycle: t_div after its div rise, t_div - t_ref, t_aux - t_main, and the
    ramp_time[1] and ramp_time[4] read just after the next div rise (None where a cycle's
    comparators or reference edge are missing, as in trim mode)."""
    data = measure.read_wrdata(path)
    time, level = data["time"], corner.vdd / 2
    div = measure.crossings(time, data["v(div)"], level, "rise")
    if div.size < count + 1:
        raise MeasureError(f"TADR {path.name}: {div.size} div rises for {count} cycles")
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise")
    ref = measure.crossings(time, data["v(ref)"], level, "rise")
    main = measure.crossings(time, data["v(out_main)"], level, "rise")
    aux = measure.crossings(time, data["v(out_aux)"], level, "rise")
    found = []
    for index in range(count):
        rise, following = div[index], div[index + 1]
        edge = tdiv[(tdiv > rise) & (tdiv < following)]
        if edge.size != 1:
            raise MeasureError(f"TADR {path.name}: cycle {index} has {edge.size} t_div edges")
        edge = edge[0]
        near = ref[np.abs(ref - edge) < 1e-9]
        first_main = main[(main > edge) & (main < following + 0.1e-9)]
        first_aux = aux[(aux > edge) & (aux < following + 0.1e-9)]
        x = edge - near[0] if near.size == 1 else None
        y = first_aux[0] - first_main[0] if first_main.size and first_aux.size else None
        levels = [float(np.interp(following + 0.2e-9, time, data[name])) for name in ("v(ramp_time1)", "v(ramp_time4)")]
        early, late = measure.logic_levels(levels, corner.vdd)
        found.append(TadrCycle(edge - rise, x, y, early, late))
    return found


TRIM_CODES = 16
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


def tadr_trim(corner, folder, workers=1):
    """Trim code by the sequencer's rule, and t_div after the div rise.

    The rule keeps the first code, counted up from 0, whose main-ramp crossing in trim mode reads
    ramp_time[1] = 0 and ramp_time[4] = 1. A code reads ramp_time[1] = 1 below some code and 0
    from it on, so the search splits the codes still in doubt at `workers` codes a round, each
    code in a deck of its own, until it finds the first code that reads 0.
    """
    from concurrent.futures import ThreadPoolExecutor
    guess = 10 / TARGET_HZ + 0.3e-9

    def probe(code):
        name = f"tadr_trim_{code}"
        schedule = [dict(TADR_WARMUP, trim_mode=True, trim=code)] * 2
        run_ngspice(decks.tadr_deck(corner, folder, schedule, code, guess, name), f"TADR trim code {code}")
        return tadr_cycles(corner, folder / f"{name}.txt", len(schedule))[1]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        def read(codes):
            return dict(zip(codes, pool.map(probe, codes)))
        trim, found = first_clear_code(read, workers)
    readings = {code: (cycle.early, cycle.late) for code, cycle in found.items()}
    delays = [cycle.tdiv_delay for cycle in found.values()]
    tdiv_delay = float(np.median(delays))
    log("TADR trim codes: " + ", ".join(f"{code} reads {early}{late}"
                                        for code, (early, late) in sorted(readings.items())))

    if trim >= TRIM_CODES:
        raise MeasureError("TADR: every trim code fires before ramp_time instant 1")
    early, late = readings[trim]
    if not late:
        raise MeasureError(f"TADR: no trim code reads inside the ramp window (code {trim} reads "
                           f"ramp_time[1] = {early}, ramp_time[4] = {late})")
    log(f"TADR trim code {trim}, t_div {tdiv_delay * 1e9:.3f} ns after div rise")
    return trim, tdiv_delay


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


def tadr_gains(corner, folder, workers=1, fractions=(FRAC,)):
    """Trim code, gain, and branch shifts fitted at the coarse codes that the channels use.

    A first run finds the balance at m = 0, +4 and -4 from two points 30 ps apart. Those points
    lie far enough from the balance that the TADR's curvature puts the estimate up to 12 ps off,
    so a second run takes two points 8 ps apart about each estimate, at m = 0 and at the codes
    that the logic picks for the channels with the first shifts. Where the new shifts make the
    logic pick other codes, it runs again at those.
    """
    period = 1 / TARGET_HZ
    trim, tdiv_delay = tadr_trim(corner, folder, workers)

    # first estimate
    shift = 4 * period / 8 * 0.85
    points = [(0, -15e-12), (0, 15e-12), (4, shift - 15e-12), (4, shift + 15e-12),
              (-4, -shift - 15e-12), (-4, -shift + 15e-12)]

    def schedule_of(points):
        return [dict(TADR_WARMUP)] + [dict(TADR_WARMUP, code=abs(m), sign=int(m < 0), offset=offset)
                                      for m, offset in points]

    schedule = schedule_of(points)
    run_ngspice(decks.tadr_deck(corner, folder, schedule, trim, tdiv_delay, "tadr_gains"), "TADR gains")
    found = tadr_cycles(corner, folder / "tadr_gains.txt", len(schedule))[1:]
    rough = {m: tadr_balance(found[2 * index:2 * index + 2], f"m = {m:+d}")[0]
             for index, m in enumerate((0, 4, -4))}
    moved = float(np.mean([cycle.x - offset for cycle, (_, offset) in zip(found, points)]))
    positive, negative = branch_shifts(rough, {}, period)
    log("TADR first estimate: " + ", ".join(f"m = {m:+d} at {x * 1e12:.1f} ps" for m, x in rough.items()))

    # near the balance at the codes used, again where the new shifts change the codes
    estimate = dict(rough)
    for attempt in range(NEAR_RUNS):
        counts = codes_used(positive, negative, fractions)
        codes = [0] + sorted(m for m in counts if m != 0)
        for m in codes:
            if m not in estimate:
                estimate[m] = estimate[0] + (positive if m > 0 else negative) * m * period / 8
        points = [(m, estimate[m] - moved + side * 4e-12) for m in codes for side in (-1, 1)]
        schedule = schedule_of(points)
        name = f"tadr_near{attempt}"
        run_ngspice(decks.tadr_deck(corner, folder, schedule, trim, tdiv_delay, name), "TADR near balance")
        found = tadr_cycles(corner, folder / f"{name}.txt", len(schedule))[1:]
        balances, slopes = {}, {}
        for index, m in enumerate(codes):
            balances[m], slopes[m] = tadr_balance(found[2 * index:2 * index + 2], f"m = {m:+d}")
        estimate.update(balances)
        positive, negative = branch_shifts(balances, counts, period)
        if set(codes_used(positive, negative, fractions)) == set(codes):
            break
        log(f"TADR: the shifts {positive:.3f} and {negative:.3f} change the codes used, so the fit runs again")
    else:
        log(f"TADR: the codes used still change after {NEAR_RUNS} runs near the balance, so the last "
            f"run's shifts stand")
    total = sum(counts.get(m, 0) for m in codes)
    gain = -sum(counts.get(m, 0) * slopes[m] for m in codes) / total
    offset = gain * balances[0]
    log("TADR near balance: " + ", ".join(f"m = {m:+d} at {balances[m] * 1e12:.1f} ps, slope {slopes[m]:.2f}, "
                                          f"{counts.get(m, 0)} uses" for m in codes))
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
    """TDC LSB and offset from a sweep of t_stop - t_start from -160 to +160 ps in 10 ps steps.

    The sweep spans at least 14 words at the slowest corner (21 ps LSB).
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
