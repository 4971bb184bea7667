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
FINE_OFFSET = 32
INITIAL_ERROR_S = 8e-12
RELEASE_S = 22e-9
PROBE_S = 45e-9
LOOP_CYCLES = 40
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
                  "FINE_GAIN": self.fine_gain, "FINE_OFFSET": FINE_OFFSET, "KP": self.kp,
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


def build_logic(presets, folder):
    """Compile the co-simulated logic with its presets."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")) + [str(ROOT / "tb" / "cosim_top.sv")]
    command = ["iverilog", "-g2012", "-o", str(folder / "arkspread_logic.vvp"), "-s", "cosim_top"]
    command += [f"-Pcosim_top.{key}={value}" for key, value in presets.parameters().items()]
    result = subprocess.run(command + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()[:500]}")


def word(prefix, count):
    return [f"{prefix}{index}" for index in range(count - 1, -1, -1)]


# DCO tuning

def tuning_deck(corner, folder, band, codes):
    """A DCO deck with stand-in loads, one short transient a fine code."""
    lines = [f"arkspread DCO tuning at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f"vsup vdd 0 {corner.vdd}",
             "ven en_n 0 0",
             "xen en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1",
             "xbias vdd 0 en iout2 iout1 iout0 bias",
             "xload1 iout1 iout1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
             "xload2 iout2 iout2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58"]
    for index, bit in enumerate(word("band", 5)):
        level = corner.vdd * (1 - ((band >> (4 - index)) & 1))
        lines.append(f"vb{index} {bit}_n 0 {level}")
        lines.append(f"xb{index} {bit}_n 0 0 vdd vdd {bit} sky130_fd_sc_hd__inv_1")
    for index, bit in enumerate(word("fine", 9)):
        lines.append(f"vf{index} {bit}_n 0 {corner.vdd}")
        lines.append(f"xf{index} {bit}_n 0 0 vdd vdd {bit} sky130_fd_sc_hd__inv_1")
    lines += ["xdco vdd 0 iout0 " + " ".join(word("band", 5) + word("fine", 9)) + " outp outn clk dco",
              "xdriver vdd 0 clk clk_out driver", "cload clk_out 0 0.4p",
              "xmmd_in clk 0 0 vdd vdd mmd_in sky130_fd_sc_hd__inv_2",
              "xtadr_in clk 0 0 vdd vdd tadr_in sky130_fd_sc_hd__inv_4",
              "cw_clk clk 0 25f", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for run, code in enumerate(codes):
        for index in range(9):
            level = corner.vdd * (1 - ((code >> (8 - index)) & 1))
            lines.append(f"alter vf{index} dc = {level}")
        lines += ["tran 2p 8n", f"wrdata tune{run}.txt v(clk)", "reset"]
    lines += [".endc", ".end"]
    deck = folder / f"tune_band{band}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def tuning(corner, folder, band, codes):
    """DCO frequency at each fine code of one band, stand-in loads."""
    run_ngspice(tuning_deck(corner, folder, band, codes), f"DCO tuning, band {band}")
    frequencies = []
    for run in range(len(codes)):
        data = measure.read_wrdata(folder / f"tune{run}.txt")
        frequencies.append(measure.frequency(data["time"], data["v(clk)"], corner.vdd / 2, start=4e-9))
    return np.array(frequencies)


def choose_band(corner, folder, bands):
    """Band and fine code nearest the target, from the stand-in deck."""
    best = None
    for band in bands:
        low, high = tuning(corner, folder, band, [0, 511])
        if not low < high:
            raise BenchError(f"band {band}: the fine word does not raise the frequency ({low:.4g}, {high:.4g} Hz)")
        if low <= TARGET_HZ <= high:
            code = int(round(511 * (TARGET_HZ - low) / (high - low)))
            distance = abs(code - 256)
            if best is None or distance < best[2]:
                best = (band, code, distance, (high - low) / 511)
    if best is None:
        raise BenchError(f"no band of {bands} reaches {TARGET_HZ / 1e9} GHz")
    return best[0], best[1], best[3]


# whole loop

def loop_deck(corner, folder, name, ref_delay, stop):
    period = 1 / REFERENCE_HZ
    lines = [f"arkspread loop at {corner.name}",
             f".include {corner.header}", f".include {corner.cells}",
             f".include {ROOT / 'spice' / 'arkspread.sp'}",
             f"vsup vdd 0 {corner.vdd}",
             "* reference through a kit inverter, reset from the bench",
             f"vref ref_src 0 pulse({corner.vdd} 0 {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
             "xref ref_src 0 0 vdd vdd ref_clk sky130_fd_sc_hd__inv_4",
             f"vrst rst 0 pwl(0 {corner.vdd} {RELEASE_S:.6e} {corner.vdd} {RELEASE_S + 50e-12:.6e} 0)",
             "xchip vdd 0 ref_clk rst clk_out lock arkspread",
             "cload clk_out 0 0.4p",
             "* start the tank from a small differential kick",
             f".ic v(xchip.outp)={corner.vdd + 0.2} v(xchip.outn)={corner.vdd - 0.2}",
             ".control", "set num_threads=1", "option method=trap",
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
        ref = ref_all[np.abs(ref_all - tdiv[0]) < 3e-9]
        if ref.size != 1:
            raise MeasureError(f"no single reference edge within 3 ns of t_div at {tdiv[0] * 1e9:.3f} ns")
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


def phase_errors(cycles):
    """Input-referred error per edge: t_div - t_ref less the coarse cancellation."""
    return cycles.tdiv - cycles.tref - cycles.m * cycles.period / 8


def loop(corner):
    folder = corner.folder
    presets = Presets()

    # count the transistors
    bodies = netlist.read_subcircuits([Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS,
                                       corner.cells, ROOT / "spice" / "arkspread.sp"])
    instances, devices = netlist.mosfets(bodies, "arkspread")
    log(f"{instances} MOSFET instances ({devices} with multipliers)")

    # preset band and fine code
    band, code, step = choose_band(corner, folder, [14, 15, 16, 17, 18])
    presets.band, presets.dco_fine = band, code
    log(f"preset band {band}, fine {code}, {step / 1e3:.0f} kHz a code (stand-in loads)")

    # acquisition gear: about a quarter of the error removed a cycle
    per_code = step / TARGET_HZ / REFERENCE_HZ
    presets.kp = int(round(4096 * 0.25 / (per_code * 8 / TDC_LSB_S)))
    presets.ki = max(1, presets.kp // 16)
    log(f"KP {presets.kp}/4096, KI {presets.ki}/4096 codes per TDC LSB")

    # open-loop probe finds the phase of the divider
    probe = Presets(**{**presets.__dict__, "kp": 0, "ki": 0})
    build_logic(probe, folder)
    guess = RELEASE_S
    probe_cpu = run_ngspice(loop_deck(corner, folder, "probe", guess, PROBE_S), "open-loop probe")
    data = measure.read_wrdata(folder / "probe.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    offset = phase_errors(cycles)[0]
    log(f"probe: first t_div {cycles.tdiv[0] * 1e9:.4f} ns, error {offset * 1e12:.1f} ps with the guessed reference")

    # place the reference for the initial error
    ref_delay = guess + offset - INITIAL_ERROR_S
    while ref_delay < 1e-9:
        ref_delay += 1 / REFERENCE_HZ
    stop = RELEASE_S + LOOP_CYCLES / REFERENCE_HZ
    minutes = probe_cpu / 60 * stop / PROBE_S
    log(f"main run {stop * 1e9:.0f} ns, about {minutes:.0f} CPU minutes from the probe")

    # closed loop
    build_logic(presets, folder)
    cpu = run_ngspice(loop_deck(corner, folder, "loop", ref_delay, stop), "closed loop")
    data = measure.read_wrdata(folder / "loop.txt")
    cycles = edges(data, corner.vdd, RELEASE_S)
    errors = phase_errors(cycles)
    for index, (error, tdc, lock, fine) in enumerate(zip(errors, cycles.tdc, cycles.lock, cycles.fine)):
        log(f"cycle {index:2d}: error {error * 1e12:7.2f} ps, TDC {tdc:+d}, DCO fine {fine}, lock {lock}")
    held = measure.held_cycles(cycles.lock)
    return {
        "held_cycles": held,
        "initial_error_ps": abs(errors[0]) * 1e12,
        "final_error_ps": float(np.max(np.abs(errors[-10:]))) * 1e12,
        "mosfets": instances,
        "mosfet_devices": devices,
        "probe_cpu_minutes": probe_cpu / 60,
        "cpu_minutes": cpu / 60,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arkspread.characterise")
    parser.add_argument("mode", choices=["loop"])
    arguments = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        figures = loop(corner)
        measure.print_figures(figures)
    except (BenchError, MeasureError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
