"""Divider deck figures"""

import numpy as np
import pytest

from arkspread.benches import mmd
from arkspread.measure import MeasureError

PERIOD = 312.5e-12
VDD = 1.8


def waves(lengths, words=None, widths=None, delay=150e-12, current=-2e-3):
    """clk, div and modulus pins for div cycles of the given lengths in clk periods."""
    words = list(lengths) if words is None else list(words)
    widths = [12] * len(lengths) if widths is None else list(widths)
    start = 10 * PERIOD
    edges = start + PERIOD * np.concatenate(([0], np.cumsum(lengths)))
    stop = edges[-1] + 20 * PERIOD
    time = np.arange(0, stop, PERIOD / 40)
    clock = np.where((time / PERIOD) % 1.0 < 0.5, VDD, 0.0)
    clock[0] = 0.0
    div = np.zeros_like(time)
    for edge, width in zip(edges[:-1], widths):
        div[(time >= edge + delay) & (time < edge + delay + width * PERIOD)] = VDD
    div[(time >= edges[-1] + delay) & (time < edges[-1] + delay + 12 * PERIOD)] = VDD
    data = {"time": time, "v(clk)": clock, "v(div)": div, "i(vdivider)": np.full_like(time, current)}
    # each word is set 1 ns after the edge before the one that loads it
    value = np.full(time.shape, words[0])
    for edge, word in zip(edges[:-1], words[1:]):
        value[time >= edge + delay + 1e-9] = word
    for bit, name in zip(range(5, -1, -1), mmd.BITS):
        data[name] = VDD * ((value >> bit) & 1).astype(float)
    return data


def test_known_schedule_counts_clean():
    plan = mmd.PLAN
    result = mmd.figures(waves([30, 30] + list(plan), [30, 30] + list(plan)), VDD)
    assert result["count_errors"] == 0
    assert result["width_min_periods"] == pytest.approx(12, abs=0.05)
    assert result["width_max_periods"] == pytest.approx(12, abs=0.05)
    assert result["delay_ps"] == pytest.approx(150, abs=10)
    assert result["power_mw"] == pytest.approx(3.6, rel=1e-6)


def test_miscount_is_caught():
    plan = list(mmd.PLAN)
    counted = list(plan)
    counted[7] += 1
    result = mmd.figures(waves([30] + counted, [30] + plan), VDD)
    assert result["count_errors"] == 1


def test_cycle_set_by_next_word_is_an_error():
    # a divider that obeys the word of the next edge instead of its own
    plan = list(mmd.PLAN)
    counted = plan[1:] + [30]
    wrong = sum(1 for a, b in zip(plan, counted) if a != b)
    result = mmd.figures(waves([30] + counted, [30] + plan), VDD)
    assert result["count_errors"] == wrong


@pytest.mark.parametrize("first, second", [(11, 14), (14, 11)])
def test_widths_picked_in_both_orders(first, second):
    plan = list(mmd.PLAN)
    widths = [12] * (len(plan) + 1)
    widths[3], widths[9] = first, second
    result = mmd.figures(waves([30] + plan, [30] + plan, widths), VDD)
    assert result["width_min_periods"] == pytest.approx(11, abs=0.05)
    assert result["width_max_periods"] == pytest.approx(14, abs=0.05)


def test_missing_cycles_count_as_errors():
    plan = list(mmd.PLAN)
    result = mmd.figures(waves([30] + plan[:20], [30] + plan[:20]), VDD)
    assert result["count_errors"] == len(plan) - 20


def test_missing_column_fails():
    data = waves([30] + list(mmd.PLAN))
    del data["v(modulus3)"]
    with pytest.raises(MeasureError, match="modulus3"):
        mmd.figures(data, VDD)


def test_flat_div_fails():
    data = waves([30] + list(mmd.PLAN))
    data["v(div)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        mmd.figures(data, VDD)


def test_garbled_samples_fail():
    data = waves([30] + list(mmd.PLAN))
    data["v(div)"][500] = np.nan
    with pytest.raises(MeasureError):
        mmd.figures(data, VDD)


def test_missing_file_fails(tmp_path):
    from arkspread import measure
    with pytest.raises(MeasureError):
        mmd.figures(measure.read_wrdata(tmp_path / "mmd.txt"), VDD)
