"""Driver deck figures"""

import os
import sys
from pathlib import Path

from arkspread import measure


def figures(data, vdd):
    time = data["time"]
    settle = 2e-9
    out = data["v(out)"]
    inp = data["v(in)"]
    supply = data["i(vsup)"][time >= settle]
    power = -vdd * float(supply.mean())
    return {
        "duty_pct": measure.duty_cycle(time, out, vdd / 2, start=settle),
        "frequency_ghz": measure.frequency(time, out, vdd / 2, start=settle) / 1e9,
        "delay_ps": float(measure.delays(time, inp, out, vdd / 2, start=settle).mean()) * 1e12,
        "power_mw": power * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"driver: reading {folder / 'driver.txt'}", file=sys.stderr)
    try:
        measure.print_figures(figures(measure.read_wrdata(folder / "driver.txt"), vdd))
    except measure.MeasureError as error:
        sys.exit(f"driver: {error}")


if __name__ == "__main__":
    main()
