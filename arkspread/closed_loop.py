"""Closed-loop runs on transistors"""

import os
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from arkspread import decks, fits, measure, netlist
from arkspread.bench import (KIT_CELLS, REFERENCE_HZ, ROOT, TARGET_HZ, BenchError, Presets, build_logic,
                             log, run_ngspice, side_by_side)
from arkspread.decks import RELEASE_S, loop_deck
from arkspread.measure import MeasureError

LOOP_GAIN = 0.16
INTEGRAL_SHARE = 128
FINE_OFFSET_S = 45e-12
SETTLED_S = 20e-9
RATE_S = 20e-9
PROBE_S = 66e-9


@dataclass
class Plant:
    """The DCO preset that a closed-loop run starts from, and the netlist it runs."""
    band: int
    code: int
    step: float
    loaded: float
    cells: Path = None
    osdi: Path = None
    behavioural: bool = False


@dataclass
class Mode:
    """A closed-loop bench: its cycles, initial error, plant fit and deck writer.

    plant(corner, folder) returns a Plant, and deck(corner, folder, name, ref_delay, stop, plant)
    writes a deck whose waveform file is folder / f"{name}.txt".
    """
    name: str
    cycles: int
    initial_error_s: float
    plant: object
    deck: object


def loaded_dco(corner, folder):
    """Band, fine code and step from the tuning deck, and the frequency at that code in a 20 ns
    open-loop run of the whole loop, whose loads the tuning deck only stands in for."""
    band, code, step = fits.choose_band(corner, folder)
    presets = Presets(band=band, dco_fine=code, kp=0, ki=0)
    build_logic(presets, folder)
    run_ngspice(loop_deck(corner, folder, "rate", RELEASE_S, RATE_S), "20 ns probe")
    data = measure.read_wrdata(folder / "rate.txt")
    loaded = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=RATE_S / 2)
    return Plant(band, code, step, loaded)


def transistor_deck(corner, folder, name, ref_delay, stop, plant):
    return loop_deck(corner, folder, name, ref_delay, stop)


# The loop settles 3 to 5 ps from the fitted balance, so 13 ps leaves the whole loop at least
# 8 ps from the settled phase.
WHOLE_LOOP = Mode("loop", 50, 13e-12, loaded_dco, transistor_deck)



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


def edges(data, vdd, start):
    """Collect each divider cycle after start."""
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
    for edge, next_edge in zip(div[:-1], div[1:]):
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
        bits = [sample(data, f"v(xchip.q{bit})", [next_edge + WORD_READ_S], vdd)[0] for bit in range(16)]
        lock = sample(data, "v(lock)", [edge + 3e-9], vdd)[0]
        fine = sum(sample(data, f"v(xchip.fine{bit})", [edge + 3e-9], vdd)[0] << bit for bit in range(9))
        rows.append((tdiv[0], ref[0], -coarse if sign else coarse, measure.tdc_decode(bits), lock, fine))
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



def loop(corner, mode=WHOLE_LOOP):
    folder = corner.folder
    presets = Presets()

    # preset runs side by side, each in its own folder
    # The TADR fit searches its trim codes four at a time here, because it lies on the bench's
    # critical path.
    jobs = {"tadr": partial(fits.tadr_gains, workers=4), "tdc": fits.tdc_fit, "fine_dtc": fits.fine_dtc_lsb,
            "dco": mode.plant}
    results = side_by_side(corner, jobs, "preset", workers=len(jobs))
    plant = results["dco"]
    band, code, step, loaded = plant.band, plant.code, plant.step, plant.loaded
    presets.band, presets.dco_fine = band, code

    # count the transistors of the netlist that runs
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    bodies = netlist.read_subcircuits([kit, plant.cells] if plant.cells else [kit, corner.cells, ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")
    log(f"preset band {band}, fine {code}, {step / 1e3:.0f} kHz a code")

    # retune to the frequency that the loaded DCO gave
    presets.dco_fine = code + int(round((TARGET_HZ - loaded) / step))
    if not 0 <= presets.dco_fine <= 511:
        raise BenchError(f"the loaded DCO needs fine code {presets.dco_fine}, outside 0 to 511")
    log(f"loaded DCO at {loaded / 1e9:.5f} GHz, fine preset now {presets.dco_fine}")

    # DTC gains from the blocks at this corner
    fit, lsb = results["tadr"], results["fine_dtc"]
    tdc_lsb, tdc_offset = results["tdc"]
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
    presets.kp = int(round(4096 * LOOP_GAIN / (per_code * gain / tdc_lsb)))
    presets.ki = max(1, presets.kp // INTEGRAL_SHARE)
    log(f"TDC LSB {tdc_lsb * 1e12:.2f} ps: KP {presets.kp}/4096, KI {presets.ki}/4096 codes per TDC LSB")

    # open-loop probe: the retuned DCO's frequency, the divider's phase and the CPU rate
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0})
    build_logic(probe, folder, plant.behavioural)
    guess = RELEASE_S
    probe_cpu = run_ngspice(mode.deck(corner, folder, "probe", guess, PROBE_S, plant),
                            "open-loop probe")
    data = measure.read_wrdata(folder / "probe.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    errors = phase_errors(cycles, gains)
    edge = first_running(errors, cycles.period)
    first = errors[edge]
    log(f"probe: t_div {cycles.tdiv[edge] * 1e9:.4f} ns, error {first * 1e12:.1f} ps with the guessed reference")

    # Set the last fraction of a code, which the loop's integral would otherwise take longer to
    # find than the run lasts, and move the probe's edge to where the retuned DCO puts it.
    measured = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=SETTLED_S)
    wanted = presets.dco_fine + (TARGET_HZ - measured) / step
    if not 0 <= wanted < 511:
        raise BenchError(f"the loaded DCO needs fine code {wanted:.2f}, outside 0 to 511")
    presets.dco_fine = int(np.floor(wanted))
    presets.fraction = min(255, int(round((wanted - presets.dco_fine) * 256)))
    retuned = measured + (presets.dco_fine + presets.fraction / 256 - probe.dco_fine) * step
    first += cycles.tdiv[edge] * (measured / retuned - 1)
    log(f"probe DCO at {measured / 1e9:.6f} GHz, fine preset now {presets.dco_fine} and "
        f"{presets.fraction}/256, error {first * 1e12:.1f} ps with the guessed reference")

    # place the reference for the initial error
    ref_delay = guess + first - mode.initial_error_s
    while ref_delay > RELEASE_S:
        ref_delay -= 1 / REFERENCE_HZ
    while ref_delay < RELEASE_S - 1 / REFERENCE_HZ:
        ref_delay += 1 / REFERENCE_HZ
    stop = RELEASE_S + mode.cycles / REFERENCE_HZ
    minutes = probe_cpu / 60 * stop / PROBE_S
    log(f"main run {stop * 1e9:.0f} ns, about {minutes:.0f} CPU minutes from the probe")

    # closed loop
    build_logic(presets, folder, plant.behavioural)
    cpu = run_ngspice(mode.deck(corner, folder, "loop", ref_delay, stop, plant), "closed loop")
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
    settled = errors[first_running(errors, cycles.period):] - locked
    initial = float(settled[0])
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
    predicted = model.step_response(blocks, presets.parameters(), initial, settled.size)
    for index, (run_error, model_error) in enumerate(zip(settled, predicted)):
        log(f"step response {index:2d}: run {run_error * 1e12:6.2f} ps, model {model_error * 1e12:6.2f} ps")
    # The drift over the held cycles exists only where the lock flag held.
    figures = {
        "held_cycles": held,
        "initial_error_ps": abs(initial) * 1e12,
        "final_error_ps": float(np.max(np.abs(errors[-10:] - locked))) * 1e12,
        "model_error_pct": model.agreement_pct(predicted, settled, initial),
        "mosfets": instances,
        "mosfet_devices": devices,
        "probe_cpu_s_per_ns": probe_cpu / (PROBE_S * 1e9),
        "cpu_minutes": cpu / 60,
    }
    if drift is not None:
        figures["drift_ps_per_cycle"] = drift * 1e12
    return figures

