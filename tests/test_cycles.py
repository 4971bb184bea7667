"""Cycles bench measurements"""

import numpy as np
import pytest

from arkspread import cycles
from arkspread.measure import MeasureError

VDD = 1.8
PERIOD = 1 / 3.05e9
STEP = 1e-12


def divider_waves(moduli, late_words=False, drop=None):
    """DCO clock, divider rises after each planned count, and modulus pins.

    The word for cycle k reaches the pins 0.7 ns after rise k - 1, as the logic drives it;
    late_words moves every word one cycle later.
    """
    start = 2e-9
    rises = [start + 0.15e-9]
    for modulus in moduli:
        rises.append(rises[-1] + modulus * PERIOD)
    stop = rises[-1] + 3e-9
    time = np.arange(0, stop, STEP)
    clock = np.where(((time - start) % PERIOD < PERIOD / 2) & (time >= start), VDD, 0.0)
    div = np.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + 10 * PERIOD)] = VDD
    words = np.full(time.shape, moduli[0])
    for k, modulus in enumerate(moduli[1:], start=1):
        change = rises[k - 1 + int(late_words)] + 0.7e-9
        words = np.where(time >= change, modulus, words)
    data = {"time": time, "v(xchip.clk)": clock, "v(xchip.div)": div}
    for bit, name in zip(range(5, -1, -1), cycles.MODULUS_BITS):
        data[name] = np.where((words >> bit) & 1, VDD, 0.0)
    if drop:
        del data[drop]
    return data, np.array(rises)


PLAN = [30, 31, 29, 32, 28, 30, 31, 30, 29, 32, 28]


def test_counts_match_the_words_loaded_at_each_rise():
    data, rises = divider_waves(PLAN)
    counts = cycles.divider_counts(data["time"], data["v(xchip.clk)"], rises, VDD)
    words = cycles.modulus_words(data, rises[:-1], VDD)
    assert list(counts) == PLAN
    assert words == PLAN
    assert cycles.count_errors(counts, words) == 0


def test_words_one_cycle_late_are_caught():
    data, rises = divider_waves(PLAN, late_words=True)
    counts = cycles.divider_counts(data["time"], data["v(xchip.clk)"], rises, VDD)
    words = cycles.modulus_words(data, rises[:-1], VDD)
    assert cycles.count_errors(counts, words) == sum(1 for a, b in zip(PLAN, PLAN[1:]) if a != b)


def test_word_changing_at_the_rise_is_an_error():
    data, rises = divider_waves(PLAN)
    counts = cycles.divider_counts(data["time"], data["v(xchip.clk)"], rises, VDD)
    # move bit 0 to high just before rise 3, so the word is not held
    late = (data["time"] > rises[3] - 1e-9) & (data["time"] < rises[3])
    data["v(xchip.modulus0)"] = np.where(late, VDD - data["v(xchip.modulus0)"], data["v(xchip.modulus0)"])
    words = cycles.modulus_words(data, rises[:-1], VDD)
    assert words[3] is None
    assert cycles.count_errors(counts, words) == 1


def test_missing_modulus_pin_fails():
    data, rises = divider_waves(PLAN, drop="v(xchip.modulus3)")
    with pytest.raises(MeasureError):
        cycles.modulus_words(data, rises[:-1], VDD)


def test_count_and_word_lists_must_match():
    with pytest.raises(MeasureError):
        cycles.count_errors([30, 31], [30])
    with pytest.raises(MeasureError):
        cycles.count_errors([], [])


def test_modulator_sequence_at_half_fraction():
    sequence = cycles.commanded_sequence(30.5, 1640, 1640, 1640, 8)
    assert [step for _, step, _ in sequence] == [0, -4, 0, 4, 0, -4, 0, 4]
    assert [tq for _, _, tq in sequence[:4]] == [0.0, -0.5, 0.0, 0.5]
    assert sum(modulus for modulus, _, _ in sequence[2:]) == 6 * 30 + 3


def test_tq_follows_the_moduli():
    # each interval's modulus less N moves the next TQ by that many periods
    sequence = cycles.commanded_sequence(30.639, 1640, 1640, 1640, 12)
    for (modulus, _, tq), (_, _, following) in zip(sequence, sequence[1:]):
        assert following - tq == pytest.approx(modulus - 30.639, abs=1e-6)


def test_sequence_offset_found_and_swapped_sign_caught():
    commanded = cycles.commanded_sequence(30.639, 1640, 1640, 1640, 30)
    seen = [(modulus, step) for modulus, step, _ in commanded[5:15]]
    assert cycles.sequence_offset(seen, commanded) == -5
    flipped = [(modulus, -step) for modulus, step in seen]
    assert cycles.sequence_offset(flipped, commanded) is None


def loop_codes(errors_lsb, start_code, kp_codes, latency, count, sign=1):
    """DCO codes of a proportional loop: each comparison's error reaches the DCO latency cycles later."""
    codes = [start_code] * (len(errors_lsb) + latency)
    for j, error in enumerate(errors_lsb):
        codes[j + latency] = start_code + sign * int(np.floor(kp_codes * error + 0.5))
    return codes[:count]


DEAD_BAND = 1.0


def test_right_corrections_pass():
    errors = [6.0, 6.0, 5.5, 5.0, 4.6, 4.2, 3.9, 3.6, 3.3, 3.0, 2.8, 2.6, 2.4, 2.2, 2.0, 1.8]
    codes = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND) == ([], 10)


def test_swapped_sign_is_caught():
    errors = [6.0] * 16
    codes = loop_codes(errors, 250, 0.25, 4, 20, sign=-1)
    assert len(cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND)[0]) == 10
    # a falling tuning slope turns the same codes into right ones
    assert cycles.wrong_corrections(errors, codes, 250.0, -262e3, 1, 10, DEAD_BAND)[0] == []


def test_negative_error_needs_a_falling_code():
    errors = [-6.0] * 16
    falling = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, falling, 250.0, 262e3, 1, 10, DEAD_BAND)[0] == []
    rising = loop_codes(errors, 250, 0.25, 4, 20, sign=-1)
    assert len(cycles.wrong_corrections(errors, rising, 250.0, 262e3, 1, 10, DEAD_BAND)[0]) == 10


def test_dead_loop_with_sigma_delta_toggle_is_caught():
    # 250.75 held by a sigma-delta: three codes of 251 to one of 250, no correction at all
    errors = [6.0] * 16
    codes = [251, 251, 251, 250] * 5
    assert len(cycles.wrong_corrections(errors, codes, 250.75, 262e3, 1, 10, DEAD_BAND)[0]) == 10


def test_latency_sets_which_interval_answers():
    errors = [6.0] * 16
    codes = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND)[0] == []
    # read two intervals early, the first comparison sees no correction yet
    wrong, _ = cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND, latency=2)
    assert wrong == [1]


def test_small_errors_are_not_judged():
    errors = [6.0, 6.0, 6.0, 0.5, -0.5, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0, 6.0]
    codes = loop_codes(errors, 250, 0.25, 4, 20)
    assert cycles.wrong_corrections(errors, codes, 250.0, 262e3, 1, 10, DEAD_BAND) == ([], 8)


def test_short_inputs_fail():
    with pytest.raises(MeasureError):
        cycles.wrong_corrections([6.0] * 5, [250] * 20, 250.0, 262e3, 1, 10, DEAD_BAND)
    with pytest.raises(MeasureError):
        cycles.wrong_corrections([6.0] * 16, [250] * 12, 250.0, 262e3, 1, 10, DEAD_BAND)
    with pytest.raises(MeasureError):
        cycles.wrong_corrections([6.0] * 16, [250] * 20, 250.0, 0.0, 1, 10, DEAD_BAND)


def test_divider_phase_removes_tq_and_takes_the_median_zero():
    period = 328e-12
    tq = np.array([0.0, -0.5, 0.25, 0.75, -0.9])
    late = np.array([8e-12, 7e-12, 6e-12, 5e-12, 4e-12])
    tref = np.arange(5) * 10e-9
    tdiv = tref + 400e-12 + tq * period + late
    steps = np.array([0, -4, 2, 6, -7])
    # balanced errors off the line at every coarse code, as a TADR with INL gives
    balanced = late + np.array([0, 9e-12, -7e-12, 20e-12, 15e-12])
    found = cycles.divider_phase(tdiv, tref, tq, period, balanced, steps)
    assert found == pytest.approx(late, abs=1e-15)
    # with no comparison at m = 0 the median of all sets the zero
    assert cycles.divider_phase(tdiv, tref, tq, period, balanced, steps + 1) == pytest.approx(late + 9e-12, abs=1e-15)
    # TQ with its sign swapped leaves hundreds of ps
    assert np.max(np.abs(cycles.divider_phase(tdiv, tref, -tq, period, balanced, steps) - late)) > 100e-12


def test_divider_phase_rejects_bad_input():
    with pytest.raises(MeasureError):
        cycles.divider_phase([1e-9, 2e-9], [0.0], [0.0, 0.0], 328e-12, [0.0, 0.0], [0, 0])
    with pytest.raises(MeasureError):
        cycles.divider_phase([1e-9], [0.0], [np.nan], 328e-12, [0.0], [0])


def test_supply_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -0.010, -0.020)
    assert cycles.supply_power_mw(time, current, 0, 100e-9, 1.8) == pytest.approx(27.0, rel=1e-2)
    assert cycles.supply_power_mw(time, current, 60e-9, 100e-9, 1.8) == pytest.approx(36.0, rel=1e-3)


def test_supply_power_rejects_bad_input():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        cycles.supply_power_mw(time, np.full(time.shape, 0.01), 0, 100e-9, 1.8)
    with pytest.raises(MeasureError):
        cycles.supply_power_mw(time, np.full(time.shape, -0.01), 200e-9, 300e-9, 1.8)
    with pytest.raises(MeasureError):
        cycles.supply_power_mw(time, np.full(time.size - 1, -0.01), 0, 100e-9, 1.8)


def channel(cycles_checked, count_errors, wrong, power, judged=10, initial=5.0):
    return {"cycles": cycles_checked, "count_errors": count_errors, "wrong_corrections": wrong, "judged": judged,
            "power_mw": power, "initial_steps": initial, "coarse_low": -7, "coarse_high": 7}


def test_combine_picks_the_worst_in_both_orders():
    first = cycles.combine({"product": channel(10, 0, 1, 40.0, 9, -6.0), "coarse": channel(12, 2, 0, 42.0, 7, 4.5)})
    second = cycles.combine({"product": channel(12, 2, 0, 42.0, 7, 4.5), "coarse": channel(10, 0, 1, 40.0, 9, -6.0)})
    for figures in (first, second):
        assert figures["cycles"] == 10
        assert figures["sign_cycles"] == 7
        assert figures["initial_steps_least"] == 4.5
        assert figures["count_errors"] == 2
        assert figures["wrong_corrections"] == 1
        assert figures["power_mw"] == 42.0


def test_combine_needs_both_channels():
    with pytest.raises(MeasureError):
        cycles.combine({"product": channel(10, 0, 0, 40.0)})


def test_missing_environment_exits_with_a_message(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        cycles.main([])
    assert "SIGNOFF_HEADER" in str(stop.value.code)
