"""TADR deck figures"""

import os
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

T_DCO = 1 / 3.05e9
T_SHORT = 1 / 3.096e9
GAIN = 8
SUPPLY_STEP = 0.1
RAMP_BUDGET = 3.42e-9
WINDOW_MARGIN = 0.2e-9
PRECHARGED = 1e-3
IDLE = 1
TRIM_FIRST = 1
TRIM_CODES = 16
WINDOW_FIRST = 1
WINDOW_LAST = 4
RAMP_TIME_LEAD = 0.1e-9

# Cycle schedules, in the order of the deck's compose lines, two cycles a code after the idle ones
NOMINAL_CODES = [(0, 0), (0, 1), (9, 0), (-9, 1), (4, 0), (-4, 1), (1, 0), (-1, 1)]
SUPPLY_CODES = [(9, 0), (-9, 1)]
SHORT_CODES = [(0, 0), (9, 0), (-9, 1)]
INL_CODES = [-9, -4, -1, 0, 1, 4, 9]

WAVES = ["v(xtadr.tdiv)", "v(ref)", "v(out_main)", "v(out_aux)", "v(xtadr.up)", "v(xtadr.dn)", "v(div)"]
CODE_BITS = ["v(xtadr.c3)", "v(xtadr.c2)", "v(xtadr.c1)", "v(xtadr.c0)"]
TRIM_BITS = ["v(xtadr.t3)", "v(xtadr.t2)", "v(xtadr.t1)", "v(xtadr.t0)"]
RAMP_TIME = [f"v(ramp_time{k})" for k in range(6)]


def _require(data, names):
    for name in names:
        if name not in data:
            raise measure.MeasureError(f"waveform {name} is missing")


def _level(data, name, time, vdd):
    return measure.logic_levels([float(np.interp(time, data["time"], data[name]))], vdd)[0]


def _word(data, names, time, vdd):
    value = 0
    for name in names:
        value = 2 * value + _level(data, name, time, vdd)
    return value


def _overlap(data, start, stop, level):
    """Longest time within [start, stop) during which UP and DN are both high."""
    time = data["time"]
    inside = (time >= start) & (time < stop)
    both = np.minimum(data["v(xtadr.up)"], data["v(xtadr.dn)"])
    rises = measure.crossings(time[inside], both[inside], level, "rise")
    falls = measure.crossings(time[inside], both[inside], level, "fall")
    longest = 0.0
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            longest = max(longest, later[0] - rise)
    return longest


def cycles(data, vdd, vdd_drive=None):
    """Per divider cycle: input error, comparator times after t_div and PFD overlap."""
    _require(data, WAVES)
    vdd_drive = vdd if vdd_drive is None else vdd_drive
    time = data["time"]
    level = vdd / 2
    div = measure.crossings(time, data["v(div)"], vdd_drive / 2, "rise")
    if div.size == 0:
        raise measure.MeasureError("the divider never rises")
    bounds = list(div) + [time[-1]]
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise")
    ref = measure.crossings(time, data["v(ref)"], vdd_drive / 2, "rise")
    main = measure.crossings(time, data["v(out_main)"], level, "rise")
    aux = measure.crossings(time, data["v(out_aux)"], level, "rise")
    result = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        edge = tdiv[(tdiv > start) & (tdiv < stop)]
        near = ref[(ref > start) & (ref < stop)]
        if edge.size != 1 or near.size != 1:
            result.append(None)
            continue
        fired_main = main[(main > edge[0]) & (main < stop)]
        fired_aux = aux[(aux > edge[0]) & (aux < stop)]
        if fired_main.size == 0 or fired_aux.size == 0:
            result.append(None)
            continue
        result.append({
            "start": start, "stop": stop, "tdiv": edge[0],
            "error": edge[0] - near[0],
            "main": fired_main[0] - edge[0],
            "aux": fired_aux[0] - edge[0],
            "overlap": _overlap(data, start, stop, level),
        })
    return result


def _scheduled(found, codes, label):
    """The searched cycles, two a code, checked for presence."""
    needed = IDLE + 2 * len(codes)
    if len(found) < needed:
        raise measure.MeasureError(f"{label}: {len(found)} cycles found, {needed} needed")
    points = found[IDLE:needed]
    for index, point in enumerate(points):
        if point is None:
            raise measure.MeasureError(f"{label}: cycle {IDLE + index} lacks a reference edge or a comparator output")
    return points


def check_codes(data, found, codes, vdd, label):
    """The latched code and sign at each t_div must be the scheduled ones."""
    _require(data, CODE_BITS + ["v(xtadr.sgn)"])
    for index, (m, sign) in enumerate([code for code in codes for _ in range(2)]):
        point = found[IDLE + index]
        code = _word(data, CODE_BITS, point["tdiv"], vdd)
        latched = _level(data, "v(xtadr.sgn)", point["tdiv"], vdd)
        if code != abs(m) or latched != sign:
            raise measure.MeasureError(f"{label}: cycle {IDLE + index} latched code {code} sign {latched}, "
                                       f"scheduled {abs(m)} sign {sign}")


def null_point(first, second, label):
    """Input at which aux - main crosses zero, and the local slope, from two points about it."""
    span = second["error"] - first["error"]
    if span == 0:
        raise measure.MeasureError(f"{label}: both points have the same input")
    slope = ((second["aux"] - second["main"]) - (first["aux"] - first["main"])) / span
    if slope == 0:
        raise measure.MeasureError(f"{label}: the comparator difference does not move with the input")
    null = first["error"] - (first["aux"] - first["main"]) / slope
    # A search that has not closed in leaves the null outside its last two points.
    reach = abs(span) * 3
    if abs(null - first["error"]) > reach or abs(null - second["error"]) > reach:
        raise measure.MeasureError(f"{label}: null at {null * 1e12:.2f} ps lies outside the searched points "
                                   f"{first['error'] * 1e12:.2f} and {second['error'] * 1e12:.2f} ps")
    return null, slope


def nulls(found, codes, label):
    """Null input and local slope for each scheduled code."""
    points = _scheduled(found, codes, label)
    result = {}
    for index, code in enumerate(codes):
        result[code] = null_point(points[2 * index], points[2 * index + 1], f"{label} code {code}")
    return result


def span(found_nulls):
    """Null at m = +9 less null at m = -9, input taken as t_div - t_ref."""
    return found_nulls[(9, 0)][0] - found_nulls[(-9, 1)][0]


def inl(found_nulls):
    """Largest distance of the nulls from a two-gain line through the null at m = 0."""
    anchor = found_nulls[(0, 0)][0]
    residuals = [found_nulls[(0, 1)][0] - anchor]
    for side in (1, -1):
        codes = [m for m in INL_CODES if m * side > 0]
        offsets = np.array([found_nulls[(m, 0 if m > 0 else 1)][0] - anchor for m in codes])
        steps = np.array(codes, dtype=float)
        gain = float(np.sum(steps * offsets) / np.sum(steps * steps))
        residuals.extend(offsets - gain * steps)
    return float(np.max(np.abs(residuals)))


def nominal_figures(found_nulls):
    result = {"span_ps": span(found_nulls) * 1e12, "inl_ps": inl(found_nulls) * 1e12}
    for name, codes in (("slope", [(0, 0), (0, 1)]), ("slope9", [(9, 0), (-9, 1)])):
        least, most = measure.least_and_most([found_nulls[code][1] for code in codes])
        result[f"{name}_least"] = least
        result[f"{name}_most"] = most
    return result


def supply_figures(high_nulls, low_nulls):
    return {"supply_ps_per_v": abs(span(high_nulls) - span(low_nulls)) / SUPPLY_STEP * 1e12}


def overlap(*groups):
    """Largest PFD reset overlap over every searched cycle."""
    values = [point["overlap"] for found in groups for point in found[IDLE:] if point is not None]
    if not values or max(values) <= 0:
        raise measure.MeasureError("no PFD reset overlap was seen")
    return max(values)


def trim_sweep(data, vdd):
    """Ramp time, comparator delay and ramp_time word at each trim code, in trim mode."""
    _require(data, ["v(xtadr.tdiv)", "v(out_main)", "v(xtadr.ramp_main)", "v(div)"] + RAMP_TIME + TRIM_BITS)
    time = data["time"]
    level = vdd / 2
    div = measure.crossings(time, data["v(div)"], level, "rise")
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise")
    main = measure.crossings(time, data["v(out_main)"], level, "rise")
    ramp = measure.crossings(time, data["v(xtadr.ramp_main)"], level, "fall")
    if div.size < TRIM_FIRST + TRIM_CODES:
        raise measure.MeasureError(f"trim sweep: {div.size} divider edges, {TRIM_FIRST + TRIM_CODES} needed")
    sweep = []
    for code in range(TRIM_CODES):
        index = TRIM_FIRST + code
        start = div[index]
        stop = div[index + 1] if index + 1 < div.size else time[-1]
        edge = tdiv[(tdiv > start) & (tdiv < stop)]
        fired = main[(main > start) & (main < stop)]
        crossed = ramp[(ramp > start) & (ramp < stop)]
        if edge.size != 1 or fired.size == 0 or crossed.size == 0:
            if sweep and _past_window(sweep[-1]):
                break
            raise measure.MeasureError(f"trim sweep: code {code} lacks t_div, a ramp crossing or out_main")
        latched = _word(data, TRIM_BITS, edge[0], vdd)
        if latched != code:
            raise measure.MeasureError(f"trim sweep: code {code} scheduled, {latched} latched")
        sample = min(stop - RAMP_TIME_LEAD, time[-1])
        word = [_level(data, name, sample, vdd) for name in RAMP_TIME]
        sweep.append({"ramp": crossed[0] - edge[0], "crossing": fired[0] - edge[0],
                      "comparator": fired[0] - crossed[0], "word": word})
    return sweep


def _past_window(point):
    return point["word"][WINDOW_LAST] == 0


def select_trim(sweep):
    """First code, counted up from 0, whose crossing reads inside the window."""
    for code, point in enumerate(sweep):
        word = point["word"]
        if any(later < earlier for earlier, later in zip(word, word[1:])):
            raise measure.MeasureError(f"trim sweep: ramp_time word {word} at code {code} is not a thermometer code")
    for code, point in enumerate(sweep):
        if point["word"][WINDOW_FIRST] == 0 and point["word"][WINDOW_LAST] == 1:
            return code
    raise measure.MeasureError("trim sweep: no trim code reads inside the ramp window")


def trim_figures(sweep):
    """Trim steps from code 0 to the first code past the window, or over every code.

    Codes past the window are never selected, and at a slow corner the slowest of them cross too
    late to be precharged before the next cycle, which shortens the code after them.
    """
    past = [code for code, point in enumerate(sweep) if _past_window(point)]
    if not past and len(sweep) < TRIM_CODES:
        raise measure.MeasureError(f"trim sweep: {len(sweep)} codes measured, none past the window")
    last = past[0] if past else len(sweep) - 1
    if last < 1:
        raise measure.MeasureError("trim sweep: code 0 already reads past the window")
    ramps = np.array([point["ramp"] for point in sweep[:last + 1]])
    steps = np.diff(ramps)
    if np.any(steps <= 0):
        raise measure.MeasureError("trim sweep: the ramp time does not rise with every trim code")
    return {"trim_step_ns": float(np.max(steps)) * 1e9, "ramp_code0_ns": ramps[0] * 1e9,
            "trim_codes_stepped": last + 1}


def precharge_end(data, start, stop, vdd):
    """Time after start at which both ramps are back within 1 mV of VDD."""
    time = data["time"]
    ends = []
    for name in ("v(xtadr.ramp_main)", "v(xtadr.ramp_aux)"):
        inside = (time > start) & (time < stop)
        wave = data[name][inside]
        if wave.size == 0 or wave.min() > vdd - PRECHARGED:
            raise measure.MeasureError(f"{name} never leaves VDD between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        lowest = int(np.argmin(wave))
        back = measure.crossings(time[inside][lowest:], wave[lowest:], vdd - PRECHARGED, "rise")
        if back.size == 0:
            raise measure.MeasureError(f"{name} is not precharged before {stop * 1e9:.3f} ns")
        ends.append(back[0])
    return max(ends)


def short_margins(data, found, vdd):
    """Margin of the next div rise over precharge end plus 0.2 ns, shortest cycle, m = 0, +9, -9."""
    _require(data, ["v(xtadr.ramp_main)", "v(xtadr.ramp_aux)"])
    if len(found) < IDLE + len(SHORT_CODES) + 1:
        raise measure.MeasureError(f"shortest cycle: {len(found)} cycles found")
    margins = []
    for index in range(IDLE, IDLE + len(SHORT_CODES)):
        point = found[index]
        if point is None:
            raise measure.MeasureError(f"shortest cycle: cycle {index} lacks a reference edge or a comparator output")
        latest = point["tdiv"] + max(point["main"], point["aux"])
        margins.append(point["stop"] - WINDOW_MARGIN - precharge_end(data, latest, point["stop"], vdd))
    return margins


def window_figures(ramp, pfd_overlap, margins):
    lower = ramp - (RAMP_BUDGET + 9 * pfd_overlap + WINDOW_MARGIN)
    return {"window_ps": min([lower] + list(margins)) * 1e12}


def figures(folder, vdd):
    """Every figure that can be measured, and the reasons for those that cannot."""
    result, failures, found = {}, [], {}

    def attempt(group):
        try:
            result.update(group())
            return True
        except measure.MeasureError as error:
            failures.append(str(error))
            return False

    def load(name, supply, codes=None):
        data = measure.read_wrdata(folder / f"tadr_{name}.txt")
        found[name] = cycles(data, supply, vdd)
        if codes:
            check_codes(data, found[name], codes, supply, name)
        return data

    state = {}

    def trim():
        state["sweep"] = trim_sweep(measure.read_wrdata(folder / "tadr_trim.txt"), vdd)
        state["code"] = select_trim(state["sweep"])
        figures = trim_figures(state["sweep"])
        figures["trim_code"] = state["code"]
        figures["ramp_ns"] = state["sweep"][state["code"]]["ramp"] * 1e9
        figures["comparator_ps"] = state["sweep"][state["code"]]["comparator"] * 1e12
        return figures

    def nominal():
        data = load("nom", vdd, NOMINAL_CODES)
        if "code" in state:
            used = _word(data, TRIM_BITS, found["nom"][IDLE]["tdiv"], vdd)
            if used != state["code"]:
                raise measure.MeasureError(f"the nominal runs used trim code {used}, the rule selects {state['code']}")
        state["nulls"] = nulls(found["nom"], NOMINAL_CODES, "nominal")
        return nominal_figures(state["nulls"])

    def supply():
        load("high", vdd + 0.05, SUPPLY_CODES)
        load("low", vdd - 0.05, SUPPLY_CODES)
        return supply_figures(nulls(found["high"], SUPPLY_CODES, "high supply"),
                              nulls(found["low"], SUPPLY_CODES, "low supply"))

    def pfd():
        return {"overlap_ps": overlap(*[found[name] for name in ("nom", "high", "low") if name in found]) * 1e12}

    def window():
        if "sweep" not in state or "overlap_ps" not in result:
            raise measure.MeasureError("the window needs the trim sweep and the PFD overlap")
        data = load("short", vdd)
        margins = short_margins(data, found["short"], vdd)
        return window_figures(state["sweep"][state["code"]]["ramp"], result["overlap_ps"] * 1e-12, margins)

    # A mismatch sample runs the trim sweep and the supply steps alone.
    groups = (trim, nominal, supply, pfd, window)
    if (folder / "tadr_sample.txt").is_file():
        groups = (trim, supply, pfd)
    for group in groups:
        attempt(group)
    return result, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"tadr: reading waveforms in {folder}", file=sys.stderr)
    result, failures = figures(folder, vdd)

    # A group that cannot be measured prints nothing, so its rows fail as not measured.
    for failure in failures:
        print(f"tadr: not measured: {failure}", file=sys.stderr)
    if not result:
        sys.exit("tadr: no figure could be measured")
    try:
        measure.print_figures(result)
    except measure.MeasureError as error:
        sys.exit(f"tadr: {error}")


if __name__ == "__main__":
    main()
