#!/usr/bin/env python3
"""Logic bench runner"""

import argparse
import glob
import os
import shutil
import sys
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

from figures import FigureError, read_results  # noqa: E402

CASES = ["dco_dead", "latency", "alignment", "false_lock", "dco_stops", "monitor", "band_ends", "outside_bands",
         "calibration_fails", "cold_start", "range_starts", "tdc_lsb_low", "tdc_lsb_high", "fine_dtc_low", "fine_dtc_high",
         "branch_mismatch", "short_positive_branch", "short_negative_branch", "ramp_trim"]
FIGURES = ["monitor_mean_error_lsb", "monitor_rms_error_pct", "lol_delay_us"]


def log(message):
    print(f"logic: {message}", file=sys.stderr, flush=True)


def follow(path, finished):
    """Copy the bench's progress lines from the simulation log to stderr as they appear."""
    position = 0
    while True:
        done = finished.is_set()
        if path.exists():
            with open(path, errors="replace") as stream:
                stream.seek(position)
                text = stream.read()
                position = stream.tell()
            for line in text.splitlines():
                if "logic bench: " in line:
                    print(line[line.index("logic bench: "):], file=sys.stderr, flush=True)
        if done:
            return
        time.sleep(0.5)


def run(cases, folder):
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"logic: missing tools: {', '.join(missing)}")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise SystemExit("logic: cocotb is not installed (pip install -r requirements.txt)") from None

    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.jsonl"
    simulation_log = folder / "simulation.log"
    for stale in (results, simulation_log):
        stale.unlink(missing_ok=True)

    # build
    sources = sorted(glob.glob(str(ROOT / "rtl" / "*.sv")))
    if not sources:
        raise SystemExit("logic: no RTL sources")
    runner = get_runner("icarus")
    log(f"building arkspread_logic from {len(sources)} files")
    try:
        runner.build(sources=sources, hdl_toplevel="arkspread_logic", build_dir=folder / "build",
                     timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
    except RuntimeError as error:
        print((folder / "build.log").read_text(errors="replace")[-4000:], file=sys.stderr)
        raise SystemExit(f"logic: Icarus build failed: {error}") from None

    # simulate, one cocotb test a case
    log(f"running {len(cases)} cases: {', '.join(cases)}")
    started = time.process_time()
    finished = threading.Event()
    follower = threading.Thread(target=follow, args=(simulation_log, finished), daemon=True)
    follower.start()
    try:
        runner.test(test_module="test_logic", hdl_toplevel="arkspread_logic", build_dir=folder / "build",
                    test_dir=folder, seed=1, log_file=simulation_log,
                    test_filter=r"^test_logic\.case_(" + "|".join(cases) + r")$",
                    extra_env={"LOGIC_RESULTS": str(results), "COCOTB_LOG_LEVEL": "WARNING"})
    except RuntimeError as error:
        finished.set()
        follower.join()
        raise SystemExit(f"logic: the simulation failed: {error}") from None
    finished.set()
    follower.join()
    children = os.times()
    log(f"simulation took {children.children_user + children.children_system:.0f} CPU s")

    try:
        misses, figures = read_results(results, cases)
    except FigureError as error:
        print(simulation_log.read_text(errors="replace")[-6000:], file=sys.stderr)
        raise SystemExit(f"logic: {error}") from None
    return misses, figures


def main():
    parser = argparse.ArgumentParser(description="cocotb bench of the logic around the loop model")
    parser.add_argument("--cases", default=",".join(CASES), help="comma-separated cases")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic_bench")))
    arguments = parser.parse_args()
    cases = [case for case in arguments.cases.split(",") if case]
    unknown = [case for case in cases if case not in CASES]
    if unknown or not cases:
        raise SystemExit(f"logic: unknown cases {', '.join(unknown)}")

    misses, figures = run(cases, Path(arguments.folder).resolve())
    for case, check in misses:
        print(f"logic: miss: {case}: {check}", file=sys.stderr, flush=True)
    print(f"failures = {len(misses)}", flush=True)
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
