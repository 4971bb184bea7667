"""TADR deck figures"""

import numpy as np
import pytest

from arkspread.benches import tadr
from arkspread.measure import MeasureError

T = tadr.T_DCO


def schedule_cycles(schedule, offsets, gain=8.0, span_extra=0.0, ramp=4e-9, overlap=250e-12, swap=False):
    """Ideal cycles: aux - main = m*T*(1 + span_extra) - gain*error."""
    found = []
    for index, (m, offset) in enumerate(zip(schedule["m"], offsets)):
        error = offset
        difference = m * T * (1 + span_extra) - gain * error
        main = ramp
        aux = main + difference
        if swap:
            main, aux = aux, main
        found.append({"error": error, "main": main, "aux": aux, "overlap": overlap})
    return found


def nominal_offsets():
    sweep = [(-20 + 10 * k) * 1e-12 for k in range(5)]
    full = [9 * T / 8 + e for e in (-10e-12, 0.0, 10e-12)]
    return [0, 0] + sweep + sweep + full + [-x for x in full] + [0, 0, 0, 0]


def supply_offsets():
    full = 9 * T / 8
    return [0, -5e-12, 5e-12, -5e-12, 5e-12,
            full - 10e-12, full + 10e-12, -full - 10e-12, -full + 10e-12]


def run(span_step=0.0, gain_step=0.0, **kwargs):
    nominal = schedule_cycles(tadr.NOMINAL, nominal_offsets(), **kwargs)
    high = schedule_cycles(tadr.SUPPLY, supply_offsets(), span_extra=span_step / 2,
                           gain=8.0 * (1 + gain_step / 2))
    low = schedule_cycles(tadr.SUPPLY, supply_offsets(), span_extra=-span_step / 2,
                          gain=8.0 * (1 - gain_step / 2))
    result, failures = tadr.figures(nominal, high, low)
    assert not failures
    return result


def test_ideal_transfer():
    result = run()
    assert result["slope_least"] == pytest.approx(-8, rel=1e-6)
    assert result["slope_most"] == pytest.approx(-8, rel=1e-6)
    assert result["slope9_least"] == pytest.approx(-8, rel=1e-6)
    assert result["supply_ps_per_v"] == pytest.approx(0, abs=1e-6)
    assert result["span_ps"] == pytest.approx(18 * T / 8 * 1e12, rel=1e-6)
    assert result["ramp_ns"] == pytest.approx(4.0, rel=1e-6)
    assert result["overlap_ps"] == pytest.approx(250, rel=1e-6)
    assert result["ramp_budget_ps"] == pytest.approx(4000 - 3420 - 2250, rel=1e-6)


def test_span_step_gives_known_supply_figure():
    # 1% of the 2.95 ns full-scale difference over 0.1 V, referred by the gain of 8
    result = run(span_step=0.01)
    assert result["supply_ps_per_v"] == pytest.approx(18 * T * 0.01 / 8 / 0.1 * 1e12, rel=1e-3)
    assert result["supply_input_ps_per_v"] == pytest.approx(result["supply_ps_per_v"], rel=1e-3)


def test_gain_step_seen_only_at_the_input():
    result = run(gain_step=0.01)
    assert result["supply_ps_per_v"] == pytest.approx(0, abs=1e-6)
    assert result["supply_input_ps_per_v"] == pytest.approx(18 * T / 8 * 0.01 / 0.1 * 1e12, rel=2e-2)


def test_swapped_outputs_are_caught():
    result = run(swap=True)
    assert result["slope_least"] == pytest.approx(8, rel=1e-6)
    assert result["slope9_most"] == pytest.approx(8, rel=1e-6)
    nominal = schedule_cycles(tadr.NOMINAL, nominal_offsets())
    swapped = schedule_cycles(tadr.SUPPLY, supply_offsets(), swap=True)
    result, failures = tadr.figures(nominal, swapped, swapped)
    assert "supply_input_ps_per_v" not in result and failures


def test_slope_picks_in_both_orders():
    offsets = nominal_offsets()
    for step in (-20e-12, 20e-12):
        nominal = schedule_cycles(tadr.NOMINAL, offsets)
        nominal[list(tadr.SWEEP_ZERO[1])[2]]["aux"] += step
        high = schedule_cycles(tadr.SUPPLY, supply_offsets())
        low = schedule_cycles(tadr.SUPPLY, supply_offsets())
        result, _ = tadr.figures(nominal, high, low)
        assert result["slope_most"] == pytest.approx(-10, rel=1e-3)
        assert result["slope_least"] == pytest.approx(-6, rel=1e-3)


def test_missing_cycles_fail():
    nominal = schedule_cycles(tadr.NOMINAL, nominal_offsets())[:15]
    supply = schedule_cycles(tadr.SUPPLY, supply_offsets())
    result, failures = tadr.figures(nominal, supply, supply)
    assert "slope_least" not in result and "ramp_ns" not in result and len(failures) == 2


def waves(errors, differences, vdd=1.8):
    time = np.arange(0, 3e-9 + len(errors) * 10e-9, 1e-12)
    tdiv = np.zeros_like(time)
    ref = np.zeros_like(time)
    main = np.zeros_like(time)
    aux = np.zeros_like(time)
    up = np.zeros_like(time)
    dn = np.zeros_like(time)
    for index, (error, difference) in enumerate(zip(errors, differences)):
        edge = 5e-9 + index * 10e-9
        tdiv[(time >= edge) & (time < edge + 3e-9)] = vdd
        ref[(time >= edge - error) & (time < edge - error + 3e-9)] = vdd
        main[(time >= edge + 4e-9) & (time < edge + 6e-9)] = vdd
        aux[(time >= edge + 4e-9 + difference) & (time < edge + 6e-9)] = vdd
        later = max(edge, edge - error)
        up[(time >= edge - error) & (time < later + 0.3e-9)] = vdd
        dn[(time >= edge) & (time < later + 0.3e-9)] = vdd
    return {"time": time, "v(xtadr.tdiv)": tdiv, "v(ref)": ref, "v(out_main)": main,
            "v(out_aux)": aux, "v(xtadr.up)": up, "v(xtadr.dn)": dn}


def test_cycles_from_waveforms():
    found = tadr.cycles(waves([20e-12, -40e-12], [-160e-12, 320e-12]), 1.8)
    assert [c["error"] * 1e12 for c in found] == pytest.approx([20, -40], abs=1.5)
    assert [(c["aux"] - c["main"]) * 1e12 for c in found] == pytest.approx([-160, 320], abs=1.5)
    assert [c["overlap"] * 1e12 for c in found] == pytest.approx([300, 300], abs=1.5)


def test_silent_comparator_fails():
    data = waves([0.0], [0.0])
    data["v(out_aux)"][:] = 0
    found = tadr.cycles(data, 1.8)
    assert found == [None]
    with pytest.raises(MeasureError):
        tadr._pick(found, [0], "sweep")


def test_missing_waveform_fails():
    data = waves([0.0], [0.0])
    del data["v(xtadr.dn)"]
    with pytest.raises(MeasureError):
        tadr.cycles(data, 1.8)


def test_missing_file_fails(tmp_path):
    from arkspread import measure
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "tadr_nom.txt")
    (tmp_path / "tadr_nom.txt").write_text("time v(ref)\n0 1\nx 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "tadr_nom.txt")
