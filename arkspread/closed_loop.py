"""Closed-loop runs on transistors"""

import json
import os
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arkspread import fits, measure, netlist
from arkspread.bench import (KIT_CELLS, REFERENCE_HZ, ROOT, TARGET_HZ, BenchError, Presets, build_logic,
                             log, run_ngspice, side_by_side)
from arkspread.decks import RELEASE_S, loop_deck
from arkspread.measure import MeasureError

LOOP_GAIN = 0.16
INTEGRAL_SHARE = 128
FINE_OFFSET_S = 45e-12
SETTLED_S = 20e-9
RATE_S = 20e-9

# The divider's first cycle after the operating point ends near 21 ns, and the fractional sequence
# runs from the third divider edge, so the probe holds the comparisons of edges 2 and 3. The
# balance probe stops once the TDC word of the probe's first running comparison has been read.
PROBE_S = 57e-9
BALANCE_MARGIN_S = 1e-9

# The TDC word saturates at 8 LSB either way.
TDC_FULL_SCALE = 8


@dataclass
class Plant:
    """The DCO preset that a closed-loop run starts from, and the netlist it runs.

    loaded is the DCO's frequency at the preset in the whole loop where a run of it measured one,
    and None where the probe is to measure it. rate_cpu_s is the CPU time of that run.
    """
    band: int
    code: int
    step: float
    loaded: float = None
    cells: Path = None
    osdi: Path = None
    behavioural: bool = False
    rate_cpu_s: float = None


@dataclass
class Mode:
    """A closed-loop bench: its cycles, initial error, plant fit and deck writer.

    plant(corner, folder) returns a Plant, and deck(corner, folder, name, ref_delay, stop, plant)
    writes a deck whose waveform file is folder / f"{name}.txt". The initial error is set against
    the phase at which the balance probe finds the loop will settle. With checkpoint set the deck
    also takes checkpoint_s, and the probe's first 20 ns then give the CPU time of the whole loop's
    20 ns probe.
    """
    name: str
    cycles: int
    initial_error_s: float
    plant: object
    deck: object
    checkpoint: bool = False
    loop_gain: float = LOOP_GAIN


def loaded_dco(corner, folder):
    """Band, fine code and step from the tuning deck, and the frequency at that code in a 20 ns
    open-loop run of the whole loop, whose loads the tuning deck only stands in for."""
    band, code, step = fits.choose_band(corner, folder)
    presets = Presets(band=band, dco_fine=code, kp=0, ki=0)
    build_logic(presets, folder)
    cpu = run_ngspice(loop_deck(corner, folder, "rate", RELEASE_S, RATE_S), "20 ns probe")
    data = measure.read_wrdata(folder / "rate.txt")
    loaded = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=RATE_S / 2)
    return Plant(band, code, step, loaded, rate_cpu_s=cpu)


def tuned_dco(corner, folder):
    """Band, fine code and step from the tuning deck; the probe measures the loaded frequency."""
    band, code, step = fits.choose_band(corner, folder)
    return Plant(band, code, step)


def transistor_deck(corner, folder, name, ref_delay, stop, plant, checkpoint_s=None):
    return loop_deck(corner, folder, name, ref_delay, stop, checkpoint_s=checkpoint_s)


# A loop gain of 0.21 raises the lock flag at the same cycle for initial errors from 8 to 11 ps in
# the model, where 0.16 needs 8.5 ps or less for the same cycle and 0.28 rings past 11 ps.
WHOLE_LOOP = Mode("loop", 40, 9.5e-12, tuned_dco, transistor_deck, checkpoint=True, loop_gain=0.21)



# The TADR latches its coarse code at the div rise, so the code is read just before it. The TDC
# resolves a comparison's word 0.15 to 0.5 ns after the next div rise and holds it for the cycle.
CODE_READ_S = -0.3e-9
WORD_READ_S = 1.5e-9


@dataclass
class Edges:
    """Per divider edge: retimed edge, reference edge, coarse code, TDC word, lock, DCO code."""
    tdiv: np.ndarray
    tref: np.ndarray
    m: np.ndarray
    tdc: np.ndarray
    lock: np.ndarray
    fine: np.ndarray
    period: float


def sample(data, name, times, vdd):
    values = np.interp(times, data["time"], data[name])
    return measure.logic_levels(values, vdd)


def edges(data, vdd, start, words=True):
    """Collect each divider cycle after start.

    With words unset the last divider edge counts too, and the TDC word, which is read after the
    next edge, is left at 0.
    """
    time = data["time"]
    level = vdd / 2
    div = measure.crossings(time, data["v(xchip.div)"], level)
    div = div[div >= start]
    if div.size < 2:
        raise MeasureError(f"fewer than two divider edges after {start * 1e9:.1f} ns")
    tdiv_all = measure.crossings(time, data["v(xchip.xtadr.tdiv)"], level)
    ref_all = measure.crossings(time, data["v(xchip.ref_d)"], level)
    period = 1 / measure.frequency(time, data["v(xchip.clk)"], level, start=start)
    rows = []
    following = list(div[1:]) + ([] if words else [None])
    for edge, next_edge in zip(div, following):
        tdiv = tdiv_all[(tdiv_all > edge) & (tdiv_all < edge + 6e-9)]
        if tdiv.size != 1:
            continue
        ref = ref_all[np.abs(ref_all - tdiv[0]) < 0.5 / REFERENCE_HZ]
        if ref.size != 1:
            raise MeasureError(f"no single reference edge within half a period of t_div at {tdiv[0] * 1e9:.3f} ns")
        sign = sample(data, "v(xchip.sign)", [edge + CODE_READ_S], vdd)[0]
        coarse = sample(data, "v(xchip.coarse3)", [edge + CODE_READ_S], vdd)[0] * 8
        coarse += sample(data, "v(xchip.coarse2)", [edge + CODE_READ_S], vdd)[0] * 4
        coarse += sample(data, "v(xchip.coarse1)", [edge + CODE_READ_S], vdd)[0] * 2
        coarse += sample(data, "v(xchip.coarse0)", [edge + CODE_READ_S], vdd)[0]
        word = 0
        if words:
            bits = [sample(data, f"v(xchip.q{bit})", [next_edge + WORD_READ_S], vdd)[0] for bit in range(16)]
            word = measure.tdc_decode(bits)
        lock = sample(data, "v(lock)", [edge + 3e-9], vdd)[0]
        fine = sum(sample(data, f"v(xchip.fine{bit})", [edge + 3e-9], vdd)[0] << bit for bit in range(9))
        rows.append((tdiv[0], ref[0], -coarse if sign else coarse, word, lock, fine))
    if len(rows) < 2:
        raise MeasureError("fewer than two complete divider cycles")
    columns = list(zip(*rows))
    return Edges(*(np.array(column) for column in columns), period=period)


def phase_errors(cycles, gains):
    """Input-referred error per edge: t_div - t_ref less the input that balances its coarse code."""
    gain, positive, negative, offset = gains
    shift = np.where(cycles.m >= 0, positive, negative) * cycles.m * cycles.period / 8
    return cycles.tdiv - cycles.tref - offset / gain - shift


def first_running(errors, period):
    """Index of the first cycle from which every error stays within a quarter DCO period of the
    last, at least two cycles before the end.

    After release the logic starts its fractional sequence a few divider edges late, one edge
    later on the transistor divider than on the behavioural one, and the cycles before it lie
    half a period or more away.
    """
    far = np.flatnonzero(np.abs(np.asarray(errors) - errors[-1]) >= period / 4)
    index = int(far[-1]) + 1 if far.size else 0
    if index > len(errors) - 2:
        raise MeasureError("the phase holds for fewer than two divider cycles, so the fractional "
                           "sequence is not running")
    return index


def settled_phase(errors, words, gain, tdc_lsb):
    """Error at which the loop will settle, from open-loop comparisons near it.

    The loop settles where the TDC word averages zero. Each unsaturated word moves its comparison's
    error to that point along the TADR's gain, and the estimates are averaged.
    """
    errors, words = np.asarray(errors, dtype=float), np.asarray(words)
    if errors.size == 0 or errors.shape != words.shape:
        raise MeasureError("the settled phase needs one TDC word for every error")
    if not (gain > 0 and tdc_lsb > 0):
        raise MeasureError(f"TADR gain {gain} and TDC LSB {tdc_lsb} must be positive")
    inside = np.abs(words) < TDC_FULL_SCALE
    if not np.any(inside):
        raise MeasureError("every TDC word of the balance probe is saturated, so its reference "
                           "missed the TDC's range")
    return float(np.mean(errors[inside] + words[inside] * tdc_lsb / gain))


def place_reference(ref_delay, error, wanted):
    """Reference delay that moves a comparison's error from `error` to `wanted`, kept within the
    reference period before the release."""
    ref_delay += error - wanted
    while ref_delay > RELEASE_S:
        ref_delay -= 1 / REFERENCE_HZ
    while ref_delay <= RELEASE_S - 1 / REFERENCE_HZ:
        ref_delay += 1 / REFERENCE_HZ
    return ref_delay


def read_checkpoint_cpu(path):
    """CPU seconds (user and system) of the process whose /proc stat line the deck saved."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no CPU checkpoint")
    text = path.read_text()
    # the command name sits in parentheses and may hold spaces
    fields = text[text.rfind(")") + 1:].split()
    try:
        ticks = int(fields[11]) + int(fields[12])
    except (IndexError, ValueError):
        raise MeasureError(f"{path}: not a /proc stat line") from None
    return ticks / os.sysconf("SC_CLK_TCK")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fine_dtc_and_tdc(corner, folder):
    return fits.fine_dtc_lsb(corner, folder), fits.tdc_fit(corner, folder)


def mean_code(data, vdd, start):
    """Time average of the DCO fine code after start, from the bits at the DCO's controls."""
    time = np.asarray(data["time"], dtype=float)
    kept = time >= start
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"fewer than two samples after {start * 1e9:.1f} ns to average the DCO code")
    code = sum((np.asarray(data[f"v(xchip.fine{bit})"])[kept] > vdd / 2).astype(float) * (1 << bit)
               for bit in range(9))
    time = time[kept]
    return float(np.sum((code[1:] + code[:-1]) / 2 * np.diff(time)) / (time[-1] - time[0]))


def open_probe(corner, folder, mode, plant, presets, name, ref_delay, stop, gains, words, checkpoint_s=None):
    """Run the loop with its gains at zero; return its data, cycles and errors, its CPU and the
    CPU at the checkpoint."""
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0, "extra": dict(presets.extra)})
    build_logic(probe, folder, plant.behavioural)
    extra = {"checkpoint_s": checkpoint_s} if checkpoint_s else {}
    deck = mode.deck(corner, folder, name, ref_delay, stop, plant, **extra)
    cpu = run_ngspice(deck, f"open-loop {name}")
    data = measure.read_wrdata(folder / f"{name}.txt")
    cycles = edges(data, corner.vdd, RELEASE_S, words=words)
    errors = phase_errors(cycles, gains)
    checkpoint = read_checkpoint_cpu(folder / f"{name}_cpu.txt") if checkpoint_s else None
    return data, cycles, errors, cpu, checkpoint


def preset_for(code, frequency, step):
    """Fine code and fraction that move `frequency`, measured at `code`, to the target. The logic's
    sigma-delta resolves a sixteenth of a code, so the fraction is held to that grid."""
    wanted = code + (TARGET_HZ - frequency) / step
    if not 0 <= wanted < 511:
        raise BenchError(f"the loaded DCO needs fine code {wanted:.2f}, outside 0 to 511")
    sixteenths = int(round(wanted * 16))
    return sixteenths // 16, (sixteenths % 16) * 16


def retune(presets, frequency, step):
    """Set the preset code and fraction that move `frequency`, measured at the present preset, to
    the target; return the frequency expected there."""
    now = presets.dco_fine + presets.fraction / 256
    presets.dco_fine, presets.fraction = preset_for(now, frequency, step)
    return frequency + (presets.dco_fine + presets.fraction / 256 - now) * step


def loop(corner, mode=WHOLE_LOOP):
    folder = corner.folder
    presets = Presets()
    spent = {"start": children_cpu()}

    # preset fits side by side, three simulations at a time, each in its own folder
    jobs = {"tadr": fits.tadr_gains, "dco": mode.plant, "small": fine_dtc_and_tdc}
    results = side_by_side(corner, jobs, "preset", workers=len(jobs))
    spent["fits"] = children_cpu()
    plant = results["dco"]
    band, code, step = plant.band, plant.code, plant.step
    presets.band, presets.dco_fine = band, code

    # count the transistors of the netlist that runs
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    bodies = netlist.read_subcircuits([kit, plant.cells] if plant.cells else [kit, corner.cells, ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")
    log(f"preset band {band}, fine {code}, {step / 1e3:.0f} kHz a code")

    # retune where a run of the whole loop measured the DCO
    if plant.loaded is not None:
        retune(presets, plant.loaded, step)
        log(f"loaded DCO at {plant.loaded / 1e9:.5f} GHz, fine preset now {presets.dco_fine} and {presets.fraction}/256")

    # DTC gains from the blocks at this corner
    fit, (lsb, (tdc_lsb, tdc_offset)) = results["tadr"], results["small"]
    gain, positive, negative, offset = fit.gain, fit.positive, fit.negative, fit.offset
    presets.trim = fit.trim
    period = 1 / TARGET_HZ
    presets.fine_gain = int(round(period / lsb))
    presets.extra["GAIN_POS"] = int(round(presets.fine_gain * positive))
    presets.extra["GAIN_NEG"] = int(round(presets.fine_gain * negative))
    presets.extra["FINE_OFFSET"] = int(round(FINE_OFFSET_S / lsb))
    gains = (gain, positive, negative, offset)
    log(f"fine gain {presets.fine_gain}, branch gains {presets.extra['GAIN_POS']} and "
        f"{presets.extra['GAIN_NEG']} codes a period, offset {presets.extra['FINE_OFFSET']} codes, "
        f"trim code {fit.trim}")

    # acquisition gear normalized by the TDC LSB measured here
    per_code = step / TARGET_HZ / REFERENCE_HZ
    presets.kp = int(round(4096 * mode.loop_gain / (per_code * gain / tdc_lsb)))
    presets.ki = max(1, presets.kp // INTEGRAL_SHARE)
    log(f"TDC LSB {tdc_lsb * 1e12:.2f} ps: KP {presets.kp}/4096, KI {presets.ki}/4096 codes per TDC LSB")
    log(f"lock count programmed to {presets.lock_count}, as transistor runs do (the logic's default is 64)")

    # open-loop probe at a guessed reference: the loaded DCO and the divider's running phase
    # The probe's first 20 ns are the whole loop's 20 ns probe, whose CPU time is the unit P.
    guess = RELEASE_S
    start_code = presets.dco_fine + presets.fraction / 256
    data, cycles, errors, probe_cpu, rate_cpu = open_probe(
        corner, folder, mode, plant, presets, "probe", guess, PROBE_S, gains, words=False,
        checkpoint_s=RATE_S if mode.checkpoint else None)
    rate_cpu = plant.rate_cpu_s or rate_cpu
    spent["probe"] = children_cpu()
    edge = first_running(errors, cycles.period)
    measured = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=SETTLED_S)
    following = measure.crossings(data["time"], data["v(xchip.div)"], corner.vdd / 2)
    following = following[following > cycles.tdiv[edge]]
    if following.size == 0:
        raise MeasureError("the probe ends before the divider edge that follows its first running comparison")
    log(f"probe: t_div {cycles.tdiv[edge] * 1e9:.4f} ns, error {errors[edge] * 1e12:.1f} ps with the "
        f"guessed reference, DCO at {measured / 1e9:.6f} GHz")
    if rate_cpu:
        log(f"the whole loop's first 20 ns took {rate_cpu:.0f} s of CPU")

    # retune, and move the probe's edge to where the retuned DCO puts it
    expected = retune(presets, measured, step)
    first = errors[edge] + cycles.tdiv[edge] * (measured / expected - 1)
    log(f"fine preset now {presets.dco_fine} and {presets.fraction}/256, error {first * 1e12:.1f} ps "
        f"with the guessed reference")

    # balance probe at the fitted balance, up to the TDC word of the first running comparison
    balance_ref = place_reference(guess, first, 0.0)
    balance_stop = following[0] * measured / expected + WORD_READ_S + BALANCE_MARGIN_S
    balance_code = presets.dco_fine + presets.fraction / 256
    data, cycles, errors, balance_cpu, _ = open_probe(
        corner, folder, mode, plant, presets, "balance", balance_ref, balance_stop, gains, words=True)
    spent["balance"] = children_cpu()
    if len(errors) <= edge:
        raise MeasureError(f"the balance probe holds {len(errors)} comparisons, not the probe's running "
                           f"comparison {edge}")
    settled = settled_phase(errors[edge:edge + 1], cycles.tdc[edge:edge + 1], gain, tdc_lsb)
    log(f"balance probe: error {errors[edge] * 1e12:.2f} ps, TDC {cycles.tdc[edge]:+d}; the loop settles "
        f"at {settled * 1e12:.2f} ps")

    # the DCO's gain from both probes, over the codes that the balance probe's DCO took
    averaged = mean_code(data, corner.vdd, SETTLED_S)
    balanced = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=SETTLED_S)
    if abs(averaged - start_code) >= 2:
        gain_hz = (balanced - measured) / (averaged - start_code)
        if not 0.5 * step < gain_hz < 2 * step:
            raise MeasureError(f"the DCO moved {gain_hz / 1e3:.0f} kHz a code between the probes, against "
                               f"{step / 1e3:.0f} kHz in its tuning deck")
        step = gain_hz
    presets.dco_fine, presets.fraction = preset_for(start_code, measured, step)
    final = measured + (presets.dco_fine + presets.fraction / 256 - start_code) * step
    running_error = errors[edge] + cycles.tdiv[edge] * (balanced / final - 1)
    log(f"balance probe's DCO at {balanced / 1e9:.6f} GHz over a mean code of {averaged:.3f} "
        f"(preset {balance_code:.3f}): {step / 1e3:.1f} kHz a code, fine preset now {presets.dco_fine} "
        f"and {presets.fraction}/256")

    # place the reference for the initial error against the settled phase
    ref_delay = place_reference(balance_ref, running_error, settled + mode.initial_error_s)
    stop = RELEASE_S + mode.cycles / REFERENCE_HZ + WORD_READ_S + BALANCE_MARGIN_S
    minutes = probe_cpu / 60 * stop / PROBE_S
    log(f"main run {stop * 1e9:.1f} ns, about {minutes:.0f} CPU minutes from the probe")

    # closed loop
    build_logic(presets, folder, plant.behavioural)
    cpu = run_ngspice(mode.deck(corner, folder, "loop", ref_delay, stop, plant), "closed loop")
    spent["closed"] = children_cpu()
    data = measure.read_wrdata(folder / "loop.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    errors = phase_errors(cycles, gains)
    for index, (error, tdc, lock, fine) in enumerate(zip(errors, cycles.tdc, cycles.lock, cycles.fine)):
        log(f"cycle {index:2d}: error {error * 1e12:7.2f} ps, TDC {tdc:+d}, DCO fine {fine}, lock {lock}")
    with open(folder / "loop_cycles.csv", "w") as table:
        table.write("cycle,tdiv_ns,error_ps,tdc_lsb,coarse,dco_fine,lock\n")
        for index in range(len(errors)):
            table.write(f"{index},{cycles.tdiv[index] * 1e9:.5f},{errors[index] * 1e12:.3f},{cycles.tdc[index]},"
                        f"{cycles.m[index]},{cycles.fine[index]},{cycles.lock[index]}\n")
    held = measure.held_cycles(cycles.lock)

    # Errors are taken from the phase the loop settles to, because the TADR balances a few
    # picoseconds away from its standalone deck with the fine DTC's edge at its input.
    locked = float(np.mean(errors[-10:]))
    settled_errors = errors[first_running(errors, cycles.period):] - locked
    initial = float(settled_errors[0])
    log(f"settled at {locked * 1e12:.2f} ps against {settled * 1e12:.2f} ps from the balance probe; "
        f"initial error {initial * 1e12:.2f} ps")
    drift = None
    if held > 1:
        drift = float(np.polyfit(np.arange(held), errors[-held:], 1)[0])

    # model from the same initial error, with the blocks measured here
    from arkspread import model
    # The band table only places the preset band and code at the target; the step response never
    # leaves that band.
    centre = TARGET_HZ - (presets.dco_fine - model.FINE_MID) * step
    bands = tuple(centre + (index - band) * 16e6 for index in range(32))
    blocks = model.Blocks(band_hz=bands, fine_hz_per_code=(step,) * 32, tadr_gain=gain, tadr_positive=positive,
                          tadr_negative=negative, tadr_null_s=offset / gain, fine_dtc_lsb_s=lsb,
                          tdc_lsb_s=tdc_lsb, tdc_offset_s=tdc_offset)
    predicted = model.step_response(blocks, presets.parameters(), initial, settled_errors.size)
    record = {"blocks": {name: getattr(blocks, name) for name in ("tadr_gain", "tadr_positive", "tadr_negative",
                                                                  "tadr_null_s", "fine_dtc_lsb_s", "tdc_lsb_s",
                                                                  "tdc_offset_s")},
              "step": step, "presets": presets.parameters(), "initial_error_s": initial,
              "run_errors_s": [float(error) for error in settled_errors]}
    (folder / "step_response.json").write_text(json.dumps(record, indent=1) + "\n")
    for index, (run_error, model_error) in enumerate(zip(settled_errors, predicted)):
        log(f"step response {index:2d}: run {run_error * 1e12:6.2f} ps, model {model_error * 1e12:6.2f} ps")

    # CPU of each part, in P where the run measured P
    parts = {name: spent[name] - spent[before] for before, name in zip(spent, list(spent)[1:])}
    total = spent["closed"] - spent["start"]
    if rate_cpu:
        log("CPU: " + ", ".join(f"{name} {seconds:.0f} s ({seconds / rate_cpu:.2f} P)" for name, seconds in parts.items())
            + f", {total:.0f} s in all ({total / rate_cpu:.2f} P)")

    # The drift over the held cycles exists only where the lock flag held.
    figures = {
        "held_cycles": held,
        "initial_error_ps": abs(initial) * 1e12,
        "final_error_ps": float(np.max(np.abs(errors[-10:] - locked))) * 1e12,
        "model_error_pct": model.agreement_pct(predicted, settled_errors, initial),
        "mosfets": instances,
        "mosfet_devices": devices,
        "probe_cpu_s_per_ns": probe_cpu / (PROBE_S * 1e9),
        "cpu_minutes": cpu / 60,
        "fits_cpu_s": parts["fits"],
        "probes_cpu_s": parts["probe"] + parts["balance"],
        "closed_cpu_s": parts["closed"],
    }
    if held > 0:
        figures["lock_cycle"] = len(cycles.lock) - held
    if rate_cpu:
        figures["probe_cpu_s"] = rate_cpu
        figures["cost_p"] = total / rate_cpu
    if drift is not None:
        figures["drift_ps_per_cycle"] = drift * 1e12
    return figures
