"""Logic bench: plant, figures and a short cocotb run"""

import json
import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tb" / "logic_bench"
sys.path.insert(0, str(BENCH))

from arkspread import model  # noqa: E402
from figures import (FigureError, alignment, delay_us, first_difference, loop_gain, mean_error_lsb,  # noqa: E402
                     monitor_reading, read_results, rms_error_pct)
from plant import Codes, Plant, PlantError, Ramp, centred, thermometer  # noqa: E402
import replay  # noqa: E402

NOMINAL = model.Blocks()


def say(message):
    print(f"logic bench test: {message}", flush=True)


# Plant

def test_thermometer_decodes_to_its_error():
    for error in range(-8, 9):
        word = thermometer(error)
        assert model.tdc_decode([word >> bit & 1 for bit in range(16)]) == error
    assert thermometer(-8) == 0 and thermometer(8) == 0xFFFF and thermometer(0) == 0x00FF
    with pytest.raises(PlantError):
        thermometer(9)


def test_ramp_picks_the_first_code_inside_the_window():
    ramp = Ramp()
    period = 1 / 3.05e9
    code = ramp.first_inside(period)
    crossing = ramp.crossing(code)
    assert ramp.instant(1, period) < crossing <= ramp.instant(4, period)
    assert not ramp.instant(1, period) < ramp.crossing(code - 1) <= ramp.instant(4, period)
    for trim in range(16):
        word = ramp.word(trim, period)
        assert word in {64 - (1 << k) for k in range(7)}
    assert Ramp(scale=1.6).first_inside(period) is None
    assert Ramp(scale=0.7).first_inside(period) is None


def quiet_plant(n=30.0):
    band = min(range(32), key=lambda band: abs(NOMINAL.dco_hz(band, 256) - n * model.REFERENCE_HZ))
    blocks = centred(replace(NOMINAL, noise_s=0.0), band, n)
    return Plant(blocks), Codes(modulus=30, fine=0, band=band)


def test_plant_reads_a_late_divider_edge_as_negative():
    plant, codes = quiet_plant()
    base = -0.4e-9
    on_time, following = plant.edge(base, codes, ready=1)
    assert on_time.error == 0
    assert following == pytest.approx(base + 30 * on_time.period)
    late, _ = plant.edge(following + 5e-12, codes, ready=1)
    assert late.error == -4


def test_plant_coarse_code_cancels_the_divider_lag():
    plant, codes = quiet_plant()
    base = -0.4e-9
    shifted = replace(codes, coarse=3)
    first, _ = plant.edge(base, shifted, ready=1)
    assert first.error == 0
    lagging, _ = plant.edge(base + 10e-9 + 3 * first.period / 8, codes, ready=1)
    assert lagging.m == 3 and lagging.error == 0
    plant, codes = quiet_plant()
    plant.edge(base, replace(codes, coarse=3, sign=1), ready=1)
    wrong, _ = plant.edge(base + 10e-9 + 3 * first.period / 8, codes, ready=1)
    assert wrong.error == -8


# Figures

def test_monitor_reading_of_a_known_word():
    assert monitor_reading(576 << 16 | 0xFE80) == (-1.5, 2.25)
    assert monitor_reading(0x0000_0280) == (2.5, 0.0)
    with pytest.raises(FigureError):
        monitor_reading(1 << 32)


def test_mean_error_takes_the_worst_injection_in_either_order():
    injections = [(2.5, [2.4, 2.6]), (-3.0, [-2.0])]
    assert mean_error_lsb(injections) == pytest.approx(1.0)
    assert mean_error_lsb(injections[::-1]) == pytest.approx(1.0)
    assert mean_error_lsb([(2.0, [4.0])]) == pytest.approx(2.0)
    assert mean_error_lsb([(2.0, [-2.0])]) == pytest.approx(4.0)
    with pytest.raises(FigureError):
        mean_error_lsb([])
    with pytest.raises(FigureError):
        mean_error_lsb([(1.0, [])])
    with pytest.raises(FigureError):
        mean_error_lsb([(1.0, [math.nan])])


def test_rms_error_catches_a_factor_of_two():
    assert rms_error_pct([(2.0, [4.0, 4.0])]) == pytest.approx(0.0)
    assert rms_error_pct([(2.0, [16.0])]) == pytest.approx(100.0)
    assert rms_error_pct([(2.0, [1.0])]) == pytest.approx(50.0)
    injections = [(1.0, [1.21]), (2.5, [6.25])]
    assert rms_error_pct(injections) == pytest.approx(10.0)
    assert rms_error_pct(injections[::-1]) == pytest.approx(10.0)
    for bad in ([], [(0.0, [1.0])], [(1.0, [])], [(1.0, [-1.0])]):
        with pytest.raises(FigureError):
            rms_error_pct(bad)


def test_delay_needs_both_events_in_order():
    assert delay_us(1e-6, 1.5e-6) == pytest.approx(0.5)
    for start, end in ((1.5e-6, 1e-6), (None, 1e-6), (1e-6, None)):
        with pytest.raises(FigureError):
            delay_us(start, end)


def test_alignment_finds_the_shift_and_a_misplaced_code():
    codes = [(30 + k % 2, k % 5, k % 3 == 0, 40 + (k * 7) % 11) for k in range(50)]
    logic = [None, None] + codes[:40]
    assert alignment(logic, codes, range(-4, 5))[:2] == (2, 0)
    late = [(a, b, c, codes[k - 1][3] if k else d) for k, (a, b, c, d) in enumerate(codes)]
    _, misses, _ = alignment(late, codes, range(-4, 5))
    assert misses > 10
    assert first_difference([1, 2, 3, 4], [1, 2, 5, 4]) == 2
    assert first_difference([1, 2, 3], [1, 2, 3]) is None
    with pytest.raises(FigureError):
        first_difference([1], [1, 2])


def test_loop_gain_of_a_known_loop():
    gain = loop_gain(1.0, 150e3, 3.05e9, 11e-12)
    assert gain == pytest.approx(150e3 / 3.05e9 / 100e6 * 8 / 11e-12)
    assert loop_gain(2.0, 150e3, 3.05e9, 11e-12) == pytest.approx(2 * gain)
    with pytest.raises(FigureError):
        loop_gain(1.0, 150e3, 3.05e9, 0.0)


def write_lines(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))


def test_results_give_misses_and_figures(tmp_path):
    path = tmp_path / "results.jsonl"
    write_lines(path, [{"case": "a", "checks": [["one", True], ["two", False]], "figures": {"x": 1.5}},
                       {"case": "b", "checks": [["three", True]], "figures": {}}])
    misses, figures = read_results(path, ["a", "b"])
    assert misses == [("a", "two")] and figures == {"x": 1.5}


@pytest.mark.parametrize("text", [
    '{"case": "a", "checks": [["one", true]], "figures": {}}\nnot json\n',
    '{"case": "a", "checks": [], "figures": {}}\n',
    '{"case": "a", "checks": [["one", "yes"]], "figures": {}}\n',
    '{"case": "a", "checks": [["one", true]], "figures": {"x": "NaN"}}\n',
    '{"case": "a", "checks": [["one", true]], "figures": {}}\n{"case": "a", "checks": [["one", true]], "figures": {}}\n',
    '{"case": "a", "checks": [["one", true]]}\n',
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.jsonl"
    path.write_text(text)
    with pytest.raises(FigureError):
        read_results(path, ["a"])


def test_missing_results_fail(tmp_path):
    with pytest.raises(FigureError):
        read_results(tmp_path / "none.jsonl", ["a"])
    path = tmp_path / "results.jsonl"
    write_lines(path, [{"case": "a", "checks": [["one", True]], "figures": {}}])
    with pytest.raises(FigureError):
        read_results(path, ["a", "b"])


# A short run on Icarus

def test_short_run_passes(tmp_path):
    say("running the latency and dead-DCO cases")
    result = subprocess.run([sys.executable, str(BENCH / "run.py"), "--cases", "dco_dead,latency",
                             "--folder", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    print(result.stderr[-3000:])
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["failures = 0"]


def test_unknown_case_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCH / "run.py"), "--cases", "nokit",
                             "--folder", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0 and "failures" not in result.stdout


# Replay against the model

def idle_trace(edges=8):
    """Snapshots of a logic held idle: loop off, LMS loading, spread and measurements off."""
    snapshot = {name: 0 for name in replay.SIGNALS}
    snapshot.update(preset=256, loop_sign=1, dco_fine=256, fine_offset=32, fine=32, kp_acquire=7864,
                    ki_acquire=236, kp_track=4000, ki_track=20, kp_used=7864 << 8, ki_used=236 << 8,
                    ratio=4096, fine_gain=17904, gain_pos=17904, gain_neg=17904, fine_preset=17904,
                    pos_preset=17904, neg_preset=17904, fine_gain_used=17904, lms_load=1, lock_count=64,
                    spread_step=1638, spread_half=1562, word=model.word_of(30.5),
                    word_out=model.word_of(30.5), training_offset=-0x29CE07)
    return [dict(snapshot) for _ in range(edges)]


def test_replay_of_an_idle_logic_matches():
    result = replay.replay(idle_trace())
    say(f"idle replay: {result.compared}")
    assert result.total == 0 and len(result.compared) == 8


@pytest.mark.parametrize("name, value", [("dco_fine", 257), ("fine", 31), ("gain_pos", 17903), ("offset", 1638),
                                         ("lock_fb", 1), ("dither", 8), ("probe", 1 << 16), ("kp_used", 7864)])
def test_replay_catches_one_wrong_register(name, value):
    trace = idle_trace()
    trace[5][name] = value
    result = replay.replay(trace)
    assert result.total >= 1 and result.first


def test_replay_fails_on_a_short_or_partial_trace():
    with pytest.raises(replay.ReplayError):
        replay.replay(idle_trace(2))
    trace = idle_trace()
    del trace[3]["integral"]
    with pytest.raises(KeyError):
        replay.replay(trace)
