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
# The run's lead-in serves as the open-loop probe, because the filter takes no word before the
# sixth clk_fb edge, so the DCO holds its preset through the first two comparisons. Divider rises
# count from the operating point, as the logic counts clk_fb edges, and the first came at 21 ns at
# tt but before the release at ff_cold. The run pauses every LEAD_POLL_S until it has seen the
# first, and again LEAD_AFTER_S after the third is due, from when the second rise's comparison and
# the DCO's edges place the reference. The first checked divider edge is projected from the second
# rise's by the moduli of the modulator's sequence, whose first step the third rise carries, and
# the run is refused where it starts otherwise.
BASE_EDGE = 2
MODULATOR_RISE = 3
LEAD_POLL_S = 0.5e-9
LEAD_LAST_S = 40e-9
LEAD_AFTER_S = 2e-9
LEAD_FAR_S = 400e-9         # nominal end of the transient, which stops at its last pause
LEAD_PPM = 300              # largest move of the reference from 100 MHz
# The lead-in's reference falls PROBE_FOLLOW_S after each of the first two divider rises, so that
# its edges reach the TADR near t_div as in lock, whatever the phase of the divider's first cycle.
# The fine DTC's delay there is what the closed run sees: with the reference 1.3 to 1.9 ns after
# t_div it read 2.1 to 2.9 ps more at tt.
PROBE_FOLLOW_S = 3.1e-9
PROBE_NEAR_S = 0.4e-9       # reference edges of the lead-in at most this far from t_div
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
TAIL_S = 0.5e-9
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

    The code is taken LOADED_OFFSET_HZ above the channel's frequency, so that the loaded DCO lands
    within about a code of it and the reference that holds it in lock moves little from 100 MHz.
    """
    band, code, step = fits.choose_band(corner, folder, predicted=True)
    code += int(round((n * bench.REFERENCE_HZ - LOADED_OFFSET_HZ - bench.TARGET_HZ) / step))
    if not 0 <= code <= 511:
        raise BenchError(f"N = {n} needs DCO fine code {code} in band {band}, outside 0 to 511")
    log(f"band {band}, fine {code} for N = {n}, {step / 1e3:.1f} kHz a code")
    return band, code, step


def preset_fits(corner, n):
    """Block fits at this corner, each in its own folder, the TADR's at the coarse codes of the run.

    The DCO's band and code come from the tuning deck alone, because the run's lead-in measures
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


@dataclass
class Lead:
    """What the lead-in needs from the bench: the moduli loaded at the first divider rise, at the
    second, and at the second and third together, the first checked comparison's TQ in DCO periods,
    the TADR's null at m = 0 and the initial error."""
    word: int
    second: int
    count: int
    tq: float
    null: float
    initial: float


def lead_for(n, presets, fit, initial):
    """Lead-in constants for channel n, the modulator's first step at MODULATOR_RISE."""
    commanded = commanded_sequence(n, presets.fine_gain, presets.extra["GAIN_POS"], presets.extra["GAIN_NEG"],
                                   FIRST_EDGE - MODULATOR_RISE + 1, IDLE)
    rows = [IDLE + rise - MODULATOR_RISE for rise in range(1, FIRST_EDGE + 1)]
    count = sum(commanded[row][0] for row in rows[BASE_EDGE - 1:FIRST_EDGE - 1])
    return Lead(commanded[rows[0]][0], commanded[rows[1]][0], count, commanded[rows[-1]][2],
                fit.tadr.offset / fit.tadr.gain, initial)


def reference_edges(start, name, edges, half, top):
    """Control lines that write a falling edge of the reference source at each of edges (control
    expressions), high again half later, into the PWL vector name from the value at index start
    (an expression) on."""
    lines = []
    for index, edge in enumerate(edges):
        values = [edge, top, f"{edge} + {SOURCE_EDGE_S:.3e}", 0, f"{edge} + {half}", 0,
                  f"{edge} + {half} + {SOURCE_EDGE_S:.3e}", top]
        lines += [f"let {name}[{start} + {8 * index + offset}] = {value}" for offset, value in enumerate(values)]
    return lines


def lead_in_program(corner, n, lead):
    """Control lines that run the loop to its end through a lead-in that serves as the probe.

    The reference source falls PROBE_FOLLOW_S after each of the first two divider rises, as the
    open-loop probe's did, and the run pauses before the third rise's reference is due. The DCO's
    frequency from SETTLED_S, the zero of the second rise's comparison and the divider's phase
    place a reference train whose period holds
    the DCO at its preset in lock, with the first checked comparison `initial` late. The run then
    goes on to the end of the interval that answers the last checked comparison, TAIL_S past its
    t_div. A lead-in that cannot place the train echoes an error line and ends the run there.
    """
    top, half = corner.vdd, 0.5 / bench.REFERENCE_HZ
    lines = ["* lead-in: wait for the first divider rise",
             f"let vh = {top / 2}", f"let nominal = {1 / (n * bench.REFERENCE_HZ):.9e}", "let ok = 1", "let low = 0",
             "let waiting = 1", "let rise1 = 0", f"let tpause = {LEAD_POLL_S:.4e}",
             "stop when time > $&tpause", f"tran {decks.STEP_S:.3e} {LEAD_FAR_S:.4e}",
             "while waiting gt 0.5",
             "  let divlevel = v(xchip.div)",
             "  let present = divlevel[length(divlevel) - 1]",
             "  if present lt vh",
             "    let low = 1",
             "  end",
             "  if low gt 0.5 and present gt vh",
             "    meas tran rise1 when v(xchip.div)=$&vh rise=1",
             "    let waiting = 0",
             "  else",
             f"    let tpause = tpause + {LEAD_POLL_S:.4e}",
             f"    if tpause gt {LEAD_LAST_S:.4e}",
             '      echo "error: cycles lead-in: no divider rise by $&tpause s"',
             "      let ok = 0",
             "      let waiting = 0",
             "    else",
             "      delete all",
             "      stop when time > $&tpause",
             "      resume",
             "    end",
             "  end",
             "end",
             "",
             "* reference edges of the first two comparisons",
             "if ok gt 0.5",
             f"  let rise2 = rise1 + {lead.word}*nominal",
             f"  let edge1 = rise1 + {PROBE_FOLLOW_S:.4e}",
             f"  let edge2 = rise2 + {PROBE_FOLLOW_S:.4e}",
             "  if edge1 lt tpause + 0.1e-9",
             '    echo "error: cycles lead-in: the first divider rise at $&rise1 s was seen too late"',
             "    let ok = 0",
             "  end",
             "end",
             "if ok gt 0.5",
             "  let refpwl = vector(20)*0",
             f"  let refpwl[1] = {top}"]
    lines += ["  " + line for line in reference_edges(2, "refpwl", ["edge1", "edge2"], half, top)]
    lines += [f"  let refpwl[18] = {LEAD_FAR_S:.4e}", f"  let refpwl[19] = {top}",
              "  alter vref pwl = refpwl",
              f"  let tpause = rise2 + {lead.second}*nominal + {LEAD_AFTER_S:.4e}",
              "  delete all",
              "  stop when time > $&tpause",
              "  resume",
              "end",
              "",
              "* the second rise's comparison, the DCO's frequency and the zero",
              "if ok gt 0.5",
              "  let r2 = 0", "  let td2 = 0", "  let trd2 = 0", "  let tr2 = 0", "  let tf2 = 0", "  let ca = 0",
              "  let cb = 0",
              "  let after = rise1 + 1e-9",
              "  meas tran r2 when v(xchip.div)=$&vh rise=1 from=$&after",
              "  meas tran td2 when v(xchip.xtadr.tdiv)=$&vh rise=1 from=$&r2",
              f"  let after = td2 - {PROBE_NEAR_S:.4e}",
              "  meas tran trd2 when v(xchip.ref_d)=$&vh rise=1 from=$&after",
              "  let after = trd2 - 1.5e-9",
              "  meas tran tr2 when v(ref_clk)=$&vh rise=1 from=$&after",
              "  let after = trd2 - 2e-9",
              "  meas tran tf2 when v(ref_src)=$&vh fall=1 from=$&after",
              f"  meas tran ca when v(xchip.clk)=$&vh rise=1 from={SETTLED_S:.4e}",
              "  let after = tpause - 0.5e-9",
              "  meas tran cb when v(xchip.clk)=$&vh rise=1 from=$&after",
              "  let frequency = floor((cb - ca)/nominal + 0.5)/(cb - ca + 1e-30)",
              "  let whole = (r2 gt rise1) and (td2 gt r2) and (td2 lt r2 + 6e-9) and (tr2 gt trd2 - 1.5e-9)",
              f"  let whole = whole and (abs(trd2 - td2) le {PROBE_NEAR_S:.4e}) and (tr2 lt trd2)",
              "  let whole = whole and (tf2 gt trd2 - 2e-9) and (tf2 lt tr2) and (cb gt ca) and (cb lt tpause)",
              "  if whole lt 0.5",
              '    echo "error: cycles lead-in: the second divider rise at $&r2 s has no whole comparison, or '
              'the DCO no edges to time"',
              "    let ok = 0",
              "  end",
              "end",
              "",
              "* reference train for the initial error, and the end of the run",
              "if ok gt 0.5",
              f"  let zero = trd2 - tr2 + ({lead.null:.6e})",
              f"  let risefirst = r2 + {lead.count}/frequency",
              f"  let tdivfirst = td2 + {lead.count}/frequency",
              f"  let refperiod = {n}/frequency",
              f"  let placed = tdivfirst - ({lead.tq:.9f})/frequency - zero - {lead.initial:.6e} - (tr2 - tf2)"
              f" - {SOURCE_EDGE_S / 2:.3e}",
              f"  let runend = tdivfirst + {CHECKED + LATENCY - 1}*refperiod + {TAIL_S:.3e}",
              "  let ppm = (1/(refperiod*1e8) - 1)*1e6",
              f"  if abs(ppm) gt {LEAD_PPM} or placed - refperiod lt tpause + 0.2e-9",
              '    echo "error: cycles lead-in: a reference $&ppm ppm off 100 MHz, or its train starting at '
              '$&placed s, cannot be placed"',
              "    let ok = 0",
              "  end",
              "end",
              "if ok gt 0.5",
              f"  let falls = {CHECKED + LATENCY + 2}",
              "  let refpwl = vector(20 + 8*falls)*0",
              f"  let refpwl[1] = {top}"]
    lines += ["  " + line for line in reference_edges(2, "refpwl", ["edge1", "edge2"], half, top)]
    lines += ["  let jj = 0",
              "  while jj lt falls",
              "    let falltime = placed + (jj - 1)*refperiod",
              "    let slot = 18 + 8*jj"]
    lines += ["    " + line for line in reference_edges("slot", "refpwl", ["falltime"], "refperiod/2", top)]
    lines += ["    let jj = jj + 1",
              "  end",
              f"  let refpwl[18 + 8*falls] = {LEAD_FAR_S:.4e}",
              f"  let refpwl[19 + 8*falls] = {top}",
              "  alter vref pwl = refpwl",
              '  echo "cycles lead-in: rise $&risefirst tdiv $&tdivfirst period $&refperiod frequency $&frequency zero '
              '$&zero source $&placed stop $&runend ppm $&ppm"',
              "  delete all",
              "  stop when time > $&runend",
              "  resume",
              "end"]
    return lines


def cycles_deck(corner, folder, name, n, lead):
    """The loop bench's deck with the reference inverter on a supply of its own, the supply
    current, reference source and modulus pins recorded, and the lead-in's reference source and
    transient."""
    deck = decks.loop_deck(corner, folder, name, decks.RELEASE_S, LEAD_FAR_S)
    lines = deck.read_text().splitlines()
    old_ref = "xref ref_src 0 0 vdd vdd ref_clk "
    old_write = f"wrdata {name}.txt "
    old_tran = f"tran {decks.STEP_S:.3e} {LEAD_FAR_S:.6e}"
    inverters = [index for index, line in enumerate(lines) if line.startswith(old_ref)]
    sources = [index for index, line in enumerate(lines) if line.startswith("vref ref_src 0 pulse(")]
    writes = [index for index, line in enumerate(lines) if line.startswith(old_write)]
    trans = [index for index, line in enumerate(lines) if line == old_tran]
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    if (len(inverters) != 1 or len(sources) != 1 or len(writes) != 1 or len(trans) != 1 or len(saves) != 1
            or f"vsup vdd 0 {corner.vdd}" not in lines):
        raise BenchError("the loop deck no longer has the reference source, reference inverter, supply, save, "
                         "transient or wrdata line expected")

    lines[inverters[0]] = (f"vsup_ref vdd_ref 0 {corner.vdd}\n"
                           + lines[inverters[0]].replace(old_ref, "xref ref_src 0 0 vdd_ref vdd_ref ref_clk "))
    lines[sources[0]] = f"vref ref_src 0 pwl(0 {corner.vdd} 1 {corner.vdd})"
    lines[trans[0]] = "\n".join(lead_in_program(corner, n, lead))
    extra = " ".join([SUPPLY, REFERENCE, SOURCE] + MODULUS_BITS)
    lines[writes[0]] = lines[writes[0]].replace(old_write, f"{old_write}{extra} ")
    lines[saves[0]] = f"{lines[saves[0]]} {extra}"
    deck.write_text("\n".join(lines) + "\n")
    return deck


LEAD_LINE = "cycles lead-in:"
LEAD_FIELDS = ("rise", "tdiv", "period", "frequency", "zero", "source", "stop", "ppm")


def read_lead(text):
    """The lead-in's placement from the run's log, as a dict of LEAD_FIELDS."""
    found = [line for line in text.splitlines() if line.startswith(LEAD_LINE)]
    if len(found) != 1:
        raise MeasureError(f"the run's log holds {len(found)} lead-in lines, not one")
    words = found[0][len(LEAD_LINE):].split()
    try:
        values = {name: float(value) for name, value in zip(words[::2], words[1::2])}
    except ValueError:
        raise MeasureError(f"unreadable lead-in line: {found[0]}") from None
    if list(values) != list(LEAD_FIELDS) or not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"unreadable lead-in line: {found[0]}")
    return values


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


def run_channel(corner, fit, n):
    folder = corner.folder / "channel"
    folder.mkdir(parents=True, exist_ok=True)
    presets = channel_presets(fit, n)
    log(f"N = {n}: fine preset {presets.dco_fine}, fine gain {presets.fine_gain}, branch gains "
        f"{presets.extra['GAIN_POS']} and {presets.extra['GAIN_NEG']}, KP {presets.kp}, KI {presets.ki}")
    lead = lead_for(n, presets, fit, INITIAL_STEPS * fit.tdc_lsb / fit.tadr.gain)

    # one run: the lead-in places the reference, then the loop runs through the checked cycles
    bench.build_logic(presets, folder)
    deck = cycles_deck(corner, folder, "cycles", n, lead)
    cpu = bench.run_ngspice(deck, f"N = {n} lead-in and closed loop")
    placed = read_lead(deck.with_suffix(".log").read_text(errors="replace"))
    log(f"N = {n} lead-in: DCO at {placed['frequency'] / 1e9:.6f} GHz, so the reference period is "
        f"{placed['period'] * 1e9:.6f} ns ({placed['ppm']:+.1f} ppm from 100 MHz); zero {placed['zero'] * 1e12:.2f} ps, "
        f"first checked t_div {placed['tdiv'] * 1e9:.4f} ns, run to {placed['stop'] * 1e9:.1f} ns")
    data = measure.read_wrdata(folder / "cycles.txt")
    check_base(data, n, presets, corner.vdd)
    result = judge(data, corner, fit, presets, n, placed["rise"])
    result.update(closed_cpu_s=cpu, reference_ppm=placed["ppm"])
    return result


def check_base(data, n, presets, vdd):
    """Refuse a run whose divider loaded other than the held modulator's word at the rise whose
    comparison placed the reference."""
    commanded = commanded_sequence(n, presets.fine_gain, presets.extra["GAIN_POS"], presets.extra["GAIN_NEG"], 1, IDLE)
    every = measure.crossings(data["time"], data["v(xchip.div)"], vdd / 2, "rise")
    if every.size < BASE_EDGE:
        raise MeasureError(f"N = {n}: {every.size} divider rises, fewer than {BASE_EDGE}")
    word = modulus_words(data, every[BASE_EDGE - 1:BASE_EDGE], vdd)[0]
    wanted = commanded[IDLE + BASE_EDGE - MODULATOR_RISE][0]
    if word != wanted:
        raise MeasureError(f"N = {n}: the divider loaded {word} at rise {BASE_EDGE}, not the held modulator's {wanted}")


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
                           f"{rise * 1e9:.3f} ns as the lead-in projected it")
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
                           f"{FIRST_EDGE - MODULATOR_RISE} that the lead-in placed the reference for")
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
