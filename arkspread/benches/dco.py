"""DCO deck figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

BANDS = 32
FINE_TOP = 511
TARGET_HZ = 3.05e9
SETTLE = 2.5e-9
MIN_CYCLES = 10

# spread, twice the band-search error and drift, in MHz
FINE_MARGIN_MHZ = 15.25 + 2 * 4 + 3


def run_frequency(path, vdd):
    """Tank frequency of one run, checked against the buffered clock."""
    data = measure.read_wrdata(path)
    for name in ("vd", "v(clk)"):
        if name not in data:
            raise measure.MeasureError(f"{Path(path).name}: no column {name}")
    time = data["time"]

    # count whole cycles after settling
    rises = measure.crossings(time, data["vd"], 0.0, "rise")
    rises = rises[rises >= SETTLE]
    if rises.size < MIN_CYCLES + 1:
        raise measure.MeasureError(f"{Path(path).name}: {max(rises.size - 1, 0)} cycles after {SETTLE * 1e9:g} ns, {MIN_CYCLES} needed")
    tank = (rises.size - 1) / (rises[-1] - rises[0])

    # the buffer must follow the tank cycle for cycle
    clock = measure.frequency(time, data["v(clk)"], vdd / 2, start=SETTLE)
    if abs(clock - tank) > 1e-3 * tank:
        raise measure.MeasureError(f"{Path(path).name}: clk runs at {clock / 1e9:.4f} GHz, the tank at {tank / 1e9:.4f} GHz")
    return tank


def _checked_plan(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise measure.MeasureError("band plan needs two equal lists of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("band plan holds NaN or infinite frequencies")
    flat = np.nonzero(high <= low)[0]
    if flat.size:
        raise measure.MeasureError(f"band {flat[0]}: the fine code does not raise the frequency")
    return low, high


def band_figures(low, high):
    """Coverage, overlap, fine range and band step from each band's frequency at fine code 0 and 511."""
    low, high = _checked_plan(low, high)
    span = high - low

    # shared range of neighbours over the narrower fine range
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(span[:-1], span[1:])
    overlap = 100.0 * shared / narrower

    # largest step at either end of the fine range
    step = np.maximum(np.abs(np.diff(low)), np.abs(np.diff(high)))

    fine_mhz = float(span.min()) / 1e6
    band_step_mhz = float(step.max()) / 1e6
    return {
        "low_ghz": float(low.min()) / 1e9,
        "high_ghz": float(high.max()) / 1e9,
        "overlap_pct": float(overlap.min()),
        "fine_mhz": fine_mhz,
        "band_step_mhz": band_step_mhz,
        "headroom_mhz": fine_mhz - band_step_mhz - FINE_MARGIN_MHZ,
    }


def preset(low, high, target=TARGET_HZ):
    """Band and fine code that reach target nearest fine mid-code, taking the fine tuning as linear."""
    low, high = _checked_plan(low, high)
    code = FINE_TOP * (target - low) / (high - low)
    band = int(np.argmin(np.abs(code - FINE_TOP / 2)))
    if not 0 <= code[band] <= FINE_TOP:
        raise measure.MeasureError(f"no band reaches {target / 1e9:g} GHz within its fine range")
    return band, int(np.floor(code[band] + 0.5))


def fine_lsb(steps):
    """LSB in Hz from runs at one band, given as {fine code: frequency}."""
    if len(steps) != 2:
        raise measure.MeasureError(f"{len(steps)} fine-step runs, 2 needed")
    (code_low, freq_low), (code_high, freq_high) = sorted(steps.items())
    lsb = (freq_high - freq_low) / (code_high - code_low)
    if not lsb > 0:
        raise measure.MeasureError(f"fine codes {code_low} and {code_high} give no rise in frequency")
    return lsb


def figures(folder, vdd):
    # read the band sweep
    low = np.empty(BANDS)
    high = np.empty(BANDS)
    for band in range(BANDS):
        low[band] = run_frequency(folder / f"dco_band{band}_fine0.txt", vdd)
        high[band] = run_frequency(folder / f"dco_band{band}_fine{FINE_TOP}.txt", vdd)
        print(f"dco: band {band} spans {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz", file=sys.stderr)
    result = band_figures(low, high)
    band, fine = preset(low, high)

    # read the fine steps about the deck's preset
    pattern = re.compile(r"dco_step_band(\d+)_fine(\d+)\.txt")
    steps = {}
    step_bands = set()
    for path in sorted(folder.glob("dco_step_band*_fine*.txt")):
        match = pattern.fullmatch(path.name)
        if not match:
            raise measure.MeasureError(f"{path.name}: unexpected fine-step file name")
        step_bands.add(int(match.group(1)))
        steps[int(match.group(2))] = run_frequency(path, vdd)
    if len(step_bands) != 1:
        raise measure.MeasureError(f"fine steps ran at {len(step_bands)} bands, 1 expected")
    step_band = step_bands.pop()
    if abs(step_band - band) > 1:
        raise measure.MeasureError(f"fine steps ran at band {step_band}, far from the preset band {band}")

    result.update(preset_band=band, preset_fine=fine, fine_lsb_khz=fine_lsb(steps) / 1e3)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"dco: reading the sweep in {folder}", file=sys.stderr)
    try:
        measure.print_figures(figures(folder, vdd))
    except measure.MeasureError as error:
        sys.exit(f"dco: {error}")


if __name__ == "__main__":
    main()
