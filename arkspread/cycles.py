"""Transistor cycles in lock"""

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

import numpy as np

from arkspread import bench, closed_loop, decks, fits, measure, model, netlist
from arkspread.bench import BenchError, Corner, Presets
from arkspread.measure import MeasureError
from arkspread.model import ModelError

# The second channel's codes reach +7 and -7 two cycles apart at nominal branch gains, early
# in the sequence. A MASH 1-1 keeps TQ inside one period, so nominal gains never reach +-9.
CHANNELS = {"product": 30.5, "coarse": 30.639}

WINDOW_START_S = 55e-9      # first divider edge of the checked cycles, once the sequence runs
PROBE_STOP_S = 70e-9
# The probe's reference edges land about 5 ns after the divider rises, where the fine code has
# settled, so the fine DTC delays them by the code of their own comparison.
PROBE_REFERENCE_S = 16e-9
CHECKED = 10
INITIAL_STEPS = 6           # TDC steps of initial error, so that at least 4 survive placement
LEAST_STEPS = 4
# The top level's word bridge holds the TDC word past clk_fb edge j + 1, so the logic takes
# comparison j's word on edge j + 2 and the DCO answers in interval j + 4, the model's latency.
LATENCY = model.LATENCY
SETTLED_S = closed_loop.SETTLED_S
WORD_BEFORE_S = 0.25e-9
WORD_HELD_S = 2e-9
MODULUS_BITS = [f"v(xchip.modulus{bit})" for bit in range(5, -1, -1)]
SUPPLY = "i(vsup)"
REFERENCE = "v(ref_clk)"


def log(message):
    print(f"cycles: {message}", file=sys.stderr, flush=True)


# Measurements

def divider_counts(time, clock, rises, vdd):
    """DCO rising edges inside each divider cycle, one count per pair of divider rises."""
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2:
        raise MeasureError("fewer than two divider rises to count between")
    return np.array([np.count_nonzero((edges > first) & (edges < second))
                     for first, second in zip(rises[:-1], rises[1:])])


def modulus_words(data, rises, vdd):
    """Modulus on the divider's pins just before each divider rise, where the divider loads it.

    A word that is not the same 2 ns earlier, or a bit between levels, reads as None.
    """
    missing = [name for name in MODULUS_BITS if name not in data]
    if missing:
        raise MeasureError(f"waveform lacks {', '.join(missing)}")
    words = []
    for rise in rises:
        found = []
        for instant in (rise - WORD_HELD_S, rise - WORD_BEFORE_S):
            levels = [float(np.interp(instant, data["time"], data[name])) for name in MODULUS_BITS]
            try:
                bits = measure.logic_levels(levels, vdd)
            except MeasureError:
                found.append(None)
                continue
            found.append(int("".join(str(bit) for bit in bits), 2))
        words.append(found[1] if found[0] == found[1] else None)
    return words


def count_errors(counts, words):
    """Cycles whose count differs from the word loaded at the rise that starts them.

    counts[k] spans rise k to rise k + 1, and words[k] is read just before rise k.
    """
    if len(counts) != len(words) or not len(counts):
        raise MeasureError(f"{len(counts)} counts for {len(words)} modulus words")
    return sum(1 for count, word in zip(counts, words) if word is None or count != word)


def commanded_sequence(n, fine_gain, gain_pos, gain_neg, length):
    """Modulus, coarse step and TQ (DCO periods) of the logic's modulator from its reset, at
    whole-code gains."""
    word = model.word_of(n)
    whole, fraction = word >> model.FRACTION_BITS, word & model.FRACTION_MASK
    mash = model.Mash11()
    found = []
    for _ in range(length):
        y, tq = mash.clock(fraction)
        step = model.DtcCode.step_of(tq, fine_gain << model.GAIN_FRACTION_BITS,
                                     gain_pos << model.GAIN_FRACTION_BITS, gain_neg << model.GAIN_FRACTION_BITS)
        found.append((whole + y, step, tq / model.FRACTION_ONE))
    return found


def sequence_offset(seen, commanded):
    """Offset o with seen[k] == commanded[k - o] in modulus and step over every k, the one
    nearest the modulator's start if several fit.

    seen holds (modulus, step) pairs read from the pins; returns None where no offset fits.
    """
    for offset in list(range(0, -len(commanded), -1)) + list(range(1, len(commanded))):
        pairs = [(pair, k - offset) for k, pair in enumerate(seen)]
        if all(0 <= index < len(commanded) and tuple(commanded[index][:2]) == tuple(pair) for pair, index in pairs):
            return offset
    return None


def divider_phase(tdiv, tref, tq, period, balanced, steps):
    """Phase error of each divider edge against its reference edge, less the TQ that the
    modulator put there on purpose, and zero where the TADR balances.

    balanced holds the project's input-referred error of the same comparisons, taken through the
    TADR's fitted coarse line, and steps their coarse steps. The zero is the median difference
    over the comparisons at m = 0, where that line is anchored, or over all where none is at 0.
    """
    tdiv, tref, tq, balanced, steps = (np.asarray(values, dtype=float)
                                       for values in (tdiv, tref, tq, balanced, steps))
    if not (tdiv.shape == tref.shape == tq.shape == balanced.shape == steps.shape) or tdiv.size == 0:
        raise MeasureError("divider edges, reference edges, TQ, balanced errors and steps differ in length")
    if not (np.all(np.isfinite(tdiv)) and np.all(np.isfinite(tref)) and np.all(np.isfinite(tq))
            and np.all(np.isfinite(balanced)) and math.isfinite(period) and period > 0):
        raise MeasureError("phase inputs hold non-finite values or a period that is not positive")
    raw = tdiv - tref - tq * period
    anchored = steps == 0
    if not np.any(anchored):
        anchored = np.ones(steps.shape, dtype=bool)
    return raw - float(np.median((raw - balanced)[anchored]))


def comparison_phase(data, found, rows, words, n, presets, fit, vdd):
    """divider_phase of the comparisons in rows, with TQ from the modulator aligned on the pins."""
    steps = [int(found.edges.m[k]) for k in rows]
    commanded = commanded_sequence(n, presets.fine_gain, presets.extra["GAIN_POS"], presets.extra["GAIN_NEG"],
                                   rows[-1] + 8)
    offset = sequence_offset(list(zip(words, steps)), commanded)
    if offset is None:
        raise MeasureError(f"N = {n}: the pins' modulus and coarse codes {list(zip(words, steps))} follow no "
                           f"offset of the modulator's sequence")
    tq = [commanded[k - offset][2] for k in range(len(rows))]

    # the bench's reference edge that the fine DTC delays
    references = measure.crossings(data["time"], data[REFERENCE], vdd / 2, "rise")
    tref = []
    for k in rows:
        edge = found.edges.tref[k]
        before = references[(references < edge) & (references > edge - 1.5e-9)]
        if before.size != 1:
            raise MeasureError(f"N = {n}: {before.size} reference edges ahead of the fine DTC's at {edge * 1e9:.3f} ns")
        tref.append(before[0])
    balanced = closed_loop.phase_errors(found.edges, fit.gains)[rows]
    errors = divider_phase(found.edges.tdiv[rows], tref, tq, found.edges.period, balanced, steps)
    return errors, -offset


def wrong_corrections(errors, codes, start_level, slope, first, count, dead_band, latency=LATENCY):
    """Checked comparisons whose DCO correction so far does not move the divider edge towards the
    reference.

    errors[k] is comparison k's phase error (positive when the divider edge is late) and codes[k]
    the DCO fine code through interval k. The word that answers comparison j first reaches the
    DCO in interval j + latency, so comparison j is judged on the sum of code changes from
    interval first + latency - 1 to j + latency. A first-order sigma-delta keeps that sum within
    one code of the level's, so less than one code is no correction. The sum starts one interval
    early, with the answer to the comparison before the first, which sees the same initial error,
    because one interval's sigma-delta swing could otherwise hide the first correction. An error
    within dead_band is not judged, because there is nothing to correct.
    """
    errors = np.asarray(errors, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if not (math.isfinite(start_level) and math.isfinite(slope) and slope != 0 and dead_band >= 0):
        raise MeasureError("the start level, slope and dead band must be finite and the slope nonzero")
    if first < 0 or latency < 1 or count < 1 or first + count > errors.size or first + count - 1 + latency >= codes.size:
        raise MeasureError(f"{errors.size} errors and {codes.size} codes do not cover comparisons "
                           f"{first} to {first + count - 1} with latency {latency}")
    wrong, judged = [], 0
    total = float(np.sum(codes[first + latency - 1:first + latency] - start_level))
    for j in range(first, first + count):
        total += codes[j + latency] - start_level
        if abs(errors[j]) < dead_band:
            continue
        judged += 1
        # a rising code raises the frequency and brings the divider edge earlier
        earlier = total * np.sign(slope)
        if not (abs(total) >= 1 and earlier * errors[j] > 0):
            wrong.append(j)
    return wrong, judged


def supply_power_mw(time, current, start, stop, vdd):
    """Mean power drawn from the supply source between start and stop, in mW."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("supply current and time differ in shape or hold non-finite values")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or not stop > start:
        raise MeasureError(f"too few supply samples between {start:g} and {stop:g} s")
    mean = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    # ngspice counts a source's current into its positive node, so a load draws a negative one
    power = -mean * vdd * 1e3
    if not power > 0:
        raise MeasureError(f"the supply delivers {power:.3f} mW, not a positive power")
    return float(power)


# Runs

@dataclass
class Fit:
    band: int
    code: int
    step: float
    loaded: float
    lsb: float
    tdc_lsb: float
    tadr: fits.TadrFit

    @property
    def gains(self):
        return self.tadr.gain, self.tadr.positive, self.tadr.negative, self.tadr.offset


def fine_dtc_and_tdc(corner, folder):
    return fits.fine_dtc_lsb(corner, folder), fits.tdc_fit(corner, folder)


def preset_fits(corner):
    """Block fits at this corner, three simulations at a time, the TADR's at both channels' codes."""
    fractions = tuple(model.word_of(n) & model.FRACTION_MASK for n in CHANNELS.values())
    jobs = {"tadr": partial(fits.tadr_gains, workers=1, fractions=fractions),
            "dco": closed_loop.loaded_dco, "small": fine_dtc_and_tdc}
    results = bench.side_by_side(corner, jobs, "preset", workers=3)
    plant = results["dco"]
    band, code, step, loaded = plant.band, plant.code, plant.step, plant.loaded
    lsb, (tdc_lsb, _) = results["small"]
    fit = Fit(band, code, step, loaded, lsb, tdc_lsb, results["tadr"])
    log(f"band {band}, fine {code}, {step / 1e3:.0f} kHz a code, loaded DCO at {loaded / 1e9:.5f} GHz")
    log(f"TADR gain {fit.tadr.gain:.2f}, coarse shifts {fit.tadr.positive:.3f} and {fit.tadr.negative:.3f}, "
        f"trim {fit.tadr.trim}, fine DTC LSB {lsb * 1e12:.3f} ps, TDC LSB {tdc_lsb * 1e12:.2f} ps")
    return fit


def channel_presets(fit, n):
    """Logic presets for channel n, as the loop bench sets them for 3.05 GHz."""
    target = n * bench.REFERENCE_HZ
    presets = Presets(band=fit.band, trim=fit.tadr.trim)
    presets.dco_fine = fit.code + int(round((target - fit.loaded) / fit.step))
    if not 0 <= presets.dco_fine <= 511:
        raise BenchError(f"N = {n} needs DCO fine code {presets.dco_fine}, outside 0 to 511")
    word = model.word_of(n)
    presets.extra["NINT"] = word >> model.FRACTION_BITS
    presets.extra["FRAC"] = word & model.FRACTION_MASK

    # DTC gains follow the channel's DCO period
    presets.fine_gain = int(round(1 / target / fit.lsb))
    presets.extra["GAIN_POS"] = int(round(presets.fine_gain * fit.tadr.positive))
    presets.extra["GAIN_NEG"] = int(round(presets.fine_gain * fit.tadr.negative))
    presets.extra["FINE_OFFSET"] = int(round(closed_loop.FINE_OFFSET_S / fit.lsb))

    # acquisition gear normalized by the TDC LSB
    per_code = fit.step / target / bench.REFERENCE_HZ
    presets.kp = int(round(4096 * closed_loop.LOOP_GAIN / (per_code * fit.tadr.gain / fit.tdc_lsb)))
    presets.ki = max(1, presets.kp // closed_loop.INTEGRAL_SHARE)
    return presets


def cycles_deck(corner, folder, name, ref_delay, stop):
    """The loop bench's deck, with the reference inverter on a supply of its own and the supply
    current and modulus pins recorded."""
    deck = decks.loop_deck(corner, folder, name, ref_delay, stop)
    text = deck.read_text()
    old_ref = "xref ref_src 0 0 vdd vdd ref_clk"
    old_write = f"wrdata {name}.txt "
    if text.count(old_ref) != 1 or text.count(old_write) != 1 or "vsup vdd 0" not in text:
        raise BenchError("the loop deck no longer has the reference inverter, supply or wrdata line "
                         "expected")

    text = text.replace(old_ref, f"vsup_ref vdd_ref 0 {corner.vdd}\nxref ref_src 0 0 vdd_ref vdd_ref ref_clk")
    text = text.replace(old_write, old_write + " ".join([SUPPLY, REFERENCE] + MODULUS_BITS) + " ")
    deck.write_text(text)
    return deck


@dataclass
class Table:
    """Per divider rise from the release: t_div, t_ref, coarse step, TDC word and DCO code.

    A rise's TDC word is read after the next rise, so the last rise's word is NaN.
    """
    rises: np.ndarray
    edges: closed_loop.Edges


def table(data, vdd):
    time, level = data["time"], vdd / 2
    div = measure.crossings(time, data["v(xchip.div)"], level, "rise")
    div = div[div >= decks.RELEASE_S]
    tdiv_all = measure.crossings(time, data["v(xchip.xtadr.tdiv)"], level, "rise")
    ref_all = measure.crossings(time, data["v(xchip.ref_d)"], level, "rise")
    if div.size < 2:
        raise MeasureError(f"fewer than two divider rises after {decks.RELEASE_S * 1e9:.0f} ns")
    rows = []
    for k, rise in enumerate(div):
        tdiv = tdiv_all[(tdiv_all > rise) & (tdiv_all < rise + 6e-9)]
        if tdiv.size != 1:
            if k == div.size - 1:
                break
            raise MeasureError(f"{tdiv.size} t_div edges after the divider rise at {rise * 1e9:.3f} ns")
        ref = ref_all[np.abs(ref_all - tdiv[0]) < 0.5 / bench.REFERENCE_HZ]
        if ref.size != 1:
            raise MeasureError(f"no single reference edge within half a period of t_div at {tdiv[0] * 1e9:.3f} ns")
        sign = closed_loop.sample(data, "v(xchip.sign)", [rise + closed_loop.CODE_READ_S], vdd)[0]
        coarse = sum(closed_loop.sample(data, f"v(xchip.coarse{bit})", [rise + closed_loop.CODE_READ_S], vdd)[0] << bit for bit in range(4))
        fine = sum(closed_loop.sample(data, f"v(xchip.fine{bit})", [rise + 3e-9], vdd)[0] << bit for bit in range(9))
        word = math.nan
        if k + 1 < div.size:
            bits = [closed_loop.sample(data, f"v(xchip.q{bit})", [div[k + 1] + closed_loop.WORD_READ_S], vdd)[0] for bit in range(16)]
            word = measure.tdc_decode(bits)
        lock = closed_loop.sample(data, "v(lock)", [rise + 3e-9], vdd)[0]
        rows.append((tdiv[0], ref[0], -coarse if sign else coarse, word, lock, fine))
    columns = [np.array(column) for column in zip(*rows)]
    period = 1 / measure.frequency(time, data["v(xchip.clk)"], level, start=decks.RELEASE_S)
    return Table(div[:len(rows)], closed_loop.Edges(*columns, period=period))


def first_checked(rises):
    later = np.nonzero(rises > WINDOW_START_S)[0]
    if not later.size:
        raise MeasureError(f"no divider rise after {WINDOW_START_S * 1e9:.0f} ns")
    return int(later[0])


def run_probe(corner, folder, presets, fit, n):
    """Open loop to PROBE_STOP_S: the error at the first checked edge, the DCO's frequency, and the
    fine preset refined from it."""
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0, "extra": dict(presets.extra)})
    bench.build_logic(probe, folder)
    cpu = bench.run_ngspice(cycles_deck(corner, folder, "probe", PROBE_REFERENCE_S, PROBE_STOP_S), f"N = {n} probe")
    data = measure.read_wrdata(folder / "probe.txt")
    found = table(data, corner.vdd)
    index = first_checked(found.rises)
    rows = np.arange(index - 2, index + 1)
    if rows[0] < 0:
        raise MeasureError(f"N = {n}: the probe's first checked edge {index} has too few edges ahead of it")
    words = modulus_words(data, found.rises[rows], corner.vdd)
    errors, step = comparison_phase(data, found, rows, words, n, presets, fit, corner.vdd)
    error = errors[-1]

    # refine the preset to the channel's frequency and move the edge to where that DCO puts it
    target = n * bench.REFERENCE_HZ
    measured = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=SETTLED_S)
    wanted = presets.dco_fine + (target - measured) / fit.step
    if not 0 <= wanted < 511:
        raise BenchError(f"N = {n} needs DCO fine code {wanted:.2f}, outside 0 to 511")
    tuned = replace(presets, extra=dict(presets.extra))
    tuned.dco_fine = int(np.floor(wanted))
    tuned.fraction = min(255, int(round((wanted - tuned.dco_fine) * 256)))
    retuned = measured + (tuned.dco_fine + tuned.fraction / 256 - presets.dco_fine) * fit.step
    error += found.edges.tdiv[index] * (measured / retuned - 1)
    log(f"N = {n} probe: DCO at {measured / 1e9:.6f} GHz, fine preset {tuned.dco_fine} and "
        f"{tuned.fraction}/256, edge {index} at {found.rises[index] * 1e9:.3f} ns carries the modulator's "
        f"step {step + 2}, error {error * 1e12:.1f} ps")
    return tuned, index, found.rises[index], error, cpu


def run_channel(corner, fit, name, n):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    presets = channel_presets(fit, n)
    log(f"N = {n}: fine preset {presets.dco_fine}, fine gain {presets.fine_gain}, branch gains "
        f"{presets.extra['GAIN_POS']} and {presets.extra['GAIN_NEG']}, KP {presets.kp}, KI {presets.ki}")
    presets, index, rise, error, probe_cpu = run_probe(corner, folder, presets, fit, n)

    # place the reference for the initial error, divider late
    step = fit.tdc_lsb / fit.tadr.gain
    ref_delay = PROBE_REFERENCE_S + error - INITIAL_STEPS * step
    while ref_delay > decks.RELEASE_S:
        ref_delay -= 1 / bench.REFERENCE_HZ
    while ref_delay < decks.RELEASE_S - 1 / bench.REFERENCE_HZ:
        ref_delay += 1 / bench.REFERENCE_HZ
    stop = rise + (CHECKED + LATENCY + 0.1) / bench.REFERENCE_HZ
    log(f"N = {n}: closed run to {stop * 1e9:.0f} ns, about {probe_cpu / PROBE_STOP_S * stop / 60:.0f} CPU minutes")

    bench.build_logic(presets, folder)
    cpu = bench.run_ngspice(cycles_deck(corner, folder, "cycles", ref_delay, stop), f"N = {n} closed loop")
    data = measure.read_wrdata(folder / "cycles.txt")
    result = judge(data, corner, fit, presets, n, index, rise)
    result.update(probe_cpu=probe_cpu, cpu=cpu)
    return result


def judge(data, corner, fit, presets, n, index, rise):
    """Counts, corrections and power over the checked cycles of one closed run."""
    vdd = corner.vdd
    missing = [name for name in [SUPPLY, REFERENCE, "v(xchip.clk)"] + MODULUS_BITS if name not in data]
    if missing:
        raise MeasureError(f"N = {n}: waveform lacks {', '.join(missing)}")
    found = table(data, vdd)
    if found.rises.size < index + CHECKED + LATENCY:
        raise MeasureError(f"N = {n}: {found.rises.size} divider cycles, too few for {CHECKED} checked cycles")
    if abs(found.rises[index] - rise) > 1e-9:
        raise MeasureError(f"N = {n}: checked edge {index} at {found.rises[index] * 1e9:.3f} ns, "
                           f"{rise * 1e9:.3f} ns in the probe")
    window = slice(index, index + CHECKED)
    steps = [int(m) for m in found.edges.m[window]]

    # counts against the loaded words
    rises = found.rises[index:index + CHECKED + 1]
    counts = divider_counts(data["time"], data["v(xchip.clk)"], rises, vdd)
    words = modulus_words(data, rises[:-1], vdd)
    miscounts = count_errors(counts, words)

    # phase error of each divider edge against the bench's reference edge
    errors = np.full(found.rises.size, np.nan)
    rows = np.arange(index, index + CHECKED)
    errors[window], offset = comparison_phase(data, found, rows, words, n, presets, fit, vdd)
    balanced = closed_loop.phase_errors(found.edges, fit.gains)
    step = fit.tdc_lsb / fit.tadr.gain

    # corrections against that error
    start_level = presets.dco_fine + presets.fraction / 256
    wrong, judged = wrong_corrections(errors, found.edges.fine, start_level, fit.step, index, CHECKED, step)
    initial = errors[index] / step

    for k in range(index - 2, index + CHECKED + LATENCY):
        checked = index <= k < index + CHECKED
        count = f"count {counts[k - index]:2d} word {words[k - index]}, " if checked else ""
        error = f"error {errors[k] * 1e12:6.2f} ps, " if checked else ""
        log(f"N = {n} edge {k:2d}: t_div {found.edges.tdiv[k] * 1e9:8.3f} ns, m {found.edges.m[k]:+d}, "
            f"{count}{error}on the TADR line {balanced[k] * 1e12:7.2f} ps, TDC {found.edges.tdc[k]:+.0f}, "
            f"DCO fine {found.edges.fine[k]}{' WRONG' if k in wrong else ''}")
    power = supply_power_mw(data["time"], data[SUPPLY], rises[0], rises[-1], vdd)
    log(f"N = {n}: edge {index} carries the modulator's step {offset}; initial error {initial:.2f} TDC "
        f"steps, {miscounts} count errors, {len(wrong)} wrong corrections of {judged} judged, coarse "
        f"{min(steps):+d} to {max(steps):+d}, {power:.2f} mW")
    return {"cycles": CHECKED, "count_errors": miscounts, "wrong_corrections": len(wrong), "judged": judged,
            "power_mw": power, "initial_steps": initial, "coarse_low": min(steps), "coarse_high": max(steps)}


def combine(results):
    """Bench figures from the channels' results: the fewest cycles, the sum of the failures and
    the highest power."""
    if not results:
        raise MeasureError("no channel results")
    product, coarse = results.get("product"), results.get("coarse")
    if product is None or coarse is None:
        raise MeasureError("both channels must report")
    figures = {
        "cycles": min(result["cycles"] for result in results.values()),
        "count_errors": sum(result["count_errors"] for result in results.values()),
        "wrong_corrections": sum(result["wrong_corrections"] for result in results.values()),
        "sign_cycles": min(result["judged"] for result in results.values()),
        "power_mw": max(result["power_mw"] for result in results.values()),
        "initial_steps_least": min(abs(result["initial_steps"]) for result in results.values()),
        "coarse_low": coarse["coarse_low"],
        "coarse_high": coarse["coarse_high"],
    }
    return figures


def cycles(corner):
    bodies = netlist.read_subcircuits([Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / bench.KIT_CELLS,
                                       corner.cells, bench.ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")

    fit = preset_fits(corner)

    # both channels side by side, one thread each
    with ThreadPoolExecutor(max_workers=len(CHANNELS)) as pool:
        futures = {name: pool.submit(run_channel, corner, fit, name, n) for name, n in CHANNELS.items()}
        results = {name: future.result() for name, future in futures.items()}

    figures = combine(results)
    log("figures: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    if figures["initial_steps_least"] < LEAST_STEPS:
        raise BenchError(f"the initial error was {figures['initial_steps_least']:.2f} TDC steps, "
                         f"fewer than {LEAST_STEPS}, so the run did not start as planned")
    if figures["sign_cycles"] < CHECKED // 2:
        raise BenchError(f"only {figures['sign_cycles']} cycles had an error of a TDC step or more to judge "
                         f"the correction's sign by")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "mosfets": instances,
        "mosfet_devices": devices,
        "probe_cpu_s_per_ns": max(result["probe_cpu"] for result in results.values()) / (PROBE_STOP_S * 1e9),
        "closed_cpu_minutes": max(result["cpu"] for result in results.values()) / 60,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arkspread.cycles")
    parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        measure.print_figures(cycles(corner))
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"cycles: {error}")


if __name__ == "__main__":
    main()
