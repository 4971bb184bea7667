"""Logic bench figures and results"""

import json
import math


class FigureError(ValueError):
    """A figure cannot be formed from the data given."""


def signed(value, bits):
    if not 0 <= value < 1 << bits:
        raise FigureError(f"{value} does not fit {bits} bits")
    return value - (1 << bits) if value >> (bits - 1) else value


def monitor_reading(word):
    """Mean (LSB) and mean square (LSB squared) of a MONITOR register word."""
    if not 0 <= word < 1 << 32:
        raise FigureError(f"MONITOR word {word} is not 32 bits")
    return signed(word & 0xFFFF, 16) / 256, (word >> 16) / 256


def _average(values, what):
    values = [float(value) for value in values]
    if not values:
        raise FigureError(f"no {what} readings")
    if not all(math.isfinite(value) for value in values):
        raise FigureError(f"a {what} reading is not finite")
    return sum(values) / len(values)


def mean_error_lsb(injections):
    """Largest |average monitor mean - injected offset| over (offset, mean readings) pairs."""
    if not injections:
        raise FigureError("no offset was injected")
    return max(abs(_average(readings, "mean") - offset) for offset, readings in injections)


def rms_error_pct(injections):
    """Largest |monitor rms / injected rms - 1| in percent over (rms, mean-square readings) pairs."""
    if not injections:
        raise FigureError("no rms error was injected")
    worst = 0.0
    for rms, readings in injections:
        if not (math.isfinite(rms) and rms > 0):
            raise FigureError(f"injected rms {rms} is not positive")
        square = _average(readings, "mean-square")
        if square < 0:
            raise FigureError(f"mean square {square} is negative")
        worst = max(worst, abs(math.sqrt(square) / rms - 1) * 100)
    return worst


def delay_us(start_s, end_s):
    """Time from start to end in microseconds; end must follow start."""
    if start_s is None or end_s is None:
        raise FigureError("an event of the delay was not seen")
    if not end_s > start_s:
        raise FigureError(f"the flag at {end_s:.3e} s does not follow the event at {start_s:.3e} s")
    return (end_s - start_s) * 1e6


def first_difference(first, second, start=0):
    """Index of the first element at or after start where two sequences differ, else None."""
    if len(first) != len(second):
        raise FigureError(f"sequences of {len(first)} and {len(second)} elements")
    for index in range(start, len(first)):
        if first[index] != second[index]:
            return index
    return None


def alignment(logic, reference, shifts):
    """Best shift s, and its mismatches, of logic[j] against reference[j - s] over the overlap."""
    best = None
    for shift in shifts:
        pairs = [(logic[j], reference[j - shift]) for j in range(len(logic)) if 0 <= j - shift < len(reference)]
        if not pairs:
            continue
        misses = sum(1 for a, b in pairs if a != b)
        if best is None or misses < best[1]:
            best = (shift, misses, len(pairs))
    if best is None:
        raise FigureError("no shift overlaps the two sequences")
    return best


def loop_gain(kp_codes, hz_per_code, dco_hz, tdc_lsb_s, tadr_gain=8.0):
    """Proportional loop gain per reference cycle: TDC LSB of phase moved per LSB of error."""
    if not (dco_hz > 0 and tdc_lsb_s > 0):
        raise FigureError("the DCO frequency and the TDC LSB must be positive")
    return kp_codes * hz_per_code / dco_hz / 100e6 * tadr_gain / tdc_lsb_s


def read_results(path, cases):
    """Checks and figures of a run, from the JSON lines each case writes when it finishes.

    Every case must appear exactly once with its checks. Returns the failed checks as
    (case, check) pairs and the figures.
    """
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise FigureError(f"no results: {error}") from None
    seen = {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            name, checks, values = entry["case"], entry["checks"], entry["figures"]
        except (ValueError, KeyError, TypeError):
            raise FigureError(f"results line {number} is garbled") from None
        if name in seen:
            raise FigureError(f"case {name} reported twice")
        if not isinstance(checks, list) or not checks:
            raise FigureError(f"case {name} made no check")
        for check in checks:
            if not (isinstance(check, list) and len(check) == 2 and isinstance(check[0], str)
                    and isinstance(check[1], bool)):
                raise FigureError(f"case {name} has a garbled check")
        if not isinstance(values, dict):
            raise FigureError(f"case {name} has garbled figures")
        seen[name] = (checks, values)
    missing = [name for name in cases if name not in seen]
    if missing:
        raise FigureError(f"cases without results: {', '.join(missing)}")
    unknown = [name for name in seen if name not in cases]
    if unknown:
        raise FigureError(f"results of unknown cases: {', '.join(unknown)}")

    misses = []
    figures = {}
    for name in cases:
        checks, values = seen[name]
        misses += [(name, what) for what, passed in checks if not passed]
        for figure, value in values.items():
            if figure in figures:
                raise FigureError(f"figure {figure} given by two cases")
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FigureError(f"figure {figure} of case {name} is not a finite number")
            figures[figure] = float(value)
    return misses, figures
