"""Deck writers"""

import subprocess

from arkspread.bench import ROOT, TARGET_HZ, REFERENCE_HZ, BenchError, word

RELEASE_S = 12e-9
STEP_S = 5e-12


DCO_EDGE_S = 40e-12


def logical_lines(text):
    """SPICE lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def behavioural_cells(corner, folder, dco, edge_s=DCO_EDGE_S):
    """The corner's cells and top level with the DCO swapped for the event-exact oscillator and the
    divider moved into the logic image. dco holds the band, code, frequency and steps that
    `fitted_dco` found, and edge_s is the 0 to 100% edge of the DCO buffer."""
    kept, skipping = [], False
    for line in corner.cells.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            skipping = words[1].lower() in ("dco", "mmd") or words[1].lower().startswith(("dco_", "mmd_"))
        if not skipping:
            kept.append(line)
        if words and words[0].lower() == ".ends":
            skipping = False

    # swap the blocks in the top level
    # The divider sits in the logic image, because Icarus serves one image a run, and counts the
    # oscillator's events directly, so no analog-to-digital bridge lies on the clock's path.
    top, found = [], set()
    for line in logical_lines((ROOT / "spice" / "arkspread.sp").read_text()):
        words = line.split()
        if words and words[0].lower() == "xdco":
            top.append(" ".join(words[:-1] + ["d_dco_clk", words[-1]]))
            found.add("dco")
        elif words and words[0].lower() == "xmmd":
            top += ["xdivider1 div_model vss vss vdd vdd div_model_b sky130_fd_sc_hd__inv_2",
                    "xdivider2 div_model_b vss vss vdd vdd div sky130_fd_sc_hd__inv_4",
                    "adivider [ d_div_model ] [ div_model ] divider_bridge"]
            found.add("mmd")
        elif words and words[0].lower() == "alogic" and line.rstrip().endswith("arkspread_logic"):
            inputs, outputs = line.index("["), line.rindex("]")
            line = line[:inputs + 1] + " d_dco_clk" + line[inputs + 1:outputs] + "d_div_model " + line[outputs:]
            top.append(line)
            found.add("logic")
        else:
            top.append(line)
    missing = {"dco", "mmd", "logic"} - found
    if missing:
        raise BenchError(f"the top level lacks {', '.join(sorted(missing))} for the behavioural swap")

    # fitted DCO, bridges at the corner's supply
    band, code, centre, step, band_step = dco
    blocks = (ROOT / "benches" / "behavioural" / "blocks.sp").read_text()
    replacements = {
        "+ f_preset=3.05e9 band_preset=16 fine_preset=256 band_step=15e6 fine_step=110e3":
            f"+ f_preset={centre:.6e} band_preset={band} fine_preset={code} band_step={band_step:.6e} "
            f"fine_step={step:.6e}",
        "dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=40p t_fall=40p)":
            f"dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} input_load=1f "
            f"t_rise={edge_s:.4e} t_fall={edge_s:.4e})",
    }
    for default, fitted in replacements.items():
        if default not in blocks:
            raise BenchError(f"the behavioural blocks lack the line '{default}'")
        blocks = blocks.replace(default, fitted)
    cells = folder / "behavioural_cells.sp"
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

TADR_BENCH = ROOT / "benches" / "tadr.sp"
TADR_SEARCHES = ("* null searches in order", "* end of the searches")
TADR_STEP = "tran $&tstep 2e-6"
TADR_COLUMNS = ("m", "sign", "rough", "ia", "ib", "ic", "ca", "cb", "cd", "cc")


def _values(numbers):
    return " ".join(f"({number})" if number < 0 else f"{number}" for number in numbers)


def tadr_deck(corner, folder, name, searches, trim=None, half=4e-12, step=10e-12, stride=4):
    """The tadr deck with its null searches swapped for `searches`, at nominal supply and without
    the shortest cycles. Each search is a dict of TADR_COLUMNS: code, sign, whether a single point
    goes first, and the first estimate ca*null[ia] + cb*null[ib] + cd*null[ic] + cc, where a first
    search at m = 0 starts from the deck's own single point. The deck searches the trim code by
    the sequencer's rule, stepping `stride` codes at a time while they fire early, or takes `trim`
    when given, with a 10 ps step limit, and searches the nulls with a step limit of `step`."""
    template = TADR_BENCH.read_text()
    first, last = (template.find(marker) for marker in TADR_SEARCHES)
    if first < 0 or last < first or TADR_STEP not in template:
        raise BenchError(f"{TADR_BENCH}: the search table or the transient was not found")
    if not searches:
        raise BenchError("the TADR deck needs at least one search")

    # ngspice cannot index a vector of one element, so a lone search gets a copy that no pass runs
    passes = [1] * len(searches)
    if len(searches) == 1:
        searches, passes = searches * 2, [1, 3]
    columns = {column: [search[column] for search in searches] for column in TADR_COLUMNS}
    lines = ["* searches of the fit", f"compose im values {_values(columns['m'])}",
             f"compose is values {_values(columns['sign'])}",
             f"compose iv values {_values([0] * len(searches))}",
             f"compose ipass values {_values(passes)}",
             f"compose irough values {_values(columns['rough'])}",
             f"compose ia values {_values(columns['ia'])}", f"compose ib values {_values(columns['ib'])}",
             f"compose ic values {_values(columns['ic'])}",
             f"compose ca values {_values(columns['ca'])}", f"compose cb values {_values(columns['cb'])}",
             f"compose cd values {_values(columns['cd'])}",
             f"let cc = vector({len(searches)})*0"]
    lines += [f"let cc[{index}] = {value:.6e}" for index, value in enumerate(columns["cc"]) if value]
    lines += [f"let half = {half:.3e}", "let fullsweep = 0", f"let stride = {int(stride)}", "let shortest = 0",
              f"let knowntrim = {-1 if trim is None else int(trim)}", "let steplimits = vector(3)*0 + 10e-12",
              f"let steplimits[1] = {step:.3e}", ""]
    body = template[:first] + "\n".join(lines) + template[last + len(TADR_SEARCHES[1]):]
    body = body.split("\n", 1)[1]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"arkspread TADR fit at {corner.name}", f".include {corner.header}",
                                f".include {corner.cells}"]) + "\n" + body)
    return deck


# TDC and fine DTC

TDC_SWEEP_S = 100e-12
TDC_STEP_S = 10e-12


def tdc_fit_deck(corner, folder):
    """A sweep of t_stop - t_start from -TDC_SWEEP_S to +TDC_SWEEP_S in TDC_STEP_S steps, one
    comparison every 10 ns."""
    vdd = corner.vdd
    comparisons = int(round(2 * TDC_SWEEP_S / TDC_STEP_S)) + 1
    lines = [f"arkspread TDC fit at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {vdd}",
             f"vck ckn 0 pulse({vdd} 0 1n 25p 25p 5n 10n)",
             f"vst stn 0 pulse({vdd} 0 5n 25p 25p 0.8n 10n)",
             f"vsp spn 0 pulse({vdd} 0 {5e-9 - TDC_SWEEP_S:.4e} 25p 25p 0.8n {10e-9 + TDC_STEP_S:.4e})",
             "xbck ckn 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
             "xbst stn 0 0 vdd vdd start sky130_fd_sc_hd__inv_2",
             "xbsp spn 0 0 vdd vdd stop sky130_fd_sc_hd__inv_2",
             "xdut vdd 0 start stop clk " + " ".join(word("q", 16)) + " tdc"]
    lines += [f"xl{bit} q{bit} 0 0 vdd vdd l{bit} sky130_fd_sc_hd__inv_1" for bit in range(16)]
    # same tolerance and step cap as the tdc deck, which keep the word monotonic
    # The run ends 1 ns after the clock edge that follows the last retiming edge.
    lines += [".option reltol=1e-4", ".control", "set num_threads=1", "option klu",
              f"tran 10p {(comparisons + 1) * 10 + 2}n 0 20p", "set wr_singlescale", "set wr_vecnames",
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

def loop_deck(corner, folder, name, ref_delay, stop, cells=None, osdi=None, checkpoint_s=None):
    """The whole loop from the operating point to stop. With checkpoint_s the run pauses at that
    time, saves its CPU time so far to folder / f"{name}_cpu.txt" and goes on."""
    period = 1 / REFERENCE_HZ
    probes = (["v(xchip.div)", "v(xchip.xtadr.tdiv)", "v(xchip.ref_d)", "v(lock)", "v(xchip.clk)",
               "v(xchip.out_main)", "v(xchip.out_aux)", "v(xchip.sign)"]
              + [f"v(xchip.coarse{bit})" for bit in range(3, -1, -1)]
              + [f"v(xchip.q{bit})" for bit in range(15, -1, -1)]
              + [f"v(xchip.fine{bit})" for bit in range(8, -1, -1)])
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
             "* hold the TADR comparators low through the operating point, as between comparisons",
             ".ic v(xchip.out_main)=0 v(xchip.out_aux)=0",
             ".control"] + ([f"pre_osdi {osdi}"] if osdi else []) + [
             "set num_threads=1", "option klu", "option method=trap",
             # The operating point must be a DC solution. A pseudo-transient ends with the bias and
             # the DCO still moving, the bridges then read new levels, and the co-simulation's event
             # alternation restarts the solution from that state until it fails. With static clocks
             # the ramps, comparators and fired latch close a loop with no settled level, which
             # defeated Newton at ff_cold, so the .ic above holds the comparators instead, and the
             # 10 ns pseudo-transient is only the last resort.
             "optran 1 1 1 100p 10n 0",
             # A relative tolerance of 2e-3 saved about 13% of the whole loop's CPU, but probes at
             # ss_hot and ff_cold stopped there without convergence, so the loop decks keep 1e-3.
             "option reltol=1e-3",
             # Keep only the probed nodes, because a 400 ns run holding every node took 4.5 GB.
             "save " + " ".join(probes)]
    if checkpoint_s:
        # Walk up from the shell to the ngspice process that called it and save its /proc stat
        # line, whose user and system times are the CPU that the run has taken so far.
        script = folder / f"{name}_checkpoint.sh"
        script.write_text('pid=$$\n'
                          'while [ "$pid" -gt 1 ]; do\n'
                          '    read -r line < /proc/$pid/stat || exit 1\n'
                          '    case "$line" in\n'
                          '        *"(ngspice)"*) echo "$line" > "$1"; exit 0 ;;\n'
                          '    esac\n'
                          '    rest="${line##*) }"\n'
                          '    pid=$(echo "$rest" | cut -d " " -f 2)\n'
                          'done\n'
                          'exit 1\n')
        lines += [f"stop when time > {checkpoint_s:.6e}", f"tran {STEP_S:.3e} {stop:.6e}",
                  f"shell sh {script.name} {name}_cpu.txt", "delete all", "resume"]
    else:
        lines += [f"tran {STEP_S:.3e} {stop:.6e}"]
    lines += ["set wr_singlescale", "set wr_vecnames"]
    lines += [f"wrdata {name}.txt " + " ".join(probes), "rusage", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck



# settling run

SETTLE_STEP_S = 10e-12


def settle_deck(corner, folder, name, ref_delay, stop, cells, osdi, step_s=SETTLE_STEP_S):
    """The loop with the event-exact DCO and the divider in the logic image, the rest on transistors.

    step_s is the step limit. The clock bridges place their edges on the oscillator's events only
    at 10 ps or less.
    """
    period = 1 / REFERENCE_HZ
    lines = [f"arkspread settling run at {corner.name}",
             f".include {corner.header}", f".include {cells}",
             f"vsup vdd 0 {corner.vdd}",
             "* reference through a kit inverter, reset from the bench",
             f"vref ref_src 0 pulse({corner.vdd} 0 {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
             "xref ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_4",
             f"vrst rst 0 pwl(0 {corner.vdd} {RELEASE_S:.6e} {corner.vdd} {RELEASE_S + 50e-12:.6e} 0)",
             "xchip vdd 0 ref_clk rst clk_out lock lol arkspread",
             "cload clk_out 0 0.4p",
             "* comparators at their idle level, where the operating point finds the TADR's ramps",
             ".ic v(xchip.out_main)=0 v(xchip.out_aux)=0",
             ".control", f"pre_osdi {osdi}",
             "set num_threads=1", "option klu", "option method=trap", "option reltol=1e-3"]
    probes = (["v(xchip.div)", "v(xchip.xtadr.tdiv)", "v(xchip.ref_d)", "v(lock)", "v(xchip.clk)",
               "v(xchip.out_main)", "v(xchip.out_aux)", "v(xchip.sign)"]
              + [f"v(xchip.coarse{bit})" for bit in range(3, -1, -1)]
              + [f"v(xchip.q{bit})" for bit in range(15, -1, -1)]
              + [f"v(xchip.fine{bit})" for bit in range(8, -1, -1)])

    # Keep only the probed nodes, because every node of a 450 ns run took 4 GB and the host's
    # memory ran out with a few runs side by side.
    lines += ["save " + " ".join(probes), f"tran {step_s:.3e} {stop:.6e}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(probes), "rusage", ".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck
