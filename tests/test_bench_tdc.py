"""TDC deck figures"""

import numpy as np
import pytest

from arkspread.benches import tdc
from arkspread.measure import MeasureError

VDD = 1.8


def thermometer(ones):
    """Bits MSB first with the lowest ones set."""
    return [0] * (16 - ones) + [1] * ones


def ideal_words(differences, lsb, offset=0.0, widths=None):
    """Words of a TDC whose thresholds sit at (i - 8) * lsb + offset, or at given code widths."""
    if widths is None:
        thresholds = [(index - 8) * lsb + offset for index in range(16)]
    else:
        thresholds = list(offset - 8 * lsb + np.concatenate(([0.0], np.cumsum(widths))))
    return [thermometer(sum(1 for level in thresholds if value > level)) for value in differences]


def ramp(step=4e-12):
    return np.arange(-100e-12, 100e-12 + step / 2, step)


def test_ideal_sweep_reads_lsb_and_offset():
    differences = ramp()
    result = tdc.figures(differences, ideal_words(differences, 11e-12))
    assert result["lsb_ps"] == pytest.approx(11, rel=0.03)
    assert result["offset_ps"] == pytest.approx(-5.5, abs=1.5)
    assert result["dnl_max_lsb"] < 0.4
    assert result["monotonic"] == 1
    assert result["bubbles"] == 0


def test_doubled_lsb_is_seen():
    differences = ramp(2e-12)
    result = tdc.figures(differences, ideal_words(differences, 22e-12))
    assert result["lsb_ps"] == pytest.approx(22, rel=0.03)


def test_offset_sign_follows_the_thresholds():
    differences = ramp(2e-12)
    early = tdc.figures(differences, ideal_words(differences, 11e-12, offset=-30e-12))
    late = tdc.figures(differences, ideal_words(differences, 11e-12, offset=30e-12))
    assert early["offset_ps"] == pytest.approx(-35.5, abs=1.5)
    assert late["offset_ps"] == pytest.approx(24.5, abs=1.5)


def test_falling_transfer_fails():
    differences = ramp()
    with pytest.raises(MeasureError, match="falls"):
        tdc.figures(-differences, ideal_words(differences, 11e-12))


@pytest.mark.parametrize("wide", [2, 12])
def test_widest_code_is_picked_wherever_it_is(wide):
    differences = ramp(1e-12)
    widths = [10e-12] * 15
    widths[wide] = 20e-12
    result = tdc.figures(differences, ideal_words(differences, 10e-12, widths=widths))
    mean = sum(widths) / 15
    assert result["dnl_max_lsb"] == pytest.approx(20e-12 / mean - 1, abs=0.1)


@pytest.mark.parametrize("narrow", [1, 13])
def test_narrow_code_beats_a_smaller_wide_one(narrow):
    differences = ramp(1e-12)
    widths = [10e-12] * 15
    widths[narrow] = 2e-12
    widths[14 - narrow] = 13e-12
    result = tdc.figures(differences, ideal_words(differences, 10e-12, widths=widths))
    mean = sum(widths) / 15
    assert result["dnl_max_lsb"] == pytest.approx(1 - 2e-12 / mean, abs=0.1)


def test_bubble_and_fold_are_counted():
    differences = ramp()
    words = ideal_words(differences, 11e-12)
    words[20] = [0] * 10 + [1, 0, 1, 1, 1, 1]
    words[30] = thermometer(2)
    result = tdc.figures(differences, words)
    assert result["bubbles"] == 1
    assert result["monotonic"] == 0


def test_word_count_must_match():
    differences = ramp()
    with pytest.raises(MeasureError):
        tdc.figures(differences[:-1], ideal_words(differences, 11e-12))


def test_short_word_fails():
    differences = ramp()
    words = ideal_words(differences, 11e-12)
    words[3] = words[3][:15]
    with pytest.raises(MeasureError):
        tdc.figures(differences, words)


def edge(time, at, rising, transition=20e-12):
    level = np.clip((time - at) / transition + 0.5, 0.0, 1.0)
    return level if rising else 1.0 - level


def pulse(time, rise, width):
    return VDD * (edge(time, rise, True) * edge(time, rise + width, False))


def waveforms(differences, lsb=11e-12, skip=None, blur=None):
    """Deck columns for one comparison per 10 ns clk cycle, each word retimed at the next clk edge."""
    cycles = len(differences) + 2
    time = np.arange(0.0, cycles * 10e-9, 2e-12)
    clocks = [1e-9 + 10e-9 * index for index in range(cycles)]
    data = {"time": time, "v(clk)": sum(pulse(time, at, 5e-9) for at in clocks)}
    data["v(start)"] = sum(pulse(time, at + 4e-9, 0.8e-9) for at in clocks[: len(differences)])
    data["v(stop)"] = sum(
        pulse(time, at + 4e-9 + difference, 0.8e-9)
        for index, (at, difference) in enumerate(zip(clocks, differences))
        if index != skip
    )
    words = ideal_words(differences, lsb)
    for bit in range(16):
        wave = np.zeros_like(time)
        for index, word in enumerate(words):
            level = word[15 - bit]
            if blur is not None and index == blur:
                level = 0.5
            following = clocks[index + 2] + 0.2e-9 if index + 2 < cycles else time[-1] + 1e-9
            settle = edge(time, clocks[index + 1] + 0.2e-9, True) * edge(time, following, False)
            wave += VDD * level * settle
        data[f"v(q{bit})"] = wave
    return data, words


def test_sweep_pairs_edges_and_retimed_words():
    differences = np.array([-60e-12, -20e-12, 0.0, 30e-12, 70e-12])
    data, words = waveforms(differences)
    measured, read = tdc.sweep(data, VDD)
    assert np.allclose(measured, differences, atol=0.5e-12)
    assert read == words


def test_sweep_missing_stop_edge_fails():
    data, _ = waveforms(np.array([-20e-12, 0.0, 20e-12]), skip=1)
    with pytest.raises(MeasureError, match="stop"):
        tdc.sweep(data, VDD)


def test_sweep_halfway_bit_fails():
    data, _ = waveforms(np.array([-20e-12, 0.0, 20e-12]), blur=1)
    with pytest.raises(MeasureError, match="between"):
        tdc.sweep(data, VDD)


def test_sweep_missing_column_fails():
    data, _ = waveforms(np.array([0.0, 10e-12]))
    del data["v(q7)"]
    with pytest.raises(MeasureError, match="q7"):
        tdc.sweep(data, VDD)


def test_word_that_changes_within_its_cycle_fails():
    data, _ = waveforms(np.array([-20e-12, 0.0, 20e-12]))
    time = data["time"]
    late = (time > 30.5e-9) & (time < 31.1e-9)
    data["v(q0)"] = np.where(late, VDD - data["v(q0)"], data["v(q0)"])
    with pytest.raises(MeasureError, match="changed"):
        tdc.sweep(data, VDD)


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        tdc.main()
    assert "tdc:" in str(stop.value.code)
    assert "=" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "tdc.txt").write_text("time v(start)\n0 0\n1e-9 abc\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        tdc.main()
    assert "=" not in capsys.readouterr().out


def deck_sweep():
    """The deck's inputs: 4 ps steps within 100 ps and 20 ps steps out to 200 ps."""
    fine = np.arange(-100e-12, 100e-12 + 1e-13, 4e-12)
    coarse = np.arange(120e-12, 200e-12 + 1e-13, 20e-12)
    return np.concatenate((-coarse[::-1], fine, coarse))


def test_offset_in_lsb_follows_sign_and_size():
    differences = ramp(2e-12)
    early = tdc.figures(differences, ideal_words(differences, 11e-12, offset=-30e-12))
    late = tdc.figures(differences, ideal_words(differences, 11e-12, offset=30e-12))
    assert early["offset_lsb"] == pytest.approx(-35.5 / 11, abs=0.15)
    assert late["offset_lsb"] == pytest.approx(24.5 / 11, abs=0.15)


def test_offset_in_lsb_scales_with_the_lsb():
    differences = deck_sweep()
    result = tdc.figures(differences, ideal_words(differences, 20e-12, offset=40e-12))
    assert result["lsb_ps"] == pytest.approx(20, rel=0.05)
    assert result["offset_lsb"] == pytest.approx(1.5, abs=0.15)


@pytest.mark.parametrize("lsb, words, monotonic", [(7e-12, 17, 1), (21e-12, 17, 1), (25e-12, 17, 1), (36e-12, 12, 0)])
def test_distinct_words_over_the_deck_sweep(lsb, words, monotonic):
    differences = deck_sweep()
    result = tdc.figures(differences, ideal_words(differences, lsb))
    assert result["distinct_words"] == words
    assert result["monotonic"] == monotonic


def test_thirteen_words_are_not_enough():
    differences = ramp(2e-12)
    words = ideal_words(differences, 11e-12)
    clipped = [thermometer(min(max(sum(bits), 2), 14)) for bits in words]
    assert tdc.figures(differences, clipped)["distinct_words"] == 13
    assert tdc.figures(differences, clipped)["monotonic"] == 0
    wider = [thermometer(min(max(sum(bits), 1), 14)) for bits in words]
    assert tdc.figures(differences, wider)["monotonic"] == 1


def test_stuck_word_fails():
    differences = deck_sweep()
    with pytest.raises(MeasureError, match="distinct"):
        tdc.figures(differences, [thermometer(2)] * differences.size)


def test_code_widths_come_from_the_fine_steps():
    differences = deck_sweep()
    widths = [20e-12] * 15
    widths[7] = 30e-12
    result = tdc.figures(differences, ideal_words(differences, 20e-12, widths=widths))
    assert result["dnl_max_lsb"] > 0.3
    even = tdc.figures(differences, ideal_words(differences, 20e-12))
    assert even["dnl_max_lsb"] < 0.25
