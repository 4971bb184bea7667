"""Loop bench"""

import os

import numpy as np
import pytest

from arkspread import bench, closed_loop, decks, fits, loop
from arkspread.measure import MeasureError

VARIABLES = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]


def test_missing_environment_exits_with_a_message(monkeypatch, capsys):
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert "SIGNOFF_HEADER" in str(stop.value.code)


def test_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        loop.main()
    assert "absent.spice" in str(stop.value.code)


def test_ngspice_failure_is_reported(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nx1 a b undefined_subcircuit\n.control\ntran 1p 1n\n.endc\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(deck, "broken deck")


def cycles(tdiv, tref, m, period=328e-12):
    count = len(tdiv)
    return closed_loop.Edges(np.array(tdiv), np.array(tref), np.array(m), np.zeros(count),
                              np.zeros(count), np.zeros(count), period)


def test_phase_error_known_answer_and_branch_choice():
    gains = (8.0, 1.0, 0.5, 16e-12)
    found = closed_loop.phase_errors(cycles([10e-9, 20e-9, 30e-9], [10e-9 - 10e-12, 20e-9, 30e-9], [0, 4, -4]), gains)
    assert found[0] == pytest.approx(10e-12 - 2e-12)
    assert found[1] == pytest.approx(-2e-12 - 1.0 * 4 * 328e-12 / 8)
    assert found[2] == pytest.approx(-2e-12 + 0.5 * 4 * 328e-12 / 8)


def test_first_running_skips_the_edges_before_the_sequence():
    period = 328e-12
    # the transistor divider's start: two cycles before the sequence, half a period apart
    errors = np.array([185e-12, -13.6e-12, -197e-12, -196.5e-12, -196e-12])
    assert closed_loop.first_running(errors, period) == 2
    # a closed loop that pulls in from 10 ps
    errors = np.array([176e-12, 12.6e-12, 13.5e-12, 9e-12, 5e-12, 4e-12])
    assert closed_loop.first_running(errors, period) == 1
    assert closed_loop.first_running(np.zeros(4), period) == 0
    with pytest.raises(MeasureError):
        closed_loop.first_running(np.array([0.0, 0.0, 200e-12, 0.0]), period)


def edge_waves(shift_ref=0.0, drop_ref=False):
    time = np.arange(0, 40e-9, 1e-12)
    div = ((time % 10e-9) < 4e-9) & (time > 1e-9)
    tdiv = (((time - 3.3e-9) % 10e-9) < 4e-9) & (time > 2e-9)
    ref = (((time - 3.3e-9 + shift_ref) % 10e-9) < 5e-9) & (time > 2e-9)
    high = lambda flag: np.where(flag, 1.8, 0.0)
    data = {"time": time, "v(xchip.div)": high(div), "v(xchip.xtadr.tdiv)": high(tdiv),
            "v(xchip.ref_d)": high(ref) if not drop_ref else np.zeros_like(time),
            "v(lock)": np.zeros_like(time), "v(xchip.clk)": high((time % 328e-12) < 164e-12),
            "v(xchip.sign)": np.zeros_like(time)}
    for bit in range(4):
        data[f"v(xchip.coarse{bit})"] = np.zeros_like(time)
    for bit in range(16):
        data[f"v(xchip.q{bit})"] = np.full_like(time, 1.8 if bit < 8 else 0.0)
    for bit in range(9):
        data[f"v(xchip.fine{bit})"] = np.full_like(time, 1.8 if bit == 8 else 0.0)
    return data


def test_edges_reads_each_cycle():
    found = closed_loop.edges(edge_waves(shift_ref=12e-12), 1.8, 0.5e-9)
    assert len(found.tdiv) >= 2
    assert found.tdiv - found.tref == pytest.approx(np.full(len(found.tdiv), 12e-12), abs=0.5e-12)
    assert set(found.tdc) == {0}
    assert set(found.fine) == {256}
    assert found.period == pytest.approx(328e-12, rel=1e-3)


def test_edges_without_reference_fails():
    with pytest.raises(MeasureError):
        closed_loop.edges(edge_waves(drop_ref=True), 1.8, 0.5e-9)


@pytest.mark.parametrize("workers", [1, 3, 4])
def test_trim_search_finds_the_first_clear_code(workers):
    # each threshold, from code 0 clear to no code clear
    for threshold in range(fits.TRIM_CODES + 1):
        asked = []

        def read(codes):
            asked.extend(codes)
            return {code: fits.TadrCycle(3.5e-9, None, None, int(code < threshold), 1)
                    for code in codes}

        trim, found = fits.first_clear_code(read, workers)
        assert trim == threshold
        assert len(asked) == len(set(asked))
        assert len(asked) <= {1: 5, 3: 7, 4: 7}[workers]
        if threshold < fits.TRIM_CODES:
            assert not found[trim].early
        if threshold > 0:
            assert found[threshold - 1].early


def test_codes_used_at_half_fraction_follow_the_branch_shifts():
    counts = fits.codes_used(1.0, 1.0, (1 << 23,))
    assert dict(counts) == {0: 128, 4: 64, -4: 64}
    # a short negative branch needs one more step to reach half a period
    counts = fits.codes_used(1.0, 0.9, (1 << 23,))
    assert set(counts) == {0, 4, -5}


def balance_cycles(balance, slope, spacing=8e-12):
    return [fits.TadrCycle(3.7e-9, x, slope * (x - balance), 0, 1)
            for x in (balance - spacing / 2, balance + spacing / 2)]


def test_tadr_balance_known_answer():
    balance, slope = fits.tadr_balance(balance_cycles(-18e-12, -10.3), "m = 0")
    assert balance == pytest.approx(-18e-12)
    assert slope == pytest.approx(-10.3)


def test_tadr_balance_rejects_a_flat_or_missing_cycle():
    with pytest.raises(MeasureError):
        fits.tadr_balance(balance_cycles(0.0, -1.0), "flat")
    broken = balance_cycles(0.0, -8.0)
    broken[1].y = None
    with pytest.raises(MeasureError):
        fits.tadr_balance(broken, "missing")


def test_branch_shifts_weigh_each_code_by_its_use():
    period = 328e-12
    balances = {0: 0.0, 4: 0.9 * 4 * period / 8, -5: -0.8 * 5 * period / 8}
    positive, negative = fits.branch_shifts(balances, {0: 2, 4: 1, -5: 1}, period)
    assert (positive, negative) == (pytest.approx(0.9), pytest.approx(0.8))
    # two negative codes off a straight line: the more used one dominates
    balances = {0: 0.0, 4: 0.9 * 4 * period / 8, -4: -0.8 * 4 * period / 8, -5: -1.0 * 5 * period / 8}
    _, heavy_four = fits.branch_shifts(balances, {-4: 100, -5: 1}, period)
    _, heavy_five = fits.branch_shifts(balances, {-4: 1, -5: 100}, period)
    assert 0.8 < heavy_four < 0.82 and 0.98 < heavy_five < 1.0
    with pytest.raises(MeasureError):
        fits.branch_shifts({0: 0.0, 4: 1e-12}, {}, period)


def fit_corner(tmp_path, tadr_body="xm1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"):
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(
        f".subckt tadr a b\nxinner a b inner\n.ends\n.subckt inner a b\n{tadr_body}\n.ends\n"
        ".subckt tdc a b\nr1 a b 1k\n.ends\n")
    return bench.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_behavioural_cells_carry_the_fitted_dco(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dco a b\nr1 a b 1k\n.ends\n.subckt mmd a b\nr1 a b 1k\n.ends\n"
                     ".subckt tadr a b\nr1 a b 1k\n.ends\n")
    corner = bench.Corner("tt", 1.8, tmp_path / "header.spice", cells, tmp_path)
    netlist, osdi = decks.behavioural_cells(corner, tmp_path, (21, 250, 3.04819e9, 262e3, 13.2e6))
    text = netlist.read_text()
    assert "f_preset=3.048190e+09 band_preset=21 fine_preset=250" in text
    assert "fine_step=2.620000e+05" in text and "band_step=1.320000e+07" in text
    # the transistor DCO and divider are gone, the TADR stays
    assert ".subckt tadr" in text and "r1 a b 1k" in text
    assert text.lower().count(".subckt mmd") == 0
    assert osdi.is_file()


def test_fitted_dco_reads_the_band_step(tmp_path, monkeypatch):
    monkeypatch.setattr(fits, "choose_band", lambda corner, folder: (20, 242, 262e3))
    monkeypatch.setattr(fits, "tuning",
                        lambda corner, folder, runs, name: np.array([3.0e9 + 13e6 * (band - 20) for band, _ in runs]))
    band, code, centre, step, band_step = fits.fitted_dco(fit_corner(tmp_path), tmp_path)
    assert (band, code, step) == (20, 242, 262e3)
    assert centre == pytest.approx(3.0e9)
    assert band_step == pytest.approx(13e6)


def test_edges_without_words_keep_the_last_divider_edge():
    waves = edge_waves(shift_ref=12e-12)
    with_words = closed_loop.edges(waves, 1.8, 0.5e-9)
    without = closed_loop.edges(waves, 1.8, 0.5e-9, words=False)
    assert len(without.tdiv) == len(with_words.tdiv) + 1
    assert set(without.tdc) == {0}
    assert without.tdiv[:-1] == pytest.approx(with_words.tdiv)


def test_settled_phase_known_answer_and_sign():
    # words of +3 and -2 LSB at 1 and 2 ps, 12 ps LSB through a gain of 8: 5.5 and -1 ps
    found = closed_loop.settled_phase([1e-12, 2e-12], [3, -2], 8.0, 12e-12)
    assert found == pytest.approx(2.25e-12)
    # a late edge reads a negative word and settles earlier
    assert closed_loop.settled_phase([4e-12], [-2], 8.0, 12e-12) == pytest.approx(1e-12)


def test_settled_phase_leaves_out_saturated_words():
    assert closed_loop.settled_phase([30e-12, 2e-12], [-8, 1], 8.0, 12e-12) == pytest.approx(3.5e-12)
    assert closed_loop.settled_phase([2e-12, -30e-12], [1, 8], 8.0, 12e-12) == pytest.approx(3.5e-12)
    with pytest.raises(MeasureError):
        closed_loop.settled_phase([30e-12, -30e-12], [-8, 8], 8.0, 12e-12)


def test_settled_phase_refuses_garbled_input():
    with pytest.raises(MeasureError):
        closed_loop.settled_phase([1e-12, 2e-12], [1], 8.0, 12e-12)
    with pytest.raises(MeasureError):
        closed_loop.settled_phase([], [], 8.0, 12e-12)
    with pytest.raises(MeasureError):
        closed_loop.settled_phase([1e-12], [1], -8.0, 12e-12)


def test_place_reference_moves_the_error_and_wraps():
    # a later reference lowers the error by as much
    assert closed_loop.place_reference(8e-9, 30e-12, 9.5e-12) == pytest.approx(8e-9 + 20.5e-12)
    # kept within the period before the release
    assert closed_loop.place_reference(12e-9, 30e-12, 9.5e-12) == pytest.approx(2.0205e-9)
    assert closed_loop.place_reference(5e-9, -3.5e-9, 0.0) == pytest.approx(11.5e-9)
    assert closed_loop.place_reference(3e-9, 1e-9, 11e-9) == pytest.approx(3e-9)


def test_retune_sets_the_code_and_fraction():
    presets = bench.Presets(dco_fine=240)
    expected = closed_loop.retune(presets, bench.TARGET_HZ - 2.5 * 260e3, 260e3)
    assert (presets.dco_fine, presets.fraction) == (242, 128)
    assert expected == pytest.approx(bench.TARGET_HZ)
    # a fast DCO moves the code down
    presets = bench.Presets(dco_fine=240, fraction=64)
    closed_loop.retune(presets, bench.TARGET_HZ + 260e3, 260e3)
    assert (presets.dco_fine, presets.fraction) == (239, 64)
    with pytest.raises(bench.BenchError):
        closed_loop.retune(bench.Presets(dco_fine=2), bench.TARGET_HZ + 10 * 260e3, 260e3)


def stat_line(pid, name, utime, stime):
    fields = ["S", "1", str(pid), str(pid), "0", "-1", "4194304", "780", "0", "0", "0", str(utime), str(stime)]
    return f"{pid} ({name}) " + " ".join(fields + ["0"] * 30) + "\n"


def test_checkpoint_cpu_known_answer(tmp_path):
    ticks = os.sysconf("SC_CLK_TCK")
    path = tmp_path / "probe_cpu.txt"
    path.write_text(stat_line(4242, "ngspice", 100 * ticks, 3 * ticks))
    assert closed_loop.read_checkpoint_cpu(path) == pytest.approx(103.0)
    # user and system times in the other order give the same sum, a name with spaces too
    path.write_text(stat_line(4242, "ng spice) x", 3 * ticks, 100 * ticks))
    assert closed_loop.read_checkpoint_cpu(path) == pytest.approx(103.0)


def test_checkpoint_cpu_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        closed_loop.read_checkpoint_cpu(tmp_path / "absent.txt")
    path = tmp_path / "probe_cpu.txt"
    path.write_text("4242 (ngspice) S 1\n")
    with pytest.raises(MeasureError):
        closed_loop.read_checkpoint_cpu(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        closed_loop.read_checkpoint_cpu(path)


def deck_corner(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    return bench.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_loop_deck_operating_point_and_checkpoint(tmp_path):
    corner = deck_corner(tmp_path)
    text = decks.loop_deck(corner, tmp_path, "probe", 12e-9, 57e-9, checkpoint_s=20e-9).read_text()
    # comparators held at their idle level, DC methods before the pseudo-transient
    assert ".ic v(xchip.out_main)=0 v(xchip.out_aux)=0" in text
    assert "optran 1 1 1 100p 10n 0" in text
    lines = text.splitlines()
    stop = lines.index("stop when time > 2.000000e-08")
    assert lines[stop + 1].startswith("tran 5.000e-12 5.700000e-08")
    assert lines[stop + 2:stop + 5] == ["shell sh probe_checkpoint.sh probe_cpu.txt", "delete all", "resume"]
    assert "(ngspice)" in (tmp_path / "probe_checkpoint.sh").read_text()
    plain = decks.loop_deck(corner, tmp_path, "loop", 12e-9, 412e-9).read_text()
    assert "stop when" not in plain and "resume" not in plain
    # only the written vectors are kept, and they are saved before the transient
    lines = plain.splitlines()
    saved = next(line for line in lines if line.startswith("save ")).split()[1:]
    written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
    assert saved == written and "v(xchip.clk)" in saved
    assert lines.index("save " + " ".join(saved)) < next(i for i, line in enumerate(lines) if line.startswith("tran "))


def code_waves(codes, times, vdd=1.8):
    data = {"time": np.array(times, dtype=float)}
    for bit in range(9):
        data[f"v(xchip.fine{bit})"] = np.array([vdd if code >> bit & 1 else 0.0 for code in codes])
    return data


def test_mean_code_weighs_each_code_by_its_time():
    # code 100 for 30 ns, then 104 for 10 ns, with uneven time steps
    times = [0, 10e-9, 25e-9, 29.999e-9, 30e-9, 35e-9, 40e-9]
    codes = [100, 100, 100, 100, 104, 104, 104]
    assert closed_loop.mean_code(code_waves(codes, times), 1.8, 0.0) == pytest.approx(101.0, abs=1e-3)
    # from 30 ns on only code 104 counts
    assert closed_loop.mean_code(code_waves(codes, times), 1.8, 30e-9) == pytest.approx(104.0)
    # bit 8 alone reads 256
    assert closed_loop.mean_code(code_waves([256, 256], [0, 1e-9]), 1.8, 0.0) == pytest.approx(256.0)


def test_mean_code_needs_samples():
    with pytest.raises(MeasureError):
        closed_loop.mean_code(code_waves([100, 100], [0, 1e-9]), 1.8, 2e-9)


def test_preset_for_holds_the_fraction_to_sixteenths():
    step = 260e3
    assert closed_loop.preset_for(240, bench.TARGET_HZ - 2.5 * step, step) == (242, 128)
    # a remainder of 0.97 rounds up to the next whole code
    assert closed_loop.preset_for(240, bench.TARGET_HZ - 2.97 * step, step) == (243, 0)
    assert closed_loop.preset_for(240, bench.TARGET_HZ + 0.3 * step, step) == (239, 176)
    with pytest.raises(bench.BenchError):
        closed_loop.preset_for(1, bench.TARGET_HZ + 5 * step, step)
