"""TDC deck figures"""

import os
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

BITS = tuple(f"v(q{index})" for index in range(15, -1, -1))
COLUMNS = ("v(start)", "v(stop)", "v(clk)") + BITS
EARLY = 0.3e-9
LATE = 0.1e-9
MINIMUM_CODES = 4
MINIMUM_WORDS = 14


def column(data, name):
    if name not in data:
        raise measure.MeasureError(f"waveform has no column {name}")
    return np.asarray(data[name], dtype=float)


def one_edge(times, first, last, name):
    inside = times[(times > first) & (times < last)]
    if inside.size != 1:
        raise measure.MeasureError(
            f"{inside.size} rising edges of {name} between clk edges at {first * 1e9:.3f} and {last * 1e9:.3f} ns"
        )
    return float(inside[0])


def word_at(time, waves, instant, vdd):
    samples = [float(np.interp(instant, time, wave)) for wave in waves]
    return measure.logic_levels(samples, vdd)


def is_thermometer(bits):
    """MSB first: a run of zeros, then a run of ones."""
    ascending = bits[::-1]
    return all(lower >= upper for lower, upper in zip(ascending, ascending[1:]))


def sweep(data, vdd):
    """Input time difference and word, bits MSB first, for every comparison."""
    for name in ("time",) + COLUMNS:
        column(data, name)
    time = column(data, "time")
    level = vdd / 2
    clocks = measure.crossings(time, column(data, "v(clk)"), level, "rise")
    starts = measure.crossings(time, column(data, "v(start)"), level, "rise")
    stops = measure.crossings(time, column(data, "v(stop)"), level, "rise")
    if clocks.size < 3:
        raise measure.MeasureError(f"{clocks.size} rising clk edges, too few to retime a comparison")
    waves = [column(data, name) for name in BITS]

    differences, words = [], []
    for index in range(clocks.size - 2):
        launch, retime, following = clocks[index : index + 3]

        # pair the edges of one comparison
        start = one_edge(starts, launch, retime, "start")
        stop = one_edge(stops, launch, retime, "stop")

        # read the retimed word early and late in its cycle
        early = word_at(time, waves, retime + EARLY, vdd)
        late = word_at(time, waves, following - LATE, vdd)
        if early != late:
            raise measure.MeasureError(
                f"word retimed at {retime * 1e9:.3f} ns changed within its cycle "
                f"({''.join(map(str, early))} to {''.join(map(str, late))})"
            )
        differences.append(stop - start)
        words.append(early)
    return np.array(differences), words


def uniform_block(differences):
    """Indices of the longest run of even input steps, and the mean of those steps."""
    steps = np.diff(differences)
    finest = float(np.median(steps[steps <= np.median(steps)]))
    even = np.abs(steps - finest) <= 0.5 * finest
    best, first = (0, 0), None
    for index, flag in enumerate(np.append(even, False)):
        if flag and first is None:
            first = index
        elif not flag and first is not None:
            if index - first > best[1] - best[0]:
                best = (first, index)
            first = None
    block = np.arange(best[0], best[1] + 1)
    return block, float(np.diff(differences[block]).mean()) if block.size > 1 else finest


def figures(differences, words):
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 1 or differences.size != len(words):
        raise measure.MeasureError("one word is needed for every input time difference")
    if differences.size < 2 or not np.all(np.isfinite(differences)):
        raise measure.MeasureError("too few finite input time differences")

    # decode and order by input
    codes = np.array([measure.tdc_decode(bits) for bits in words])
    bubbles = sum(1 for bits in words if not is_thermometer(list(bits)))
    order = np.argsort(differences, kind="stable")
    differences, codes = differences[order], codes[order]
    if np.any(np.diff(differences) <= 0):
        raise measure.MeasureError("two comparisons share one input time difference")

    # a stuck or narrow word is not monotonic
    distinct = np.unique(codes).size
    monotonic = int(np.all(np.diff(codes) >= 0) and distinct >= MINIMUM_WORDS)

    # fit the unclipped words
    inside = np.abs(codes) < 8
    if np.count_nonzero(inside) < 2 or np.ptp(codes[inside]) == 0:
        raise measure.MeasureError("fewer than two distinct unclipped words, so there is no slope")
    slope, intercept = np.polyfit(differences[inside], codes[inside], 1)
    if slope <= 0:
        raise measure.MeasureError(f"the word falls as t_stop - t_start rises (slope {slope:.4g} per ps)")
    lsb = 1.0 / slope
    offset = -intercept / slope

    # code widths from the density of the evenly stepped part
    block, step = uniform_block(differences)
    if block.size < 2 * MINIMUM_CODES:
        raise measure.MeasureError("too few evenly stepped inputs to read code widths")
    core = codes[block]
    complete = np.arange(core.min() + 1, core.max())
    if complete.size < MINIMUM_CODES:
        raise measure.MeasureError(f"only {complete.size} codes lie wholly inside the evenly stepped sweep")
    widths = np.array([np.count_nonzero(core == code) for code in complete]) * step
    dnl = widths / widths.mean() - 1.0

    return {
        "lsb_ps": lsb * 1e12,
        "offset_ps": offset * 1e12,
        "offset_lsb": offset / lsb,
        "dnl_max_lsb": float(np.abs(dnl).max()),
        "distinct_words": distinct,
        "monotonic": monotonic,
        "bubbles": bubbles,
    }


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "tdc.txt"
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"tdc: reading {path}", file=sys.stderr)
    try:
        differences, words = sweep(measure.read_wrdata(path), vdd)
        print(f"tdc: {len(words)} comparisons decoded", file=sys.stderr)
        measure.print_figures(figures(differences, words))
    except measure.MeasureError as error:
        sys.exit(f"tdc: {error}")


if __name__ == "__main__":
    main()
