"""Fine DTC deck figures"""

import numpy as np
import pytest

from arkspread.benches import fine_dtc
from arkspread.measure import MeasureError, read_wrdata

VDD = 1.8
PERIOD = 10e-9
EDGE = 20e-12
SEQUENCE = [0, 0] + [1 << bit for bit in range(9)] + [511] + [34 * step for step in range(16)]


def pulse(rises, width):
    """Breakpoints of 0-to-VDD pulses rising at the given times."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + width, VDD), (rise + width + EDGE, 0.0)]
    return points


def waveform(delay_of, sequence=SEQUENCE, skip_output=None):
    """Waveform columns for an input clock, the code bits and an output delayed per code."""
    rises = [1e-9 + PERIOD * index for index in range(len(sequence))]
    signals = {"v(in)": pulse(rises, PERIOD / 2)}
    outputs = [rise + delay_of(code) for rise, code in zip(rises, sequence)]
    if skip_output is not None:
        del outputs[skip_output]
    signals["v(out)"] = pulse(outputs, 3e-9)
    for bit in range(9):
        points = [(0.0, VDD * ((sequence[0] >> bit) & 1))]
        for index in range(1, len(sequence)):
            change = rises[index] - 3e-9
            points += [(change, points[-1][1]), (change + 50e-12, VDD * ((sequence[index] >> bit) & 1))]
        signals[f"v(code{bit})"] = points
    stop = rises[-1] + PERIOD
    grid = sorted({time for points in signals.values() for time, _ in points} | {stop})
    data = {"time": np.array(grid)}
    for name, points in signals.items():
        times, values = zip(*points)
        data[name] = np.interp(grid, times, values)
    return data


def linear(delay0=400e-12, lsb=0.3e-12, extra=None):
    extra = extra or {}
    return lambda code: delay0 + code * lsb + extra.get(code, 0.0)


def run(delay_of, **options):
    return fine_dtc.figures(*fine_dtc.edge_delays(waveform(delay_of, **options), VDD))


def test_linear_dtc():
    result = run(linear())
    assert result["range_ps"] == pytest.approx(511 * 0.3, rel=1e-4)
    assert result["lsb_ps"] == pytest.approx(0.3, rel=1e-4)
    assert result["delay0_ps"] == pytest.approx(400.0, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=0.01)


def test_half_step_is_seen():
    result = run(linear(lsb=0.15e-12))
    assert result["lsb_ps"] == pytest.approx(0.15, rel=1e-4)
    assert result["range_ps"] == pytest.approx(511 * 0.15, rel=1e-4)


def test_codes_come_from_the_waveform():
    codes, delays = fine_dtc.edge_delays(waveform(linear()), VDD)
    assert list(codes) == SEQUENCE[1:]
    assert delays[list(codes).index(256)] == pytest.approx(400e-12 + 256 * 0.3e-12, abs=1e-15)


def test_dnl_picks_the_worst_bit_either_way():
    lsb = 0.3e-12
    first = run(linear(extra={16: 2 * lsb, 128: -3 * lsb}))
    assert first["dnl_lsb"] == pytest.approx(3.0, abs=0.02)
    second = run(linear(extra={16: -3 * lsb, 128: 2 * lsb}))
    assert second["dnl_lsb"] == pytest.approx(3.0, abs=0.02)


def test_inl_from_the_ramp_codes():
    lsb = 0.3e-12
    result = run(linear(extra={238: 1.5 * lsb, 102: -0.5 * lsb}))
    assert result["inl_lsb"] == pytest.approx(1.5, abs=0.02)


def test_falling_output_is_not_taken():
    # an inverted output rises 3 ns late, at the end of the synthetic pulse
    data = waveform(linear())
    data["v(out)"] = VDD - data["v(out)"]
    result = fine_dtc.figures(*fine_dtc.edge_delays(data, VDD))
    assert result["delay0_ps"] == pytest.approx(3400.0, abs=0.1)


def test_missing_output_edge_fails():
    with pytest.raises(MeasureError, match="0 rising output edges"):
        run(linear(), skip_output=5)


def test_missing_code_fails():
    sequence = [code for code in SEQUENCE if code != 511]
    with pytest.raises(MeasureError, match="511"):
        run(linear(), sequence=sequence)


def test_shrinking_delay_fails():
    with pytest.raises(MeasureError, match="not above"):
        run(linear(lsb=-0.3e-12))


def test_code_between_levels_fails():
    data = waveform(linear())
    data["v(code4)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(MeasureError, match="between the thresholds"):
        fine_dtc.edge_delays(data, VDD)


def test_missing_column_fails():
    data = waveform(linear())
    del data["v(code0)"]
    with pytest.raises(MeasureError, match="code0"):
        fine_dtc.edge_delays(data, VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "fine_dtc.txt"
    path.write_text("time v(in) v(out)\n0 0 0\n1e-9 0.9\n")
    with pytest.raises(MeasureError, match="values for 3 columns"):
        read_wrdata(path)


def bowed(depth, lsb=0.3e-12, delay0=400e-12):
    """A DTC whose delay sags by depth at mid-code along a parabola through both end codes."""
    return lambda code: delay0 + code * lsb - depth * 4 * code * (511 - code) / 511**2


@pytest.mark.parametrize("depth", [0.9e-12, -0.9e-12])
def test_bow_in_ps_and_lsb(depth):
    result = run(bowed(depth))
    # code 256 sits at the vertex
    sag = abs(depth) * 4 * 256 * 255 / 511**2
    assert result["inl_ps"] == pytest.approx(sag * 1e12, rel=0.01)
    assert result["inl_lsb"] == pytest.approx(sag / 0.3e-12, rel=0.01)


def test_best_line_cuts_a_bow_to_two_thirds():
    result = run(bowed(0.9e-12))
    assert 0.5 < result["inl_fit_ps"] < 0.7
    assert result["inl_fit_lsb"] == pytest.approx(result["inl_fit_ps"] / 0.3, rel=1e-6)


def test_best_line_ignores_offset_and_gain():
    result = run(linear(delay0=900e-12, lsb=0.45e-12))
    assert result["inl_fit_ps"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("code, error", [(64, 0.3e-12), (408, -0.3e-12)])
def test_best_line_finds_a_lone_error_either_side(code, error):
    result = run(linear(extra={code: error}))
    assert 0.8 * 0.3 < result["inl_fit_ps"] < 0.3
