"""TADR deck figures"""

import numpy as np
import pytest

from arkspread.benches import tadr
from arkspread.measure import MeasureError

T = tadr.T_DCO
I = tadr.IDLE


def point(m, error, gain=8.0, offset=0.0, main=4e-9, overlap=80e-12, span_extra=0.0):
    """Ideal cycle: aux - main = m*T*(1 + span_extra) - gain*error + offset."""
    difference = m * T * (1 + span_extra) - gain * error + offset
    return {"error": error, "main": main, "aux": main + difference, "overlap": overlap, "tdiv": 0.0}


def searched(codes, half=2e-12, **kwargs):
    """Idle cycles, then two cycles a code placed about its ideal null."""
    found = [None] * tadr.IDLE
    for m, _ in codes:
        null = m * T / 8
        found += [point(m, null - half, **kwargs), point(m, null + half, **kwargs)]
    return found


def test_null_and_slope_of_an_ideal_transfer():
    nulls = tadr.nulls(searched(tadr.NOMINAL_CODES), tadr.NOMINAL_CODES, "nominal")
    result = tadr.nominal_figures(nulls)
    assert result["span_ps"] == pytest.approx(18 * T / 8 * 1e12, rel=1e-9)
    assert result["slope_least"] == pytest.approx(-8, rel=1e-9)
    assert result["slope9_most"] == pytest.approx(-8, rel=1e-9)
    assert result["inl_ps"] == pytest.approx(0, abs=1e-9)


def test_swapped_outputs_give_a_negative_span_and_gain():
    found = searched(tadr.NOMINAL_CODES)
    for cycle in found[tadr.IDLE:]:
        cycle["main"], cycle["aux"] = cycle["aux"], cycle["main"]
    result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, "nominal"))
    assert result["slope_least"] == pytest.approx(8, rel=1e-9)
    assert result["span_ps"] == pytest.approx(18 * T / 8 * 1e12, rel=1e-9)
    inverted = searched([(-m, s) for m, s in tadr.NOMINAL_CODES])
    result = tadr.nominal_figures(tadr.nulls(inverted, tadr.NOMINAL_CODES, "nominal"))
    assert result["span_ps"] == pytest.approx(-18 * T / 8 * 1e12, rel=1e-9)


def test_gain_picks_in_both_orders():
    for first, second in ((6.0, 10.0), (10.0, 6.0)):
        found = searched(tadr.NOMINAL_CODES)
        found[I:I + 2] = [point(0, -2e-12, gain=first), point(0, 2e-12, gain=first)]
        found[I + 2:I + 4] = [point(0, -2e-12, gain=second), point(0, 2e-12, gain=second)]
        result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, "nominal"))
        assert result["slope_least"] == pytest.approx(-6, rel=1e-9)
        assert result["slope_most"] == pytest.approx(-10, rel=1e-9)


def test_offset_at_one_code_shows_as_inl():
    # 1.6 ps more INP at m = +1 moves its null 0.2 ps; the fit through m = 1, 4, 9 takes 0.016 ps of it
    found = searched(tadr.NOMINAL_CODES)
    index = I + 2 * tadr.NOMINAL_CODES.index((1, 0))
    found[index:index + 2] = [point(1, T / 8 - 2e-12, offset=1.6e-12), point(1, T / 8 + 2e-12, offset=1.6e-12)]
    result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, "nominal"))
    assert result["inl_ps"] == pytest.approx(0.2 * (1 - 1 / 98), rel=1e-6)


def test_sign_offset_at_zero_shows_as_inl():
    found = searched(tadr.NOMINAL_CODES)
    found[I + 2:I + 4] = [point(0, -2e-12, offset=-2.4e-12), point(0, 2e-12, offset=-2.4e-12)]
    result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, "nominal"))
    assert result["inl_ps"] == pytest.approx(0.3, rel=1e-6)


def test_supply_figure_from_span_change():
    # 1% more span at the high supply than at the low one, over 0.1 V
    high = tadr.nulls(searched(tadr.SUPPLY_CODES, span_extra=0.005), tadr.SUPPLY_CODES, "high")
    low = tadr.nulls(searched(tadr.SUPPLY_CODES, span_extra=-0.005), tadr.SUPPLY_CODES, "low")
    expected = 18 * T / 8 * 0.01 / 0.1 * 1e12
    assert tadr.supply_figures(high, low)["supply_ps_per_v"] == pytest.approx(expected, rel=1e-6)
    assert tadr.supply_figures(low, high)["supply_ps_per_v"] == pytest.approx(expected, rel=1e-6)


def test_unconverged_search_fails():
    found = searched(tadr.NOMINAL_CODES)
    found[I:I + 2] = [point(0, 40e-12), point(0, 42e-12)]
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.NOMINAL_CODES, "nominal")


def test_dead_transfer_fails():
    found = searched(tadr.NOMINAL_CODES, gain=0.0)
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.NOMINAL_CODES, "nominal")


def test_missing_cycle_fails():
    found = searched(tadr.NOMINAL_CODES)
    found[7] = None
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.NOMINAL_CODES, "nominal")
    with pytest.raises(MeasureError):
        tadr.nulls(found[:10], tadr.NOMINAL_CODES, "nominal")


def test_overlap_takes_the_largest_in_both_orders():
    for values in ((60e-12, 90e-12), (90e-12, 60e-12)):
        found = [None] * I + [point(0, 0.0, overlap=value) for value in values]
        assert tadr.overlap(found) == pytest.approx(90e-12)
    with pytest.raises(MeasureError):
        tadr.overlap([None] * I + [point(0, 0.0, overlap=0.0)])


def test_window_takes_the_least_margin():
    # ramp 4.6 ns with an 80 ps overlap leaves 4.6 - 3.42 - 0.72 - 0.2 = 0.26 ns
    assert tadr.window_figures(4.6e-9, 80e-12, [0.5e-9, 0.4e-9])["window_ps"] == pytest.approx(260, rel=1e-6)
    assert tadr.window_figures(4.6e-9, 80e-12, [0.1e-9, 0.5e-9])["window_ps"] == pytest.approx(100, rel=1e-6)
    assert tadr.window_figures(4.0e-9, 80e-12, [0.5e-9])["window_ps"] == pytest.approx(-340, rel=1e-6)


def sweep(ramps, words):
    return [{"ramp": ramp, "crossing": ramp + 0.2e-9, "comparator": 0.2e-9, "word": word}
            for ramp, word in zip(ramps, words)]


def thermometer(fired_from):
    return [1 if k >= fired_from else 0 for k in range(6)]


def test_trim_rule_takes_the_first_code_inside():
    # codes 0 to 2 fire before instant 1, codes 3 and 4 inside, later codes after instant 4
    words = [thermometer(0)] * 3 + [thermometer(2), thermometer(4)] + [thermometer(5)] * 11
    ramps = [4e-9 + 0.2e-9 * code for code in range(16)]
    assert tadr.select_trim(sweep(ramps, words)) == 3
    assert tadr.trim_figures(sweep(ramps, words))["trim_step_ns"] == pytest.approx(0.2, rel=1e-6)


def test_trim_rule_fails_without_a_code_inside_or_with_a_bad_word():
    words = [thermometer(0)] * 8 + [thermometer(5)] * 8
    ramps = [4e-9 + 0.2e-9 * code for code in range(16)]
    with pytest.raises(MeasureError):
        tadr.select_trim(sweep(ramps, words))
    words = [thermometer(2)] * 16
    words[0] = [1, 0, 1, 1, 1, 1]
    with pytest.raises(MeasureError):
        tadr.select_trim(sweep(ramps, words))


def test_trim_step_picks_the_largest_and_needs_a_rising_ramp():
    words = [thermometer(2)] * 3 + [thermometer(5)]
    for ramps in ([4.0, 4.1, 4.4, 4.5], [4.0, 4.3, 4.4, 4.5]):
        found = tadr.trim_figures(sweep([r * 1e-9 for r in ramps], words))
        assert found["trim_step_ns"] == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(MeasureError):
        tadr.trim_figures(sweep([4.0e-9, 4.2e-9, 4.1e-9], words[1:]))


def test_trim_step_stops_at_the_first_code_past_the_window():
    # codes after code 4 read past the window, and code 6 is short because code 5 was not precharged
    ramps = [4.0e-9, 4.2e-9, 4.4e-9, 4.6e-9, 4.8e-9, 5.1e-9, 4.5e-9, 4.7e-9]
    words = [thermometer(0), thermometer(1), thermometer(2), thermometer(3), thermometer(4)] + [thermometer(6)] * 3
    found = tadr.trim_figures(sweep(ramps, words))
    assert found["trim_step_ns"] == pytest.approx(0.3, rel=1e-6)
    assert found["trim_codes_stepped"] == 6
    with pytest.raises(MeasureError):
        tadr.trim_figures(sweep(ramps[:5], words[:5]))


def trim_waves(fired_from, vdd=1.8):
    """Trim sweep with a ramp_time word that the chain clears just after each next div rise."""
    cycles = tadr.TRIM_FIRST + tadr.TRIM_CODES + 1
    time = np.arange(0, 2e-9 + cycles * 10e-9, 2e-12)
    names = ["v(div)", "v(xtadr.tdiv)", "v(out_main)", "v(xtadr.ramp_main)"] + tadr.RAMP_TIME + tadr.TRIM_BITS
    data = {name: np.zeros_like(time) for name in names}
    data["time"] = time
    for index in range(cycles):
        rise = 1e-9 + index * 10e-9
        edge = rise + 3.4e-9
        code = min(max(index - tadr.TRIM_FIRST, 0), tadr.TRIM_CODES - 1)
        ramp = 4e-9 + 0.1e-9 * code
        cycle = (time >= rise) & (time < rise + 10e-9)
        data["v(div)"][(time >= rise) & (time < rise + 4e-9)] = vdd
        data["v(xtadr.tdiv)"][(time >= edge) & (time < edge + 4e-9)] = vdd
        data["v(xtadr.ramp_main)"][cycle & ((time < edge + ramp) | (time > edge + ramp + 0.5e-9))] = vdd
        data["v(out_main)"][(time >= edge + ramp + 0.15e-9) & (time < edge + ramp + 0.6e-9)] = vdd
        for bit, name in enumerate(tadr.TRIM_BITS):
            data[name][cycle] = vdd * (code >> (3 - bit) & 1)
        word = thermometer(fired_from[code]) if index >= tadr.TRIM_FIRST else [0] * 6
        held = (time >= edge + ramp + 0.2e-9) & (time < rise + 10.15e-9)
        for k, name in enumerate(tadr.RAMP_TIME):
            data[name][held] = vdd * word[k]
    return data


def test_trim_sweep_reads_the_word_before_the_next_div_rise():
    fired_from = [0, 0, 1, 2, 2, 3, 4, 4, 5, 5, 5, 6, 6, 6, 6, 6]
    points = tadr.trim_sweep(trim_waves(fired_from), 1.8)
    assert [point["word"] for point in points] == [thermometer(first) for first in fired_from]
    assert [point["ramp"] * 1e9 for point in points] == pytest.approx([4 + 0.1 * code for code in range(16)], abs=0.01)
    assert tadr.select_trim(points) == 3


def test_trim_sweep_ends_at_a_silent_code_only_past_the_window():
    fired_from = [2, 3, 4, 5, 6, 6] + [6] * 10
    data = trim_waves(fired_from)
    silent = data["time"] > 1e-9 + (tadr.TRIM_FIRST + 6) * 10e-9
    data["v(out_main)"][silent] = 0
    assert len(tadr.trim_sweep(data, 1.8)) == 6
    data = trim_waves([2] * 16)
    data["v(out_main)"][silent] = 0
    with pytest.raises(MeasureError):
        tadr.trim_sweep(data, 1.8)


def test_trim_sweep_fails_on_a_wrong_trim_code():
    data = trim_waves([2] * 16)
    data["v(xtadr.t0)"][:] = 0
    with pytest.raises(MeasureError):
        tadr.trim_sweep(data, 1.8)


def waves(errors, differences, vdd=1.8):
    """Divider, t_div, reference, comparators and PFD outputs, one 10 ns cycle each."""
    time = np.arange(0, 3e-9 + len(errors) * 10e-9, 1e-12)
    names = ["v(div)", "v(xtadr.tdiv)", "v(ref)", "v(out_main)", "v(out_aux)", "v(xtadr.up)", "v(xtadr.dn)"]
    data = {name: np.zeros_like(time) for name in names}
    data["time"] = time
    for index, (error, difference) in enumerate(zip(errors, differences)):
        rise = 1.5e-9 + index * 10e-9
        edge = rise + 3.5e-9
        data["v(div)"][(time >= rise) & (time < rise + 3e-9)] = vdd
        data["v(xtadr.tdiv)"][(time >= edge) & (time < edge + 3e-9)] = vdd
        data["v(ref)"][(time >= edge - error) & (time < edge - error + 3e-9)] = vdd
        data["v(out_main)"][(time >= edge + 4e-9) & (time < edge + 5e-9)] = vdd
        data["v(out_aux)"][(time >= edge + 4e-9 + difference) & (time < edge + 5e-9)] = vdd
        later = max(edge, edge - error)
        data["v(xtadr.up)"][(time >= edge - error) & (time < later + 0.07e-9)] = vdd
        data["v(xtadr.dn)"][(time >= edge) & (time < later + 0.07e-9)] = vdd
    return data


def test_cycles_from_waveforms():
    found = tadr.cycles(waves([20e-12, -40e-12], [-160e-12, 320e-12]), 1.8)
    assert [c["error"] * 1e12 for c in found] == pytest.approx([20, -40], abs=1.5)
    assert [(c["aux"] - c["main"]) * 1e12 for c in found] == pytest.approx([-160, 320], abs=1.5)
    assert [c["overlap"] * 1e12 for c in found] == pytest.approx([70, 70], abs=1.5)


def test_silent_comparator_gives_no_cycle():
    data = waves([0.0], [0.0])
    data["v(out_aux)"][:] = 0
    assert tadr.cycles(data, 1.8) == [None]


def test_missing_waveform_fails():
    data = waves([0.0], [0.0])
    del data["v(xtadr.dn)"]
    with pytest.raises(MeasureError):
        tadr.cycles(data, 1.8)


def test_precharge_end_and_short_margin():
    time = np.arange(0, 10e-9, 1e-12)
    ramp = np.where(time < 2e-9, 1.8, np.where(time < 3e-9, 0.9, 1.8 - 0.9 * np.exp(-(time - 3e-9) / 0.1e-9)))
    data = {"time": time, "v(xtadr.ramp_main)": ramp, "v(xtadr.ramp_aux)": np.roll(ramp, 200)}
    end = tadr.precharge_end(data, 2.5e-9, 9e-9, 1.8)
    # the aux ramp lags by 0.2 ns, and each needs ln(900) time constants to come within 1 mV
    assert end == pytest.approx(3.2e-9 + 0.1e-9 * np.log(900), abs=2e-12)
    data["v(xtadr.ramp_aux)"] = np.where(time < 2e-9, 1.8, 0.9)
    with pytest.raises(MeasureError):
        tadr.precharge_end(data, 2.5e-9, 9e-9, 1.8)


def test_missing_files_fail(tmp_path):
    result, failures = tadr.figures(tmp_path, 1.8)
    assert result == {} and len(failures) == 5
    (tmp_path / "tadr_trim.txt").write_text("time v(div)\n0 1\nx 2\n")
    result, failures = tadr.figures(tmp_path, 1.8)
    assert result == {} and any("not a number" in failure for failure in failures)


def test_mismatch_sample_measures_trim_and_supply_only(tmp_path):
    (tmp_path / "tadr_sample.txt").write_text("supply steps only\n")
    result, failures = tadr.figures(tmp_path, 1.8)
    assert result == {} and len(failures) == 3
    assert not any("tadr_nom" in failure or "tadr_short" in failure for failure in failures)
