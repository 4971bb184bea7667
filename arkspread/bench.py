"""Bench plumbing"""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dco", "mmd", "tadr", "fine_dtc", "tdc", "bias", "driver"]
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_HZ = 100e6
TARGET_HZ = 3.05e9
NINT, FRAC = 30, 1 << 23
LOCK_COUNT = 16
NAME = ["bench"]


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def log(message):
    print(f"{NAME[0]}: {message}", file=sys.stderr, flush=True)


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



def word(prefix, count):
    return [f"{prefix}{index}" for index in range(count - 1, -1, -1)]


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



def timed(run, corner):
    """Figures of one bench run, with the CPU seconds of every simulation it waited on."""
    import resource
    figures = run(corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    return figures
