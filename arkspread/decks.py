"""Deck writers"""

import subprocess

from arkspread.bench import ROOT, TARGET_HZ, REFERENCE_HZ, BenchError, word

RELEASE_S = 12e-9
STEP_S = 5e-12


def behavioural_cells(corner, folder, dco):
    """The corner's cells and top level with the DCO and divider swapped for behavioural models,
    the DCO taking the band, code, frequency and steps that `fitted_dco` found."""
    kept, skipping = [], False
    for line in corner.cells.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            skipping = words[1].lower() in ("dco", "mmd") or words[1].lower().startswith(("dco_", "mmd_"))
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False

    # divider inside the logic image, because Icarus serves one image a run
    top = []
    lines = (ROOT / "spice" / "arkspread.sp").read_text().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("xmmd "):
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
            top += ["xdivider1 div_model vss vss vdd vdd div_model_b sky130_fd_sc_hd__inv_2",
                    "xdivider2 div_model_b vss vss vdd vdd div sky130_fd_sc_hd__inv_4",
                    "adco_clock [ clk ] [ d_dco_clk ] arkspread_to_logic",
                    "adivider [ d_div_model ] [ div_model ] arkspread_from_logic"]
        elif line.startswith("alogic ["):
            top.append(line.replace("alogic [", "alogic [ d_dco_clk", 1))
        elif "] arkspread_logic" in line:
            top.append(line.replace("] arkspread_logic", "d_div_model ] arkspread_logic"))
        else:
            top.append(line)
        index += 1
    if not any("d_div_model ] arkspread_logic" in line for line in top):
        raise BenchError("the top level's logic instance was not found for the behavioural swap")
    cells = folder / "behavioural_cells.sp"
    band, code, centre, step, band_step = dco
    blocks = (ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    default = "+ f_preset=3.05e9 band_preset=16 fine_preset=256 band_step=15e6 fine_step=110e3"
    if default not in blocks:
        raise BenchError("the behavioural DCO's parameter line was not found")
    blocks = blocks.replace(default, f"+ f_preset={centre:.6e} band_preset={band} fine_preset={code} "
                                     f"band_step={band_step:.6e} fine_step={step:.6e}")
    cells.write_text("\n".join(kept + top) + "\n" + blocks)

    osdi = folder / "dco_model.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "benches" / "behavioural" / "dco_model.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"openvaf failed: {result.stderr.strip()[:500]}")
    return cells, osdi


def word(prefix, count):
    return [f"{prefix}{index}" for index in range(count - 1, -1, -1)]


# DCO tuning

def tuning_deck(corner, folder, runs, name):
    """A DCO deck with stand-in loads, one short transient a (band, fine code) pair."""
    lines = [f"arkspread DCO tuning at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {corner.vdd}",
             "ven en_n 0 0",
             "xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1",
             "xbias vdd 0 en iout2 iout1 iout0 bias",
             "xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
             "xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58"]
    for index, bit in enumerate(word("band", 5)):
        lines.append(f"vb{index} {bit}_n 0 {corner.vdd}")
        lines.append(f"xb{index} {bit}_n 0 0 vdd vdd {bit} sky130_fd_sc_hd__inv_1")
    for index, bit in enumerate(word("fine", 9)):
        lines.append(f"vf{index} {bit}_n 0 {corner.vdd}")
        lines.append(f"xf{index} {bit}_n 0 0 vdd vdd {bit} sky130_fd_sc_hd__inv_1")
    lines += ["xdco vdd 0 iout0 " + " ".join(word("band", 5) + word("fine", 9)) + " outp outn clk dco",
              "xdriver vdd 0 clk clk_out driver", "cload clk_out 0 0.4p",
              "xmmd_in clk 0 0 vdd vdd mmd_in sky130_fd_sc_hd__inv_2",
              "xtadr_in clk 0 0 vdd vdd tadr_in sky130_fd_sc_hd__inv_4",
              "cw_clk clk 0 25f",
              f".ic v(outp)={corner.vdd + 0.05} v(outn)={corner.vdd - 0.05}",
              ".control", "set num_threads=1", "option klu",
              "set wr_singlescale", "set wr_vecnames"]
    for run, (band, code) in enumerate(runs):
        for index in range(5):
            lines.append(f"alter vb{index} dc = {corner.vdd * (1 - ((band >> (4 - index)) & 1))}")
        for index in range(9):
            lines.append(f"alter vf{index} dc = {corner.vdd * (1 - ((code >> (8 - index)) & 1))}")
        lines += ["tran 2p 8n", f"wrdata {name}{run}.txt v(clk)"]
    lines += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# TADR

TADR_CYCLE = 30 / TARGET_HZ
TADR_FIRST_RISE = 2e-9 + 60e-12
TADR_SETUP = 1e-9
TADR_WARMUP = dict(code=0, sign=0, offset=0.0, trim_mode=False)


def tadr_deck(corner, folder, cycles, trim, tdiv_delay, name):
    """One TADR transient on a stand-in DCO clock, one reference cycle a schedule entry.

    Each entry sets code, sign, offset, trim_mode and optionally trim for its cycle. The controls
    change TADR_SETUP before the cycle's div rise, where the TADR latches them, and the reference
    edge lies offset before the expected t_div, which is tdiv_delay after the div rise.
    """
    period = 1 / TARGET_HZ
    vdd = corner.vdd
    rises = [TADR_FIRST_RISE + index * TADR_CYCLE for index in range(len(cycles))]
    stop = rises[-1] + TADR_CYCLE + 0.5e-9

    def steps(values):
        points = [f"0 {values[0]}"]
        for rise, previous, value in zip(rises[1:], values, values[1:]):
            if value != previous:
                points += [f"{rise - TADR_SETUP - 30e-12:.6e} {previous}", f"{rise - TADR_SETUP:.6e} {value}"]
        return "pwl(" + " ".join(points) + ")"

    # reference edges: the inverter's input falls at each edge and rises half a cycle later
    edges = [rise + tdiv_delay - entry["offset"] for rise, entry in zip(rises, cycles)]
    points = [f"0 {vdd}"]
    for edge in edges:
        points += [f"{edge - 30e-12:.6e} {vdd}", f"{edge:.6e} 0",
                   f"{edge + TADR_CYCLE / 2 - 30e-12:.6e} 0", f"{edge + TADR_CYCLE / 2:.6e} {vdd}"]

    lines = [f"arkspread TADR fit at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {vdd}",
             f"vclk clk_src 0 pulse(0 {vdd} 2e-9 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})",
             "rclk clk_src clk 50",
             f"vdiv div_src 0 pulse({vdd} 0 {TADR_FIRST_RISE:.6e} 30p 30p {12 * period - 30e-12:.6e} "
             f"{TADR_CYCLE:.6e})",
             "xdiv div_src 0 0 vdd vdd div sky130_fd_sc_hd__inv_4",
             f"vref ref_src 0 pwl({' '.join(points)})",
             "xref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4"]

    # controls through kit inverters, so the source is the inverse of the bit
    bits = {f"coarse{index}": [entry["code"] >> index & 1 for entry in cycles] for index in range(4)}
    bits["sign"] = [entry["sign"] for entry in cycles]
    for index in range(4):
        bits[f"trim{index}"] = [entry.get("trim", trim) >> index & 1 for entry in cycles]
    bits["trim_mode"] = [int(entry["trim_mode"]) for entry in cycles]
    for control, values in bits.items():
        lines += [f"v{control} {control}_n 0 {steps([0 if bit else vdd for bit in values])}",
                  f"x{control} {control}_n 0 0 vdd vdd {control} sky130_fd_sc_hd__inv_1"]

    ramp_time = " ".join(f"ramp_time{k}" for k in range(5, -1, -1))
    lines += ["xtadr vdd 0 clk ref div coarse3 coarse2 coarse1 coarse0 sign trim3 trim2 trim1 trim0 trim_mode",
              f"+ out_main out_aux {ramp_time} tadr",
              "xload_main out_main 0 0 vdd vdd load_main sky130_fd_sc_hd__inv_1",
              "xload_aux out_aux 0 0 vdd vdd load_aux sky130_fd_sc_hd__inv_1"]
    lines += [f"xload_time{k} ramp_time{k} 0 0 vdd vdd time_in{k} sky130_fd_sc_hd__inv_1" for k in range(6)]
    lines += [".control", "set num_threads=1", "option klu", "option method=trap",
              f"tran 5p {stop:.6e}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt v(xtadr.tdiv) v(ref) v(out_main) v(out_aux) v(div) v(ramp_time1) v(ramp_time4)",
              ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# TDC and fine DTC

def tdc_fit_deck(corner, folder):
    """A sweep of t_stop - t_start from -160 to +160 ps in 10 ps steps."""
    vdd = corner.vdd
    lines = [f"arkspread TDC fit at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {vdd}",
             f"vck ckn 0 pulse({vdd} 0 1n 25p 25p 5n 10n)",
             f"vst stn 0 pulse({vdd} 0 5n 25p 25p 0.8n 10n)",
             f"vsp spn 0 pulse({vdd} 0 4.84n 25p 25p 0.8n 10.01n)",
             "xbck ckn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
             "xbst stn 0 0 vdd vdd start sky130_fd_sc_hd__inv_2",
             "xbsp spn 0 0 vdd vdd stop sky130_fd_sc_hd__inv_2",
             "xdut vdd 0 start stop clk " + " ".join(word("q", 16)) + " tdc"]
    lines += [f"xl{bit} q{bit} 0 0 vdd vdd l{bit} sky130_fd_sc_hd__inv_1" for bit in range(16)]
    # same tolerance and step cap as the tdc deck, which keep the word monotonic
    lines += [".option reltol=1e-4", ".control", "set num_threads=1", "option klu",
              "tran 10p 342n 0 20p", "set wr_singlescale", "set wr_vecnames",
              "wrdata tdc.txt v(start) v(stop) v(clk) " + " ".join(f"v(q{bit})" for bit in range(15, -1, -1)),
              ".endc", ".end"]
    deck = folder / "tdc_fit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def fine_dtc_deck(corner, folder):
    """The fine DTC at codes 511 and 0, one transient each."""
    vdd = corner.vdd
    lines = [f"arkspread fine DTC slope at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {vdd}", "ven en_n 0 0", "xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1",
             "xbias vdd 0 en iout2 iout1 iout0 bias",
             "xload0 iout0 iout0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58",
             "xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
             f"vin in_src 0 pulse({vdd} 0 3n 30p 30p 5n 10n)",
             "xin in_src 0 0 vdd vdd in sky130_fd_sc_hd__inv_4"]
    for bit in range(9):
        lines += [f"vc{bit} code{bit}_n 0 {vdd}", f"xc{bit} code{bit}_n 0 0 vdd vdd code{bit} sky130_fd_sc_hd__inv_1"]
    lines += ["xdtc vdd 0 iout1 in " + " ".join(f"code{bit}" for bit in range(8, -1, -1)) + " out fine_dtc",
              "xload out 0 0 vdd vdd load sky130_fd_sc_hd__inv_2",
              ".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames",
              "tran 5p 25n", "wrdata fine0.txt v(in) v(out)"]
    lines += [f"alter vc{bit} dc = 0" for bit in range(9)]
    lines += ["tran 5p 25n", "wrdata fine1.txt v(in) v(out)", ".endc", ".end"]
    deck = folder / "fine_dtc_slope.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# whole loop

def loop_deck(corner, folder, name, ref_delay, stop, cells=None, osdi=None):
    period = 1 / REFERENCE_HZ
    top = [] if cells else [f".include {ROOT / 'spice' / 'arkspread.sp'}"]
    lines = [f"arkspread loop at {corner.name}",
             f".include {corner.header}", f".include {cells or corner.cells}"] + top + [
             f"vsup vdd 0 {corner.vdd}",
             "* reference through a kit inverter, reset from the bench",
             f"vref ref_src 0 pulse({corner.vdd} 0 {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
             "xref ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_4",
             f"vrst rst 0 pwl(0 {corner.vdd} {RELEASE_S:.6e} {corner.vdd} {RELEASE_S + 50e-12:.6e} 0)",
             "xchip vdd 0 ref_clk rst clk_out lock lol arkspread",
             "cload clk_out 0 0.4p",
             "* start the tank from a small differential kick, near its final energy",
             f".ic v(xchip.outp)={corner.vdd + 0.05} v(xchip.outn)={corner.vdd - 0.05}",
             ".control"] + ([f"pre_osdi {osdi}"] if osdi else []) + [
             "set num_threads=1", "option klu", "option method=trap",
             # At ff_cold every Newton, gmin and source step of the operating point failed, and the
             # co-simulation repeated all of them at each of its event alternations for over an
             # hour, so the operating point comes from a 10 ns pseudo-transient alone.
             "optran 0 0 0 100p 10n 0",
             # A relative tolerance of 2e-3 saved about 13% of the whole loop's CPU, but probes at
             # ss_hot and ff_cold stopped there without convergence, so the loop decks keep 1e-3.
             "option reltol=1e-3",
             f"tran {STEP_S:.3e} {stop:.6e}",
             "set wr_singlescale", "set wr_vecnames"]
    probes = (["v(xchip.div)", "v(xchip.xtadr.tdiv)", "v(xchip.ref_d)", "v(lock)", "v(xchip.clk)",
               "v(xchip.out_main)", "v(xchip.out_aux)", "v(xchip.sign)"]
              + [f"v(xchip.coarse{bit})" for bit in range(3, -1, -1)]
              + [f"v(xchip.q{bit})" for bit in range(15, -1, -1)]
              + [f"v(xchip.fine{bit})" for bit in range(8, -1, -1)])
    lines += [f"wrdata {name}.txt " + " ".join(probes), "rusage", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck

