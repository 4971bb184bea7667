"""Waveform measurements"""

import math
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """A figure could not be measured from the data given."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty waveform file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first line must name the columns, starting with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value arrays differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    t0, t1 = t[change], t[change + 1]
    v0, v1 = v[change], v[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(t, v, level, start=0.0, edge="rise"):
    """Periods between successive crossings after time start."""
    times = crossings(t, v, level, edge)
    times = times[times >= start]
    if times.size < 2:
        raise MeasureError(f"fewer than two {edge} crossings of {level} after {start:g} s")
    return np.diff(times)


def frequency(t, v, level, start=0.0, edge="rise"):
    """Mean frequency over whole periods after time start."""
    times = crossings(t, v, level, edge)
    times = times[times >= start]
    if times.size < 2:
        raise MeasureError(f"fewer than two {edge} crossings of {level} after {start:g} s")
    return (times.size - 1) / (times[-1] - times[0])


def duty_cycle(t, v, level, start=0.0):
    """High time as a percentage of the period, averaged over whole periods after start."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level} after {start:g} s")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings in the period from {first:g} s")
        high.append(inside[0] - first)
    return 100.0 * float(np.sum(high)) / (rises[-1] - rises[0])


def delays(t, a, b, level_a, level_b=None, edge_a="rise", edge_b="rise", start=0.0):
    """Delay from each edge of a to the next edge of b, after time start."""
    level_b = level_a if level_b is None else level_b
    launch = crossings(t, a, level_a, edge_a)
    launch = launch[launch >= start]
    catch = crossings(t, b, level_b, edge_b)
    result = []
    for time in launch:
        later = catch[catch >= time]
        if later.size:
            result.append(later[0] - time)
    if not result:
        raise MeasureError("no edge of the second signal follows an edge of the first")
    return np.array(result)


def slopes(x, y):
    """Local slopes dy/dx between neighbouring points, sorted by x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("slopes need two equal 1-D arrays of at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("slope data hold NaN or infinite values")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    step = np.diff(x)
    if np.any(step == 0):
        raise MeasureError("two points share one x value")
    return np.diff(y) / step


def least_and_most(values):
    """The value of smallest magnitude and the value of largest magnitude, signs kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values[np.argmin(np.abs(values))]), float(values[np.argmax(np.abs(values))])


def fit_slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("a fit needs two equal 1-D arrays of at least two points")
    if np.ptp(x) == 0:
        raise MeasureError("a fit needs more than one x value")
    return float(np.polyfit(x, y, 1)[0])


def tdc_decode(bits):
    """Signed TDC error in LSB from a 16-bit thermometer word: ones minus 8."""
    if isinstance(bits, str):
        text = bits.strip()
        if len(text) != 16 or set(text) - {"0", "1"}:
            raise MeasureError(f"TDC word {bits!r} is not 16 binary digits")
        return text.count("1") - 8
    values = list(bits)
    if len(values) != 16:
        raise MeasureError(f"TDC word has {len(values)} bits, not 16")
    ones = 0
    for value in values:
        if value in (0, 1, False, True):
            ones += int(value)
        else:
            raise MeasureError(f"TDC bit {value!r} is not 0 or 1")
    return ones - 8


def logic_levels(samples, vdd):
    """Bits from voltages: 1 above 70% of vdd, 0 below 30%; anything between is an error."""
    bits = []
    for value in samples:
        if not math.isfinite(value):
            raise MeasureError(f"logic level {value!r} is not a number")
        if value > 0.7 * vdd:
            bits.append(1)
        elif value < 0.3 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"logic level {value:.3f} V lies between the thresholds at vdd {vdd} V")
    return bits


def held_cycles(lock_flags):
    """Final reference cycles with the lock flag held, counted only once it has risen."""
    flags = [int(flag) for flag in lock_flags]
    if not flags:
        raise MeasureError("no reference cycles to count")
    if set(flags) - {0, 1}:
        raise MeasureError("lock flags must be 0 or 1")
    if flags[-1] == 0:
        return 0
    held = 0
    for flag in reversed(flags):
        if flag == 0:
            break
        held += 1
    if held == len(flags):
        raise MeasureError("the lock flag was never seen low, so its rise was not observed")
    return held


def print_figures(figures):
    """Print figures as 'name = value' lines for signoff."""
    for name, value in figures.items():
        if value is None or not math.isfinite(float(value)):
            raise MeasureError(f"figure {name} has no finite value")
        print(f"{name} = {float(value):.6g}", flush=True)
