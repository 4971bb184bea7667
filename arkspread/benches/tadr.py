"""TADR deck figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

T_DCO = 1 / 3.05e9
T_SHORT = 1 / 3.096e9
SUPPLY_STEP = 0.1
SUPPLY_OFFSETS = (0.0, 0.05, -0.05)
SUPPLY_TOLERANCE = 5e-3
RAMP_BUDGET = 3.42e-9
WINDOW_MARGIN = 0.2e-9
PRECHARGED = 1e-3
TRIM_CODES = 16
WINDOW_FIRST = 1
WINDOW_LAST = 4
RAMP_TIME_LEAD = 0.1e-9
EDGE_SLIP = 0.1e-9

# Cycle roles in the deck's schedule
IDLE, TRIM, SINGLE, PAIR_FIRST, PAIR_SECOND, SHORT = range(6)
NOMINAL, HIGH, LOW = range(3)

NOMINAL_CODES = [(0, 0), (0, 1), (9, 0), (-9, 1), (4, 0), (-4, 1), (1, 0), (-1, 1)]
SUPPLY_CODES = [(9, 0), (-9, 1)]
SHORT_CODES = [(0, 0), (9, 0), (-9, 1)]
INL_CODES = [-9, -4, -1, 0, 1, 4, 9]

# The deck runs the trim sweep, the nominal null searches and the supply steps as three
# transients, each with its own file.
RUN_FILES = ("tadr_trim.txt", "tadr_run.txt", "tadr_supply.txt")
SCHEDULE_FILE = "tadr_cycles.txt"
SAMPLE_FILE = "tadr_sample.txt"
SCHEDULE_COLUMNS = ["run", "cycle", "edge", "role", "search", "m", "sign", "trim", "mode", "supply"]

WAVES = ["v(xtadr.tdiv)", "v(ref)", "v(out_main)", "v(out_aux)", "v(xtadr.up)", "v(xtadr.dn)", "v(div)", "v(vdd)"]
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


# Schedule

def read_schedule(path):
    """The deck's record of every cycle it ran, one row a cycle in order."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such schedule file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != SCHEDULE_COLUMNS:
        raise measure.MeasureError(f"{path}: first line must name the columns {' '.join(SCHEDULE_COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(SCHEDULE_COLUMNS):
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} values for {len(SCHEDULE_COLUMNS)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        row = dict(zip(SCHEDULE_COLUMNS, values))
        for name in SCHEDULE_COLUMNS:
            if name != "edge":
                if row[name] != round(row[name]):
                    raise measure.MeasureError(f"{path}:{number}: {name} {row[name]} is not a whole number")
                row[name] = int(round(row[name]))
        same = [earlier for earlier in rows if earlier["run"] == row["run"]]
        if row["run"] not in range(len(RUN_FILES)) or (rows and row["run"] < rows[-1]["run"]) \
                or row["cycle"] != len(same):
            raise measure.MeasureError(f"{path}:{number}: run {row['run']} cycle {row['cycle']} out of order")
        if row["role"] not in range(6) or row["supply"] not in range(3) or not 0 <= row["trim"] < TRIM_CODES:
            raise measure.MeasureError(f"{path}:{number}: role, supply or trim out of range")
        rows.append(row)
    if not rows:
        raise measure.MeasureError(f"{path}: no cycles")
    return rows


def supply_of(row, vdd):
    return vdd + SUPPLY_OFFSETS[row["supply"]]


def div_rises(data, schedule, vdd):
    """One div rise for each scheduled cycle, each following its scheduled source edge."""
    time = data["time"]
    rises = measure.crossings(time, data["v(div)"], vdd / 2, "rise")
    if rises.size < len(schedule):
        raise measure.MeasureError(f"{rises.size} div rises for {len(schedule)} scheduled cycles")
    slips = rises[:len(schedule)] - np.array([row["edge"] for row in schedule])
    if np.any(slips < 0) or np.any(slips > EDGE_SLIP):
        worst = int(np.argmax(np.abs(slips)))
        raise measure.MeasureError(f"cycle {worst}: div rises {slips[worst] * 1e12:.1f} ps after its scheduled edge")
    return rises[:len(schedule) + 1]


def cycle_point(data, start, stop, vdd, crossings):
    """Input error, comparator times after t_div and PFD overlap of one cycle, or None where an
    edge is missing."""
    tdiv, ref, main, aux = crossings
    edge = tdiv[(tdiv > start) & (tdiv < stop)]
    near = ref[(ref > start) & (ref < stop)]
    if edge.size != 1 or near.size != 1:
        return None
    fired_main = main[(main > edge[0]) & (main < stop)]
    fired_aux = aux[(aux > edge[0]) & (aux < stop)]
    if fired_main.size == 0 or fired_aux.size == 0:
        return None
    return {"stop": stop, "tdiv": edge[0], "error": edge[0] - near[0],
            "main": fired_main[0] - edge[0], "aux": fired_aux[0] - edge[0],
            "overlap": _overlap(data, start, stop, vdd / 2)}


def cycles(data, schedule, vdd):
    """Per scheduled cycle of one transient: its div rise and, outside trim mode, its measured
    point, with the transient's waveforms."""
    _require(data, WAVES)
    time = data["time"]
    bounds = list(div_rises(data, schedule, vdd))
    if len(bounds) == len(schedule):
        bounds.append(time[-1])
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    by_level = {}
    found = []
    for index, row in enumerate(schedule):
        supply = supply_of(row, vdd)
        if supply not in by_level:
            level = supply / 2
            by_level[supply] = (measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise"), ref,
                                measure.crossings(time, data["v(out_main)"], level, "rise"),
                                measure.crossings(time, data["v(out_aux)"], level, "rise"))
        start, stop = bounds[index], bounds[index + 1]
        point = None
        if row["mode"] == 0:
            point = cycle_point(data, start, stop, supply, by_level[supply])
        found.append({"row": row, "start": start, "stop": stop, "point": point, "data": data})
    return found


def load(folder, vdd):
    """Every cycle of the deck's transients in folder, in order."""
    schedule = read_schedule(Path(folder) / SCHEDULE_FILE)
    found = []
    for run, name in enumerate(RUN_FILES):
        rows = [row for row in schedule if row["run"] == run]
        if rows:
            found += cycles(measure.read_wrdata(Path(folder) / name), rows, vdd)
    return found


def check_cycle(cycle, vdd, label):
    """The latched code, sign and trim and the supply at t_div must be the scheduled ones."""
    data, row, point = cycle["data"], cycle["row"], cycle["point"]
    _require(data, CODE_BITS + TRIM_BITS + ["v(xtadr.sgn)"])
    supply = supply_of(row, vdd)
    code = _word(data, CODE_BITS, point["tdiv"], supply)
    sign = _level(data, "v(xtadr.sgn)", point["tdiv"], supply)
    trim = _word(data, TRIM_BITS, point["tdiv"], supply)
    if code != abs(row["m"]) or sign != row["sign"] or trim != row["trim"]:
        raise measure.MeasureError(f"{label}: cycle {row['cycle']} latched code {code} sign {sign} trim {trim}, "
                                   f"scheduled {abs(row['m'])} sign {row['sign']} trim {row['trim']}")
    measured = float(np.interp(point["tdiv"], data["time"], data["v(vdd)"]))
    if abs(measured - supply) > SUPPLY_TOLERANCE:
        raise measure.MeasureError(f"{label}: cycle {row['cycle']} ran at {measured:.3f} V, scheduled {supply:.3f} V")


# Null searches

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


def final_pairs(found):
    """The last pair of each search: {(m, sign, supply): (first cycle, second cycle)}."""
    pairs, pending = {}, {}
    for cycle in found:
        row = cycle["row"]
        if row["search"] < 0:
            continue
        if row["role"] == PAIR_FIRST:
            pending[row["search"]] = cycle
        elif row["role"] == PAIR_SECOND and row["search"] in pending:
            pairs[(row["m"], row["sign"], row["supply"])] = (pending.pop(row["search"]), cycle)
    return pairs


def nulls(found, codes, supply, label, check=None):
    """Null input and local slope for each code at one supply, from its last searched pair;
    check(cycle, label) vets each cycle of a pair."""
    pairs = final_pairs(found)
    result = {}
    for code in codes:
        key = (code[0], code[1], supply)
        if key not in pairs:
            raise measure.MeasureError(f"{label}: no searched pair for code {code}")
        points = []
        for cycle in pairs[key]:
            if cycle["point"] is None:
                raise measure.MeasureError(f"{label}: cycle {cycle['row']['cycle']} lacks a reference edge or "
                                           f"a comparator output")
            if check:
                check(cycle, label)
            points.append(cycle["point"])
        result[code] = null_point(points[0], points[1], f"{label} code {code}")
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


def overlap(found):
    """Largest PFD reset overlap over every searched cycle."""
    values = [cycle["point"]["overlap"] for cycle in found
              if cycle["row"]["search"] >= 0 and cycle["row"]["role"] in (SINGLE, PAIR_FIRST, PAIR_SECOND)
              and cycle["point"] is not None]
    if not values or max(values) <= 0:
        raise measure.MeasureError("no PFD reset overlap was seen")
    return max(values)


# Trim

def trim_readings(found, vdd):
    """Ramp time, comparator delay and ramp_time word of every trim-mode cycle, in order."""
    found = [cycle for cycle in found if cycle["row"]["role"] == TRIM]
    if not found:
        raise measure.MeasureError("trim sweep: no trim-mode cycle was run")
    data = found[0]["data"]
    _require(data, ["v(xtadr.tdiv)", "v(out_main)", "v(xtadr.ramp_main)"] + RAMP_TIME + TRIM_BITS)
    time = data["time"]
    level = vdd / 2
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise")
    main = measure.crossings(time, data["v(out_main)"], level, "rise")
    ramp = measure.crossings(time, data["v(xtadr.ramp_main)"], level, "fall")
    readings = []
    for cycle in found:
        row = cycle["row"]
        if cycle["data"] is not data:
            raise measure.MeasureError("trim sweep: the trim-mode cycles span two transients")
        if row["mode"] != 1 or row["supply"] != NOMINAL:
            raise measure.MeasureError(f"trim sweep: cycle {row['cycle']} is not in trim mode at nominal supply")
        start, stop = cycle["start"], cycle["stop"]
        edge = tdiv[(tdiv > start) & (tdiv < stop)]
        fired = main[(main > start) & (main < stop)]
        crossed = ramp[(ramp > start) & (ramp < stop)]
        if edge.size != 1 or fired.size == 0 or crossed.size == 0:
            readings.append({"code": row["trim"], "ramp": None, "word": None, "cycle": row["cycle"]})
            continue
        latched = _word(data, TRIM_BITS, edge[0], vdd)
        if latched != row["trim"]:
            raise measure.MeasureError(f"trim sweep: code {row['trim']} scheduled, {latched} latched")
        sample = min(stop - RAMP_TIME_LEAD, time[-1])
        word = [_level(data, name, sample, vdd) for name in RAMP_TIME]
        readings.append({"code": row["trim"], "ramp": crossed[0] - edge[0], "crossing": fired[0] - edge[0],
                         "comparator": fired[0] - crossed[0], "word": word, "cycle": row["cycle"]})
    for reading in readings:
        word = reading["word"]
        if word is not None and any(later < earlier for earlier, later in zip(word, word[1:])):
            raise measure.MeasureError(f"trim sweep: ramp_time word {word} at code {reading['code']} is not a "
                                       f"thermometer code")
    return readings


def trim_sweep(readings):
    """The readings of a sweep from code 0 up, which may end at a silent code past the window."""
    codes = [reading["code"] for reading in readings]
    if codes != list(range(len(codes))):
        raise measure.MeasureError(f"trim sweep: codes {codes} do not run up from 0")
    sweep = []
    for reading in readings:
        if reading["ramp"] is None:
            if sweep and _past_window(sweep[-1]):
                break
            raise measure.MeasureError(f"trim sweep: code {reading['code']} lacks t_div, a ramp crossing or out_main")
        sweep.append(reading)
    return sweep


def _past_window(point):
    return point["word"][WINDOW_LAST] == 0


def select_trim(sweep):
    """First code, counted up from 0, whose crossing reads inside the window."""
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


def used_trim(found):
    """The trim code of every searched cycle."""
    codes = {cycle["row"]["trim"] for cycle in found if cycle["row"]["role"] in (PAIR_FIRST, PAIR_SECOND, SHORT)}
    if len(codes) != 1:
        raise measure.MeasureError(f"the searched cycles ran at trim codes {sorted(codes)}")
    return codes.pop()


# Ramp window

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


def short_margins(found, vdd):
    """Margin of the next div rise over precharge end plus 0.2 ns, shortest cycle, m = 0, +9, -9."""
    short = [cycle for cycle in found if cycle["row"]["role"] == SHORT]
    codes = [(cycle["row"]["m"], cycle["row"]["sign"]) for cycle in short]
    if codes != SHORT_CODES:
        raise measure.MeasureError(f"shortest cycle: codes {codes} run, {SHORT_CODES} needed")
    margins = []
    for cycle in short:
        point = cycle["point"]
        if point is None:
            raise measure.MeasureError(f"shortest cycle: cycle {cycle['row']['cycle']} lacks a reference edge or "
                                       f"a comparator output")
        data = cycle["data"]
        _require(data, ["v(xtadr.ramp_main)", "v(xtadr.ramp_aux)"])
        if cycle["stop"] >= data["time"][-1]:
            raise measure.MeasureError(f"shortest cycle: cycle {cycle['row']['cycle']} has no next div rise")
        length = cycle["stop"] - cycle["start"]
        if abs(length - 28 * T_SHORT) > EDGE_SLIP:
            raise measure.MeasureError(f"shortest cycle: cycle {cycle['row']['cycle']} lasts {length * 1e9:.3f} ns")
        check_cycle(cycle, vdd, "shortest cycle")
        latest = point["tdiv"] + max(point["main"], point["aux"])
        margins.append(point["stop"] - WINDOW_MARGIN - precharge_end(data, latest, point["stop"], vdd))
    return margins


def window_figures(ramp, pfd_overlap, margins):
    lower = ramp - (RAMP_BUDGET + 9 * pfd_overlap + WINDOW_MARGIN)
    return {"window_ps": min([lower] + list(margins)) * 1e12}


# Figures

def cpu_seconds(folder):
    """ngspice's own count of the analysis time, from the deck's log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no ngspice log")
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace"))
    if not found:
        raise measure.MeasureError(f"{log}: no analysis time")
    return {"cpu_s": float(found[-1])}


def figures(folder, vdd):
    """Every figure that can be measured, and the reasons for those that cannot."""
    folder = Path(folder)
    result, failures, state = {}, [], {}
    sampled = (folder / SAMPLE_FILE).is_file()

    def attempt(group):
        try:
            result.update(group())
            return True
        except measure.MeasureError as error:
            failures.append(str(error))
            return False

    def cycles_run():
        if "found" not in state:
            state["found"] = load(folder, vdd)
        return state["found"]

    def trim():
        found = cycles_run()
        sweep = trim_sweep(trim_readings(found, vdd))
        state["code"] = select_trim(sweep)
        if sampled:
            figures = {"trim_code": state["code"]}
        else:
            state["ramp"] = sweep[state["code"]]["ramp"]
            figures = trim_figures(sweep)
            figures["trim_code"] = state["code"]
            figures["ramp_ns"] = sweep[state["code"]]["ramp"] * 1e9
            figures["comparator_ps"] = sweep[state["code"]]["comparator"] * 1e12
        used = used_trim(found)
        if used != state["code"]:
            raise measure.MeasureError(f"the searches used trim code {used}, the rule selects {state['code']}")
        return figures

    def check(cycle, label):
        check_cycle(cycle, vdd, label)

    def nominal():
        return nominal_figures(nulls(cycles_run(), NOMINAL_CODES, NOMINAL, "nominal", check))

    def supply():
        found = cycles_run()
        return supply_figures(nulls(found, SUPPLY_CODES, HIGH, "high supply", check),
                              nulls(found, SUPPLY_CODES, LOW, "low supply", check))

    def pfd():
        return {"overlap_ps": overlap(cycles_run()) * 1e12}

    def window():
        if "ramp" not in state or "overlap_ps" not in result:
            raise measure.MeasureError("the window needs the trim sweep and the PFD overlap")
        margins = short_margins(cycles_run(), vdd)
        return window_figures(state["ramp"], result["overlap_ps"] * 1e-12, margins)

    # A mismatch sample sweeps the trim codes up to the one selected and runs the supply steps alone.
    groups = (trim, supply, pfd) if sampled else (trim, nominal, supply, pfd, window)
    for group in groups:
        attempt(group)
    attempt(lambda: cpu_seconds(folder))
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
