"""Multi-modulus divider deck figures"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

# Modulus schedule of benches/mmd.sp after the start-up word. It holds every
# modulus from 28 to 32 and every ordered pair of them.
PLAN = (30, 28, 28, 29, 28, 30, 29, 29, 30, 30, 31, 28, 31, 29, 31, 30,
        32, 28, 32, 29, 32, 31, 31, 32, 32, 30)
BITS = ("v(modulus5)", "v(modulus4)", "v(modulus3)", "v(modulus2)", "v(modulus1)", "v(modulus0)")


def word_at(data, time, vdd):
    """Modulus word on the pins at one instant, or None if a bit is between levels."""
    word = 0
    for name in BITS:
        level = float(np.interp(time, data["time"], data[name]))
        if not math.isfinite(level):
            raise measure.MeasureError(f"{name} is not a number at {time:g} s")
        if level > 0.7 * vdd:
            bit = 1
        elif level < 0.3 * vdd:
            bit = 0
        else:
            return None
        word = 2 * word + bit
    return word


def figures(data, vdd, plan=PLAN):
    missing = [name for name in ("time", "v(clk)", "v(div)", "i(vdivider)", *BITS) if name not in data]
    if missing:
        raise measure.MeasureError(f"waveform lacks {', '.join(missing)}")
    time = data["time"]

    # find edges
    clock = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    rises = measure.crossings(time, data["v(div)"], vdd / 2, "rise")
    falls = measure.crossings(time, data["v(div)"], vdd / 2, "fall")
    if clock.size < 2 or rises.size < 2:
        raise measure.MeasureError(f"{clock.size} clk and {rises.size} div rising edges, too few to count")
    period = (clock[-1] - clock[0]) / (clock.size - 1)

    # count clk rising edges in each div cycle
    lengths = np.array([np.count_nonzero((clock > first) & (clock < second))
                        for first, second in zip(rises[:-1], rises[1:])])
    words = [word_at(data, edge, vdd) for edge in rises[:-1]]

    # align the plan on the words seen at the div edges
    span = len(plan)
    offsets = range(len(words))
    score = [sum(1 for j in range(span) if offset + j < len(words) and words[offset + j] == plan[j])
             for offset in offsets]
    offset = int(np.argmax(score))
    print(f"mmd: {rises.size} div edges, plan aligned at edge {offset} with {score[offset]} of {span} words",
          file=sys.stderr)

    # compare each planned cycle with its count
    errors = 0
    widths = []
    for j, wanted in enumerate(plan):
        k = offset + j
        if k >= lengths.size:
            errors += 1
            continue
        if lengths[k] != wanted or words[k] != wanted:
            errors += 1
            print(f"mmd: cycle {j} counted {lengths[k]} for word {words[k]}, planned {wanted}",
                  file=sys.stderr)
        inside = falls[(falls > rises[k]) & (falls < rises[k + 1])]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} div falling edges in the cycle from {rises[k]:g} s")
        widths.append((inside[0] - rises[k]) / period)
    if not widths:
        raise measure.MeasureError("no planned cycle was seen whole")

    # delay from the clk edge that starts each div cycle
    delays = [edge - clock[clock < edge][-1] for edge in rises[offset:offset + span] if np.any(clock < edge)]

    # average supply power over the planned cycles
    start, stop = rises[offset], rises[min(offset + span, rises.size - 1)]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("too few samples to average the supply current")
    current = np.trapezoid(data["i(vdivider)"][window], time[window]) / (time[window][-1] - time[window][0])
    return {
        "count_errors": errors,
        "width_min_periods": min(widths),
        "width_max_periods": max(widths),
        "delay_ps": float(np.mean(delays)) * 1e12,
        "power_mw": -vdd * current * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"mmd: reading {folder / 'mmd.txt'}", file=sys.stderr)
    try:
        measure.print_figures(figures(measure.read_wrdata(folder / "mmd.txt"), vdd))
    except measure.MeasureError as error:
        sys.exit(f"mmd: {error}")


if __name__ == "__main__":
    main()
