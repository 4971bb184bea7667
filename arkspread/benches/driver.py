"""Driver deck figures"""

import os
import re
import sys
from pathlib import Path

from arkspread import measure

SETTLE = 4e-9
TARGET_HZ = 3.05e9
LOWEST_HZ = 2.96e9
HIGHEST_HZ = 3.096e9


def figures(data, vdd):
    missing = [name for name in ("time", "v(clk)", "v(out)", "i(vdriver)") if name not in data]
    if missing:
        raise measure.MeasureError(f"waveform lacks {', '.join(missing)}")
    time = data["time"]
    supply = data["i(vdriver)"][time >= SETTLE]
    return {
        "duty_pct": measure.duty_cycle(time, data["v(out)"], vdd / 2, start=SETTLE),
        "clock_duty_pct": measure.duty_cycle(time, data["v(clk)"], vdd / 2, start=SETTLE),
        "frequency_ghz": measure.frequency(time, data["v(out)"], vdd / 2, start=SETTLE) / 1e9,
        "delay_ps": float(measure.delays(time, data["v(clk)"], data["v(out)"], vdd / 2, start=SETTLE).mean()) * 1e12,
        "power_mw": -vdd * float(supply.mean()) * 1e3,
    }


def nearest_run(folder, vdd, target=TARGET_HZ):
    """The band run whose clock is nearest target, which must lie inside the DCO range."""
    pattern = re.compile(r"driver_band(\d+)\.txt")
    runs = {}
    for path in sorted(folder.glob("driver_band*.txt")):
        match = pattern.fullmatch(path.name)
        if not match:
            raise measure.MeasureError(f"{path.name}: unexpected run file name")
        data = measure.read_wrdata(path)
        if "v(clk)" not in data:
            raise measure.MeasureError(f"{path.name}: no column v(clk)")
        frequency = measure.frequency(data["time"], data["v(clk)"], vdd / 2, start=SETTLE)
        print(f"driver: band {match.group(1)} runs at {frequency / 1e9:.4f} GHz", file=sys.stderr)
        runs[int(match.group(1))] = (frequency, data)
    if not runs:
        raise measure.MeasureError(f"no driver_band*.txt runs in {folder}")
    band = min(runs, key=lambda key: abs(runs[key][0] - target))
    frequency, data = runs[band]
    if not LOWEST_HZ <= frequency <= HIGHEST_HZ:
        raise measure.MeasureError(f"the nearest run to {target / 1e9:g} GHz, band {band}, "
                                   f"runs at {frequency / 1e9:.4f} GHz, outside the DCO range")
    print(f"driver: judging band {band}", file=sys.stderr)
    return band, data


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"driver: reading the band runs in {folder}", file=sys.stderr)
    try:
        band, data = nearest_run(folder, vdd)
        result = figures(data, vdd)
        result["band"] = band
        measure.print_figures(result)
    except measure.MeasureError as error:
        sys.exit(f"driver: {error}")


if __name__ == "__main__":
    main()
