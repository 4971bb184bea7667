"""Loop characterisation"""

import argparse
import fcntl
import hashlib
import os
import pickle
import subprocess
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np

from arkspread import measure, netlist
from arkspread.measure import MeasureError
from arkspread.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dco", "mmd", "tadr", "fine_dtc", "tdc", "bias", "driver"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_HZ = 100e6
TARGET_HZ = 3.05e9
NINT, FRAC = 30, 1 << 23
LOOP_GAIN = 0.16
INTEGRAL_SHARE = 128
LOCK_COUNT = 16
FINE_OFFSET_S = 45e-12
SETTLED_S = 20e-9
# The loop settles 3 to 5 ps from the fitted balance, so 13 ps leaves the whole loop at least
# 8 ps from the settled phase. The settle run starts from 10 ps, which saves it four cycles.
INITIAL_ERROR_S = {"loop": 13e-12, "settle": 10e-12}
RELEASE_S = 12e-9
RATE_S = 20e-9
PROBE_S = 66e-9
LOOP_CYCLES = {"loop": 50, "settle": 48}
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
    fraction: int = 0
    kp: int = 1792
    ki: int = 48
    loop_sign: int = -1
    trim: int = 8
    fine_gain: int = 1640
    lock_count: int = LOCK_COUNT
    extra: dict = field(default_factory=dict)

    def parameters(self):
        values = {"NINT": NINT, "FRAC": FRAC, "BAND": self.band, "DCO_FINE_PRESET": self.dco_fine,
                  "DCO_FINE_FRACTION": self.fraction,
                  "FINE_GAIN": self.fine_gain, "KP": self.kp,
                  "KI": self.ki, "LOOP_SIGN": self.loop_sign, "TRIM": self.trim,
                  "LOCK_COUNT": self.lock_count}
        values.update(self.extra)
        return values


def run_ngspice(deck, name):
    """Run one deck in its folder; return CPU seconds, raise on any failure."""
    deck = Path(deck)
    logfile = deck.with_suffix(".log")
    log(f"running {name} ({deck.name})")

    # wait on this child alone, so that runs side by side each count their own CPU
    with open(logfile, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    text = logfile.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation aborted" in line.lower()]
    if process.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {process.returncode}"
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


def fitted_dco(corner, folder):
    """Preset band and code, frequency there, fine step and band step for the behavioural DCO."""
    band, code, step = shared(choose_band, ["dco", "bias", "driver"])(corner, folder)
    runs = [(neighbour, code) for neighbour in (band - 1, band, band + 1) if 0 <= neighbour <= 31]
    found = tuning(corner, folder, runs, "tune_band")
    centre = found[[neighbour for neighbour, _ in runs].index(band)]
    band_step = (found[-1] - found[0]) / (runs[-1][0] - runs[0][0])
    log(f"behavioural DCO: band {band}, code {code}, {centre / 1e9:.5f} GHz, "
        f"{step / 1e3:.0f} kHz a code, {band_step / 1e6:.1f} MHz a band")
    return band, code, centre, step, band_step


def loaded_dco(corner, folder):
    """Band, fine code and step from the tuning deck, and the frequency at that code in a 20 ns
    open-loop run of the whole loop, whose loads the tuning deck only stands in for."""
    band, code, step = shared(choose_band, ["dco", "bias", "driver"])(corner, folder)
    presets = Presets(band=band, dco_fine=code, kp=0, ki=0)
    build_logic(presets, folder)
    run_ngspice(loop_deck(corner, folder, "rate", RELEASE_S, RATE_S), "20 ns probe")
    data = measure.read_wrdata(folder / "rate.txt")
    loaded = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=RATE_S / 2)
    return band, code, step, loaded


# TADR gains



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


@dataclass
class TadrCycle:
    tdiv_delay: float
    x: float
    y: float
    early: int
    late: int


def tadr_cycles(corner, path, count):
    """Per scheduled cycle: t_div after its div rise, t_div - t_ref, t_aux - t_main, and the
    ramp_time[1] and ramp_time[4] read just after the next div rise (None where a cycle's
    comparators or reference edge are missing, as in trim mode)."""
    data = measure.read_wrdata(path)
    time, level = data["time"], corner.vdd / 2
    div = measure.crossings(time, data["v(div)"], level, "rise")
    if div.size < count + 1:
        raise MeasureError(f"TADR {path.name}: {div.size} div rises for {count} cycles")
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise")
    ref = measure.crossings(time, data["v(ref)"], level, "rise")
    main = measure.crossings(time, data["v(out_main)"], level, "rise")
    aux = measure.crossings(time, data["v(out_aux)"], level, "rise")
    found = []
    for index in range(count):
        rise, following = div[index], div[index + 1]
        edge = tdiv[(tdiv > rise) & (tdiv < following)]
        if edge.size != 1:
            raise MeasureError(f"TADR {path.name}: cycle {index} has {edge.size} t_div edges")
        edge = edge[0]
        near = ref[np.abs(ref - edge) < 1e-9]
        first_main = main[(main > edge) & (main < following + 0.1e-9)]
        first_aux = aux[(aux > edge) & (aux < following + 0.1e-9)]
        x = edge - near[0] if near.size == 1 else None
        y = first_aux[0] - first_main[0] if first_main.size and first_aux.size else None
        levels = [float(np.interp(following + 0.2e-9, time, data[name])) for name in ("v(ramp_time1)", "v(ramp_time4)")]
        early, late = measure.logic_levels(levels, corner.vdd)
        found.append(TadrCycle(edge - rise, x, y, early, late))
    return found


TRIM_CODES = 16
NEAR_RUNS = 3


def first_clear_code(read, workers):
    """First trim code whose reading has early = 0, where every code below it reads 1.

    read(codes) returns a reading with an `early` field for each code. The codes still in doubt
    are split at `workers` codes a round. Returns the code (TRIM_CODES where none reads 0) and
    every reading taken.
    """
    found = {}
    low, high = 0, TRIM_CODES
    while low < high:
        width = high - low
        codes = sorted({low + width * (index + 1) // (workers + 1) for index in range(workers)})
        found.update(read(codes))
        for code in codes:
            if found[code].early:
                low = max(low, code + 1)
            else:
                high = min(high, code)
    return low, found


def tadr_trim(corner, folder, workers=1):
    """Trim code by the sequencer's rule, and t_div after the div rise.

    The rule keeps the first code, counted up from 0, whose main-ramp crossing in trim mode reads
    ramp_time[1] = 0 and ramp_time[4] = 1. A code reads ramp_time[1] = 1 below some code and 0
    from it on, so the search splits the codes still in doubt at `workers` codes a round, each
    code in a deck of its own, until it finds the first code that reads 0.
    """
    from concurrent.futures import ThreadPoolExecutor
    guess = 10 / TARGET_HZ + 0.3e-9

    def probe(code):
        name = f"tadr_trim_{code}"
        schedule = [dict(TADR_WARMUP, trim_mode=True, trim=code)] * 2
        run_ngspice(tadr_deck(corner, folder, schedule, code, guess, name), f"TADR trim code {code}")
        return tadr_cycles(corner, folder / f"{name}.txt", len(schedule))[1]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        def read(codes):
            return dict(zip(codes, pool.map(probe, codes)))
        trim, found = first_clear_code(read, workers)
    readings = {code: (cycle.early, cycle.late) for code, cycle in found.items()}
    delays = [cycle.tdiv_delay for cycle in found.values()]
    tdiv_delay = float(np.median(delays))
    log("TADR trim codes: " + ", ".join(f"{code} reads {early}{late}"
                                        for code, (early, late) in sorted(readings.items())))

    if trim >= TRIM_CODES:
        raise MeasureError("TADR: every trim code fires before ramp_time instant 1")
    early, late = readings[trim]
    if not late:
        raise MeasureError(f"TADR: no trim code reads inside the ramp window (code {trim} reads "
                           f"ramp_time[1] = {early}, ramp_time[4] = {late})")
    log(f"TADR trim code {trim}, t_div {tdiv_delay * 1e9:.3f} ns after div rise")
    return trim, tdiv_delay


def codes_used(positive, negative, fractions, cycles=256):
    """How often the logic's dtc_code picks each coarse step over `cycles` reference cycles of
    each channel fraction (24 bits), for branch shifts `positive` and `negative` of the ideal."""
    from collections import Counter
    from arkspread import model
    scale = 1024
    counts = Counter()
    for fraction in fractions:
        mash = model.Mash11()
        for _ in range(cycles):
            _, tq = mash.clock(fraction)
            counts[model.DtcCode.step_of(tq, scale, round(scale * positive), round(scale * negative))] += 1
    return counts


def tadr_balance(found, name):
    """Balance input and local slope from the two points of one code."""
    first, second = found
    for cycle in found:
        if cycle.x is None or cycle.y is None:
            raise MeasureError(f"TADR {name}: a cycle lacks a reference or comparator edge")
    slope = (second.y - first.y) / (second.x - first.x)
    if not -14 < slope < -4:
        raise MeasureError(f"TADR {name}: slope {slope:.2f} between {first.x * 1e12:.1f} and "
                           f"{second.x * 1e12:.1f} ps")
    return first.x - first.y / slope, slope


def branch_shifts(balances, counts, period):
    """Coarse shift of each branch, in ideal T/8 steps, as the count-weighted least-squares line
    through the balance at m = 0 and the balances of that branch's codes."""
    zero = balances[0]
    shifts = []
    for side in (1, -1):
        codes = [m for m in balances if m * side > 0]
        if not codes:
            raise MeasureError(f"TADR: no {'positive' if side > 0 else 'negative'} code was measured")
        weights = np.array([counts.get(m, 1) for m in codes], dtype=float)
        steps = np.array(codes, dtype=float) * period / 8
        moved = np.array([balances[m] - zero for m in codes])
        shifts.append(float(np.sum(weights * steps * moved) / np.sum(weights * steps * steps)))
    return tuple(shifts)


def tadr_gains(corner, folder, workers=1, fractions=(FRAC,)):
    """Trim code, gain, and branch shifts fitted at the coarse codes that the channels use.

    A first run finds the balance at m = 0, +4 and -4 from two points 30 ps apart. Those points
    lie far enough from the balance that the TADR's curvature puts the estimate up to 12 ps off,
    so a second run takes two points 8 ps apart about each estimate, at m = 0 and at the codes
    that the logic picks for the channels with the first shifts. Where the new shifts make the
    logic pick other codes, it runs again at those.
    """
    period = 1 / TARGET_HZ
    trim, tdiv_delay = tadr_trim(corner, folder, workers)

    # first estimate
    shift = 4 * period / 8 * 0.85
    points = [(0, -15e-12), (0, 15e-12), (4, shift - 15e-12), (4, shift + 15e-12),
              (-4, -shift - 15e-12), (-4, -shift + 15e-12)]

    def schedule_of(points):
        return [dict(TADR_WARMUP)] + [dict(TADR_WARMUP, code=abs(m), sign=int(m < 0), offset=offset)
                                      for m, offset in points]

    schedule = schedule_of(points)
    run_ngspice(tadr_deck(corner, folder, schedule, trim, tdiv_delay, "tadr_gains"), "TADR gains")
    found = tadr_cycles(corner, folder / "tadr_gains.txt", len(schedule))[1:]
    rough = {m: tadr_balance(found[2 * index:2 * index + 2], f"m = {m:+d}")[0]
             for index, m in enumerate((0, 4, -4))}
    moved = float(np.mean([cycle.x - offset for cycle, (_, offset) in zip(found, points)]))
    positive, negative = branch_shifts(rough, {}, period)
    log("TADR first estimate: " + ", ".join(f"m = {m:+d} at {x * 1e12:.1f} ps" for m, x in rough.items()))

    # near the balance at the codes used, again where the new shifts change the codes
    estimate = dict(rough)
    for attempt in range(NEAR_RUNS):
        counts = codes_used(positive, negative, fractions)
        codes = [0] + sorted(m for m in counts if m != 0)
        for m in codes:
            if m not in estimate:
                estimate[m] = estimate[0] + (positive if m > 0 else negative) * m * period / 8
        points = [(m, estimate[m] - moved + side * 4e-12) for m in codes for side in (-1, 1)]
        schedule = schedule_of(points)
        name = f"tadr_near{attempt}"
        run_ngspice(tadr_deck(corner, folder, schedule, trim, tdiv_delay, name), "TADR near balance")
        found = tadr_cycles(corner, folder / f"{name}.txt", len(schedule))[1:]
        balances, slopes = {}, {}
        for index, m in enumerate(codes):
            balances[m], slopes[m] = tadr_balance(found[2 * index:2 * index + 2], f"m = {m:+d}")
        estimate.update(balances)
        positive, negative = branch_shifts(balances, counts, period)
        if set(codes_used(positive, negative, fractions)) == set(codes):
            break
        log(f"TADR: the shifts {positive:.3f} and {negative:.3f} change the codes used, so the fit runs again")
    else:
        log(f"TADR: the codes used still change after {NEAR_RUNS} runs near the balance, so the last "
            f"run's shifts stand")
    total = sum(counts.get(m, 0) for m in codes)
    gain = -sum(counts.get(m, 0) * slopes[m] for m in codes) / total
    offset = gain * balances[0]
    log("TADR near balance: " + ", ".join(f"m = {m:+d} at {balances[m] * 1e12:.1f} ps, slope {slopes[m]:.2f}, "
                                          f"{counts.get(m, 0)} uses" for m in codes))
    log(f"TADR gain {gain:.2f} over the codes used, coarse shifts of {positive:.3f} and {negative:.3f} "
        f"of the ideal")
    if not (0.6 < positive < 1.3 and 0.6 < negative < 1.3):
        raise MeasureError(f"TADR coarse shifts out of range: {positive:.3f}, {negative:.3f}")
    return TadrFit(trim, gain, positive, negative, offset)


@dataclass
class TadrFit:
    trim: int
    gain: float
    positive: float
    negative: float
    offset: float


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
              ".control", "set num_threads=1", "option klu", "set wr_singlescale", "set wr_vecnames",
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


# The TADR latches its coarse code at the div rise, so the code is read just before it. The TDC
# resolves a comparison's word 0.15 to 0.5 ns after the next div rise and holds it for the cycle.
CODE_READ_S = -0.3e-9
WORD_READ_S = 1.5e-9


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
        sign = sample(data, "v(xchip.sign)", [edge + CODE_READ_S], vdd)[0]
        coarse = sample(data, "v(xchip.coarse3)", [edge + CODE_READ_S], vdd)[0] * 8
        coarse += sample(data, "v(xchip.coarse2)", [edge + CODE_READ_S], vdd)[0] * 4
        coarse += sample(data, "v(xchip.coarse1)", [edge + CODE_READ_S], vdd)[0] * 2
        coarse += sample(data, "v(xchip.coarse0)", [edge + CODE_READ_S], vdd)[0]
        bits = [sample(data, f"v(xchip.q{bit})", [next_edge + WORD_READ_S], vdd)[0] for bit in range(16)]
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


def first_running(errors, period):
    """Index of the first cycle from which every error stays within a quarter DCO period of the
    last, at least two cycles before the end.

    After release the logic starts its fractional sequence a few divider edges late, one edge
    later on the transistor divider than on the behavioural one, and the cycles before it lie
    half a period or more away.
    """
    far = np.flatnonzero(np.abs(np.asarray(errors) - errors[-1]) >= period / 4)
    index = int(far[-1]) + 1 if far.size else 0
    if index > len(errors) - 2:
        raise MeasureError("the phase holds for fewer than two divider cycles, so the fractional "
                           "sequence is not running")
    return index


def fit_key(corner, cells, name, options):
    """Digest of what a block fit depends on: the corner's header, the named cells and every cell
    below them, the bench code and the fit's options."""
    bodies = netlist.read_subcircuits([corner.cells])
    found, wanted = set(), list(cells)
    while wanted:
        cell = wanted.pop()
        if cell in found or cell not in bodies:
            continue
        found.add(cell)
        wanted += [netlist.instance_of(words)[0] for words in bodies[cell] if words[0].lower().startswith("x")]
    missing = set(cells) - found
    if missing:
        raise BenchError(f"the netlist has no {', '.join(sorted(missing))} for the {name} fit")
    digest = hashlib.sha256(corner.header.read_bytes())
    for path in sorted((ROOT / "arkspread").rglob("*.py")):
        digest.update(path.read_bytes())
    for cell in sorted(found):
        digest.update(repr(bodies[cell]).encode())
    digest.update(f"{name} {corner.name} {corner.vdd} {sorted(options.items())}".encode())
    return digest.hexdigest()[:20]


def shared(job, cells, **options):
    """A block fit that benches running side by side make once.

    Where ARKSPREAD_FITS names a folder, the first bench to ask for a fit runs it while holding a
    lock, and every other bench with the same key waits for it and reads its result. The key
    covers the netlist, header and code, so a result is never taken across a change. Without the
    variable each bench runs its own fit. `workers` is left out of the key because it changes
    only how a fit's runs are spread.
    """
    keyed = {name: value for name, value in options.items() if name != "workers"}

    def run(corner, folder):
        place = os.environ.get("ARKSPREAD_FITS")
        if not place:
            return job(corner, folder, **options)
        name = job.__name__
        key = fit_key(corner, cells, name, keyed)
        store = Path(place)
        store.mkdir(parents=True, exist_ok=True)
        result = store / f"{name}-{key}.pickle"
        with open(store / f"{name}-{key}.lock", "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                log(f"{name}: waiting for the fit that another bench is making")
                fcntl.flock(lock, fcntl.LOCK_EX)
            if result.is_file():
                log(f"{name}: taken from the fit that another bench made ({result.name})")
                return pickle.loads(result.read_bytes())
            found = job(corner, folder, **options)
            partial_file = result.with_suffix(".part")
            partial_file.write_bytes(pickle.dumps(found))
            partial_file.rename(result)
            return found

    return run


def side_by_side(corner, jobs, prefix, workers=2):
    """Run independent block simulations side by side, each in its own folder."""
    from concurrent.futures import ThreadPoolExecutor
    folders = {}
    for name in jobs:
        folders[name] = corner.folder / f"{prefix}_{name}"
        folders[name].mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job, corner, folders[name]) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def loop(corner, behavioural=False):
    folder = corner.folder
    presets = Presets()
    cells = osdi = None

    # preset runs side by side, each in its own folder
    # The TADR fit searches its trim codes four at a time here, because it lies on the bench's
    # critical path.
    jobs = {"tadr": shared(tadr_gains, ["tadr"], workers=4), "tdc": shared(tdc_fit, ["tdc"]),
            "fine_dtc": shared(fine_dtc_lsb, ["fine_dtc", "bias"]),
            "dco": fitted_dco if behavioural else loaded_dco}
    results = side_by_side(corner, jobs, "preset", workers=len(jobs))
    if behavioural:
        band, code, loaded, step, _ = results["dco"]
        cells, osdi = behavioural_cells(corner, folder, results["dco"])
    else:
        band, code, step, loaded = results["dco"]
    presets.band, presets.dco_fine = band, code

    # count the transistors of the netlist that runs
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    bodies = netlist.read_subcircuits([kit, cells] if cells else [kit, corner.cells, ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")
    log(f"preset band {band}, fine {code}, {step / 1e3:.0f} kHz a code")

    # retune to the frequency that the loaded DCO gave
    presets.dco_fine = code + int(round((TARGET_HZ - loaded) / step))
    if not 0 <= presets.dco_fine <= 511:
        raise BenchError(f"the loaded DCO needs fine code {presets.dco_fine}, outside 0 to 511")
    log(f"loaded DCO at {loaded / 1e9:.5f} GHz, fine preset now {presets.dco_fine}")

    # DTC gains from the blocks at this corner
    fit, lsb = results["tadr"], results["fine_dtc"]
    tdc_lsb, tdc_offset = results["tdc"]
    gain, positive, negative, offset = fit.gain, fit.positive, fit.negative, fit.offset
    presets.trim = fit.trim
    period = 1 / TARGET_HZ
    presets.fine_gain = int(round(period / lsb))
    presets.extra["GAIN_POS"] = int(round(presets.fine_gain * positive))
    presets.extra["GAIN_NEG"] = int(round(presets.fine_gain * negative))
    presets.extra["FINE_OFFSET"] = int(round(FINE_OFFSET_S / lsb))
    gains = (gain, positive, negative, offset)
    log(f"fine gain {presets.fine_gain}, branch gains {presets.extra['GAIN_POS']} and "
        f"{presets.extra['GAIN_NEG']} codes a period, offset {presets.extra['FINE_OFFSET']} codes, "
        f"trim code {fit.trim}")

    # acquisition gear normalized by the TDC LSB measured here
    per_code = step / TARGET_HZ / REFERENCE_HZ
    presets.kp = int(round(4096 * LOOP_GAIN / (per_code * gain / tdc_lsb)))
    presets.ki = max(1, presets.kp // INTEGRAL_SHARE)
    log(f"TDC LSB {tdc_lsb * 1e12:.2f} ps: KP {presets.kp}/4096, KI {presets.ki}/4096 codes per TDC LSB")

    # open-loop probe: the retuned DCO's frequency, the divider's phase and the CPU rate
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0})
    build_logic(probe, folder, behavioural)
    guess = RELEASE_S
    probe_cpu = run_ngspice(loop_deck(corner, folder, "probe", guess, PROBE_S, cells, osdi),
                            "open-loop probe")
    data = measure.read_wrdata(folder / "probe.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    errors = phase_errors(cycles, gains)
    edge = first_running(errors, cycles.period)
    first = errors[edge]
    log(f"probe: t_div {cycles.tdiv[edge] * 1e9:.4f} ns, error {first * 1e12:.1f} ps with the guessed reference")

    # Set the last fraction of a code, which the loop's integral would otherwise take longer to
    # find than the run lasts, and move the probe's edge to where the retuned DCO puts it.
    measured = measure.frequency(data["time"], data["v(xchip.clk)"], corner.vdd / 2, start=SETTLED_S)
    wanted = presets.dco_fine + (TARGET_HZ - measured) / step
    if not 0 <= wanted < 511:
        raise BenchError(f"the loaded DCO needs fine code {wanted:.2f}, outside 0 to 511")
    presets.dco_fine = int(np.floor(wanted))
    presets.fraction = min(255, int(round((wanted - presets.dco_fine) * 256)))
    retuned = measured + (presets.dco_fine + presets.fraction / 256 - probe.dco_fine) * step
    first += cycles.tdiv[edge] * (measured / retuned - 1)
    log(f"probe DCO at {measured / 1e9:.6f} GHz, fine preset now {presets.dco_fine} and "
        f"{presets.fraction}/256, error {first * 1e12:.1f} ps with the guessed reference")

    # place the reference for the initial error
    mode = "settle" if behavioural else "loop"
    ref_delay = guess + first - INITIAL_ERROR_S[mode]
    while ref_delay > RELEASE_S:
        ref_delay -= 1 / REFERENCE_HZ
    while ref_delay < RELEASE_S - 1 / REFERENCE_HZ:
        ref_delay += 1 / REFERENCE_HZ
    stop = RELEASE_S + LOOP_CYCLES[mode] / REFERENCE_HZ
    minutes = probe_cpu / 60 * stop / PROBE_S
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
    settled = errors[first_running(errors, cycles.period):] - locked
    initial = float(settled[0])
    drift = None
    if held > 1:
        drift = float(np.polyfit(np.arange(held), errors[-held:], 1)[0])

    # model from the same initial error, with the blocks measured here
    from arkspread import model
    # The band table only places the preset band and code at the target; the step response never
    # leaves that band.
    centre = TARGET_HZ - (presets.dco_fine - model.FINE_MID) * step
    bands = tuple(centre + (index - band) * 16e6 for index in range(32))
    blocks = model.Blocks(band_hz=bands, fine_hz_per_code=(step,) * 32, tadr_gain=gain, tadr_positive=positive,
                          tadr_negative=negative, tadr_null_s=offset / gain, fine_dtc_lsb_s=lsb,
                          tdc_lsb_s=tdc_lsb, tdc_offset_s=tdc_offset)
    predicted = model.step_response(blocks, presets.parameters(), initial, settled.size)
    for index, (run_error, model_error) in enumerate(zip(settled, predicted)):
        log(f"step response {index:2d}: run {run_error * 1e12:6.2f} ps, model {model_error * 1e12:6.2f} ps")
    # The drift over the held cycles exists only where the lock flag held.
    figures = {
        "held_cycles": held,
        "initial_error_ps": abs(initial) * 1e12,
        "final_error_ps": float(np.max(np.abs(errors[-10:] - locked))) * 1e12,
        "model_error_pct": model.agreement_pct(predicted, settled, initial),
        "mosfets": instances,
        "mosfet_devices": devices,
        "probe_cpu_s_per_ns": probe_cpu / (PROBE_S * 1e9),
        "cpu_minutes": cpu / 60,
    }
    if drift is not None:
        figures["drift_ps_per_cycle"] = drift * 1e12
    return figures


# model bench

def tdc_fit(corner, folder):
    """TDC LSB and offset from a sweep of t_stop - t_start from -160 to +160 ps in 10 ps steps.

    The sweep spans at least 14 words at the slowest corner (21 ps LSB).
    """
    from arkspread.benches import tdc as tdc_bench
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
    run_ngspice(deck, "TDC sweep")
    differences, words = tdc_bench.sweep(measure.read_wrdata(folder / "tdc.txt"), vdd)
    found = tdc_bench.figures(differences, words)
    codes = [measure.tdc_decode(bits) for _, bits in sorted(zip(differences, words))]
    if any(later < earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError("the TDC word falls somewhere in its fit sweep")
    return found["lsb_ps"] * 1e-12, found["offset_ps"] * 1e-12


def dco_fit(corner, folder):
    """Band frequencies at mid-code (every fourth band, the rest by 1/f^2) and fine gains."""
    from arkspread import model
    measured = list(range(0, 32, 4)) + [31]
    middle = tuning(corner, folder, [(band, model.FINE_MID) for band in measured], "fit_bands")
    if not np.all(np.diff(middle) > 0):
        raise BenchError("the DCO frequency does not rise with the band code")

    # Band capacitance is linear in the code, so interpolate 1/f^2.
    inverse = np.interp(np.arange(32), measured, 1 / middle ** 2)
    bands = 1 / np.sqrt(inverse)

    # fine curve at the band nearest the target and its neighbour
    index = int(np.argmin(np.abs(bands - TARGET_HZ)))
    pair = sorted({index, min(index + 1, 31) if bands[index] < TARGET_HZ else max(index - 1, 0)})
    codes = [0, model.FINE_MID, 511]
    runs = [(band, code) for band in pair for code in codes]
    found = tuning(corner, folder, runs, "fit_fine").reshape(len(pair), len(codes))
    slopes, curvatures = [], []
    for band, row in zip(pair, found):
        offsets = np.array(codes) - model.FINE_MID
        curvature, slope, centre = np.polyfit(offsets, row, 2)
        if slope <= 0:
            raise BenchError(f"band {band}: the fine word does not raise the frequency")
        slopes.append(slope * (bands[index] / centre) ** 3)
        curvatures.append(curvature)
        bands[band] = centre
    slope = float(np.mean(slopes))
    gains = tuple(float(slope * (frequency / bands[index]) ** 3) for frequency in bands)
    if not np.all(np.diff(bands) > 0):
        raise BenchError("the fitted band table does not rise with the band code")
    return tuple(float(value) for value in bands), gains, float(np.mean(curvatures))


def fit_blocks(corner):
    """Every block fit at this corner, two simulations at a time, each in its own folder."""
    from arkspread import model
    # longest first, so the two workers finish together
    jobs = {"tadr": shared(tadr_gains, ["tadr"]), "tdc": shared(tdc_fit, ["tdc"]), "dco": dco_fit,
            "fine_dtc": shared(fine_dtc_lsb, ["fine_dtc", "bias"])}
    results = side_by_side(corner, jobs, "fit")
    bands, gains, curvature = results["dco"]
    tadr = results["tadr"]
    gain, positive, negative, offset = tadr.gain, tadr.positive, tadr.negative, tadr.offset
    tdc_lsb, tdc_offset = results["tdc"]
    blocks = model.Blocks(band_hz=bands, fine_hz_per_code=gains, fine_curvature=curvature,
                          tadr_gain=gain, tadr_positive=positive, tadr_negative=negative,
                          tadr_null_s=offset / gain, fine_dtc_lsb_s=results["fine_dtc"],
                          tdc_lsb_s=tdc_lsb, tdc_offset_s=tdc_offset)
    blocks.check()
    return blocks


def log_fit(blocks):
    log(f"fit: DCO {blocks.band_hz[0] / 1e9:.4f} to {blocks.band_hz[-1] / 1e9:.4f} GHz at mid-code, "
        f"largest band step {np.max(np.diff(blocks.band_hz)) / 1e6:.2f} MHz")
    step = blocks.fine_hz_per_code
    log(f"fit: DCO fine gain {min(step) / 1e3:.1f} to {max(step) / 1e3:.1f} kHz a code, "
        f"curvature {blocks.fine_curvature:.3g} Hz a code squared")
    log(f"fit: TADR gain {blocks.tadr_gain:.3f}, branch gains {blocks.tadr_positive:.4f} (m > 0) and "
        f"{blocks.tadr_negative:.4f} (m < 0), null {blocks.tadr_null_s * 1e12:.2f} ps")
    log(f"fit: fine DTC LSB {blocks.fine_dtc_lsb_s * 1e12:.4f} ps")
    log(f"fit: TDC LSB {blocks.tdc_lsb_s * 1e12:.3f} ps, offset {blocks.tdc_offset_s * 1e12:.2f} ps")


def model_bench(corner):
    from arkspread import model
    blocks = fit_blocks(corner)
    log_fit(blocks)
    result = model.figures(blocks, report=lambda step, loop: log(f"model: {step}"))
    log(f"model: band {result['band']}, {result['fine_clipped_cycles']} cycles with the fine word clipped, "
        f"{result['lost_lock_cycles']} cycles out of lock over three triangles")
    # A loop that loses lock still prints its frequency error, which is the figure that shows it.
    names = ("bandwidth_mhz", "peaking_db", "freq_error_ppm", "lock_time_us", "lost_lock_cycles")
    return {name: result[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arkspread.characterise")
    parser.add_argument("mode", choices=["loop", "settle", "model"])
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        if arguments.mode == "model":
            figures = model_bench(corner)
        else:
            figures = loop(corner, behavioural=arguments.mode == "settle")
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"{arguments.mode}: {error}")


if __name__ == "__main__":
    main()
