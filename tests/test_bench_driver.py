"""Driver deck figures"""

import numpy as np
import pytest

from arkspread.benches import driver
from arkspread.measure import MeasureError


def waves(duty, delay, current=-4e-3):
    time = np.linspace(0, 6e-9, 60001)
    phase_in = (time / 328e-12) % 1.0
    phase_out = ((time - delay) / 328e-12) % 1.0
    return {
        "time": time,
        "v(in)": np.where(phase_in < 0.5, 1.8, 0.0),
        "v(out)": np.where(phase_out < duty / 100, 1.8, 0.0),
        "i(vsup)": np.full_like(time, current),
    }


def test_known_duty_delay_and_power():
    result = driver.figures(waves(45, 200e-12), 1.8)
    assert result["duty_pct"] == pytest.approx(45, abs=0.2)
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
