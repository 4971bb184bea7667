"""Bias deck figures"""

import numpy as np
import pytest

from arkspread.benches import bias
from arkspread.measure import MeasureError, read_wrdata

DESIGN = (100e-6, 20e-6, 20e-6)


def copy(time, prefix, names, finals, ramp, tau, start, disable, overshoot=False):
    """Columns of one bias copy whose outputs settle exponentially after start."""
    supply = np.clip(time / ramp, 0.0, 1.0) * 1.8
    enable = np.where(time < disable, supply, 0.0)
    if overshoot:
        rise = np.where(time > start, 1.0 + 0.5 * np.exp(-(time - start) / tau), 0.0)
    else:
        rise = np.where(time > start, 1.0 - np.exp(-(time - start) / tau), 0.0)
    shape = np.where(time < disable, rise, 0.0)
    columns = {f"v(vdd_{prefix})": supply, f"v(en_{prefix})": enable}
    for name, final in zip(names, finals):
        columns[name] = final * shape
    return columns


def waveform(fast=DESIGN, slow=DESIGN, tau=30e-9, start=150e-9, overshoot=False, disable=25e-6, slow_start=5e-6):
    time = np.linspace(0.0, 26e-6, 26001)
    data = {"time": time}
    data.update(copy(time, "fast", ("i(vf0)", "i(vf1)", "i(vf2)"), fast, 200e-9, tau, start, disable, overshoot))
    data.update(copy(time, "slow", ("i(vs0)", "i(vs1)", "i(vs2)"), slow, 20e-6, tau, slow_start, disable))
    return data


def test_currents_of_known_waveform():
    result = bias.figures(waveform(fast=(100e-6, 20e-6, 21e-6)))
    assert result["iout0_ua"] == pytest.approx(100.0, rel=1e-3)
    assert result["iout1_ua"] == pytest.approx(20.0, rel=1e-3)
    assert result["iout2_ua"] == pytest.approx(21.0, rel=1e-3)
    assert result["iout0_slow_ua"] == pytest.approx(100.0, rel=1e-3)
    assert result["off_ua"] == pytest.approx(0.0, abs=1e-6)


def test_half_current_reads_minus_fifty_percent():
    result = bias.figures(waveform(fast=(50e-6, 20e-6, 20e-6)))
    assert result["iout0_ua"] == pytest.approx(50.0, rel=1e-3)
    assert result["current_least_pct"] == pytest.approx(-50.0, abs=0.1)
    assert result["current_most_pct"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("low_first", [True, False])
def test_band_picks_both_ends_in_either_copy(low_first):
    low, high = (100e-6, 10e-6, 20e-6), (100e-6, 20e-6, 30e-6)
    fast, slow = (low, high) if low_first else (high, low)
    result = bias.figures(waveform(fast=fast, slow=slow))
    assert result["current_least_pct"] == pytest.approx(-50.0, abs=0.1)
    assert result["current_most_pct"] == pytest.approx(50.0, abs=0.1)


def test_stuck_slow_copy_is_seen():
    # the low state of a failed start-up, 4.6 uA on iout0
    result = bias.figures(waveform(slow=(4.6e-6, 0.92e-6, 0.92e-6)))
    assert result["current_least_pct"] == pytest.approx(-95.4, abs=0.1)
    assert result["iout0_slow_ua"] == pytest.approx(4.6, rel=1e-3)


def test_startup_from_below():
    # 90% supply at 180 ns, start at 150 ns, 5% band after 3 time constants
    result = bias.figures(waveform(tau=30e-9))
    assert result["startup_ns"] == pytest.approx(150 + 30 * np.log(20) - 180, abs=2.0)


def test_startup_from_above():
    result = bias.figures(waveform(tau=40e-9, overshoot=True))
    assert result["startup_ns"] == pytest.approx(150 + 40 * np.log(10) - 180, abs=2.0)


def test_slower_start_reads_longer():
    fast = bias.figures(waveform(tau=20e-9))["startup_ns"]
    slow = bias.figures(waveform(tau=40e-9))["startup_ns"]
    assert slow > fast + 50


def test_dead_bias_fails():
    with pytest.raises(MeasureError, match="no current"):
        bias.figures(waveform(fast=(0.0, 0.0, 0.0)))


def test_unsettled_bias_fails():
    with pytest.raises(MeasureError, match="does not settle"):
        bias.figures(waveform(slow_start=24.4e-6, tau=1e-6))


def test_missing_column_fails():
    data = waveform()
    del data["i(vs1)"]
    with pytest.raises(MeasureError, match="i\\(vs1\\)"):
        bias.figures(data)


def test_enable_that_never_falls_fails():
    with pytest.raises(MeasureError, match="enable never falls"):
        bias.figures(waveform(disable=30e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "bias.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bias.txt"
    path.write_text("time v(vdd_fast) v(en_fast) i(vf0)\n0 0 0 0\n1e-9 0.1 x 0\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(path)
