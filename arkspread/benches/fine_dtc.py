"""Fine DTC deck figures"""

import os
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

BITS = 9
FULL_SCALE = (1 << BITS) - 1
CODE_COLUMNS = tuple(f"v(code{bit})" for bit in range(BITS - 1, -1, -1))
WARM_UP_EDGES = 1


def column(data, name):
    if name not in data:
        raise measure.MeasureError(f"waveform has no column {name}")
    return np.asarray(data[name], dtype=float)


def edge_delays(data, vdd):
    """Code and delay of every rising input edge after the warm-up."""
    for name in ("time", "v(in)", "v(out)") + CODE_COLUMNS:
        column(data, name)
    time = column(data, "time")
    launch = measure.crossings(time, column(data, "v(in)"), vdd / 2, "rise")
    catch = measure.crossings(time, column(data, "v(out)"), vdd / 2, "rise")
    if launch.size <= WARM_UP_EDGES:
        raise measure.MeasureError("no rising input edge after the warm-up")

    codes, delays = [], []
    for index in range(WARM_UP_EDGES, launch.size):
        start = launch[index]
        stop = launch[index + 1] if index + 1 < launch.size else time[-1]

        # find the output edge of this cycle
        inside = catch[(catch > start) & (catch < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} rising output edges after the input edge at {start:g} s")

        # read the code at the input edge
        levels = [float(np.interp(start, time, column(data, name))) for name in CODE_COLUMNS]
        code = 0
        for bit in measure.logic_levels(levels, vdd):
            code = 2 * code + bit
        codes.append(code)
        delays.append(inside[0] - start)
    return np.array(codes), np.array(delays)


def delay_by_code(codes, delays):
    """Mean delay at each code seen."""
    return {int(code): float(delays[codes == code].mean()) for code in np.unique(codes)}


def figures(codes, delays):
    table = delay_by_code(codes, delays)
    needed = [0, FULL_SCALE] + [1 << bit for bit in range(BITS)]
    missing = [code for code in needed if code not in table]
    if missing:
        raise measure.MeasureError(f"no edge at code {', '.join(str(code) for code in missing)}")

    # range and step from the end codes
    span = table[FULL_SCALE] - table[0]
    if span <= 0:
        raise measure.MeasureError(f"delay at code {FULL_SCALE} is not above the delay at code 0")
    lsb = span / FULL_SCALE

    # single bits against binary weights
    errors = [(table[1 << bit] - table[0]) / lsb - (1 << bit) for bit in range(BITS)]
    _, worst_dnl = measure.least_and_most(errors)

    # every code seen against the end-point line
    seen = np.array(sorted(table))
    delay = np.array([table[code] for code in seen])
    _, worst_inl = measure.least_and_most((delay - table[0] - seen * lsb) / lsb)

    # every code seen against the best line of offset and gain
    fit_gain, fit_offset = np.polyfit(seen, delay, 1)
    _, worst_fit = measure.least_and_most(delay - fit_offset - fit_gain * seen)

    return {
        "range_ps": span * 1e12,
        "lsb_ps": lsb * 1e12,
        "dnl_lsb": abs(worst_dnl),
        "inl_lsb": abs(worst_inl),
        "inl_ps": abs(worst_inl) * lsb * 1e12,
        "inl_fit_lsb": abs(worst_fit) / lsb,
        "inl_fit_ps": abs(worst_fit) * 1e12,
        "delay0_ps": table[0] * 1e12,
    }


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "fine_dtc.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"fine_dtc: reading {path}", file=sys.stderr)
    try:
        codes, delays = edge_delays(measure.read_wrdata(path), vdd)
        print(f"fine_dtc: {codes.size} edges, {np.unique(codes).size} codes", file=sys.stderr)
        measure.print_figures(figures(codes, delays))
    except measure.MeasureError as error:
        sys.exit(f"fine_dtc: {error}")


if __name__ == "__main__":
    main()
