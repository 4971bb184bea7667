"""Loop model"""

from dataclasses import replace

import numpy as np
import pytest

from arkspread import model
from arkspread.model import ModelError

# 18 MHz band steps, and the fine range of the first cut at tt (150 kHz a code, 76.6 MHz) where
# clipping is checked, narrower than the 260 kHz a code of the tt fit
NARROW = (150e3,) * 32
BAND_STEP_HZ = 18e6
CENTRE_HZ = (model.PRODUCT_N - model.SPREAD_DEPTH * model.PRODUCT_N / 2) * model.REFERENCE_HZ


def blocks_about(frequency_hz, offset_bands=0.0, **changes):
    """Blocks whose band 16 sits offset_bands band steps above frequency_hz at mid-code."""
    bands = tuple(frequency_hz + (band - 16 + offset_bands) * BAND_STEP_HZ for band in range(32))
    return replace(model.Blocks(band_hz=bands), **changes)


def say(message):
    print(f"model test: {message}", flush=True)


# Logic modules

def test_mash_error_is_the_divider_deviation():
    mash = model.Mash11()
    frac = model.word_of(0.3367)
    deviation = 0
    for cycle in range(200):
        y, tq = mash.clock(frac)
        assert tq == deviation
        assert -model.FRACTION_ONE < tq < model.FRACTION_ONE
        deviation += y * model.FRACTION_ONE - frac


def test_mash_rejects_a_word_outside_24_bits():
    with pytest.raises(ModelError):
        model.Mash11().clock(1 << 24)


def test_dtc_codes_cancel_tq():
    codes = model.DtcCode(fine_offset=32)
    gain = 2000 << model.GAIN_FRACTION_BITS
    for value in (0.0, 0.1, 0.49, 0.5, -0.3, -0.99, 0.99):
        tq = int(value * model.FRACTION_ONE)
        coarse, sign, fine = codes.clock(tq, gain, gain, gain)
        step = -coarse if sign else coarse
        assert step == int(np.floor(value * 8))
        assert abs((fine - 32) / 2000 + step / 8 - value) < 2 / 2000


def test_dtc_coarse_code_follows_the_branch_gains():
    codes = model.DtcCode(fine_offset=32)
    one = model.FRACTION_ONE

    # short positive branch: m = 9 holds 15/16 of a period, and the fine share is the rest
    codes.clock(15 * one // 16, 1600 << 4, 1280 << 4, 1600 << 4)
    assert (codes.m, codes.fine) == (9, 32 + 1500 - 1440)

    # long positive branch: six steps, the share in the upper half of the seventh
    codes.clock(63 * one // 64, 1600 << 4, 1920 << 4, 1600 << 4)
    assert (codes.m, codes.fine, codes.upper) == (6, 32 + 1575 - 1440, True)

    # Short negative branch: m = -9 falls 60 codes short at TQ = -15/16, and every code is lifted
    # by the 160-code shortfall at TQ = -1.
    assert model.DtcCode.headroom(1600 << 4, 1280 << 4) == 160 * 128
    codes.clock(-15 * one // 16, 1600 << 4, 1600 << 4, 1280 << 4)
    assert (codes.m, codes.fine) == (-9, 32 + 160 - 60)
    codes.clock(0, 1600 << 4, 1600 << 4, 1280 << 4)
    assert (codes.m, codes.fine) == (0, 32 + 160)

    # long negative branch
    codes.clock(int(-0.5 * one), 1600 << 4, 1600 << 4, 1920 << 4)
    assert (codes.m, codes.fine, codes.upper) == (-4, 32 + 960 - 800, True)


def test_dtc_codes_stay_within_one_branch_step():
    rng = np.random.default_rng(3)
    fine_gain = 1640 << 4
    for positive, negative in ((1312, 1968), (1968, 1312), (1312, 1312), (1968, 1968)):
        codes = model.DtcCode(fine_offset=32)
        headroom = model.DtcCode.headroom(fine_gain, negative << 4) / 128
        for tq in rng.integers(-model.FRACTION_ONE + 1, model.FRACTION_ONE, 2000):
            codes.clock(int(tq), fine_gain, positive << 4, negative << 4)
            branch = negative if codes.m < 0 else positive
            share = codes.fine - 32 - headroom
            assert abs(codes.m) <= model.TADR_CODES and 0 < codes.fine < 511
            assert abs(codes.m * branch / 8 + share - 1640 * tq / model.FRACTION_ONE) <= 1
            if abs(codes.m) < model.TADR_CODES:
                assert -1 <= share <= branch / 8 + 1


def test_lms_reach_known_answers_in_both_orders():
    assert model.Lms.reach(16000, 16000, 16000, 32) == 32 * 128 + 16000
    assert model.Lms.reach(16000, 12800, 16000, 32) == 32 * 128 + 16000
    assert model.Lms.reach(16000, 16000, 12800, 32) == 32 * 128 + 12800 + 16000
    assert model.Lms.reach(16000, 19200, 16000, 32) == model.Lms.reach(16000, 16000, 19200, 32) == 32 * 128 + 19200
    assert model.Lms.reach(16000, 9600, 16000, 32) == 32 * 128 + 128000 - 86400
    assert model.Lms(16000, 16000, 16000, fine_offset=400).out_of_range((16000, 16000, 16000))
    assert not model.Lms(16000, 16000, 16000, fine_offset=370).out_of_range((16000, 16000, 16000))


def test_lms_sign_stages_shrink_then_turn_to_sign_data():
    lms = model.Lms(16000, 16000, 16000, shift=0, loop_sign=1)

    # stage 4: 32 LSB, the branches follow the fine step and a positive step takes its own
    lms.clock(-3, 1, 4, True)
    assert lms.gains() == (16032, 16000, 16032)
    for _ in range(model.Lms.WINDOW - 1):
        lms.clock(0, 0, 0, False)
    assert not lms.settled

    # stage 3: 16 LSB, a saturated word counts, the fine share below half moves the other way
    lms.clock(-8, -1, 0, True)
    assert lms.gains() == (16016, 15984, 16032)
    for _ in range(3 * model.Lms.WINDOW - 1):
        lms.clock(0, 0, 0, False)
    assert lms.stage == 0 and not lms.settled

    # sign data: the error's size, and a saturated word skipped
    lms.clock(-3, 0, 4, True)
    assert lms.gains() == (16019, 15984, 16032)
    lms.clock(-8, 1, 4, True)
    assert lms.gains() == (16019, 15984, 16032)
    for _ in range(model.Lms.WINDOW - 2):
        lms.clock(0, 0, 0, False)
    assert lms.settled


def test_lms_loop_sign_swaps_the_step():
    lms = model.Lms(16000, 16000, 16000, loop_sign=0)
    lms.clock(-3, -1, 4, True)
    assert lms.gains() == (15968, 15968, 15936)


def test_lms_branches_move_with_the_change_of_step_and_error():
    lms = model.Lms(16000, 16000, 16000)

    # sign steps of 32 LSB times each branch's change of step, against a rising error
    lms.clock(2, 4, False, False, (-1, 1))
    assert lms.gains() == (16000, 16096, 16000)
    lms.clock(2, -3, False, False, (-1, 1))
    assert lms.gains() == (16000, 16064, 15904)

    # sign data: an error held by the loop moves neither branch, a change moves one by its size
    lms.stage = 0
    lms.clock(5, 3, False, False, (5, 2))
    assert lms.gains() == (16000, 16064, 15904)
    lms.clock(5, 3, False, False, (2, 1))
    assert lms.gains() == (16000, 16067, 15904)
    lms.clock(5, -2, False, False, (-8, 1))
    assert lms.gains() == (16000, 16067, 15904)


def test_lms_range_is_half_to_twice_the_preset_and_the_fine_gain():
    assert not model.Lms.outside(8000, 16000) and model.Lms.outside(7999, 16000)
    assert not model.Lms.outside(32000, 16000) and model.Lms.outside(32001, 16000)
    lms = model.Lms(16000, 16000, 16000)
    lms.pos = 32001 << model.LMS_EXTRA_BITS
    lms.clock(-3, 1, 4, True)
    assert lms.failed and lms.gains()[1] == 32001

    # branches are judged against the fine gain, not their presets
    lms = model.Lms(16000, 16000, 16000)
    lms.fine = lms.pos = 30000 << model.LMS_EXTRA_BITS
    lms.neg = 36000 << model.LMS_EXTRA_BITS
    assert lms.in_range()
    lms.neg = 14999 << model.LMS_EXTRA_BITS
    assert not lms.in_range()


def test_loop_filter_sign_and_rails():
    raising = model.LoopFilter(preset=256, loop_sign=1)
    for _ in range(10):
        code, _ = raising.clock(-4, 1 << 20, 1 << 18)
    assert code > 256
    railed = model.LoopFilter(preset=256, loop_sign=1)
    for _ in range(5000):
        railed.clock(-8, 1 << 20, 1 << 20)
    assert railed.dco_fine == 511 and railed.at_end
    code, _ = railed.clock(8, 1 << 20, 1 << 20)
    assert code < 511


def test_lock_after_exactly_the_count():
    detector = model.LockDetect(lock_count=64)
    flags = [detector.clock(2) for _ in range(70)]
    assert flags.index(True) == 63


def test_held_comparisons_leave_the_lock_count():
    detector = model.LockDetect(lock_count=16)
    for k in range(30):
        detector.clock(0 if k % 2 == 0 else 8, hold=k % 2 == 1)
    assert not detector.lock
    detector.clock(0)
    assert detector.lock
    for _ in range(8):
        detector.clock(8, hold=True)
    assert detector.lock
    detector.clock(0, valid=False, hold=True)
    assert not detector.lock


def test_lock_is_lost_after_four_misses_only():
    detector = model.LockDetect(lock_count=4)
    for _ in range(4):
        detector.clock(0)
    assert detector.lock
    for _ in range(3):
        detector.clock(8)
    assert detector.lock
    detector.clock(8)
    assert not detector.lock


def test_spread_period_and_depth():
    spread = model.Spread.for_channel()
    spread.enabled = True
    offsets = [spread.clock() for _ in range(3 * 3125)]
    assert min(offsets) == -spread.depth
    assert (spread.step, spread.half_period) == (1638, 1562)
    assert spread.depth / model.FRACTION_ONE == pytest.approx(0.1525, rel=1e-4)
    returns = [index for index in range(1, len(offsets)) if offsets[index] == 0 and offsets[index - 1] < 0]
    period = np.diff(returns).mean()
    assert model.REFERENCE_HZ / period == pytest.approx(32e3, rel=0.01)


def test_band_search_picks_the_nearer_bracketing_band():
    counts = [700 + 5 * band for band in range(32)]
    band, trials, _ = model.band_search(lambda band: counts[band], 762 << 4)
    assert trials == [16, 8, 12, 14, 13]
    assert band == 12
    band, _, _ = model.band_search(lambda band: counts[band], 764 << 4)
    assert band == 13
    band, trials, _ = model.band_search(lambda band: counts[band], 600 << 4)
    assert band == 0 and trials[-1] == 0


def test_search_fails_only_beyond_the_margin_at_an_end_band():
    counts = [700 + 5 * band for band in range(32)]
    top = (counts[31] + 4) << 4
    for target, margin, failure in ((top, 4, 0), (top + 1, 4, 4), (top + 1, 5, 0)):
        band, _, found = model.band_search(lambda band: counts[band], target)
        assert band == 31 and model.search_failure(band, found, target, margin) == failure
    bottom = (counts[0] - 4) << 4
    for target, margin, failure in ((bottom, 4, 0), (bottom - 1, 4, 3), (bottom - 1, 5, 0)):
        band, _, found = model.band_search(lambda band: counts[band], target)
        assert band == 0 and model.search_failure(band, found, target, margin) == failure
    band, _, found = model.band_search(lambda band: counts[band], 762 << 4)
    assert model.search_failure(band, found, 762 << 4, 0) == 0


def test_fine_start_cancels_the_count_error():
    """One count at 6400 (400 codes a unit of N) is 16 codes, less the truncation of 1/6400."""
    assert model.fine_start(16, 6400) == 256 + 15
    assert model.fine_start(-16, 6400) == 256 - 16
    assert model.fine_start(16 * 40, 6400) == 511
    assert model.fine_start(-16 * 40, 6400) == 0
    assert model.fine_start(0, 6400, 300) == 300


def test_search_target_has_four_fraction_bits():
    assert model.search_target(model.word_of(30.5)) == 762 * 16 + 8


def test_normalise_known_answer_and_tdc_scaling():
    kp, ki = model.normalise(1 << 16, 1 << 12, 1 << 12, 16 << 4, 4 << 4)
    assert kp == 4 << 20 and ki == (4 << 20) // 16
    half, _ = model.normalise(1 << 16, 1 << 12, 2 << 12, 16 << 4, 4 << 4)
    assert half == kp // 2
    double, _ = model.normalise(1 << 16, 1 << 12, 1 << 12, 32 << 4, 4 << 4)
    assert double == 2 * kp
    with pytest.raises(ModelError):
        model.normalise(1, 1, 0, 1, 1)


def test_filter_gains_match_the_logic_bench_numbers():
    ratio = model.ratio_of(8736, 1280, 26240)
    assert ratio == 4363
    assert model.filter_gains(6554, 176, True, ratio) == (111699, 2999)
    assert model.filter_gains(1792, 48, False, ratio) == (1792 << 8, 48 << 8)
    assert model.ratio_of(8736, 0, 26240) == 0xFFFF
    assert model.ratio_of(0xFFFF, 1, 1) == 0xFFFF


def test_feedforward_truncates_toward_minus_infinity():
    assert model.feedforward_of(1 << 16, 16) == 16
    assert model.feedforward_of(-(1 << 16), 16) == -16
    assert model.feedforward_of(-1, 1) == -1


def test_tdc_gain_lfsr_and_scale():
    dither = model.TdcGain()
    assert [dither.next() for _ in range(4)] == [-8, -8, -8, -8]    # 0xACE1, 0x59C3, 0xB387, 0x670F
    assert dither.lfsr == 0xCE1E
    states = set()
    for _ in range(65535):
        states.add(dither.lfsr)
        dither.next()
    assert len(states) == 65535 and dither.lfsr == 0xCE1E
    assert model.TdcGain.gain(-2 * 873) == 873 and model.TdcGain.gain(2 * 873) == 873


# Measurements

def first_order(corner_hz):
    frequencies = np.logspace(3, 7.5, 2000)
    return frequencies, 1 / (1 + 1j * frequencies / corner_hz)


def test_bandwidth_known_answer():
    bandwidth, peaking = model.bandwidth_and_peaking(*first_order(1.6e6))
    assert bandwidth == pytest.approx(1.6e6, rel=0.01)
    assert peaking == pytest.approx(0.0, abs=1e-6)
    doubled, _ = model.bandwidth_and_peaking(*first_order(3.2e6))
    assert doubled == pytest.approx(3.2e6, rel=0.01)


def test_peaking_known_answer():
    frequencies = np.logspace(3, 8, 4000)
    s = 1j * frequencies / 1e6
    damping = 0.3
    transfer = 1 / (s * s + 2 * damping * s + 1)
    _, peaking = model.bandwidth_and_peaking(frequencies, transfer)
    expected = -20 * np.log10(2 * damping * np.sqrt(1 - damping ** 2))
    assert peaking == pytest.approx(expected, abs=0.02)


def test_bandwidth_garbled_input_fails():
    frequencies, transfer = first_order(1e6)
    with pytest.raises(ModelError):
        model.bandwidth_and_peaking(frequencies[::-1], transfer)
    with pytest.raises(ModelError):
        model.bandwidth_and_peaking(frequencies[:-1], transfer)
    broken = transfer.copy()
    broken[10] = np.nan
    with pytest.raises(ModelError):
        model.bandwidth_and_peaking(frequencies, broken)
    with pytest.raises(ModelError):
        model.bandwidth_and_peaking(frequencies, 2 * transfer)


def test_window_error_known_answer():
    cycles = 2000
    moduli = np.full(cycles, 30.0)
    command = np.full(cycles, 30.0)
    # the divider edge arrives 1 ps later each cycle: 1e-12 / 10e-9 = 100 ppm slow
    lag = np.arange(cycles) * 1e-12
    assert model.window_frequency_error(lag, moduli, command) == pytest.approx(100, rel=1e-3)
    assert model.window_frequency_error(2 * lag, moduli, command) == pytest.approx(200, rel=1e-3)


def test_window_error_takes_the_worst_window_in_either_order():
    cycles = 3000
    moduli = np.full(cycles, 30.0)
    command = np.full(cycles, 30.0)
    slopes = np.where(np.arange(cycles) < 1500, 0.2e-12, -0.5e-12)
    lag = np.concatenate([[0.0], np.cumsum(slopes)[:-1]])
    forward = model.window_frequency_error(lag, moduli, command)
    backward = model.window_frequency_error(lag[::-1].copy(), moduli, command)
    assert forward == pytest.approx(50, rel=1e-3)
    assert backward == pytest.approx(50, rel=1e-3)


def test_window_error_garbled_input_fails():
    with pytest.raises(ModelError):
        model.window_frequency_error(np.zeros(100), np.full(100, 30.0), np.full(100, 30.0))
    with pytest.raises(ModelError):
        model.window_frequency_error(np.zeros(1000), np.full(999, 30.0), np.full(1000, 30.0))
    lag = np.zeros(1000)
    lag[5] = np.inf
    with pytest.raises(ModelError):
        model.window_frequency_error(lag, np.full(1000, 30.0), np.full(1000, 30.0))


def test_fine_clipping_counts_both_ends():
    assert model.fine_clipping([-1, 0, 255, 511, 512, 600]) == 3


def test_blocks_check_rejects_bad_fits():
    with pytest.raises(ModelError):
        replace(model.Blocks(), tdc_lsb_s=-1e-12).check()
    with pytest.raises(ModelError):
        replace(model.Blocks(), band_hz=tuple(reversed(model.Blocks().band_hz))).check()


def test_tdc_clips_at_eight():
    blocks = model.Blocks(tdc_lsb_s=10e-12)
    assert blocks.tdc(34e-12) == 3
    assert blocks.tdc(-34e-12) == -3
    assert blocks.tdc(500e-12) == 8
    assert blocks.tdc(-500e-12) == -8


# Loop figures

def test_tracking_gear_bandwidth_at_typical():
    result = model.figures(blocks_about(CENTRE_HZ))
    say(f"typical: {result}")
    assert 1.3 < result["bandwidth_mhz"] < 1.9
    assert result["peaking_db"] < 1.0
    assert result["freq_error_ppm"] < 25
    assert result["lock_time_us"] < 250
    assert result["fine_clipped_cycles"] == 0


@pytest.mark.parametrize("scale", [0.6, 1.6])
def test_tdc_lsb_spread_is_normalised(scale):
    """R6: TDC LSB at 0.6 and 1.6 times nominal."""
    blocks = blocks_about(CENTRE_HZ, tdc_lsb_s=11e-12 * scale)
    result = model.figures(blocks)
    say(f"TDC LSB x{scale}: {result}")
    assert 1.0 <= result["bandwidth_mhz"] <= 2.5
    assert result["peaking_db"] <= 1.5


@pytest.mark.parametrize("n", [30.0, 30.5])
def test_integer_and_half_channels_lock(n):
    """R1: spread off at N = 30.0 and 30.5."""
    registers = model.Registers(word=model.word_of(n), spread=False)
    start = model.cold_start(blocks_about(n * model.REFERENCE_HZ), registers)
    loop = start.loop
    loop.run(2000)
    say(f"N = {n}: lock at {start.lock_time_us:.1f} us, errors {set(loop.trace.error[-2000:])}")
    assert all(loop.trace.lock[-2000:])
    assert max(abs(error) for error in loop.trace.error[-2000:]) <= model.LockDetect.WINDOW
    assert not loop.slipped


def test_spread_centre_half_a_band_off_does_not_clip():
    """R2: the spread centre half a band step from the nearest band's mid-code."""
    result = model.figures(blocks_about(CENTRE_HZ, offset_bands=0.5, fine_hz_per_code=NARROW))
    say(f"half a band off: {result}")
    assert result["fine_clipped_cycles"] == 0
    assert result["lost_lock_cycles"] == 0


@pytest.mark.parametrize("tdc_lsb", [8e-12, 11e-12, 16e-12])
def test_spread_switched_on_in_lock_holds(tdc_lsb):
    """R3: spreading switched on while locked, the TDC clipping at +-8."""
    registers = model.Registers(spread=False)
    start = model.cold_start(blocks_about(CENTRE_HZ, tdc_lsb_s=tdc_lsb), registers)
    loop = start.loop
    loop.run(500)
    loop.spread.enabled = True
    first = len(loop.trace.lock)
    error = model.triangles(loop)
    held = loop.trace.lock[first:]
    say(f"TDC LSB {tdc_lsb * 1e12:.0f} ps: spread on in lock, {len(held) - sum(held)} cycles out of lock, "
        f"{error:.2f} ppm")
    assert all(held)
    assert error < 25


def test_spread_without_feedforward_misses():
    """R3: without two-point modulation the spread ramp outruns the TDC."""
    registers = model.Registers(spread=False)
    start = model.cold_start(blocks_about(CENTRE_HZ), registers)
    loop = start.loop
    loop.feedforward_on = False
    loop.spread.enabled = True
    first = len(loop.trace.lock)
    error = model.triangles(loop)
    held = loop.trace.lock[first:]
    say(f"no feed-forward: {len(held) - sum(held)} cycles out of lock, {error:.1f} ppm")
    assert not all(held)


@pytest.mark.parametrize("fraction", [0.0, 0.25, 0.5, 0.75, 0.999])
def test_band_search_across_a_band_step(fraction):
    """S5: targets swept across a whole band step pick a band within half a step plus the count error."""
    blocks = blocks_about(CENTRE_HZ, offset_bands=fraction)
    registers = model.Registers()
    start = model.cold_start(blocks, registers)
    centre = blocks.dco_hz(start.band, model.FINE_MID)
    say(f"band step fraction {fraction}: band {start.band}, {abs(centre - CENTRE_HZ) / 1e6:.2f} MHz off")
    assert abs(centre - CENTRE_HZ) <= BAND_STEP_HZ / 2 + 4e6
    result = model.triangles(start.loop)
    assert result < 25
    assert model.fine_clipping(start.loop.trace.fine_raw) == 0


@pytest.mark.parametrize("lsb", [0.17e-12, 0.21e-12, 0.293e-12, 0.31e-12, 0.39e-12, 0.5e-12])
def test_lms_trains_the_fine_gain_then_holds_at_half(lsb):
    """S1: LMS at N = 30.5, spread off then on, after training off the multiple of 1/8.

    The preset fine gain is for 0.293 ps, so it starts from 1.7 times to 0.59 times the true gain.
    """
    blocks = blocks_about(CENTRE_HZ, fine_dtc_lsb_s=lsb, tadr_positive=1.04, tadr_negative=0.97)
    registers = model.Registers(spread=False)
    start = model.cold_start(blocks, registers)
    loop = start.loop
    true_fine = 1 / (blocks.dco_hz(start.band, model.FINE_MID) * blocks.fine_dtc_lsb_s) * 16
    fine, positive, negative = start.gains
    say(f"LMS gains {start.gains}, true fine gain {true_fine:.0f}")
    assert fine == pytest.approx(true_fine, rel=0.02)
    assert positive == pytest.approx(true_fine * 1.04, rel=0.02)
    assert negative == pytest.approx(true_fine * 0.97, rel=0.02)

    # the LMS holds in lock
    loop.run(4000)
    assert loop.lms.gains() == start.gains

    # spread on
    loop.spread.enabled = True
    first = len(loop.trace.lock)
    error = model.triangles(loop)
    assert all(loop.trace.lock[first:])
    assert error < 25


def test_lms_without_training_word_learns_no_fine_gain():
    """S1: trained at 30.5 itself, a wrong fine gain stays wrong."""
    blocks = blocks_about(CENTRE_HZ, fine_dtc_lsb_s=0.39e-12)
    registers = model.Registers(spread=False, training_offset=0)
    start = model.cold_start(blocks, registers)
    assert start.gains[0] == registers.fine_gain


def test_lms_range_fails_a_gain_it_cannot_reach():
    """A fine DTC at 2.7 times the preset gain ends in failure 9, not in a wrong lock."""
    blocks = blocks_about(CENTRE_HZ, fine_dtc_lsb_s=0.11e-12)
    with pytest.raises(model.StartFailure) as caught:
        model.cold_start(blocks, model.Registers(spread=False))
    say(f"0.11 ps fine DTC: {caught.value}")
    assert caught.value.failure == 9


def drifted(drift_hz):
    blocks = blocks_about(CENTRE_HZ, offset_bands=0.5 + (4e6 / BAND_STEP_HZ) * np.sign(drift_hz),
                          fine_hz_per_code=NARROW)
    start = model.cold_start(blocks, model.Registers())
    loop = start.loop

    # a millisecond ramp, well inside the die's thermal time constant
    loop.blocks = replace(loop.blocks, drift_hz_per_s=drift_hz / 1e-3)
    first = len(loop.trace.lock)
    loop.time = 0.0
    loop.run(int(1e-3 * model.REFERENCE_HZ))
    raw = loop.trace.fine_raw[first:]
    say(f"drift {drift_hz / 1e6:+.1f} MHz: {model.fine_clipping(raw)} clipped cycles, fine word "
        f"{min(raw)} to {max(raw)}, {len(raw) - sum(loop.trace.lock[first:])} cycles out of lock")
    return loop, first


@pytest.mark.parametrize("drift_hz", [-16.1e6, 16.1e6])
def test_drift_after_search_does_not_clip(drift_hz):
    """V2: the tt drift from -40 to 125 C, ramped after a cold (falling) or hot (rising) search."""
    loop, first = drifted(drift_hz)
    assert model.fine_clipping(loop.trace.fine_raw[first:]) == 0


@pytest.mark.parametrize("drift_hz", [-16.1e6, 16.1e6])
def test_drift_after_search_holds_lock(drift_hz):
    """V2: lock held through the drift ramp with spreading on."""
    loop, first = drifted(drift_hz)
    assert all(loop.trace.lock[first:])


def test_cold_start_needs_the_full_lock_count():
    start = model.cold_start(blocks_about(CENTRE_HZ), model.Registers())
    assert list(start.steps) == list(model.STEPS)
    assert start.steps["track"] >= 64
    assert start.steps["band_search"] == 5 * (32 + 800 + 5) + 1
    assert start.steps["dco_gain"] == 128 + 512 + 128 + 1
    assert start.steps["tdc_gain"] == 1024 + 5 + 1
    assert start.lock_time_us < 250


def test_slipping_loop_never_reads_as_locked():
    """A loop 400 kHz off frequency sweeps through the window in fewer than 64 cycles."""
    blocks = model.Blocks(noise_s=0.0)
    detector = model.LockDetect(64)
    lag = -30e-12
    for _ in range(3000):
        detector.clock(blocks.tdc(-blocks.tadr_gain * lag))
        lag += 400e3 / 3.05e9 / model.REFERENCE_HZ
        assert not detector.lock


def test_failed_acquisition_times_out():
    """A DCO gain of the wrong sign must fail the sequence, never lock."""
    blocks = blocks_about(CENTRE_HZ, fine_hz_per_code=(-150e3,) * 32)
    with pytest.raises(ModelError):
        model.cold_start(blocks, model.Registers())


LOOP_PRESETS = {"NINT": 30, "FRAC": 1 << 23, "BAND": 16, "DCO_FINE_PRESET": 256, "KP": 600, "KI": 20,
                "LOOP_SIGN": -1, "FINE_GAIN": 1119, "GAIN_POS": 1119, "GAIN_NEG": 1119, "FINE_OFFSET": 32}


def test_step_response_starts_at_the_step_and_settles():
    blocks = blocks_about(3.05e9)
    errors = model.step_response(blocks, LOOP_PRESETS, 10e-12, 300)
    say(f"step response: {np.round(errors[:8] * 1e12, 2)} ps")
    assert errors[0] == pytest.approx(10e-12, abs=0.5e-12)
    assert np.abs(errors[-50:]).max() < 2e-12
    flipped = model.step_response(blocks, LOOP_PRESETS, -10e-12, 300)
    assert flipped[0] == pytest.approx(-10e-12, abs=0.5e-12)


def test_step_response_holds_the_fraction_from_the_first_edge():
    blocks = blocks_about(3.05e9)
    presets = dict(LOOP_PRESETS, DCO_FINE_FRACTION=128)
    errors = model.step_response(blocks, presets, 0.0, 300)
    drift = 0.5 * blocks.fine_hz_per_code[16] / 3.05e9 / model.REFERENCE_HZ
    # the fine word's sigma-delta alternates at half a code, so compare every other cycle
    moved = errors[2:model.LATENCY + 2:2] - errors[0]
    say(f"phase moved by every other cycle before the loop answers: {np.round(moved * 1e12, 3)} ps, "
        f"{2 * drift * 1e12:.3f} a pair if the fraction were missing")
    assert np.abs(moved).max() < 0.2 * drift
    assert np.abs(errors[-50:]).max() < 2e-12


def test_step_response_needs_the_presets():
    presets = dict(LOOP_PRESETS)
    del presets["KP"]
    with pytest.raises(ModelError):
        model.step_response(model.Blocks(), presets, 10e-12, 10)


def test_agreement_known_answer_and_garbled_input():
    model_errors = np.array([10.0, 5.0, 2.0, 1.0])
    run_errors = np.array([10.0, 6.0, 1.5, 1.0])
    assert model.agreement_pct(model_errors, run_errors, 10.0) == pytest.approx(10.0)
    assert model.agreement_pct(run_errors, model_errors, 5.0) == pytest.approx(20.0)
    with pytest.raises(ModelError):
        model.agreement_pct(model_errors, run_errors[:3], 10.0)
    with pytest.raises(ModelError):
        model.agreement_pct(model_errors, run_errors, 0.0)
    with pytest.raises(ModelError):
        model.agreement_pct(model_errors, np.array([1.0, np.nan, 1.0, 1.0]), 10.0)


def test_spread_at_the_bandwidth_edge_with_feedforward():
    """R3: the 1.0 MHz, 1.45 dB edge still holds the spread profile within 25 ppm."""
    registers = model.Registers(kp_track=2750, ki_track=29)
    result = model.figures(blocks_about(CENTRE_HZ), registers)
    say(f"1 MHz edge: {result}")
    assert result["bandwidth_mhz"] == pytest.approx(1.04, abs=0.08)
    assert 1.2 < result["peaking_db"] < 1.5
    assert result["lost_lock_cycles"] == 0
    assert result["freq_error_ppm"] < 25


OUTSIDE_RANGE = ("a 0.11 ps fine DTC needs 2.7 times the preset fine gain, beyond the LMS range of half to twice "
                 "the preset, so the start-up ends in failure 9")


@pytest.mark.parametrize("fine_lsb, tdc_lsb", [
    pytest.param(0.11e-12, 7e-12, marks=pytest.mark.xfail(strict=True, raises=model.StartFailure, reason=OUTSIDE_RANGE)),
    pytest.param(0.11e-12, 21e-12, marks=pytest.mark.xfail(strict=True, raises=model.StartFailure, reason=OUTSIDE_RANGE)),
    (0.17e-12, 7e-12), (0.17e-12, 21e-12), (0.5e-12, 7e-12), (0.5e-12, 21e-12), (0.293e-12, 7e-12),
    (0.293e-12, 21e-12)])
def test_block_extremes_are_normalised(fine_lsb, tdc_lsb):
    """R4 and R6: fine-DTC LSB from 0.11 to 0.5 ps and TDC LSB from 7 to 21 ps, reset presets."""
    result = model.figures(blocks_about(CENTRE_HZ, fine_dtc_lsb_s=fine_lsb, tdc_lsb_s=tdc_lsb))
    say(f"fine LSB {fine_lsb * 1e12:.2f} ps, TDC LSB {tdc_lsb * 1e12:.0f} ps: "
        f"{result['bandwidth_mhz']:.2f} MHz, {result['peaking_db']:.2f} dB")
    assert 1.0 <= result["bandwidth_mhz"] <= 2.5
    assert result["peaking_db"] <= 1.5
    assert result["lock_time_us"] <= 250


@pytest.mark.parametrize("hz_per_code, fraction", [
    (200e3, 0.0), (200e3, 0.72), (320e3, 0.0), (320e3, 0.72)])
def test_acquisition_with_an_unmeasured_dco_gain(hz_per_code, fraction):
    """The DCO gain is 0.79 to 1.27 times its preset while the loop pulls in."""
    blocks = blocks_about(CENTRE_HZ, offset_bands=fraction, fine_hz_per_code=(hz_per_code,) * 32)
    start = model.cold_start(blocks, model.Registers())
    say(f"{hz_per_code / 1e3:.0f} kHz a code, {fraction} band step: acquired in {start.steps['acquire']} cycles")
    assert start.steps["acquire"] <= 2048


# Blocks at tt: the model bench's fit of the schematic blocks, with a linear band table in place of
# the fitted one, whose largest step is 14.41 MHz
TT_BANDS = tuple(2.8114e9 + (3.2032e9 - 2.8114e9) * band / 31 for band in range(32))
TT_FINE_HZ = tuple(204e3 + (302e3 - 204e3) * band / 31 for band in range(32))


def tt_blocks(positive=0.944, negative=0.832):
    return model.Blocks(band_hz=TT_BANDS, fine_hz_per_code=TT_FINE_HZ, tadr_gain=8.96, tadr_positive=positive,
                        tadr_negative=negative, tadr_null_s=-32e-12, fine_dtc_lsb_s=0.2931e-12,
                        tdc_lsb_s=11.48e-12, tdc_offset_s=-5.06e-12)


COARSE_SHIFTS = [(0.944, 0.832), (0.8, 0.8), (1.2, 1.2), (0.8, 1.2), (1.2, 0.8)]


@pytest.mark.parametrize("positive, negative", [(1.0, 1.0)] + COARSE_SHIFTS)
def test_tt_blocks_with_coarse_shift_errors(positive, negative):
    """The tt fit with the TADR's coarse shifts 0.8 to 1.2 of the ideal on each side, reset presets."""
    result = model.figures(tt_blocks(positive, negative))
    say(f"tt, coarse shifts {positive} and {negative}: {result['bandwidth_mhz']:.2f} MHz, "
        f"{result['peaking_db']:.2f} dB, {result['freq_error_ppm']:.2f} ppm, {result['lock_time_us']:.1f} us")
    assert 1.0 <= result["bandwidth_mhz"] <= 2.5
    assert result["peaking_db"] <= 1.5
    assert result["freq_error_ppm"] <= 25
    assert result["lock_time_us"] <= 250
    assert result["lost_lock_cycles"] == 0


@pytest.mark.parametrize("positive, negative", COARSE_SHIFTS)
def test_tt_blocks_acquire_with_untrained_branches(positive, negative):
    """Comparisons with a coarse step are left out of ACQUIRE, so untrained branch gains cannot hold it off lock."""
    reached = []
    try:
        model.cold_start(tt_blocks(positive, negative), model.Registers(), report=lambda step, loop: reached.append(step))
    except model.StartFailure as failure:
        say(f"tt, coarse shifts {positive} and {negative}: failure {failure.failure} after {reached[-1]}")
    assert "acquire" in reached


def test_branches_beyond_the_fine_range_fail_the_range_check():
    """At 0.17 ps the fine DTC cannot hold the shortfall of a 0.8 branch and a 1.2 step above the offset."""
    blocks = blocks_about(CENTRE_HZ, fine_dtc_lsb_s=0.17e-12, tadr_positive=1.2, tadr_negative=0.8)
    with pytest.raises(model.StartFailure) as caught:
        model.cold_start(blocks, model.Registers())
    say(f"0.17 ps fine DTC, branches 1.2 and 0.8: {caught.value}")
    assert caught.value.failure == 9


def test_acquisition_counts_only_comparisons_without_a_step():
    blocks = tt_blocks(0.8, 1.2)
    loop = model.Loop(blocks, model.Registers(spread=False), band=18)
    loop.acquiring = True
    loop.run(64)
    skipped = [entry[5] for entry in loop.pending]
    say(f"{sum(skipped)} of {len(skipped)} pending comparisons skipped")
    assert any(skipped) and not all(skipped)
    loop.acquiring = False
    loop.run(8)
    assert not any(entry[5] for entry in loop.pending)
