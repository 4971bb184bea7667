"""Logic bench cases"""

import math
from dataclasses import replace

import cocotb

from arkspread import model
from figures import alignment, delay_us, first_difference, loop_gain, mean_error_lsb, monitor_reading, rms_error_pct
from harness import (ACQUIRE, ACQUIRE_GAINS, BRANCH_LMS, CONTROL, DTC_GAINS, FAILED, FINE_LMS, FREQUENCY, LOCKED, MEASURED, MONITOR,
                     MONITOR_LIMITS, SEARCH, Harness, Report, control_word, say, settings, value_of)
from plant import Plant, Ramp, centred, count_at
import replay

N = model.PRODUCT_N
TARGET_HZ = N * model.REFERENCE_HZ
NOMINAL = model.Blocks()
COLD_START_CYCLES = 30000   # 300 us
HOLD_CYCLES = 2048
LOOP_GAIN = 4000 / 65536    # tracking KP at reset, loop gain per cycle
# A step that saturates the TDC moves the fine word by more than a code in the first corrected interval.
STEP_S = 12e-12


def true_gains(blocks, band):
    """Fine gain, DCO gain and TDC gain in the register units, from the plant's own blocks."""
    period = 1 / TARGET_HZ
    fine = period / blocks.fine_dtc_lsb_s * 16
    dco = model.REFERENCE_HZ / blocks.fine_hz_per_code[band] * 16
    tdc = blocks.tadr_gain * blocks.fine_dtc_lsb_s / blocks.tdc_lsb_s * 4096
    return fine, dco, tdc


def within(value, expected, fraction):
    return abs(value - expected) <= fraction * abs(expected)


def nearest_band(blocks, frequency_hz, code=model.FINE_MID):
    return min(range(32), key=lambda band: abs(blocks.dco_hz(band, code) - frequency_hz))


def expected_band(blocks, n=N):
    best, _, _ = model.band_search(lambda band: count_at(blocks, band), model.search_target(model.word_of(n)))
    return best


async def cold_start(logic, report, blocks, seed=11, belief=NOMINAL, record=False):
    """Full start-up from enable; check the calibration against the plant's blocks."""
    plant = Plant(blocks, seed=seed)
    logic.recorder = replay.handles(logic.dut) if record else None
    await logic.begin(plant, settings(belief), control_word())
    status = await logic.wait_state({LOCKED, FAILED}, COLD_START_CYCLES)
    locked = report.check(status.state == LOCKED and value_of(logic.dut.lock) and not value_of(logic.dut.lol),
                          f"start-up ends in LOCKED with the lock pin high and lol low (state {status.state}, "
                          f"failure {status.failure})")
    if not locked:
        return None
    band = value_of(logic.dut.band)
    lock_time = logic.pin_rose("lock")
    measured = await logic.read(MEASURED)
    fine_lms = await logic.read(FINE_LMS) & 0xFFFF
    branch = await logic.read(BRANCH_LMS)
    fine, dco, tdc = true_gains(blocks, band)
    say(f"  band {band}, trim {value_of(logic.dut.trim)}, lock pin at {lock_time * 1e6:.1f} us, "
        f"DCO gain {measured & 0xFFFF} ({dco:.0f}), TDC gain {measured >> 16} ({tdc:.0f}), "
        f"fine gain {fine_lms} ({fine:.0f}), branch gains {branch >> 16} and {branch & 0xFFFF}")
    report.check(band == expected_band(blocks), f"band {band} is the nearer bracketing band")
    period = plant.period(band, model.FINE_MID)
    report.check(value_of(logic.dut.trim) == plant.ramp.first_inside(period), "trim is the first code inside the window")
    report.check(within(measured & 0xFFFF, dco, 0.10), "measured DCO gain within 10%")
    report.check(within(measured >> 16, tdc, 0.20), "measured TDC gain within 20%")
    report.check(within(fine_lms, fine, 0.03), "LMS fine-DTC gain within 3%")
    report.check(within(branch >> 16, fine * blocks.tadr_positive, 0.03)
                 and within(branch & 0xFFFF, fine * blocks.tadr_negative, 0.03), "LMS branch gains within 3%")
    report.check(lock_time is not None and lock_time < 250e-6, "lock pin within 250 us of enable")

    # proportional gain, normalized by the measured gains
    kp = value_of(logic.dut.core.filter.kp_used) / (1 << model.FILTER_FRACTION_BITS)
    code = value_of(logic.dut.dco_fine)
    gain = loop_gain(kp, blocks.fine_hz_per_code[band], blocks.dco_hz(band, code), blocks.tdc_lsb_s, blocks.tadr_gain)
    report.check(within(gain, LOOP_GAIN, 0.20), f"tracking loop gain {gain:.4f} within 20% of {LOOP_GAIN:.4f}")

    # hold
    start = logic.now()
    await logic.cycles(HOLD_CYCLES)
    errors = logic.errors_after(start)
    report.check(value_of(logic.dut.lock) and logic.pin_rose("lol") is None
                 and max(abs(error) for error in errors) <= 4,
                 f"lock holds {HOLD_CYCLES} cycles with every error within 4 LSB")
    return plant


def check_against_model(logic, report, what):
    """The model's logic classes on the RTL's inputs, every clk_fb edge since reset."""
    try:
        result = replay.replay(logic.trace)
    except (replay.ReplayError, model.ModelError) as error:
        report.check(False, f"{what}: the trace replays through the model ({error})")
        return
    for line in result.first:
        say(f"  differs: {line}")
    compared = ", ".join(f"{module} {count}" for module, count in sorted(result.compared.items()))
    say(f"  compared with the model: {compared}")
    modules = {"filter gains", "loop filter", "dtc codes", "lms", "spread", "lock detect", "tdc gain", "dco gain"}
    report.check(result.total == 0 and modules <= set(result.compared) and len(logic.trace) > 10000,
                 f"{what}: filter, DTC codes, LMS, spread feed-forward, lock detect and gain measurements "
                 f"equal the model's edge by edge over {len(logic.trace)} edges ({result.total} differ)")


def check_sequence(logic, report):
    """Sequencer order, and the measurement lengths against the model's sequence."""
    states = [state for _, state in logic.states]
    report.check(states == replay.STATE_ORDER, f"the sequencer goes through states {states}")
    trace = logic.trace
    sequence = model.Sequence()

    def edges(start_flag, end_flag):
        starts = [k for k, t in enumerate(trace) if t[start_flag]]
        ends = [k for k, t in enumerate(trace) if t[end_flag]]
        return ends[0] - starts[0] if starts and ends else None

    dco = edges("measure_dco", "dco_done")
    tdc = edges("measure_tdc", "tdc_done")
    expected_dco = 2 * sequence.dco_average + sequence.dco_settle + 1
    expected_tdc = model.TdcGain.CYCLES + model.TdcCorrelator.LAG + 1
    report.check(dco == expected_dco and tdc == expected_tdc,
                 f"DCO-gain step {dco} and TDC-gain step {tdc} edges, the model's {expected_dco} and {expected_tdc}")


@cocotb.test()
async def case_cold_start(dut):
    logic = Harness(dut)
    report = Report("cold_start")
    plant = await cold_start(logic, report, NOMINAL, record=True)
    if plant is not None:
        # refused write
        refused = await logic.write(FREQUENCY, model.word_of(31.5), refusal=True)
        await logic.cycles(256)
        status = await logic.status()
        word = await logic.read(FREQUENCY)
        report.check(refused and status.refused and word == model.word_of(N) and status.lock,
                     "an out-of-range word is refused and the loop stays locked")

        # spread with the feed-forward, two triangles
        await logic.write(CONTROL, control_word(spread=True))
        start = logic.now()
        await logic.cycles(6400)
        run = [comparison for comparison in logic.comparisons if comparison.time >= start]
        lowest = min(1 / comparison.period for comparison in run)
        depth = 1 - lowest / TARGET_HZ
        report.check(0.0045 < depth < 0.0055, f"spread reaches {depth * 100:.3f}% down")
        report.check(value_of(dut.lock) and logic.pin_rose("lol") is None
                     and max(abs(comparison.error) for comparison in run) <= 4
                     and all(0 < comparison.codes.dco_fine < 511 for comparison in run),
                     "lock holds through the spread with the fine word off its ends")
        check_sequence(logic, report)
        check_against_model(logic, report, "cold start at N = 30.5 with spread")
        logic.recorder = None

        # stopped reference
        last = logic.stop_reference()
        rose = await logic.wait_pin("lol", 500)
        if report.check(rose is not None, "lol rises after the reference stops"):
            report.figure("lol_delay_us", delay_us(last, rose))
        await logic.cycles(1)
        report.check(not value_of(dut.lock), "lock pin falls with the reference")
    await logic.end()
    report.write()


async def tdc_lsb_case(dut, name, scale):
    logic = Harness(dut)
    report = Report(name)
    blocks = replace(NOMINAL, tdc_lsb_s=NOMINAL.tdc_lsb_s * scale)
    await cold_start(logic, report, blocks, seed=12)
    await logic.end()
    report.write()


@cocotb.test()
async def case_range_starts(dut):
    """Normal starts at both ends of the legal range, spread off, every register at reset but FREQUENCY.

    At N = 29.6 no comparison of the commanded word is free of a coarse step, so the start also
    shows the acquisition and training words, which the trace replays through the model.
    """
    logic = Harness(dut)
    report = Report("range_starts")
    for n, record in ((29.6, True), (30.96, False)):
        plant = Plant(NOMINAL, seed=23)
        logic.recorder = replay.handles(logic.dut) if record else None
        await logic.begin(plant, [(FREQUENCY, model.word_of(n))], control_word())
        status = await logic.wait_state({LOCKED, FAILED}, COLD_START_CYCLES)
        lock_time = logic.pin_rose("lock")
        say(f"  N = {n}: state {status.state}, failure {status.failure}, band {value_of(dut.band)}, lock pin at "
            f"{'none' if lock_time is None else f'{lock_time * 1e6:.1f} us'}")
        report.check(status.state == LOCKED and lock_time is not None and lock_time < 250e-6,
                     f"N = {n}: a normal start locks within 250 us")
        if record:
            check_against_model(logic, report, f"normal start at N = {n}")
        logic.recorder = None
    await logic.end()
    report.write()


@cocotb.test()
async def case_tdc_lsb_low(dut):
    await tdc_lsb_case(dut, "tdc_lsb_low", 0.6)


@cocotb.test()
async def case_tdc_lsb_high(dut):
    await tdc_lsb_case(dut, "tdc_lsb_high", 1.6)


async def fine_dtc_case(dut, name, scale, positive, negative):
    # the presets stay those of the nominal fine DTC, so the LMS starts from 1 / scale of the true gain
    logic = Harness(dut)
    report = Report(name)
    blocks = replace(NOMINAL, fine_dtc_lsb_s=NOMINAL.fine_dtc_lsb_s * scale, tadr_positive=positive,
                     tadr_negative=negative)
    await cold_start(logic, report, blocks, seed=15)
    await logic.end()
    report.write()


@cocotb.test()
async def case_fine_dtc_low(dut):
    await fine_dtc_case(dut, "fine_dtc_low", 0.59, 0.97, 1.04)


@cocotb.test()
async def case_fine_dtc_high(dut):
    await fine_dtc_case(dut, "fine_dtc_high", 1.67, 1.04, 0.97)


@cocotb.test()
async def case_branch_mismatch(dut):
    # a short positive and a long negative coarse branch, 10% each, against presets equal to the fine gain
    await fine_dtc_case(dut, "branch_mismatch", 1.0, 0.9, 1.1)


@cocotb.test()
async def case_short_positive_branch(dut):
    # coarse shifts of 0.8 and 1.2 of the ideal, the ends of what the TADR gives over the corners
    await fine_dtc_case(dut, "short_positive_branch", 1.0, 0.8, 1.2)


@cocotb.test()
async def case_short_negative_branch(dut):
    # m = -9 reaches only 0.9 of a period, so the fine codes are lifted by the shortfall
    await fine_dtc_case(dut, "short_negative_branch", 1.0, 1.2, 0.8)


@cocotb.test()
async def case_calibration_fails(dut):
    # The true fine-DTC gain is four times the preset, far beyond the LMS range of half to twice
    # the preset, so no calibration can succeed. Twice the preset would sit on the range's edge.
    logic = Harness(dut)
    report = Report("calibration_fails")
    blocks = replace(NOMINAL, fine_dtc_lsb_s=NOMINAL.fine_dtc_lsb_s / 4)
    await logic.begin(Plant(blocks, seed=13), settings(NOMINAL), control_word())
    status = await logic.wait_state({LOCKED, FAILED}, 3 * COLD_START_CYCLES)
    report.check(status.state == FAILED and status.failure in (9, 10),
                 f"start-up ends in FAILED with an LMS failure (state {status.state}, failure {status.failure})")
    report.check(logic.pin_rose("lock") is None and not status.lock, "the lock pin never rises")
    await logic.end()
    report.write()


@cocotb.test()
async def case_false_lock(dut):
    # The DCO ends 1.5 MHz short of the target at the top fine code, so the loop slips, and a
    # PFD that pairs with the nearest reference edge passes the error through zero every slip.
    logic = Harness(dut)
    report = Report("false_lock")
    band = nearest_band(NOMINAL, TARGET_HZ, code=511)
    blocks = centred(NOMINAL, band, N, -1.5e6, code=511)
    plant = Plant(blocks, seed=14, pairing="nearest", start_error_s=0.0)
    await logic.begin(plant, settings(NOMINAL, preset=(band, model.FINE_MID), lock_count=16),
                      control_word(preset=True, bias_wait=2))
    status = await logic.wait_state({LOCKED, FAILED}, 4600)
    say(f"  {plant.slips} cycle slips, fine word {value_of(dut.dco_fine)}")
    report.check(plant.slips >= 20, f"the loop slips ({plant.slips} slips)")
    report.check(logic.lock_fb_rises == 0, "the lock detector with a count of 16 never asserts")
    report.check(logic.pin_rose("lock") is None, "the lock pin never rises")
    report.check(status.state == FAILED and status.failure == 6,
                 f"acquisition times out (state {status.state}, failure {status.failure})")
    await logic.end()
    report.write()


def model_codes(n, fine_gain, offset, count):
    """Modulus, coarse, sign and fine code of the model's modulator and DTC coder from reset."""
    word = model.word_of(n)
    mash = model.Mash11()
    codes = model.DtcCode(offset)
    sequence = []
    for _ in range(count):
        y, tq = mash.clock(word & model.FRACTION_MASK)
        coarse, sign, fine = codes.clock(tq, fine_gain, fine_gain, fine_gain)
        sequence.append(((word >> model.FRACTION_BITS) + y, coarse, sign, fine))
    return sequence


def filter_mismatches(comparisons, kp, ki):
    """Fine words of the RTL against the model's filter fed the same errors at the logic's latency."""
    loop_filter = model.LoopFilter(model.FINE_MID, 1)
    kp, ki = model.filter_gains(kp, ki, False, model.RATIO_RESET)
    misses = checked = 0
    for edge in range(3, len(comparisons) - 1):
        if not comparisons[edge - 1].ready:
            continue
        expected, _ = loop_filter.clock(comparisons[edge - 3].error, kp, ki)
        checked += 1
        misses += expected != comparisons[edge + 1].codes.dco_fine
    return misses, checked


async def preset_run(logic, n, seed, cycles, step_at=None, step_s=0.0, lock_count=64, blocks=None, **plant_options):
    band = nearest_band(NOMINAL, n * model.REFERENCE_HZ)
    blocks = blocks or centred(NOMINAL, band, n, 0.2e6)
    plant = Plant(blocks, seed=seed, start_error_s=plant_options.pop("start_error_s", 2e-12), **plant_options)
    plant.step_at, plant.step_s = step_at, step_s
    writes = settings(NOMINAL, n=n, preset=(band, model.FINE_MID), lock_count=lock_count)
    await logic.begin(plant, writes, control_word(preset=True, bias_wait=2))
    status = await logic.wait_state({LOCKED, FAILED}, 4200)
    while len(logic.comparisons) < cycles:
        await logic.cycles(64)
    return plant, status, dict(writes)


@cocotb.test()
async def case_alignment(dut):
    logic = Harness(dut)
    report = Report("alignment")
    for n in (30.5, 30.3367):
        plant, status, writes = await preset_run(logic, n, seed=15, cycles=2000)
        report.check(status.state == LOCKED and value_of(dut.lock), f"N {n}: preset start reaches LOCKED")
        comparisons = logic.comparisons
        fine_gain = writes[DTC_GAINS] & 0xFFFF

        # comparison j: modulus, coarse and sign launched on edge j - 1, fine code on edge j
        logic_codes = [(comparisons[j - 1].codes.modulus, comparisons[j - 1].codes.coarse,
                        comparisons[j - 1].codes.sign, comparisons[j].codes.fine)
                       for j in range(1, len(comparisons))]
        reference = model_codes(n, fine_gain, 32, len(logic_codes) + 16)
        shift, misses, compared = alignment(logic_codes, reference, range(-16, 17))
        steps = sorted({comparison.m for comparison in comparisons})
        say(f"  N {n}: coarse codes {steps[0]} to {steps[-1]}, best shift {shift}, "
            f"{misses} of {compared} comparisons differ from the model")
        report.check(misses == 0 and compared > 1500, f"N {n}: every code matches the model, aligned to its comparison")

        # residual after lock
        locked_at = logic.pin_rose("lock")
        errors = logic.errors_after(locked_at) if locked_at is not None else []
        rms = math.sqrt(sum(error * error for error in errors) / len(errors)) if errors else math.inf
        report.check(rms < 1.0 and max(abs(error) for error in errors) <= 4,
                     f"N {n}: the codes cancel TQ in the plant ({rms:.2f} LSB rms after lock)")

        # loop filter, bit for bit
        kp, ki = writes[ACQUIRE_GAINS] & 0xFFFF, writes[ACQUIRE_GAINS] >> 16
        misses, checked = filter_mismatches(comparisons, kp, ki)
        report.check(misses == 0 and checked > 1000,
                     f"N {n}: the fine word matches the model's filter ({misses} of {checked} differ)")
    await logic.end()
    report.write()


def model_latency():
    """Interval, counted from the comparison, whose DCO word the model first moves after a phase step."""
    band = nearest_band(NOMINAL, TARGET_HZ)
    blocks = centred(replace(NOMINAL, noise_s=0.0), band, N)

    def run(step):
        loop = model.Loop(blocks, model.Registers(spread=False), band=band, seed=3)
        loop.run(64)
        loop.lag += step
        loop.run(16)
        return loop.trace.dco_fine

    first = first_difference(run(0.0), run(STEP_S), 64)
    return None if first is None else first - 64


@cocotb.test()
async def case_latency(dut):
    logic = Harness(dut)
    report = Report("latency")
    step_at, step_s = 1400, STEP_S
    runs = []
    for step in (0.0, step_s):
        _, status, writes = await preset_run(logic, N, seed=16, cycles=step_at + 64, step_at=step_at, step_s=step)
        report.check(status.state == LOCKED, f"preset start reaches LOCKED before the step ({step * 1e12:.1f} ps)")
        runs.append([comparison.codes.dco_fine for comparison in logic.comparisons[:step_at + 64]])
    first = first_difference(runs[0], runs[1], 0)
    rtl = None if first is None else first - step_at
    expected = model_latency()
    say(f"  first fine-word change after the step: interval {rtl} in the RTL, {expected} in the model "
        f"(LATENCY {model.LATENCY})")
    report.check(first is not None and first >= step_at, "the runs agree until the step")
    report.check(rtl is not None and rtl == expected == model.LATENCY,
                 "the first correction lands on the same edge in the RTL and the model")
    kp, ki = writes[ACQUIRE_GAINS] & 0xFFFF, writes[ACQUIRE_GAINS] >> 16
    misses, checked = filter_mismatches(logic.comparisons, kp, ki)
    report.check(misses == 0 and checked > 1000, f"the fine word matches the model's filter ({misses} of {checked} differ)")
    await logic.end()
    report.write()


@cocotb.test()
async def case_ramp_trim(dut):
    logic = Harness(dut)
    report = Report("ramp_trim")
    scales = [round(0.80 + 0.01 * step, 2) for step in range(41)] + [0.70, 1.60]
    for scale in scales:
        plant = Plant(NOMINAL, ramp=Ramp(scale=scale), seed=17)
        await logic.begin(plant, settings(NOMINAL), control_word(bias_wait=1))
        status = await logic.wait_state({ACQUIRE, FAILED}, 12000, every=32)
        band = value_of(dut.band)
        expected = plant.ramp.first_inside(plant.period(band, model.FINE_MID))
        chosen = value_of(dut.trim) if status.state == ACQUIRE else None
        if expected is None:
            report.check(status.state == FAILED and status.failure == 5,
                         f"ramp x{scale:.2f}: no code inside, trim fails (state {status.state}, failure {status.failure})")
        else:
            report.check(chosen == expected, f"ramp x{scale:.2f}: trim {chosen}, first code inside {expected}")
    await logic.end()
    report.write()


def bands_from(frequency_hz, low_band, step_hz=12e6):
    return replace(NOMINAL, band_hz=tuple(frequency_hz + (band - low_band) * step_hz for band in range(32)))


@cocotb.test()
async def case_band_ends(dut):
    logic = Harness(dut)
    report = Report("band_ends")
    for end in (0, 31):
        blocks = bands_from(TARGET_HZ - 3e6, end)
        await logic.begin(Plant(blocks, seed=18), settings(NOMINAL), control_word(bias_wait=1))
        status = await logic.wait_state({4, FAILED}, 12000, every=32)
        search = await logic.read(SEARCH)
        report.check(status.state == 4 and search & 31 == end == expected_band(blocks) and value_of(dut.band) == end,
                     f"target in band {end}: the search keeps band {search & 31} (state {status.state})")
    await logic.end()
    report.write()


@cocotb.test()
async def case_outside_bands(dut):
    logic = Harness(dut)
    report = Report("outside_bands")
    # 50 MHz is beyond the reset margin of 10 counts, 40 MHz
    for blocks, failure, what in ((bands_from(TARGET_HZ - 50e6, 31), 4, "above band 31"),
                                  (bands_from(TARGET_HZ + 50e6, 0), 3, "below band 0")):
        await logic.begin(Plant(blocks, seed=19), settings(NOMINAL), control_word(bias_wait=1))
        status = await logic.wait_state({4, FAILED}, 12000, every=32)
        report.check(status.state == FAILED and status.failure == failure and logic.pin_rose("lock") is None,
                     f"target 50 MHz {what}: FAILED with failure {status.failure}, no lock")
    await logic.end()
    report.write()


@cocotb.test()
async def case_dco_dead(dut):
    logic = Harness(dut)
    report = Report("dco_dead")
    await logic.begin(Plant(NOMINAL, dead=True), settings(NOMINAL), control_word(bias_wait=1))
    status = await logic.wait_state({FAILED, LOCKED}, 2048)
    report.check(status.state == FAILED and status.failure == 1,
                 f"a DCO that never starts ends in FAILED with failure {status.failure}")
    report.check(logic.pin_rose("lock") is None and logic.pin_rose("lol") is None, "lock and lol pins stay low")
    await logic.end()
    report.write()


@cocotb.test()
async def case_dco_stops(dut):
    logic = Harness(dut)
    report = Report("dco_stops")
    _, status, _ = await preset_run(logic, N, seed=20, cycles=600)
    report.check(status.state == LOCKED and value_of(dut.lock), "preset start reaches LOCKED with the lock pin high")
    logic.stop_divider()
    await logic.cycles(1)
    last = logic.fb_last
    rose = await logic.wait_pin("lol", 100)
    report.check(rose is not None and delay_us(last, rose) < 1.0, "lol rises within 1 us of the last clk_fb edge")
    await logic.cycles(16)
    status = await logic.status()
    report.check(not value_of(dut.lock) and status.dco_stopped and status.state == FAILED and status.failure == 12,
                 f"lock falls, STATUS shows the DCO stopped and failure {status.failure}")
    await logic.end()
    report.write()


@cocotb.test()
async def case_monitor(dut):
    # The DCO's tuning is cut, so the loop cannot cancel what the TDC is given.
    logic = Harness(dut)
    report = Report("monitor")
    lsb = NOMINAL.tdc_lsb_s
    plant, status, _ = await preset_run(logic, N, seed=21, cycles=200, tuning=False, fixed_hz=TARGET_HZ,
                                        start_error_s=0.0)
    await logic.write(MONITOR_LIMITS, 1024 << 8 | 32)
    means, squares = [], []
    for offset, rms in ((2.5, 0.5), (-3.25, 0.5), (0.0, 1.0), (0.0, 2.5)):
        plant.blocks = replace(NOMINAL, tdc_offset_s=-offset * lsb, noise_s=rms * lsb / NOMINAL.tadr_gain)
        await logic.cycles(2048)
        readings = []
        for _ in range(16):
            readings.append(monitor_reading(await logic.read(MONITOR)))
            await logic.cycles(128)
        status = await logic.status()
        mean = sum(reading[0] for reading in readings) / len(readings)
        square = sum(reading[1] for reading in readings) / len(readings)
        say(f"  offset {offset:+.2f} LSB, rms {rms:.2f} LSB: monitor mean {mean:+.3f}, rms {math.sqrt(square):.3f}")
        means.append((offset, [reading[0] for reading in readings]))
        if offset == 0.0:
            squares.append((rms, [reading[1] for reading in readings]))
        report.check(status.mean_flag == (abs(offset) > 2), f"mean flag {status.mean_flag} at {offset:+.2f} LSB")
        report.check(status.square_flag == (rms * rms + offset * offset > 4),
                     f"square flag {status.square_flag} at {offset:+.2f} LSB, {rms:.2f} LSB rms")
    mean_error = mean_error_lsb(means)
    rms_error = rms_error_pct(squares)
    report.figure("monitor_mean_error_lsb", mean_error)
    report.figure("monitor_rms_error_pct", rms_error)
    report.check(mean_error <= 1.0, "monitor mean within 1 LSB of the injected offset")
    report.check(rms_error <= 15.0, "monitor rms within 15% of the injected rms")
    await logic.end()
    report.write()
