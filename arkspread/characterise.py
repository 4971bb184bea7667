"""Loop characterisation"""

import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arkspread import measure, netlist
from arkspread.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dco", "mmd", "tadr", "fine_dtc", "tdc", "bias", "driver"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_HZ = 100e6
TARGET_HZ = 3.05e9
NINT, FRAC = 30, 1 << 23
TDC_LSB_S = 11e-12
LOCK_COUNT = 16
FINE_OFFSET_S = 45e-12
SKIPPED_EDGES = 3
INITIAL_ERROR_S = 14e-12
RELEASE_S = 12e-9
PROBE_S = 65e-9
RATE_S = 20e-9
LOOP_CYCLES = 42
STEP_S = 5e-12


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def log(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    cells: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"missing environment: {', '.join(missing)} (run it through signoff)")
        corner = cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                     Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                     Path(os.environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.cells):
            if not path.is_file():
                raise BenchError(f"{path}: no such netlist")
        return corner


@dataclass
class Presets:
    band: int = 16
    dco_fine: int = 256
    kp: int = 1792
    ki: int = 48
    loop_sign: int = -1
    trim: int = 1
    fine_gain: int = 1640
    lock_count: int = LOCK_COUNT
    extra: dict = field(default_factory=dict)

    def parameters(self):
        values = {"NINT": NINT, "FRAC": FRAC, "BAND": self.band, "DCO_FINE_PRESET": self.dco_fine,
                  "FINE_GAIN": self.fine_gain, "KP": self.kp,
                  "KI": self.ki, "LOOP_SIGN": self.loop_sign, "TRIM": self.trim,
                  "LOCK_COUNT": self.lock_count}
        values.update(self.extra)
        return values


def run_ngspice(deck, name):
    """Run one deck in its folder; return CPU seconds, raise on any failure."""
    deck = Path(deck)
    logfile = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"running {name} ({deck.name})")
    with open(logfile, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = logfile.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation aborted" in line.lower()]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise BenchError(f"ngspice failed in {name}: {detail} (see {logfile})")
    log(f"{name} took {seconds:.0f} s of CPU")
    return seconds


def build_logic(presets, folder, behavioural=False):
    """Compile the co-simulated logic with its presets."""
    top = "behavioural_top" if behavioural else "cosim_top"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "cosim_top.sv")]
    if behavioural:
        sources += [str(ROOT / "tb" / "divider_model.sv"), str(ROOT / "tb" / "behavioural_top.sv")]
    command = ["iverilog", "-g2012", "-o", str(folder / "arkspread_logic.vvp"), "-s", top]
    command += [f"-P{top}.{key}={value}" for key, value in presets.parameters().items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:500]}")


def behavioural_cells(corner, folder):
    """The corner's cells and top level with the DCO and divider swapped for behavioural models."""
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
    cells.write_text("\n".join(kept + top) + "\n" + (ROOT / "benches" / "behavioural" / "blocks.sp").read_text())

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
              ".control", "set num_threads=1",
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


def tuning(corner, folder, runs, name):
    """DCO frequency of each (band, fine code) pair, stand-in loads."""
    run_ngspice(tuning_deck(corner, folder, runs, name), f"DCO tuning ({len(runs)} runs)")
    frequencies = []
    for run in range(len(runs)):
        data = measure.read_wrdata(folder / f"{name}{run}.txt")
        frequencies.append(measure.frequency(data["time"], data["v(clk)"], corner.vdd / 2, start=4e-9))
    return np.array(frequencies)


def choose_band(corner, folder):
    """Band and fine code nearest the target: every fourth band first, then the bands between."""
    coarse = list(range(0, 32, 4)) + [31]
    middle = tuning(corner, folder, [(band, 256) for band in coarse], "tune_coarse")
    rising = np.all(np.diff(middle) > 0)
    if not rising:
        raise BenchError("the DCO frequency does not rise with the band code")
    index = int(np.searchsorted(middle, TARGET_HZ))
    first, last = coarse[max(index - 1, 0)], coarse[min(index, len(coarse) - 1)]
    bands = list(range(first, last + 1))
    runs = [(band, code) for band in bands for code in (0, 511)]
    found = tuning(corner, folder, runs, "tune_fine")
    best = None
    for position, band in enumerate(bands):
        low, high = found[2 * position], found[2 * position + 1]
        if not low < high:
            raise BenchError(f"band {band}: the fine word does not raise the frequency")
        if low <= TARGET_HZ <= high:
            code = int(round(511 * (TARGET_HZ - low) / (high - low)))
            if best is None or abs(code - 256) < abs(best[1] - 256):
                best = (band, code, (high - low) / 511)
    if best is None:
        raise BenchError(f"no band between {first} and {last} reaches {TARGET_HZ / 1e9} GHz")
    return best


# TADR gains



def tadr_deck(corner, folder, runs, guess, name):
    """Short TADR transients, one a code and reference offset, on a stand-in DCO clock."""
    period = 1 / TARGET_HZ
    cycle = 30 * period
    div_delay = 2e-9 + 60e-12
    vdd = corner.vdd
    lines = [f"arkspread TADR gains at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {vdd}",
             f"vclk clk_src 0 pulse(0 {vdd} 2e-9 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})",
             "rclk clk_src clk 50",
             f"vdiv div_src 0 pulse({vdd} 0 {div_delay:.6e} 30p 30p {12 * period - 30e-12:.6e} {cycle:.6e})",
             "xdiv div_src 0 0 vdd vdd div sky130_fd_sc_hd__inv_4",
             f"vref ref_src 0 pulse({vdd} 0 {div_delay:.6e} 30p 30p {cycle / 2:.6e} {cycle:.6e})",
             "xref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4"]
    for control in ["coarse3", "coarse2", "coarse1", "coarse0", "sign", "trim1", "trim0"]:
        lines += [f"v{control} {control}_n 0 {vdd}",
                  f"x{control} {control}_n 0 0 vdd vdd {control} sky130_fd_sc_hd__inv_1"]
    lines += ["xtadr vdd 0 clk ref div coarse3 coarse2 coarse1 coarse0 sign trim1 trim0 out_main out_aux tadr",
              "xload_main out_main 0 0 vdd vdd load_main sky130_fd_sc_hd__inv_1",
              "xload_aux out_aux 0 0 vdd vdd load_aux sky130_fd_sc_hd__inv_1",
              ".control", "set num_threads=1", "option method=trap", "set wr_singlescale", "set wr_vecnames"]
    for run, (code, sign, offset) in enumerate(runs):
        bits = {"coarse3": code >> 3 & 1, "coarse2": code >> 2 & 1, "coarse1": code >> 1 & 1,
                "coarse0": code & 1, "sign": sign, "trim1": Presets.trim >> 1 & 1, "trim0": Presets.trim & 1}
        for control, bit in bits.items():
            lines.append(f"alter v{control} dc = {0 if bit else vdd}")
        # alter, never reset, which would drop the alterations
        lines += [f"alter @vref[pulse] = [ {vdd} 0 {guess - offset:.6e} 30p 30p {cycle / 2:.6e} {cycle:.6e} ]",
                  f"tran 5p {div_delay + 3 * cycle + 7e-9:.6e}",
                  f"wrdata {name}{run}.txt v(xtadr.tdiv) v(ref) v(out_main) v(out_aux)"]
    lines += [".endc", ".end"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def tadr_point(corner, path, label):
    """t_div - t_ref and t_aux - t_main of the last complete cycle."""
    data = measure.read_wrdata(path)
    time, level = data["time"], corner.vdd / 2
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level)
    if tdiv.size < 3:
        raise MeasureError(f"TADR {label}: fewer than three divider edges")
    edge = tdiv[-2]
    ref = measure.crossings(time, data["v(ref)"], level)
    ref = ref[np.abs(ref - edge) < 1e-9]
    main = measure.crossings(time, data["v(out_main)"], level)
    aux = measure.crossings(time, data["v(out_aux)"], level)
    main, aux = main[main > edge], aux[aux > edge]
    if ref.size != 1 or not main.size or not aux.size:
        raise MeasureError(f"TADR {label}: an edge is missing after t_div at {edge * 1e9:.3f} ns")
    return edge - ref[0], aux[0] - main[0]


def tadr_gains(corner, folder):
    """Gain through zero error, and the input that balances each coarse code used at N = 30.5.

    The balance is found at m = 0, +4 and -4 from two points a side, because the transfer is
    not linear far from zero: a gain taken at +-15 ps predicted the balance at m = +-4 about
    130 ps off on the output.
    """
    period = 1 / TARGET_HZ
    guess = 2.06e-9 + 10 * period + 0.3e-9

    # find t_div against the reference edge, then place the reference
    run_ngspice(tadr_deck(corner, folder, [(0, 0, 0.0)], guess, "tadr_align"), "TADR alignment")
    x0, _ = tadr_point(corner, folder / "tadr_align0.txt", "alignment")
    shift = 4 * period / 8 * 0.85
    runs = [(0, 0, -15e-12), (0, 0, 15e-12), (4, 0, shift - 15e-12), (4, 0, shift + 15e-12),
            (4, 1, -shift - 15e-12), (4, 1, -shift + 15e-12)]
    run_ngspice(tadr_deck(corner, folder, runs, guess + x0, "tadr_gains"), "TADR gains")
    points = [tadr_point(corner, folder / f"tadr_gains{run}.txt", f"run {run}") for run in range(len(runs))]
    log("TADR points: " + ", ".join(f"({x * 1e12:.1f}, {y * 1e12:.1f}) ps" for x, y in points))

    # balance inputs by linear interpolation between the two points of each code
    balances, slopes = [], []
    for first, second in ((0, 1), (2, 3), (4, 5)):
        (xa, ya), (xb, yb) = points[first], points[second]
        slope = (yb - ya) / (xb - xa)
        if not -14 < slope < -4:
            raise MeasureError(f"TADR slope {slope:.2f} between {xa * 1e12:.1f} and {xb * 1e12:.1f} ps")
        slopes.append(slope)
        balances.append(xa - ya / slope)
    zero, plus, minus = balances
    positive = (plus - zero) / (period / 2)
    negative = (zero - minus) / (period / 2)
    gain = -slopes[0]
    offset = -slopes[0] * zero
    log(f"TADR gain {gain:.2f} through zero, balance at {zero * 1e12:.1f} ps (m = 0), "
        f"{plus * 1e12:.1f} ps (m = +4) and {minus * 1e12:.1f} ps (m = -4): coarse shifts of "
        f"{positive:.3f} and {negative:.3f} of the ideal")
    if not (0.6 < positive < 1.3 and 0.6 < negative < 1.3):
        raise MeasureError(f"TADR coarse shifts out of range: {positive:.3f}, {negative:.3f}")
    return gain, positive, negative, offset


# fine-DTC slope

def fine_dtc_lsb(corner, folder):
    """Fine-DTC LSB from its delay at codes 0 and 511."""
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
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 5p 25n", "wrdata fine0.txt v(in) v(out)"]
    lines += [f"alter vc{bit} dc = 0" for bit in range(9)]
    lines += ["tran 5p 25n", "wrdata fine1.txt v(in) v(out)", ".endc", ".end"]
    deck = folder / "fine_dtc_slope.sp"
    deck.write_text("\n".join(lines) + "\n")
    run_ngspice(deck, "fine-DTC slope")
    delays = []
    for name in ("fine0", "fine1"):
        data = measure.read_wrdata(folder / f"{name}.txt")
        delays.append(measure.delays(data["time"], data["v(in)"], data["v(out)"], vdd / 2, start=12e-9)[0])
    lsb = (delays[1] - delays[0]) / 511
    log(f"fine DTC {delays[0] * 1e12:.1f} ps at code 0, LSB {lsb * 1e12:.3f} ps")
    if not 0.05e-12 < lsb < 2e-12:
        raise MeasureError(f"fine-DTC LSB {lsb * 1e12:.3f} ps is out of range")
    return lsb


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
             "xchip vdd 0 ref_clk rst clk_out lock arkspread",
             "cload clk_out 0 0.4p",
             "* start the tank from a small differential kick, near its final energy",
             f".ic v(xchip.outp)={corner.vdd + 0.05} v(xchip.outn)={corner.vdd - 0.05}",
             ".control"] + ([f"pre_osdi {osdi}"] if osdi else []) + [
             "set num_threads=1", "option method=trap",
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


@dataclass
class Edges:
    """Per divider edge: retimed edge, reference edge, coarse code, TDC word, lock, DCO code."""
    tdiv: np.ndarray
    tref: np.ndarray
    m: np.ndarray
    tdc: np.ndarray
    lock: np.ndarray
    fine: np.ndarray
    period: float


def sample(data, name, times, vdd):
    values = np.interp(times, data["time"], data[name])
    return measure.logic_levels(values, vdd)


def edges(data, vdd, start):
    """Collect each divider cycle after start."""
    time = data["time"]
    level = vdd / 2
    div = measure.crossings(time, data["v(xchip.div)"], level)
    div = div[div >= start]
    if div.size < 2:
        raise MeasureError(f"fewer than two divider edges after {start * 1e9:.1f} ns")
    tdiv_all = measure.crossings(time, data["v(xchip.xtadr.tdiv)"], level)
    ref_all = measure.crossings(time, data["v(xchip.ref_d)"], level)
    period = 1 / measure.frequency(time, data["v(xchip.clk)"], level, start=start)
    rows = []
    for edge, next_edge in zip(div[:-1], div[1:]):
        tdiv = tdiv_all[(tdiv_all > edge) & (tdiv_all < edge + 6e-9)]
        if tdiv.size != 1:
            continue
        ref = ref_all[np.abs(ref_all - tdiv[0]) < 0.5 / REFERENCE_HZ]
        if ref.size != 1:
            raise MeasureError(f"no single reference edge within half a period of t_div at {tdiv[0] * 1e9:.3f} ns")
        sign = sample(data, "v(xchip.sign)", [edge + 0.2e-9], vdd)[0]
        coarse = sample(data, "v(xchip.coarse3)", [edge + 0.2e-9], vdd)[0] * 8
        coarse += sample(data, "v(xchip.coarse2)", [edge + 0.2e-9], vdd)[0] * 4
        coarse += sample(data, "v(xchip.coarse1)", [edge + 0.2e-9], vdd)[0] * 2
        coarse += sample(data, "v(xchip.coarse0)", [edge + 0.2e-9], vdd)[0]
        bits = [sample(data, f"v(xchip.q{bit})", [next_edge + 0.3e-9], vdd)[0] for bit in range(16)]
        lock = sample(data, "v(lock)", [edge + 3e-9], vdd)[0]
        fine = sum(sample(data, f"v(xchip.fine{bit})", [edge + 3e-9], vdd)[0] << bit for bit in range(9))
        rows.append((tdiv[0], ref[0], -coarse if sign else coarse, measure.tdc_decode(bits), lock, fine))
    if len(rows) < 2:
        raise MeasureError("fewer than two complete divider cycles")
    columns = list(zip(*rows))
    return Edges(*(np.array(column) for column in columns), period=period)


def phase_errors(cycles, gains):
    """Input-referred error per edge: t_div - t_ref less the input that balances its coarse code."""
    gain, positive, negative, offset = gains
    shift = np.where(cycles.m >= 0, positive, negative) * cycles.m * cycles.period / 8
    return cycles.tdiv - cycles.tref - offset / gain - shift


def loop(corner, behavioural=False):
    folder = corner.folder
    presets = Presets()
    cells = osdi = None

    # count the transistors
    bodies = netlist.read_subcircuits([Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS,
                                       corner.cells, ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")

    # preset band and fine code
    if behavioural:
        cells, osdi = behavioural_cells(corner, folder)
        band, code, step = 16, 256, 110e3
    else:
        band, code, step = choose_band(corner, folder)
    presets.band, presets.dco_fine = band, code
    log(f"preset band {band}, fine {code}, {step / 1e3:.0f} kHz a code")

    # preset DTC gains from the blocks at this corner
    gain, positive, negative, offset = tadr_gains(corner, folder)
    lsb = fine_dtc_lsb(corner, folder)
    period = 1 / TARGET_HZ
    presets.fine_gain = int(round(period / lsb))
    presets.extra["GAIN_POS"] = int(round(presets.fine_gain * positive))
    presets.extra["GAIN_NEG"] = int(round(presets.fine_gain * negative))
    presets.extra["FINE_OFFSET"] = int(round(FINE_OFFSET_S / lsb))
    gains = (gain, positive, negative, offset)
    log(f"fine gain {presets.fine_gain}, branch gains {presets.extra['GAIN_POS']} and "
        f"{presets.extra['GAIN_NEG']} codes a period, offset {presets.extra['FINE_OFFSET']} codes")

    # acquisition gear: about a quarter of the error removed a cycle
    per_code = step / TARGET_HZ / REFERENCE_HZ
    presets.kp = int(round(4096 * 0.25 / (per_code * gain / TDC_LSB_S)))
    presets.ki = max(1, presets.kp // 16)
    log(f"KP {presets.kp}/4096, KI {presets.ki}/4096 codes per TDC LSB")

    # 20 ns probe: the loaded DCO's frequency and the CPU rate
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0})
    build_logic(probe, folder, behavioural)
    rate_cpu = run_ngspice(loop_deck(corner, folder, "rate", RELEASE_S, RATE_S, cells, osdi), "20 ns probe")
    data = measure.read_wrdata(folder / "rate.txt")
    loaded = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=5e-9)
    if not behavioural:
        presets.dco_fine += int(round((TARGET_HZ - loaded) / step))
        if not 0 <= presets.dco_fine <= 511:
            raise BenchError(f"the loaded DCO needs fine code {presets.dco_fine}, outside 0 to 511")
    log(f"loaded DCO at {loaded / 1e9:.5f} GHz, fine preset now {presets.dco_fine}")

    # open-loop probe finds the phase of the divider
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0})
    build_logic(probe, folder, behavioural)
    guess = RELEASE_S
    probe_cpu = run_ngspice(loop_deck(corner, folder, "probe", guess, PROBE_S, cells, osdi),
                            "open-loop probe")
    data = measure.read_wrdata(folder / "probe.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    first = phase_errors(cycles, gains)[SKIPPED_EDGES]
    log(f"probe: t_div {cycles.tdiv[SKIPPED_EDGES] * 1e9:.4f} ns, error {first * 1e12:.1f} ps with the guessed reference")

    # place the reference for the initial error
    ref_delay = guess + first - INITIAL_ERROR_S
    while ref_delay > RELEASE_S:
        ref_delay -= 1 / REFERENCE_HZ
    while ref_delay < RELEASE_S - 1 / REFERENCE_HZ:
        ref_delay += 1 / REFERENCE_HZ
    stop = RELEASE_S + LOOP_CYCLES / REFERENCE_HZ
    minutes = rate_cpu / 60 * stop / RATE_S
    log(f"main run {stop * 1e9:.0f} ns, about {minutes:.0f} CPU minutes from the probe")

    # closed loop
    build_logic(presets, folder, behavioural)
    cpu = run_ngspice(loop_deck(corner, folder, "loop", ref_delay, stop, cells, osdi), "closed loop")
    data = measure.read_wrdata(folder / "loop.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    errors = phase_errors(cycles, gains)
    for index, (error, tdc, lock, fine) in enumerate(zip(errors, cycles.tdc, cycles.lock, cycles.fine)):
        log(f"cycle {index:2d}: error {error * 1e12:7.2f} ps, TDC {tdc:+d}, DCO fine {fine}, lock {lock}")
    with open(folder / "loop_cycles.csv", "w") as table:
        table.write("cycle,tdiv_ns,error_ps,tdc_lsb,coarse,dco_fine,lock\n")
        for index in range(len(errors)):
            table.write(f"{index},{cycles.tdiv[index] * 1e9:.5f},{errors[index] * 1e12:.3f},{cycles.tdc[index]},"
                        f"{cycles.m[index]},{cycles.fine[index]},{cycles.lock[index]}\n")
    held = measure.held_cycles(cycles.lock)

    # Errors are taken from the phase the loop settles to, because the TADR balances a few
    # picoseconds away from its standalone deck with the fine DTC's edge at its input.
    locked = float(np.mean(errors[-10:]))
    return {
        "held_cycles": held,
        "initial_error_ps": abs(errors[SKIPPED_EDGES] - locked) * 1e12,
        "final_error_ps": float(np.max(np.abs(errors[-10:] - locked))) * 1e12,
        "mosfets": instances,
        "mosfet_devices": devices,
        "probe_cpu_minutes": rate_cpu / 60,
        "cpu_minutes": cpu / 60,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arkspread.characterise")
    parser.add_argument("mode", choices=["loop", "behavioural"])
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        figures = loop(corner, behavioural=arguments.mode == "behavioural")
        measure.print_figures(figures)
    except (BenchError, MeasureError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
