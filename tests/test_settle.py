"""Settling run"""

import subprocess

import numpy as np
import pytest

from arkspread import bench, decks, measure, settle
from arkspread.measure import MeasureError

VDD = 1.8


def trapezoid(rise, fall, period=328e-12, step=0.5e-12, stop=5e-9):
    """A clock with linear 0 to 100% edges of the given lengths."""
    time = np.arange(0, stop, step)
    phase = time % period
    high = period / 2
    wave = np.where(phase < rise, phase / rise,
                    np.where(phase < high, 1.0,
                             np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return time, VDD * wave


def test_edge_time_of_known_ramps():
    print("timing a clock with 40 and 60 ps edges")
    time, wave = trapezoid(40e-12, 60e-12)
    assert settle.edge_time(time, wave, VDD) == pytest.approx(50e-12, rel=0.02)


def test_edge_time_is_the_same_with_the_edges_swapped():
    print("timing the same clock with its edges swapped")
    slow_rise = settle.edge_time(*trapezoid(60e-12, 40e-12), VDD)
    slow_fall = settle.edge_time(*trapezoid(40e-12, 60e-12), VDD)
    assert slow_rise == pytest.approx(slow_fall, rel=0.02)
    assert settle.edge_time(*trapezoid(20e-12, 20e-12), VDD) == pytest.approx(20e-12, rel=0.03)


def test_edge_time_skips_the_start():
    time, wave = trapezoid(40e-12, 40e-12)
    wave = np.where(time < 2e-9, wave * 0.5, wave)
    assert settle.edge_time(time, wave, VDD, start=2e-9) == pytest.approx(40e-12, rel=0.03)


@pytest.mark.parametrize("case", ["nan", "short", "backwards", "flat", "shape"])
def test_edge_time_of_a_garbled_clock_fails(case):
    time, wave = trapezoid(40e-12, 40e-12)
    if case == "nan":
        wave[100] = np.nan
    elif case == "short":
        time, wave = time[:2], wave[:2]
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "flat":
        wave = np.full_like(wave, 0.5 * VDD)
    elif case == "shape":
        wave = wave[:-1]
    with pytest.raises(MeasureError):
        settle.edge_time(time, wave, VDD)


def test_buffer_edge_without_tuning_runs_fails(tmp_path):
    corner = bench.Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(bench.BenchError, match="no tuning run"):
        settle.buffer_edge(corner, tmp_path)


def test_buffer_edge_reads_the_tuning_runs(tmp_path):
    for index, rise in enumerate((30e-12, 36e-12, 42e-12)):
        time, wave = trapezoid(rise, rise, stop=8e-9)
        with open(tmp_path / f"tune_band{index}.txt", "w") as handle:
            handle.write("time v(clk)\n")
            for row in zip(time, wave):
                handle.write(f"{row[0]:.6e} {row[1]:.6e}\n")
    corner = bench.Corner("tt", VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert settle.buffer_edge(corner, tmp_path) == pytest.approx(36e-12, rel=0.03)


def swap_corner(tmp_path, vdd=1.71):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dco a b\nr1 a b 1k\n.ends\n.subckt dco_buffer a b\nr1 a b 1k\n.ends\n"
                     ".subckt mmd a b\nr1 a b 1k\n.ends\n.subckt tadr a b\nr1 a b 2k\n.ends\n")
    return bench.Corner("ss_hot", vdd, tmp_path / "header.spice", cells, tmp_path)


def test_behavioural_cells_route_the_event_clock(tmp_path):
    print("swapping the DCO and divider at ss_hot")
    netlist, osdi = decks.behavioural_cells(swap_corner(tmp_path), tmp_path, (21, 250, 3.04819e9, 262e3, 13.2e6),
                                            52e-12)
    lines = decks.logical_lines(netlist.read_text())
    dco = [line for line in lines if line.startswith("xdco ")]
    assert len(dco) == 1 and dco[0].split()[-2:] == ["d_dco_clk", "dco"]
    logic = [line for line in lines if line.startswith("alogic ")]
    assert len(logic) == 1 and logic[0].startswith("alogic [ d_dco_clk d_rst")
    assert logic[0].endswith("d_div_model ] arkspread_logic")
    assert any(line.startswith("adivider [ d_div_model ] [ div_model ]") for line in lines)
    assert not any(line.startswith("xmmd ") for line in lines)

    # the transistor DCO, its leaves and the divider are gone, the TADR stays
    text = netlist.read_text().lower()
    assert ".subckt mmd" not in text and ".subckt dco_buffer" not in text and "r1 a b 2k" in text
    assert text.count(".subckt dco ") == 1

    # fitted law, bridges at the corner's supply and the buffer's edge
    assert "f_preset=3.048190e+09 band_preset=21 fine_preset=250" in netlist.read_text()
    bridges = [line for line in lines if line.startswith((".model clock_bridge", ".model divider_bridge"))]
    assert len(bridges) == 2
    for line in bridges:
        assert "out_high=1.71" in line and "t_rise=5.2000e-11" in line and "t_fall=5.2000e-11" in line
    assert osdi.is_file()


def test_behavioural_cells_without_a_divider_fail(tmp_path, monkeypatch):
    top = tmp_path / "spice" / "arkspread.sp"
    top.parent.mkdir()
    text = (decks.ROOT / "spice" / "arkspread.sp").read_text()
    top.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xmmd ")) + "\n")
    (tmp_path / "benches").symlink_to(decks.ROOT / "benches")
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="mmd"):
        decks.behavioural_cells(swap_corner(tmp_path), tmp_path, (21, 250, 3.04819e9, 262e3, 13.2e6))


def test_settle_deck_step_limit(tmp_path):
    corner = swap_corner(tmp_path)
    deck = decks.settle_deck(corner, tmp_path, "loop", 11.9e-9, 452e-9, tmp_path / "cells.sp", tmp_path / "dco.osdi")
    text = deck.read_text()
    assert "tran 1.000e-11 4.520000e-07" in text and "pre_osdi" in text
    assert ".ic v(xchip.out_main)=0 v(xchip.out_aux)=0" in text and "xchip.outp" not in text
    assert "wrdata loop.txt v(xchip.div)" in text and "set num_threads=1" in text
    saved = [line for line in text.splitlines() if line.startswith("save ")]
    written = [line for line in text.splitlines() if line.startswith("wrdata ")]
    assert len(saved) == 1 and saved[0].split()[1:] == written[0].split()[2:]
    assert text.index("save ") < text.index("tran ")
    half = decks.settle_deck(corner, tmp_path, "half", 11.9e-9, 452e-9, tmp_path / "cells.sp", tmp_path / "dco.osdi",
                             step_s=5e-12)
    assert "tran 5.000e-12 4.520000e-07" in half.read_text()


def test_event_dco_runs_at_the_fitted_law(tmp_path):
    print("running the event-exact DCO at band 17, fine code 266")
    corner = swap_corner(tmp_path, vdd=1.8)
    netlist, osdi = decks.behavioural_cells(corner, tmp_path, (16, 256, 3.05e9, 250e3, 15e6), 40e-12)
    text = netlist.read_text()
    blocks = text[text.index("* Event-exact DCO"):]
    (tmp_path / "blocks.sp").write_text(blocks)
    band = [1, 0, 0, 0, 1]
    fine = [1, 0, 0, 0, 0, 1, 0, 1, 0]
    sources = [f"vb{index} b{index} 0 {1.8 * bit}" for index, bit in enumerate(band)]
    sources += [f"vf{index} f{index} 0 {1.8 * bit}" for index, bit in enumerate(fine)]
    deck = tmp_path / "dco.sp"
    deck.write_text("\n".join([
        "event DCO", ".include blocks.sp",
        ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 as=0 ad=0 ps=0 pd=0", "r1 d s 1meg", ".ends",
        "vsup vdd 0 1.8", "ibias vdd ibias 100u", *sources,
        "xdco vdd 0 ibias " + " ".join(f"b{index}" for index in range(5)) + " "
        + " ".join(f"f{index}" for index in range(9)) + " outp outn clk clk_event dco",
        "cload clk 0 20f",
        ".control", f"pre_osdi {osdi}", "set num_threads=1", "tran 2p 6n",
        "set wr_singlescale", "set wr_vecnames", "wrdata dco.txt v(clk)", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = measure.read_wrdata(tmp_path / "dco.txt")
    expected = 3.05e9 + 15e6 + 10 * 250e3
    found = measure.frequency(data["time"], data["v(clk)"], 0.9, start=1e-9)
    assert found == pytest.approx(expected, rel=1e-5)
    assert settle.edge_time(data["time"], data["v(clk)"], 1.8, start=1e-9) == pytest.approx(40e-12, rel=0.1)


def test_settle_mode():
    assert settle.SETTLE.cycles == 44 and settle.SETTLE.initial_error_s >= 8e-12
    assert settle.SETTLE.plant is settle.fitted_plant and settle.SETTLE.deck is settle.settle_deck


def test_missing_environment_exits_with_a_message(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        settle.main()
    assert "SIGNOFF_HEADER" in str(stop.value.code)


def test_settle_starts_further_off_where_the_tdc_is_coarse(monkeypatch, tmp_path):
    used = []
    monkeypatch.setattr(settle.closed_loop, "loop", lambda corner, mode: used.append(mode) or {"held_cycles": 0})
    for name in ("tt", "ss_hot", "ff_cold"):
        settle.settle(bench.Corner(name, VDD, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path))
    assert [mode.initial_error_s for mode in used] == [9.5e-12, 14e-12, 9.5e-12]
    assert all(mode.cycles == 44 for mode in used)
