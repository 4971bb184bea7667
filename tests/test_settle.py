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


# event model of the retimer

FREQUENCY = 3.05e9
PERIOD = 1 / FREQUENCY


def ramps(time, edges, length):
    """A wave from 0 to VDD with a linear edge of `length` centred on each (time, rising) pair."""
    wave = np.zeros_like(time)
    for at, rising in sorted(edges):
        start = at - length / 2
        ramp = np.clip((time - start) / length, 0, 1)
        wave = np.where(time >= start, ramp if rising else 1 - ramp, wave)
    return VDD * wave


def retimer_waves(delay_of, edge=60e-12, step=1e-12):
    """Waves of a retimer run whose outputs follow their launching events by delay_of(output, sign,
    code, direction)."""
    cycles = len(decks.RETIMER_CYCLES)
    stop = (decks.RETIMER_LEAD + cycles * decks.RETIMER_PERIODS) * PERIOD + 1e-9
    time = np.arange(0, stop, step)
    clock = [((index + 0.5) * PERIOD + 18e-12, True) for index in range(int(stop / PERIOD))]
    clock += [((index + 1.0) * PERIOD + 18e-12, False) for index in range(int(stop / PERIOD) - 1)]
    data = {"time": time, "v(clk)": ramps(time, clock, 36e-12)}
    for output in decks.RETIMER_OUTPUTS:
        edges = []
        for index, (sign, code) in enumerate(decks.RETIMER_CYCLES):
            start = decks.RETIMER_LEAD + index * decks.RETIMER_PERIODS
            tap = decks.retimer_launches(sign, code)[output]
            rise = (start + tap - 0.5) * PERIOD
            fall = rise + decks.RETIMER_HIGH * PERIOD
            if output == "tap11b":
                rise, fall = fall, rise
            edges += [(rise + delay_of(output, sign, code, "rise"), True),
                      (fall + delay_of(output, sign, code, "fall"), False)]
        if output == "tap11b":
            edges.append((0.0, True))
        data[f"v({output})"] = ramps(time, edges, edge)
    return data


def known_delay(output, sign, code, direction):
    base = {"tdiv": 460e-12, "start_main": 480e-12, "start_aux": 470e-12, "tap11b": 190e-12, "tap11c": 260e-12}
    extra = 0.3e-12 * code + 0.7e-12 * sign if output.startswith("start") else 0.0
    return base[output] + extra + (150e-12 if direction == "fall" else 0.0)


def test_retimer_timing_recovers_each_path():
    print("timing a retimer run with known delays")
    delays, edges = settle.retimer_timing(retimer_waves(known_delay), FREQUENCY, VDD)
    for sign, code in decks.RETIMER_CYCLES:
        for output in ("start_main", "start_aux"):
            for direction in ("rise", "fall"):
                assert delays[(output, sign, code, direction)] == pytest.approx(
                    known_delay(output, sign, code, direction), abs=0.05e-12)
    assert delays[("tdiv", None, None, "rise")] == pytest.approx(460e-12, abs=0.05e-12)
    assert delays[("tap11b", None, None, "fall")] == pytest.approx(340e-12, abs=0.05e-12)
    assert delays[("tap11c", None, None, "fall")] == pytest.approx(410e-12, abs=0.05e-12)
    assert edges[("tdiv", "rise")] == pytest.approx(60e-12, rel=0.02)


def test_retimer_timing_refuses_a_code_dependent_divider_edge():
    def drifting(output, sign, code, direction):
        return known_delay(output, sign, code, direction) + (3e-12 * code if output == "tdiv" else 0.0)
    with pytest.raises(MeasureError, match="tdiv"):
        settle.retimer_timing(retimer_waves(drifting), FREQUENCY, VDD)


def test_retimer_timing_refuses_a_missing_edge():
    data = retimer_waves(known_delay)
    data["v(start_aux)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError, match="start_aux"):
        settle.retimer_timing(data, FREQUENCY, VDD)
    del data["v(tap11c)"]
    with pytest.raises(MeasureError, match="tap11c"):
        settle.retimer_timing(data, FREQUENCY, VDD)


def test_retimer_launches_pick_the_code_path_by_sign():
    assert decks.retimer_launches(0, 3) == {"tdiv": 10, "start_main": 7, "start_aux": 10, "tap11b": 11, "tap11c": 11}
    assert decks.retimer_launches(1, 3)["start_main"] == 10 and decks.retimer_launches(1, 3)["start_aux"] == 7


def test_retimer_fit_deck_steps_the_codes(tmp_path):
    corner = swap_corner(tmp_path)
    deck = decks.retimer_fit_deck(corner, tmp_path, FREQUENCY, 36e-12)
    text = deck.read_text()
    assert text.startswith("arkspread retimer fit at ss_hot\n")
    instance = [line for line in text.splitlines() if line.startswith("xretimer ")][0].split()
    assert instance[1:3] == ["vdd", "0"] and instance[-1] == "retimer" and len(instance) == 29
    assert "tran 5.000e-12" in text and "set num_threads=1" in text and "freq_array=[1e9 10e9]" in text
    # sign steps once, from 0 to 1, a quarter period before the eleventh divider edge
    sign = [line for line in text.splitlines() if line.startswith("vsgn ")][0]
    at = (decks.RETIMER_LEAD + 10 * decks.RETIMER_PERIODS - 0.25) * PERIOD
    assert sign.count(" ") == 8 and f"{at + 25e-12:.6e} 1.71" in sign


def model_delays():
    delays = {(output, sign, code, direction): known_delay(output, sign, code, direction)
              for output in ("start_main", "start_aux") for sign in (0, 1) for code in range(10)
              for direction in ("rise", "fall")}
    delays.update({(output, None, None, direction): known_delay(output, None, None, direction)
                   for output in ("tdiv", "tap11b", "tap11c") for direction in ("rise", "fall")})
    edges = {(output, direction): 40e-12 for output in decks.RETIMER_OUTPUTS for direction in ("rise", "fall")}
    return delays, edges


def test_retimer_model_starts_each_bridge_half_an_edge_early():
    delays, edges = model_delays()
    text = decks.retimer_model(delays, edges, VDD)
    assert ".subckt retimer_model vdd vss clk div" in text and text.count("retimer_flop\n") == 16
    assert ".model delay_start_main_1_4 d_buffer(rise_delay=4.579000e-10 fall_delay=6.079000e-10)" in text
    assert ".model delay_tdiv d_buffer(rise_delay=4.380000e-10 fall_delay=5.880000e-10)" in text
    assert "astart_aux_0_4 [ tap10 sel4 ~d_sgn ]" in text and "astart_main_0_4 [ tap6 sel4 ~d_sgn ]" in text
    # a code above 9 still lets the replica edge through, at the mean delay of its paths
    assert "aunpicked [ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 ] unpicked retimer_nor" in text
    assert "astart_main_unpicked [ tap10 unpicked d_sgn ]" in text
    assert ".model delay_start_main_unpicked d_buffer(rise_delay=4.580500e-10 fall_delay=6.080500e-10)" in text
    edges[("tdiv", "rise")] = 1e-9
    with pytest.raises(bench.BenchError, match="tdiv"):
        decks.retimer_model(delays, edges, VDD)


def test_event_retimer_passes_the_event_clock_down():
    lines = [".subckt tadr vdd vss clk", "+ out_main", "xretimer vdd vss clk div", "+ tdiv retimer", "r1 a b 1k",
             ".ends tadr"]
    swapped = decks.event_retimer(lines)
    assert swapped[1] == "+ out_main clk_event div_event"
    assert swapped[3] == "+ tdiv clk_event div_event retimer_model"
    with pytest.raises(bench.BenchError):
        decks.event_retimer([".subckt tadr a", "r1 a b 1k", ".ends tadr"])


def test_behavioural_cells_with_the_retimer_model_leave_no_analog_clock(tmp_path):
    corner = swap_corner(tmp_path)
    corner.cells.write_text(".subckt dco a b\nr1 a b 1k\n.ends\n.subckt mmd a b\nr1 a b 1k\n.ends\n"
                            ".subckt tadr a b\n+ c\nxretimer a b\n+ c retimer\n.ends\n"
                            ".subckt retimer a b c\nr1 a b 3k\n.ends\n")
    delays, edges = model_delays()
    netlist, _ = decks.behavioural_cells(corner, tmp_path, (21, 250, 3.04819e9, 262e3, 13.2e6), 36e-12,
                                         retimer=decks.retimer_model(delays, edges, corner.vdd))
    text = netlist.read_text()
    lines = decks.logical_lines(text)
    assert "r1 a b 3k" not in text and "+ c clk_event div_event retimer_model" in text
    assert "abuffer [ clk_event ] [ clk ]" not in text and "rclock clk vss 1k" in text
    assert [line for line in lines if line.startswith("xtadr ")][0].endswith("d_dco_clk d_div_model tadr")
    assert "rdriver clk_out vss 1k" in lines and not any(line.startswith("xdriver ") for line in lines)


def test_clock_frequency_from_the_oscillator_control():
    from arkspread import closed_loop
    time = np.linspace(0, 40e-9, 4001)
    data = {"time": time, "v(xchip.xdco.tune)": np.where(time < 20e-9, 3.0, 3.05)}
    assert closed_loop.clock_frequency(data, VDD, 20e-9) == pytest.approx(3.05e9, rel=1e-6)
    assert closed_loop.clock_frequency(data, VDD, 10e-9) == pytest.approx(3.0333e9, rel=1e-4)
    with pytest.raises(MeasureError):
        closed_loop.clock_frequency({"time": time}, VDD, 0)


def test_retimer_model_runs_on_the_event_clock(tmp_path):
    print("running the retimer model on an event clock at code 3, sign 0")
    delays, edges = model_delays()
    (tmp_path / "model.sp").write_text(decks.retimer_model(delays, edges, VDD))
    codes = {"c3": 0, "c2": 0, "c1": 1, "c0": 1, "sgn": 0, "tm": 0, "seenb": 1}
    deck = tmp_path / "model_run.sp"
    deck.write_text("\n".join([
        "retimer model", ".include model.sp", "vtune tune 0 3.05",
        "aoscillator tune clk_event oscillator",
        ".model oscillator d_osc(cntl_array=[1 10] freq_array=[1e9 10e9] duty_cycle=0.5 init_phase=0 "
        "rise_delay=1e-15 fall_delay=1e-15)",
        # the divider event rises 0.1 ns after the falling clock event at 2 periods, as from the logic
        f"adivider [ divider ] [ div_event ] divider_level",
        f"vdivider divider 0 pwl(0 0 {2 * PERIOD + 0.1e-9:.6e} 0 {2 * PERIOD + 0.101e-9:.6e} 1.8)",
        ".model divider_level adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-15 fall_delay=1e-15)",
        *[f"v{name} {name} 0 {VDD * level}" for name, level in codes.items()],
        "xmodel vdd 0 clk div c3 c2 c1 c0 c3b c2b c1b c0b sgn sgnb tm seenb tdiv start_main start_aux tap11b "
        "tap11c r5 r4 r3 r2 r1 r0 clk_event div_event retimer_model",
        *[f"rload{index} {node} 0 1meg" for index, node in
          enumerate(["tdiv", "start_main", "start_aux", "tap11b", "tap11c", "r5", "r4", "r3", "r2", "r1", "r0"])],
        ".control", "set num_threads=1", "tran 1p 8n 0 5p", "set wr_singlescale", "set wr_vecnames",
        "wrdata model.txt v(tdiv) v(start_main) v(start_aux)", ".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    data = measure.read_wrdata(tmp_path / "model.txt")

    # tap k rises on the clock event k periods after the one that takes the divider
    taken = 2.5 * PERIOD
    tdiv = measure.crossings(data["time"], data["v(tdiv)"], 0.9)
    main = measure.crossings(data["time"], data["v(start_main)"], 0.9)
    aux = measure.crossings(data["time"], data["v(start_aux)"], 0.9)
    assert tdiv[0] == pytest.approx(taken + 9 * PERIOD + 460e-12, abs=0.2e-12)
    assert main[0] == pytest.approx(taken + 6 * PERIOD + known_delay("start_main", 0, 3, "rise"), abs=0.2e-12)
    assert aux[0] == pytest.approx(taken + 9 * PERIOD + known_delay("start_aux", 0, 3, "rise"), abs=0.2e-12)
