"""Shared measurements"""

import numpy as np
import pytest

from arkspread import measure
from arkspread.measure import MeasureError


def square(period, duty, cycles, delay=0.0, points=400):
    t = np.linspace(0.0, period * cycles, int(points * cycles) + 1)
    phase = ((t - delay) / period) % 1.0
    return t, np.where(phase < duty / 100.0, 1.8, 0.0)


def test_frequency_of_known_clock():
    t, v = square(328e-12, 50, 20)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1 / 328e-12, rel=1e-3)


def test_frequency_catches_half_rate():
    t, v = square(656e-12, 50, 10)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1 / 656e-12, rel=1e-3)
    assert measure.frequency(t, v, 0.9) < 0.6 / 328e-12


def test_rising_and_falling_crossings_differ():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([1.5])


def test_duty_cycle_both_ways():
    t, v = square(1e-9, 40, 10)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(40, abs=0.5)
    t, v = square(1e-9, 60, 10)
    assert measure.duty_cycle(t, v, 0.9) == pytest.approx(60, abs=0.5)


def test_delay_from_a_to_b():
    t, a = square(1e-9, 50, 5)
    _, b = square(1e-9, 50, 5, delay=120e-12)
    assert np.median(measure.delays(t, a, b, 0.9)) == pytest.approx(120e-12, abs=3e-12)
    assert np.median(measure.delays(t, b, a, 0.9)) == pytest.approx(880e-12, abs=3e-12)


def test_slopes_and_worst_pick_in_both_orders():
    x = np.array([-2.0, -1.0, 0.0, 1.0])
    y = np.array([16.0, 8.0, 0.0, -6.0])
    assert measure.slopes(x, y) == pytest.approx([-8, -8, -6])
    assert measure.slopes(x[::-1], y[::-1]) == pytest.approx([-8, -8, -6])
    assert measure.least_and_most([-8, -6, -9]) == (-6, -9)
    assert measure.least_and_most([-9, -6, -8]) == (-6, -9)


def test_fit_slope_sign():
    x = np.linspace(-100, 100, 11)
    assert measure.fit_slope(x, -x / 11) == pytest.approx(-1 / 11)
    assert measure.fit_slope(x, x / 11) == pytest.approx(1 / 11)


def test_tdc_decode():
    assert measure.tdc_decode("0" * 16) == -8
    assert measure.tdc_decode("1" * 16) == 8
    assert measure.tdc_decode("0000000011111111") == 0
    assert measure.tdc_decode([1] * 11 + [0] * 5) == 3
    assert measure.tdc_decode([0] * 11 + [1] * 5) == -3


@pytest.mark.parametrize("word", ["0101", "000000001111111x", [0] * 15, [0] * 15 + [2]])
def test_tdc_decode_rejects_garbled_words(word):
    with pytest.raises(MeasureError):
        measure.tdc_decode(word)


def test_held_cycles():
    assert measure.held_cycles([0, 0, 1, 1, 1]) == 3
    assert measure.held_cycles([0, 1, 1, 0, 1, 1, 1, 1]) == 4
    assert measure.held_cycles([0, 1, 1, 0]) == 0


@pytest.mark.parametrize("flags", [[], [1, 1, 1], [0, 2, 1]])
def test_held_cycles_rejects_unusable_flags(flags):
    with pytest.raises(MeasureError):
        measure.held_cycles(flags)


def test_logic_levels():
    assert measure.logic_levels([0.0, 1.8, 0.1, 1.7], 1.8) == [0, 1, 0, 1]
    with pytest.raises(MeasureError):
        measure.logic_levels([0.9], 1.8)


def test_missing_and_garbled_waveforms(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 0\n1e-12 oops\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0\n1 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(headless)
    with pytest.raises(MeasureError):
        measure.frequency([0, 1, 2], [0, 0, 0], 0.9)
    with pytest.raises(MeasureError):
        measure.crossings([0, 1], [0, float("nan")], 0.5)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-12 1.8 0\n")
    data = measure.read_wrdata(path)
    assert data["v(a)"] == pytest.approx([0, 1.8])
    assert data["time"] == pytest.approx([0, 1e-12])
