"""Transistor cycles in lock"""

import argparse
import math
import os
import resource
import sys
from collections import Counter
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

import numpy as np

from arkspread import bench, closed_loop, decks, fits, measure, model, netlist
from arkspread.bench import BenchError, Corner, Presets
from arkspread.measure import MeasureError
from arkspread.model import ModelError

# N = 30.639 steps through coarse codes -7 to +7 in its ten checked comparisons at the fitted
# branch gains. A MASH 1-1 keeps TQ inside one period, so nominal gains never reach +-9.
CHANNEL = 30.639

# The filter's warm-up holds it for five clk_fb edges and the filter takes comparison j's word on
# edge j + 3, so the loop answers comparisons from edge 3 on. The first checked comparison is the
# next, so that the answer to the one before it, which sees the same initial error, is counted.
FIRST_EDGE = 4
# The probe ends once the second divider rise's comparison is whole. The first checked divider
# edge is projected from that rise's by the moduli of the modulator's sequence, whose first step
# the third rise carries. The closed run checks that start.
PROBE_STOP_S = 37.5e-9
BASE_EDGE = 2
MODULATOR_RISE = 3
# The probe's reference follows the divider, so that its edges reach the TADR near t_div as in
# lock, whatever the phase of the divider's first cycle. The fine DTC's delay there is what the
# closed run sees: with the reference 1.3 to 1.9 ns after t_div it read 2.1 to 2.9 ps more at tt.
PROBE_FOLLOW_S = 3.1e-9
PROBE_NEAR_S = 0.4e-9       # reference edges of the probe at most this far from t_div
CHECKED = 10
INITIAL_STEPS = 6           # TDC steps of initial error, so that at least 4 survive placement
LEAST_STEPS = 4
# The top level's word bridge holds the TDC word past clk_fb edge j + 1, so the logic takes
# comparison j's word on edge j + 2 and the DCO answers in interval j + 4, the model's latency.
LATENCY = model.LATENCY
# The modulator starts a few clk_fb edges after the logic, and until then the divider counts N's
# whole part with the coarse step and TQ at 0.
IDLE = 4
# The comparisons that the checked intervals answer, from the third divider rise on, carry the
# modulator's first CHECKED + 1 steps, and the TADR is fitted at their coarse codes alone.
FIT_STEPS = CHECKED + 1
SETTLED_S = closed_loop.SETTLED_S
# The closed run ends this long after the t_div of the last interval that answers a checked
# comparison, once that interval's fine code and reference edge are written.
TAIL_S = 1e-9
# The fits run one at a time. The bench ends well inside the whole loop's time in CI, and a
# second thread only adds to the contention that inflates every run's CPU count there.
FIT_WORKERS = 1
# The whole loop's DCO ran 2.4 to 2.8 MHz below the tuning deck at the same band and code at tt,
# ss_hot and ff_cold.
LOADED_OFFSET_HZ = -2.6e6
WORD_BEFORE_S = 0.25e-9
WORD_HELD_S = 2e-9
MODULUS_BITS = [f"v(xchip.modulus{bit})" for bit in range(5, -1, -1)]
SUPPLY = "i(vsup)"
REFERENCE = "v(ref_clk)"
SOURCE = "v(ref_src)"
SOURCE_EDGE_S = 30e-12

log = bench.log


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


def commanded_sequence(n, fine_gain, gain_pos, gain_neg, length, idle=0):
    """Modulus, coarse step and TQ (DCO periods) of the logic's modulator from its reset, at
    whole-code gains, after idle cycles of the held modulator (N's whole part, step 0, TQ 0)."""
    word = model.word_of(n)
    whole, fraction = word >> model.FRACTION_BITS, word & model.FRACTION_MASK
    mash = model.Mash11()
    found = [(whole, 0, 0.0)] * idle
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
    """divider_phase of the comparisons in rows, with TQ from the modulator aligned on the pins.

    Returns the errors, the modulator's step at the first row (negative while it is held) and the
    bench's reference edges.
    """
    steps = [int(found.edges.m[k]) for k in rows]
    commanded = commanded_sequence(n, presets.fine_gain, presets.extra["GAIN_POS"], presets.extra["GAIN_NEG"],
                                   rows[-1] + 8, IDLE)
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
    return errors, -offset - IDLE, np.array(tref)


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
    lsb: float
    tdc_lsb: float
    tadr: fits.TadrFit

    @property
    def gains(self):
        return self.tadr.gain, self.tadr.positive, self.tadr.negative, self.tadr.offset


def window_codes(n, positive, negative):
    """Coarse codes, with their uses, of the first FIT_STEPS steps of the modulator on channel n
    at branch shifts positive and negative of the ideal."""
    scale = 1024
    sequence = commanded_sequence(n, scale, round(scale * positive), round(scale * negative), FIT_STEPS)
    return Counter(step for _, step, _ in sequence)


def fine_dtc_and_tdc(corner, folder):
    return fits.fine_dtc_lsb(corner, folder), fits.tdc_fit(corner, folder)


def channel_dco(corner, folder, n):
    """Band and fine code for channel n, and the band's mean step, from the tuning deck.

    The code is taken LOADED_OFFSET_HZ above the channel's frequency, so that the probe's loaded
    DCO lands within about a code of it and the closed run's retuned code differs from the probe's
    by little more than the fraction: the loaded DCO's step was 2.4% below the band's mean step in
    the tuning deck at tt and ss_hot, which moved the first checked edge 1 to 2 ps from where the
    bench placed it after a retune of ten codes.
    """
    band, code, step = fits.choose_band(corner, folder)
    code += int(round((n * bench.REFERENCE_HZ - LOADED_OFFSET_HZ - bench.TARGET_HZ) / step))
    if not 0 <= code <= 511:
        raise BenchError(f"N = {n} needs DCO fine code {code} in band {band}, outside 0 to 511")
    log(f"band {band}, fine {code} for N = {n}, {step / 1e3:.1f} kHz a code")
    return band, code, step


def preset_fits(corner, n):
    """Block fits at this corner, each in its own folder, the TADR's at the coarse codes of the run.

    The DCO's band and code come from the tuning deck alone, because the open-loop probe measures
    the loaded DCO at the channel's code.
    """
    fraction = model.word_of(n) & model.FRACTION_MASK

    jobs = {"tadr": partial(fits.tadr_gains, workers=1, fractions=(fraction,), uses=partial(window_codes, n)),
            "dco": partial(channel_dco, n=n), "small": fine_dtc_and_tdc}
    results = bench.side_by_side(corner, jobs, "preset", workers=FIT_WORKERS)
    band, code, step = results["dco"]
    lsb, (tdc_lsb, _) = results["small"]
    fit = Fit(band, code, step, lsb, tdc_lsb, results["tadr"])
    log(f"TADR gain {fit.tadr.gain:.2f}, coarse shifts {fit.tadr.positive:.3f} and {fit.tadr.negative:.3f}, "
        f"trim {fit.tadr.trim}, fine DTC LSB {lsb * 1e12:.3f} ps, TDC LSB {tdc_lsb * 1e12:.2f} ps")
    return fit


def channel_presets(fit, n):
    """Logic presets for channel n, from the fits made for it."""
    target = n * bench.REFERENCE_HZ
    presets = Presets(band=fit.band, dco_fine=fit.code, trim=fit.tadr.trim)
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


def cycles_deck(corner, folder, name, ref_delay, stop, follow=None):
    """The loop bench's deck, with the reference inverter on a supply of its own and the supply
    current, reference source and modulus pins recorded.

    Given follow, the reference source falls that long after each divider rise instead, through
    an event-driven delay with the pulse source's 30 ps edges.
    """
    deck = decks.loop_deck(corner, folder, name, ref_delay, stop)
    lines = deck.read_text().splitlines()
    old_ref = "xref ref_src 0 0 vdd vdd ref_clk "
    old_write = f"wrdata {name}.txt "
    inverters = [index for index, line in enumerate(lines) if line.startswith(old_ref)]
    sources = [index for index, line in enumerate(lines) if line.startswith("vref ref_src 0 pulse(")]
    writes = [index for index, line in enumerate(lines) if line.startswith(old_write)]
    if len(inverters) != 1 or len(sources) != 1 or len(writes) != 1 or f"vsup vdd 0 {corner.vdd}" not in lines:
        raise BenchError("the loop deck no longer has the reference source, reference inverter, supply or "
                         "wrdata line expected")
    if f"{ref_delay:.6e} 30p 30p " not in lines[sources[0]] or SOURCE_EDGE_S != 30e-12:
        raise BenchError("the loop deck's reference source no longer has the 30 ps edges that the probe copies")

    lines[inverters[0]] = (f"vsup_ref vdd_ref 0 {corner.vdd}\n"
                           + lines[inverters[0]].replace(old_ref, "xref ref_src 0 0 vdd_ref vdd_ref ref_clk "))
    if follow:
        lines[sources[0]] = "\n".join([
            f".model follow_sense adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=1e-12 "
            f"fall_delay=1e-12)",
            f".model follow_delay d_inverter(rise_delay={follow:.6e} fall_delay={follow:.6e})",
            f".model follow_drive dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} "
            f"t_rise={SOURCE_EDGE_S:.3e} t_fall={SOURCE_EDGE_S:.3e})",
            "afollow_sense [ xchip.div ] [ follow_div ] follow_sense",
            "afollow_delay follow_div follow_late follow_delay",
            "afollow_drive [ follow_late ] [ ref_src ] follow_drive"])
    extra = " ".join([SUPPLY, REFERENCE, SOURCE] + MODULUS_BITS)
    lines[writes[0]] = lines[writes[0]].replace(old_write, f"{old_write}{extra} ")

    # save them too where the deck saves only what it writes
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    if len(saves) > 1:
        raise BenchError("the loop deck has more than one save line")
    for index in saves:
        lines[index] = f"{lines[index]} {extra}"
    text = "\n".join(lines) + "\n"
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
            if k == div.size - 1:
                break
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


def first_checked(every, rises):
    """Index in rises of the first checked comparison, FIRST_EDGE divider rises into the run.

    every holds every divider rise of the run and rises those with a whole comparison.
    """
    every = np.asarray(every, dtype=float)
    if every.size < FIRST_EDGE:
        raise MeasureError(f"{every.size} divider rises, fewer than the {FIRST_EDGE} before the first checked one")
    found = np.flatnonzero(np.abs(np.asarray(rises, dtype=float) - every[FIRST_EDGE - 1]) < 1e-12)
    if found.size != 1:
        raise MeasureError(f"divider rise {FIRST_EDGE} at {every[FIRST_EDGE - 1] * 1e9:.3f} ns has no whole "
                           f"comparison")
    return int(found[0])


def closed_stop(rise, tdiv):
    """End of the closed run: the t_div of the last interval that answers a checked comparison,
    CHECKED + LATENCY - 1 reference periods after the first checked rise, and TAIL_S more."""
    if not (math.isfinite(rise) and math.isfinite(tdiv) and 0 < tdiv - rise < 1 / bench.REFERENCE_HZ):
        raise MeasureError(f"t_div at {tdiv * 1e9:.3f} ns does not follow its divider rise at {rise * 1e9:.3f} ns")
    return tdiv + (CHECKED + LATENCY - 1) / bench.REFERENCE_HZ + TAIL_S


def edge_shift(edge, frequency, changes):
    """How much later a divider edge at time edge comes when the DCO, running at frequency, moves
    by each (start, hertz) of changes from start on.

    The edge lies a fixed count of DCO periods after each start, so a faster DCO brings it earlier.
    """
    shift = 0.0
    for start, hertz in sorted(changes):
        if not (math.isfinite(start) and math.isfinite(hertz) and 0 <= start <= edge and frequency + hertz > 0):
            raise MeasureError(f"a DCO change of {hertz:g} Hz from {start:g} s does not precede the edge "
                               f"at {edge:g} s")
        shift += (edge - start) * (frequency / (frequency + hertz) - 1)
        frequency += hertz
    return shift


def run_probe(corner, folder, presets, fit, n, initial):
    """Open loop to PROBE_STOP_S, read by read_probe."""
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0, "extra": dict(presets.extra)})
    bench.build_logic(probe, folder)
    deck = cycles_deck(corner, folder, "probe", decks.RELEASE_S, PROBE_STOP_S, PROBE_FOLLOW_S)
    cpu = bench.run_ngspice(deck, f"N = {n} probe")
    return read_probe(measure.read_wrdata(folder / "probe.txt"), corner, presets, fit, n, initial) + (cpu,)


def preset_code(wanted):
    """DCO fine preset and fraction (1/256 of a code) nearest a code, the fraction in sixteenths,
    because the filter's sigma-delta takes the top four fraction bits of its level and drops the
    rest, so a finer fraction would not reach the DCO."""
    if not (math.isfinite(wanted) and 0 <= wanted <= 511):
        raise BenchError(f"the DCO needs fine code {wanted:.2f}, outside 0 to 511")
    code = int(math.floor(wanted))
    sixteenths = int(round((wanted - code) * 16))
    if sixteenths == 16:
        code, sixteenths = code + 1, 0
    if code > 511 or (code == 511 and sixteenths):
        raise BenchError(f"the DCO needs fine code {wanted:.2f}, outside 0 to 511")
    return code, 16 * sixteenths


def read_probe(data, corner, presets, fit, n, initial):
    """The refined presets, the first checked rise and its t_div as the closed run will have them,
    and the start of the fall of the reference source that puts that comparison initial late."""
    vdd = corner.vdd
    found = table(data, vdd)
    every = measure.crossings(data["time"], data["v(xchip.div)"], vdd / 2, "rise")
    if every.size < BASE_EDGE:
        raise MeasureError(f"N = {n}: the probe has {every.size} divider rises, fewer than {BASE_EDGE}")
    base = np.flatnonzero(np.abs(found.rises - every[BASE_EDGE - 1]) < 1e-12)
    if base.size != 1:
        raise MeasureError(f"N = {n}: divider rise {BASE_EDGE} of the probe has no whole comparison")
    base = int(base[0])
    tdiv, tref_d, step = found.edges.tdiv[base], found.edges.tref[base], int(found.edges.m[base])
    if abs(tref_d - tdiv) > PROBE_NEAR_S:
        raise MeasureError(f"N = {n}: the probe's reference edge lies {(tref_d - tdiv) * 1e12:.0f} ps from t_div, "
                           f"more than {PROBE_NEAR_S * 1e12:.0f} ps")

    # held modulator at the base rise, and its sequence up to the first checked rise
    commanded = commanded_sequence(n, presets.fine_gain, presets.extra["GAIN_POS"], presets.extra["GAIN_NEG"],
                                   FIRST_EDGE - MODULATOR_RISE + 1, IDLE)
    rows = [IDLE + rise - MODULATOR_RISE for rise in range(BASE_EDGE, FIRST_EDGE + 1)]
    word = modulus_words(data, every[BASE_EDGE - 1:BASE_EDGE], vdd)[0]
    if (word, step) != commanded[rows[0]][:2]:
        raise MeasureError(f"N = {n}: the probe reads modulus {word} and coarse step {step} at divider rise "
                           f"{BASE_EDGE}, not the held modulator's {commanded[rows[0]][0]} and "
                           f"{commanded[rows[0]][1]}")
    tq = [commanded[row][2] for row in rows]

    # zero from the base comparison, where the TADR's fitted line places it
    measured = measure.frequency(data["time"], data["v(xchip.clk)"], vdd / 2, start=SETTLED_S)
    references = measure.crossings(data["time"], data[REFERENCE], vdd / 2, "rise")
    tref = references[(references < tref_d) & (references > tref_d - 1.5e-9)]
    falls = measure.crossings(data["time"], data[SOURCE], vdd / 2, "fall")
    falls = falls[(falls < tref_d) & (falls > tref_d - 2e-9)]
    if tref.size != 1 or falls.size != 1:
        raise MeasureError(f"N = {n}: {tref.size} reference edges and {falls.size} source falls ahead of the fine "
                           f"DTC's edge at {tref_d * 1e9:.3f} ns")
    balanced = closed_loop.phase_errors(found.edges, fit.gains)[[base]]
    error = divider_phase([tdiv], tref, [tq[0]], 1 / measured, balanced, [step])[0]
    zero = tdiv - tref[0] - tq[0] / measured - error

    # refine the preset to the channel's frequency
    target = n * bench.REFERENCE_HZ
    wanted = presets.dco_fine + (target - measured) / fit.step
    tuned = replace(presets, extra=dict(presets.extra))
    tuned.dco_fine, tuned.fraction = preset_code(wanted)

    # Project the first checked edge by the counts since the base, then move it as the retuned DCO
    # will, the whole code from the operating point and the fraction from the first clk_fb edge.
    count = sum(commanded[row][0] for row in rows[:-1])
    changes = [(0.0, (tuned.dco_fine - presets.dco_fine) * fit.step), (every[0], tuned.fraction / 256 * fit.step)]
    first = tdiv + count / measured
    shift = edge_shift(first, measured, changes)
    rise = every[BASE_EDGE - 1] + count / measured + shift

    # reference edge for the initial error, and the source fall behind it
    reference = first + shift - tq[-1] / target - zero - initial
    source = reference - (tref[0] - falls[0]) - SOURCE_EDGE_S / 2
    log(f"N = {n} probe: DCO at {measured / 1e9:.6f} GHz, fine preset {tuned.dco_fine} and {tuned.fraction}/256; "
        f"the first checked comparison carries the modulator's step {FIRST_EDGE - MODULATOR_RISE}, TQ "
        f"{tq[-1]:+.3f} and coarse step {commanded[rows[-1]][1]:+d}, its t_div {(first + shift) * 1e9:.4f} ns in the closed run "
        f"({shift * 1e12:+.1f} ps for the retuned DCO), zero {zero * 1e12:.2f} ps")
    return tuned, rise, first + shift, source


def reference_delay(source):
    """Delay of the closed run's reference source, within the reference period before the release,
    whose train has an edge at source."""
    if not math.isfinite(source):
        raise MeasureError("the reference placement needs a finite time")
    period = 1 / bench.REFERENCE_HZ
    return source - math.ceil((source - decks.RELEASE_S) / period) * period


def run_channel(corner, fit, n):
    folder = corner.folder / "channel"
    folder.mkdir(parents=True, exist_ok=True)
    presets = channel_presets(fit, n)
    log(f"N = {n}: fine preset {presets.dco_fine}, fine gain {presets.fine_gain}, branch gains "
        f"{presets.extra['GAIN_POS']} and {presets.extra['GAIN_NEG']}, KP {presets.kp}, KI {presets.ki}")
    initial = INITIAL_STEPS * fit.tdc_lsb / fit.tadr.gain
    presets, rise, tdiv, source, probe_cpu = run_probe(corner, folder, presets, fit, n, initial)

    # reference for the initial error, divider late
    ref_delay = reference_delay(source)
    stop = closed_stop(rise, tdiv)
    log(f"N = {n}: closed run to {stop * 1e9:.1f} ns, about {probe_cpu / PROBE_STOP_S * stop / 60:.0f} CPU minutes")

    bench.build_logic(presets, folder)
    cpu = bench.run_ngspice(cycles_deck(corner, folder, "cycles", ref_delay, stop), f"N = {n} closed loop")
    data = measure.read_wrdata(folder / "cycles.txt")
    result = judge(data, corner, fit, presets, n, rise)
    result.update(probe_cpu_s=probe_cpu, closed_cpu_s=cpu)
    return result


def judge(data, corner, fit, presets, n, rise):
    """Counts, corrections and power over the checked cycles of one closed run."""
    vdd = corner.vdd
    missing = [name for name in [SUPPLY, REFERENCE, "v(xchip.clk)"] + MODULUS_BITS if name not in data]
    if missing:
        raise MeasureError(f"N = {n}: waveform lacks {', '.join(missing)}")
    found = table(data, vdd)
    index = first_checked(measure.crossings(data["time"], data["v(xchip.div)"], vdd / 2, "rise"), found.rises)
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
    errors[window], offset, _ = comparison_phase(data, found, rows, words, n, presets, fit, vdd)
    if offset != FIRST_EDGE - MODULATOR_RISE:
        raise MeasureError(f"N = {n}: edge {index} carries the modulator's step {offset}, not the step "
                           f"{FIRST_EDGE - MODULATOR_RISE} that the probe placed the reference for")
    balanced = closed_loop.phase_errors(found.edges, fit.gains)
    step = fit.tdc_lsb / fit.tadr.gain

    # corrections against that error
    start_level = presets.dco_fine + presets.fraction / 256
    wrong, judged = wrong_corrections(errors, found.edges.fine, start_level, fit.step, index, CHECKED, step)
    initial = errors[index] / step

    for k in range(max(0, index - 2), index + CHECKED + LATENCY):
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
    return {"cycles": CHECKED, "count_errors": miscounts, "wrong_corrections": len(wrong), "judged_cycles": judged,
            "power_mw": power, "initial_steps": initial, "coarse_low": min(steps), "coarse_high": max(steps)}


def check_start(result):
    """Refuse a run that did not start as planned or left too few cycles to judge a sign by."""
    if not abs(result["initial_steps"]) >= LEAST_STEPS:
        raise BenchError(f"the initial error was {result['initial_steps']:.2f} TDC steps, fewer than "
                         f"{LEAST_STEPS}, so the run did not start as planned")
    if not result["judged_cycles"] >= CHECKED // 2:
        raise BenchError(f"only {result['judged_cycles']} cycles had an error of a TDC step or more to judge "
                         f"the correction's sign by")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def cycles(corner):
    bodies = netlist.read_subcircuits([Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / bench.KIT_CELLS,
                                       corner.cells, bench.ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")

    before = children_cpu()
    fit = preset_fits(corner, CHANNEL)
    fit_cpu = children_cpu() - before
    log(f"fits took {fit_cpu:.0f} s of CPU")

    result = run_channel(corner, fit, CHANNEL)
    check_start(result)
    figures = dict(result, mosfets=instances, mosfet_devices=devices, fit_cpu_s=fit_cpu)
    log("figures: " + ", ".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return figures


def main(argv=None):
    bench.NAME[0] = "cycles"
    parser = argparse.ArgumentParser(prog="python -m arkspread.cycles")
    parser.parse_args(argv)
    try:
        measure.print_figures(bench.timed(cycles, Corner.from_environment()))
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"cycles: {error}")


if __name__ == "__main__":
    main()
