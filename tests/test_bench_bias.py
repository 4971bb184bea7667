"""Bias deck figures"""

import numpy as np
import pytest

from arkspread.benches import bias
from arkspread.measure import MeasureError, read_wrdata


def waveform(final0=100e-6, tau=30e-9, start=150e-9, overshoot=False, disable=3e-6):
    time = np.linspace(0.0, 4e-6, 8001)
    supply = np.clip(time / 200e-9, 0.0, 1.0) * 1.8
    enable = np.where(time < disable, 1.8, 0.0)
    rise = np.where(time > start, 1.0 - np.exp(-(time - start) / tau), 0.0)
    if overshoot:
        rise = np.where(time > start, 1.0 + 0.5 * np.exp(-(time - start) / tau), 0.0)
    shape = np.where(time < disable, rise, 0.0)
    return {
        "time": time,
        "v(vdd)": supply,
        "v(en)": enable,
        "i(vm0)": final0 * shape,
        "i(vm1)": 20e-6 * shape,
        "i(vm2)": 21e-6 * shape,
    }


def test_currents_of_known_waveform():
    result = bias.figures(waveform())
    assert result["iout0_ua"] == pytest.approx(100.0, rel=1e-3)
    assert result["iout1_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["iout2_ua"] == pytest.approx(21.0, rel=1e-3)
    assert result["off_ua"] == pytest.approx(0.0, abs=1e-6)


def test_currents_catch_half_value():
    result = bias.figures(waveform(final0=50e-6))
    assert result["iout0_ua"] == pytest.approx(50.0, rel=1e-3)


def test_startup_from_below():
    # 90% supply at 180 ns, start at 150 ns, 5% band after 3 time constants
    result = bias.figures(waveform(tau=30e-9))
    assert result["startup_ns"] == pytest.approx(150 + 30 * np.log(20) - 180, abs=1.0)


def test_startup_from_above():
    result = bias.figures(waveform(tau=40e-9, overshoot=True))
    assert result["startup_ns"] == pytest.approx(150 + 40 * np.log(10) - 180, abs=1.0)


def test_slower_start_reads_longer():
    fast = bias.figures(waveform(tau=20e-9))["startup_ns"]
    slow = bias.figures(waveform(tau=40e-9))["startup_ns"]
    assert slow > fast + 50


def test_dead_bias_fails():
    with pytest.raises(MeasureError, match="did not start"):
        bias.figures(waveform(final0=0.0))


def test_unsettled_bias_fails():
    with pytest.raises(MeasureError, match="does not settle"):
        bias.figures(waveform(tau=2e-6))


def test_missing_column_fails():
    data = waveform()
    del data["i(vm1)"]
    with pytest.raises(MeasureError, match="i\\(vm1\\)"):
        bias.figures(data)


def test_enable_that_never_falls_fails():
    with pytest.raises(MeasureError, match="enable never falls"):
        bias.figures(waveform(disable=5e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "bias.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("time v(vdd) v(en) i(vm0) i(vm1) i(vm2)\n0 0 0 0 0 0\n1e-9 0.1 x 0 0 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(path)
