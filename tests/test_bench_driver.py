"""Driver deck figures"""

import numpy as np
import pytest

from arkspread.benches import driver
from arkspread.measure import MeasureError


def waves(duty, delay, current=-4e-3, period=328e-12, clock_duty=50):
    time = np.linspace(0, 8e-9, 80001)
    phase_in = (time / period) % 1.0
    phase_out = ((time - delay) / period) % 1.0
    return {
        "time": time,
        "v(clk)": np.where(phase_in < clock_duty / 100, 1.8, 0.0),
        "v(out)": np.where(phase_out < duty / 100, 1.8, 0.0),
        "i(vdriver)": np.full_like(time, current),
    }


def write(path, data):
    names = ["time", "v(clk)", "v(out)", "i(vdriver)"]
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments="")


def test_known_duty_delay_and_power():
    result = driver.figures(waves(45, 200e-12, clock_duty=52), 1.8)
    assert result["duty_pct"] == pytest.approx(45, abs=0.2)
    assert result["clock_duty_pct"] == pytest.approx(52, abs=0.2)
    assert result["delay_ps"] == pytest.approx(200, abs=1)
    assert result["frequency_ghz"] == pytest.approx(3.0488, rel=1e-3)
    assert result["power_mw"] == pytest.approx(7.2, rel=1e-6)


def test_duty_above_half_is_not_folded():
    assert driver.figures(waves(58, 100e-12), 1.8)["duty_pct"] == pytest.approx(58, abs=0.2)


def test_flat_output_fails():
    data = waves(50, 0)
    data["v(out)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        driver.figures(data, 1.8)


def test_missing_column_fails():
    data = waves(50, 0)
    del data["i(vdriver)"]
    with pytest.raises(MeasureError, match="i\\(vdriver\\)"):
        driver.figures(data, 1.8)


@pytest.mark.parametrize("bands", [(8, 12, 16), (16, 12, 8)])
def test_run_nearest_the_target_is_judged_in_both_orders(tmp_path, bands):
    periods = {8: 1 / 2.98e9, 12: 1 / 3.045e9, 16: 1 / 3.11e9}
    for band in bands:
        write(tmp_path / f"driver_band{band}.txt", waves(50, 100e-12, period=periods[band]))
    band, data = driver.nearest_run(tmp_path, 1.8)
    assert band == 12
    assert driver.figures(data, 1.8)["frequency_ghz"] == pytest.approx(3.045, rel=1e-3)


def test_nearest_run_outside_the_range_fails(tmp_path):
    write(tmp_path / "driver_band0.txt", waves(50, 100e-12, period=1 / 2.9e9))
    with pytest.raises(MeasureError, match="outside the DCO range"):
        driver.nearest_run(tmp_path, 1.8)


def test_no_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no driver_band"):
        driver.nearest_run(tmp_path, 1.8)


def test_garbled_run_fails(tmp_path):
    (tmp_path / "driver_band4.txt").write_text("time v(clk) v(out) i(vdriver)\n0 1 x 0\n1e-9 0 0 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        driver.nearest_run(tmp_path, 1.8)
