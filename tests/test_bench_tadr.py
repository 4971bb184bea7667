"""TADR deck figures"""

import numpy as np
import pytest

from arkspread.benches import tadr
from arkspread.measure import MeasureError

T = tadr.T_DCO
COLUMNS = " ".join(tadr.SCHEDULE_COLUMNS)


def point(m, error, gain=8.0, offset=0.0, main=4e-9, overlap=80e-12, span_extra=0.0):
    """Ideal point: aux - main = m*T*(1 + span_extra) - gain*error + offset."""
    difference = m * T * (1 + span_extra) - gain * error + offset
    return {"error": error, "main": main, "aux": main + difference, "overlap": overlap, "tdiv": 0.0}


def row(cycle, role, search=-1, m=0, sign=0, trim=5, mode=0, supply=0, run=1):
    return {"run": run, "cycle": cycle, "edge": 1e-9 + cycle * 30 * T, "role": role, "search": search, "m": m,
            "sign": sign, "trim": trim, "mode": mode, "supply": supply}


def searched(codes, supply=0, half=2e-12, first=0, **kwargs):
    """An idle cycle, then one pair a code placed about its ideal null."""
    found = [{"row": row(first, tadr.IDLE), "point": None}]
    for search, (m, sign) in enumerate(codes):
        null = m * T / 8
        for role, error in ((tadr.PAIR_FIRST, null - half), (tadr.PAIR_SECOND, null + half)):
            found.append({"row": row(first + len(found), role, search, m, sign, supply=supply),
                          "point": point(m, error, **kwargs)})
    return found


def test_null_and_slope_of_an_ideal_transfer():
    print("tadr test: nulls of an ideal transfer")
    nulls = tadr.nulls(searched(tadr.NOMINAL_CODES), tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal")
    result = tadr.nominal_figures(nulls)
    assert result["span_ps"] == pytest.approx(18 * T / 8 * 1e12, rel=1e-9)
    assert result["slope_least"] == pytest.approx(-8, rel=1e-9)
    assert result["slope9_most"] == pytest.approx(-8, rel=1e-9)
    assert result["inl_ps"] == pytest.approx(0, abs=1e-9)


def test_swapped_outputs_give_a_negative_span_and_gain():
    found = searched(tadr.NOMINAL_CODES)
    for cycle in found[1:]:
        cycle["point"]["main"], cycle["point"]["aux"] = cycle["point"]["aux"], cycle["point"]["main"]
    result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal"))
    assert result["slope_least"] == pytest.approx(8, rel=1e-9)
    assert result["span_ps"] == pytest.approx(18 * T / 8 * 1e12, rel=1e-9)
    inverted = searched([(-m, s) for m, s in tadr.NOMINAL_CODES])
    for cycle in inverted[1:]:
        cycle["row"]["m"] = -cycle["row"]["m"]
    result = tadr.nominal_figures(tadr.nulls(inverted, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal"))
    assert result["span_ps"] == pytest.approx(-18 * T / 8 * 1e12, rel=1e-9)


def test_gain_picks_in_both_orders():
    for first, second in ((6.0, 10.0), (10.0, 6.0)):
        found = searched(tadr.NOMINAL_CODES)
        found[1]["point"], found[2]["point"] = point(0, -2e-12, gain=first), point(0, 2e-12, gain=first)
        found[3]["point"], found[4]["point"] = point(0, -2e-12, gain=second), point(0, 2e-12, gain=second)
        result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal"))
        assert result["slope_least"] == pytest.approx(-6, rel=1e-9)
        assert result["slope_most"] == pytest.approx(-10, rel=1e-9)


def test_offset_at_one_code_shows_as_inl():
    # 1.6 ps more INP at m = +1 moves its null 0.2 ps; the fit through m = 1, 4, 9 takes 0.016 ps of it
    found = searched(tadr.NOMINAL_CODES)
    index = 1 + 2 * tadr.NOMINAL_CODES.index((1, 0))
    found[index]["point"] = point(1, T / 8 - 2e-12, offset=1.6e-12)
    found[index + 1]["point"] = point(1, T / 8 + 2e-12, offset=1.6e-12)
    result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal"))
    assert result["inl_ps"] == pytest.approx(0.2 * (1 - 1 / 98), rel=1e-6)


def test_sign_offset_at_zero_shows_as_inl():
    found = searched(tadr.NOMINAL_CODES)
    found[3]["point"], found[4]["point"] = point(0, -2e-12, offset=-2.4e-12), point(0, 2e-12, offset=-2.4e-12)
    result = tadr.nominal_figures(tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal"))
    assert result["inl_ps"] == pytest.approx(0.3, rel=1e-6)


def test_the_last_pair_of_a_search_counts():
    # a first pair on a transfer 5 ps to the right, then a pair on the ideal one
    null = 9 * T / 8
    steps = [(tadr.PAIR_FIRST, 20e-12, 40e-12), (tadr.PAIR_SECOND, 36e-12, 40e-12),
             (tadr.PAIR_FIRST, -2e-12, 0.0), (tadr.PAIR_SECOND, 2e-12, 0.0)]
    found = [{"row": row(0, tadr.IDLE), "point": None}]
    found += [{"row": row(index + 1, role, 0, 9, 0), "point": point(9, null + shift, offset=offset)}
              for index, (role, shift, offset) in enumerate(steps)]
    assert tadr.nulls(found, [(9, 0)], tadr.NOMINAL, "nominal")[(9, 0)][0] == pytest.approx(null, abs=1e-16)
    assert tadr.nulls(found[:3], [(9, 0)], tadr.NOMINAL, "nominal")[(9, 0)][0] == pytest.approx(null + 5e-12)


def test_supply_figure_from_span_change():
    # 1% more span at the high supply than at the low one, over 0.1 V
    found = searched(tadr.SUPPLY_CODES, supply=tadr.HIGH, span_extra=0.005)
    found += searched(tadr.SUPPLY_CODES, supply=tadr.LOW, span_extra=-0.005, first=len(found))
    high = tadr.nulls(found, tadr.SUPPLY_CODES, tadr.HIGH, "high")
    low = tadr.nulls(found, tadr.SUPPLY_CODES, tadr.LOW, "low")
    expected = 18 * T / 8 * 0.01 / 0.1 * 1e12
    print(f"tadr test: supply figure {tadr.supply_figures(high, low)['supply_ps_per_v']:.3f} ps/V")
    assert tadr.supply_figures(high, low)["supply_ps_per_v"] == pytest.approx(expected, rel=1e-6)
    assert tadr.supply_figures(low, high)["supply_ps_per_v"] == pytest.approx(expected, rel=1e-6)
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.SUPPLY_CODES, tadr.NOMINAL, "nominal")


def test_unconverged_search_fails():
    found = searched(tadr.NOMINAL_CODES)
    found[1]["point"], found[2]["point"] = point(0, 40e-12), point(0, 42e-12)
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal")


def test_dead_transfer_fails():
    found = searched(tadr.NOMINAL_CODES, gain=0.0)
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal")


def test_missing_cycle_or_pair_fails():
    found = searched(tadr.NOMINAL_CODES)
    found[7]["point"] = None
    with pytest.raises(MeasureError):
        tadr.nulls(found, tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal")
    with pytest.raises(MeasureError):
        tadr.nulls(searched(tadr.NOMINAL_CODES)[:10], tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal")


def test_a_failed_check_fails_the_nulls():
    def check(cycle, label):
        if cycle["row"]["m"] == -4:
            raise MeasureError(f"{label}: latched code 5")
    with pytest.raises(MeasureError):
        tadr.nulls(searched(tadr.NOMINAL_CODES), tadr.NOMINAL_CODES, tadr.NOMINAL, "nominal", check)


def test_overlap_takes_the_largest_in_both_orders():
    for values in ((60e-12, 90e-12), (90e-12, 60e-12)):
        found = [{"row": row(index, tadr.PAIR_FIRST, 0), "point": point(0, 0.0, overlap=value)}
                 for index, value in enumerate(values)]
        found.append({"row": row(2, tadr.SHORT), "point": point(0, 0.0, overlap=200e-12)})
        assert tadr.overlap(found) == pytest.approx(90e-12)
    with pytest.raises(MeasureError):
        tadr.overlap([{"row": row(0, tadr.PAIR_FIRST, 0), "point": point(0, 0.0, overlap=0.0)}])


def test_window_takes_the_least_margin():
    # ramp 4.6 ns with an 80 ps overlap leaves 4.6 - 3.42 - 0.72 - 0.2 = 0.26 ns
    assert tadr.window_figures(4.6e-9, 80e-12, [0.5e-9, 0.4e-9])["window_ps"] == pytest.approx(260, rel=1e-6)
    assert tadr.window_figures(4.6e-9, 80e-12, [0.1e-9, 0.5e-9])["window_ps"] == pytest.approx(100, rel=1e-6)
    assert tadr.window_figures(4.0e-9, 80e-12, [0.5e-9])["window_ps"] == pytest.approx(-340, rel=1e-6)


def sweep(ramps, words):
    return [{"code": code, "ramp": ramp, "crossing": ramp + 0.2e-9, "comparator": 0.2e-9, "word": word,
             "cycle": code + 1} for code, (ramp, word) in enumerate(zip(ramps, words))]


def thermometer(fired_from):
    return [1 if k >= fired_from else 0 for k in range(6)]


def test_trim_rule_takes_the_first_code_inside():
    # codes 0 to 2 fire before instant 1, codes 3 and 4 inside, later codes after instant 4
    words = [thermometer(0)] * 3 + [thermometer(2), thermometer(4)] + [thermometer(5)] * 11
    ramps = [4e-9 + 0.2e-9 * code for code in range(16)]
    assert tadr.select_trim(tadr.trim_sweep(sweep(ramps, words))) == 3
    assert tadr.trim_figures(sweep(ramps, words))["trim_step_ns"] == pytest.approx(0.2, rel=1e-6)


def test_trim_rule_fails_without_a_code_inside():
    words = [thermometer(0)] * 8 + [thermometer(5)] * 8
    ramps = [4e-9 + 0.2e-9 * code for code in range(16)]
    with pytest.raises(MeasureError):
        tadr.select_trim(sweep(ramps, words))


def test_trim_sweep_must_run_up_from_code_0():
    readings = sweep([4e-9, 4.2e-9, 4.4e-9], [thermometer(0), thermometer(2), thermometer(5)])
    assert len(tadr.trim_sweep(readings)) == 3
    with pytest.raises(MeasureError):
        tadr.trim_sweep(readings[1:])
    silent = readings + [{"code": 3, "ramp": None, "word": None, "cycle": 4}]
    assert len(tadr.trim_sweep(silent)) == 3
    early_silence = readings[:1] + [{"code": 1, "ramp": None, "word": None, "cycle": 2}]
    with pytest.raises(MeasureError):
        tadr.trim_sweep(early_silence)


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


def test_trim_sweep_of_a_sample_ends_at_the_selected_code():
    # a sample's sweep stops at the first code clear of instant 1
    words = [thermometer(0), thermometer(0), thermometer(1), thermometer(3)]
    readings = sweep([4e-9 + 0.2e-9 * code for code in range(4)], words)
    print("tadr test: a sample's sweep of four codes")
    assert tadr.select_trim(tadr.trim_sweep(readings)) == 3
    with pytest.raises(MeasureError):
        tadr.select_trim(tadr.trim_sweep(readings[:3]))


def schedule_text(rows):
    lines = [COLUMNS] + [" ".join(f"{r[name]:.6g}" if name == "edge" else str(r[name])
                                  for name in tadr.SCHEDULE_COLUMNS) for r in rows]
    return "\n".join(lines) + "\n"


def test_schedule_reads_back_and_garbled_rows_fail(tmp_path):
    rows = [row(0, tadr.IDLE, run=0), row(1, tadr.TRIM, trim=0, mode=1, run=0), row(0, tadr.IDLE),
            row(1, tadr.PAIR_FIRST, 3, -9, 1, supply=2)]
    path = tmp_path / "tadr_cycles.txt"
    path.write_text(schedule_text(rows))
    read = tadr.read_schedule(path)
    assert [(r["run"], r["role"]) for r in read] == [(0, tadr.IDLE), (0, tadr.TRIM), (1, tadr.IDLE),
                                                     (1, tadr.PAIR_FIRST)]
    assert read[3]["m"] == -9 and read[3]["supply"] == tadr.LOW
    assert read[1]["edge"] == pytest.approx(1e-9 + 30 * T, rel=1e-5)
    for garbled in (COLUMNS + "\n1 0 1e-9 0 -1 0 0 0 0\n", COLUMNS + "\n1 0 1e-9 x -1 0 0 0 0 0\n",
                    COLUMNS + "\n1 1 1e-9 0 -1 0 0 0 0 0\n", COLUMNS + "\n1 0 1e-9 7 -1 0 0 0 0 0\n",
                    COLUMNS + "\n1 0 1e-9 0 -1 0 0 0 0 0\n0 0 1e-9 0 -1 0 0 0 0 0\n",
                    COLUMNS + "\n3 0 1e-9 0 -1 0 0 0 0 0\n", "cycle edge\n0 1e-9\n", ""):
        path.write_text(garbled)
        with pytest.raises(MeasureError):
            tadr.read_schedule(path)
    with pytest.raises(MeasureError):
        tadr.read_schedule(tmp_path / "absent.txt")


def waves(errors, differences, supplies=None, vdd=1.8):
    """Divider, t_div, reference, comparators, PFD outputs and supply, one 30-period cycle each."""
    supplies = supplies or [vdd] * len(errors)
    time = np.arange(0, 3e-9 + len(errors) * 30 * T, 1e-12)
    names = ["v(div)", "v(xtadr.tdiv)", "v(ref)", "v(out_main)", "v(out_aux)", "v(xtadr.up)", "v(xtadr.dn)", "v(vdd)"]
    data = {name: np.zeros_like(time) for name in names}
    data["time"] = time
    for index, (error, difference, supply) in enumerate(zip(errors, differences, supplies)):
        rise = 1e-9 + index * 30 * T + 40e-12
        edge = rise + 3.5e-9
        cycle = (time >= rise - 40e-12) & (time < rise + 30 * T - 40e-12)
        data["v(vdd)"][cycle] = supply
        data["v(div)"][(time >= rise) & (time < rise + 3e-9)] = vdd
        data["v(xtadr.tdiv)"][(time >= edge) & (time < edge + 3e-9)] = supply
        data["v(ref)"][(time >= edge - error) & (time < edge - error + 3e-9)] = vdd
        data["v(out_main)"][(time >= edge + 4e-9) & (time < edge + 5e-9)] = supply
        data["v(out_aux)"][(time >= edge + 4e-9 + difference) & (time < edge + 5e-9)] = supply
        later = max(edge, edge - error)
        data["v(xtadr.up)"][(time >= edge - error) & (time < later + 0.07e-9)] = supply
        data["v(xtadr.dn)"][(time >= edge) & (time < later + 0.07e-9)] = supply
    return data


def test_cycles_from_waveforms():
    rows = [row(0, tadr.PAIR_FIRST, 0), row(1, tadr.PAIR_SECOND, 0, supply=tadr.HIGH)]
    found = tadr.cycles(waves([20e-12, -40e-12], [-160e-12, 320e-12], [1.8, 1.85]), rows, 1.8)
    points = [cycle["point"] for cycle in found]
    assert [p["error"] * 1e12 for p in points] == pytest.approx([20, -40], abs=1.5)
    assert [(p["aux"] - p["main"]) * 1e12 for p in points] == pytest.approx([-160, 320], abs=1.5)
    assert [p["overlap"] * 1e12 for p in points] == pytest.approx([70, 70], abs=1.5)


def test_silent_comparator_or_trim_mode_gives_no_point():
    data = waves([0.0, 0.0], [0.0, 0.0])
    data["v(out_aux)"][data["time"] > 1e-9 + 30 * T] = 0
    found = tadr.cycles(data, [row(0, tadr.PAIR_FIRST, 0), row(1, tadr.PAIR_SECOND, 0)], 1.8)
    assert found[0]["point"] is not None and found[1]["point"] is None
    found = tadr.cycles(waves([0.0], [0.0]), [row(0, tadr.TRIM, mode=1)], 1.8)
    assert found[0]["point"] is None


def test_lost_div_edge_or_missing_waveform_fails():
    data = waves([0.0, 0.0], [0.0, 0.0])
    rows = [row(0, tadr.IDLE), row(1, tadr.IDLE)]
    late = [dict(r, edge=r["edge"] - 0.5e-9) for r in rows]
    with pytest.raises(MeasureError):
        tadr.cycles(data, late, 1.8)
    with pytest.raises(MeasureError):
        tadr.cycles(data, rows + [row(2, tadr.IDLE)], 1.8)
    del data["v(xtadr.dn)"]
    with pytest.raises(MeasureError):
        tadr.cycles(data, rows, 1.8)


def test_check_cycle_needs_the_scheduled_code_and_supply():
    rows = [row(0, tadr.PAIR_FIRST, 0, m=-5, sign=1, trim=6, supply=tadr.LOW)]
    data = waves([0.0], [0.0], [1.75])
    levels = {"v(xtadr.c3)": 0, "v(xtadr.c2)": 1, "v(xtadr.c1)": 0, "v(xtadr.c0)": 1, "v(xtadr.sgn)": 1,
              "v(xtadr.t3)": 0, "v(xtadr.t2)": 1, "v(xtadr.t1)": 1, "v(xtadr.t0)": 0}
    for name, bit in levels.items():
        data[name] = np.full_like(data["time"], 1.75 * bit)
    cycle = tadr.cycles(data, rows, 1.8)[0]
    tadr.check_cycle(cycle, 1.8, "test")
    data["v(xtadr.t0)"][:] = 1.75
    with pytest.raises(MeasureError):
        tadr.check_cycle(cycle, 1.8, "test")
    data["v(xtadr.t0)"][:] = 0
    data["v(vdd)"][:] = 1.8
    with pytest.raises(MeasureError):
        tadr.check_cycle(cycle, 1.8, "test")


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


def test_cpu_seconds_come_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\nTotal analysis time (seconds) = 301.25\n")
    assert tadr.cpu_seconds(tmp_path) == {"cpu_s": 301.25}
    (tmp_path / "run.log").write_text("no time here\n")
    with pytest.raises(MeasureError):
        tadr.cpu_seconds(tmp_path)


def test_missing_files_fail(tmp_path):
    result, failures = tadr.figures(tmp_path, 1.8)
    assert result == {} and len(failures) == 6
    (tmp_path / "tadr_run.txt").write_text("time v(div)\n0 1\nx 2\n")
    (tmp_path / "tadr_cycles.txt").write_text(schedule_text([row(0, tadr.IDLE)]))
    result, failures = tadr.figures(tmp_path, 1.8)
    assert result == {} and any("not a number" in failure for failure in failures)


def test_mismatch_sample_measures_trim_and_supply_only(tmp_path):
    (tmp_path / "tadr_sample.txt").write_text("supply steps only\n")
    result, failures = tadr.figures(tmp_path, 1.8)
    assert result == {} and len(failures) == 4
    assert not any("window" in failure for failure in failures)
