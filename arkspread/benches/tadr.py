"""TADR deck figures"""

import os
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

T_DCO = 327.869e-12
GAIN = 8
SUPPLY_STEP = 0.1
RAMP_BUDGET = 3.42e-9
FIRST_TDIV = 4 * T_DCO + 60e-12 + 10 * T_DCO - 0.3e-9

# Cycle schedules, in the order of the deck's compose lines
NOMINAL = {
    "m": [0] * 12 + [9] * 3 + [-9] * 3 + [0] * 4,
    "sign": [0] * 7 + [1] * 5 + [0] * 3 + [1] * 3 + [0] * 4,
    "trim": [1] * 18 + [0, 1, 2, 3],
}
SUPPLY = {
    "m": [0, 9, 9, -9, -9, 9, 9, -9, -9],
    "sign": [0, 0, 0, 1, 1, 0, 0, 1, 1],
}
SWEEP_ZERO = {0: range(2, 7), 1: range(7, 12)}
SWEEP_FULL = {9: range(12, 15), -9: range(15, 18)}
TRIM_CYCLES = range(18, 22)
SUPPLY_ZERO_INPUT = {9: range(1, 3), -9: range(3, 5)}
SUPPLY_ZERO_RESIDUAL = {9: range(5, 7), -9: range(7, 9)}


def cycles(data, vdd):
    """Per retimed divider edge: input error, comparator times and PFD overlap."""
    for name in ("v(xtadr.tdiv)", "v(ref)", "v(out_main)", "v(out_aux)", "v(xtadr.up)", "v(xtadr.dn)"):
        if name not in data:
            raise measure.MeasureError(f"waveform {name} is missing")
    time = data["time"]
    level = vdd / 2
    tdiv = measure.crossings(time, data["v(xtadr.tdiv)"], level, "rise")
    # the retimer can pulse once at power-up, before the first div edge has passed its ten flops
    tdiv = tdiv[tdiv > FIRST_TDIV]
    if tdiv.size == 0:
        raise measure.MeasureError("the retimed divider never rises")
    ref = measure.crossings(time, data["v(ref)"], level, "rise")
    main = measure.crossings(time, data["v(out_main)"], level, "rise")
    aux = measure.crossings(time, data["v(out_aux)"], level, "rise")
    edges = {}
    for name in ("up", "dn"):
        wave = data[f"v(xtadr.{name})"]
        edges[name] = (measure.crossings(time, wave, level, "rise"), measure.crossings(time, wave, level, "fall"))
    result = []
    for edge in tdiv:
        near = ref[np.abs(ref - edge) < 1.5e-9]
        fired_main = main[(main > edge) & (main < edge + 8e-9)]
        fired_aux = aux[(aux > edge) & (aux < edge + 8e-9)]
        # A cycle without its edges is kept as None, and fails only where a figure needs it,
        # because a mismatch sample can skip the first idle cycle while its latches settle.
        if near.size != 1 or fired_main.size == 0 or fired_aux.size == 0:
            print(f"tadr: cycle at {edge * 1e9:.3f} ns lacks a reference edge or a comparator output", file=sys.stderr)
            result.append(None)
            continue
        overlap = 0.0
        rises_up, falls_up = edges["up"]
        rises_dn, falls_dn = edges["dn"]
        start = min(edge, near[0]) - 0.2e-9
        up_rise = rises_up[(rises_up > start) & (rises_up < start + 2e-9)]
        dn_rise = rises_dn[(rises_dn > start) & (rises_dn < start + 2e-9)]
        if up_rise.size and dn_rise.size:
            both = max(up_rise[0], dn_rise[0])
            up_fall = falls_up[falls_up > up_rise[0]]
            dn_fall = falls_dn[falls_dn > dn_rise[0]]
            if up_fall.size and dn_fall.size:
                overlap = max(0.0, min(up_fall[0], dn_fall[0]) - both)
        result.append({
            "error": edge - near[0],
            "main": fired_main[0] - edge,
            "aux": fired_aux[0] - edge,
            "overlap": overlap,
        })
    return result


def _difference(cycle):
    return cycle["aux"] - cycle["main"]


def _pick(found, indices, label):
    if len(found) <= max(indices):
        raise measure.MeasureError(f"{label}: {len(found)} cycles found, cycle {max(indices)} needed")
    missing = [index for index in indices if found[index] is None]
    if missing:
        raise measure.MeasureError(f"{label}: cycle {missing[0]} lacks a reference edge or a comparator output")
    return [found[index] for index in indices]


def _at_zero(points, key, label):
    """Interpolate key linearly to zero input error."""
    errors = np.array([point["error"] for point in points])
    values = np.array([key(point) for point in points])
    if np.ptp(errors) == 0:
        raise measure.MeasureError(f"{label}: the input error does not change")
    fit = np.polyfit(errors, values, 1)
    return float(np.polyval(fit, 0.0))


def _zero_residual(points, label):
    """Input error at which both comparators fire together."""
    errors = np.array([point["error"] for point in points])
    values = np.array([_difference(point) for point in points])
    slope, offset = np.polyfit(errors, values, 1)
    if slope >= 0:
        raise measure.MeasureError(f"{label}: the transfer does not fall with the input error")
    return float(-offset / slope)


def supply_figures(high, low):
    """Supply step of the full-scale span at zero input."""
    spans = []
    for label, found in (("high supply", high), ("low supply", low)):
        plus = _at_zero(_pick(found, SUPPLY_ZERO_INPUT[9], label), _difference, label)
        minus = _at_zero(_pick(found, SUPPLY_ZERO_INPUT[-9], label), _difference, label)
        spans.append((plus - minus) / GAIN)
    return {"span_ps": spans[0] * 1e12, "supply_ps_per_v": abs(spans[0] - spans[1]) / SUPPLY_STEP * 1e12}


def supply_input_figures(high, low):
    """Supply step of the difference between the inputs that balance full code at m = +9 and -9."""
    inputs = []
    for label, found in (("high supply", high), ("low supply", low)):
        balance_plus = _zero_residual(_pick(found, SUPPLY_ZERO_RESIDUAL[9], label), label)
        balance_minus = _zero_residual(_pick(found, SUPPLY_ZERO_RESIDUAL[-9], label), label)
        inputs.append(balance_plus - balance_minus)
    return {"supply_input_ps_per_v": abs(inputs[0] - inputs[1]) / SUPPLY_STEP * 1e12}


def slope_figures(nominal):
    """Local gains through zero error at m = 0, both signs, and at full code."""
    result = {}
    for name, sweeps in (("slope", SWEEP_ZERO), ("slope9", SWEEP_FULL)):
        local = []
        for key, indices in sweeps.items():
            points = _pick(nominal, indices, f"{name} sweep {key}")
            local.extend(measure.slopes([p["error"] for p in points], [_difference(p) for p in points]))
        least, most = measure.least_and_most(local)
        result[f"{name}_least"] = least
        result[f"{name}_most"] = most
    return result


def ramp_figures(nominal, high, low):
    """Ramp time at zero error, the PFD reset overlap and the trim codes."""
    ramp = _at_zero(_pick(nominal, SWEEP_ZERO[0], "ramp"), lambda point: point["main"], "ramp")
    overlap = max(point["overlap"] for point in nominal + high + low if point is not None)
    if overlap <= 0:
        raise measure.MeasureError("no PFD reset overlap was seen")
    result = {"ramp_ns": ramp * 1e9, "overlap_ps": overlap * 1e12,
              "ramp_budget_ps": (ramp - RAMP_BUDGET - 9 * overlap) * 1e12}
    for code, point in zip(range(4), _pick(nominal, TRIM_CYCLES, "trim")):
        result[f"ramp_trim{code}_ns"] = point["main"] * 1e9
    return result


def figures(nominal, high, low):
    """Every figure that can be measured, and the reasons for those that cannot."""
    result, failures = {}, []
    for group in (lambda: supply_figures(high, low), lambda: supply_input_figures(high, low),
                  lambda: slope_figures(nominal),
                  lambda: ramp_figures(nominal, high, low)):
        try:
            result.update(group())
        except measure.MeasureError as error:
            failures.append(str(error))
    return result, failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    found = {}
    try:
        for name, step in (("nom", 0.0), ("high", 0.05), ("low", -0.05)):
            path = folder / f"tadr_{name}.txt"
            print(f"tadr: reading {path}", file=sys.stderr)
            found[name] = cycles(measure.read_wrdata(path), vdd + step)
        result, failures = figures(found["nom"], found["high"], found["low"])
    except measure.MeasureError as error:
        sys.exit(f"tadr: {error}")

    # A group that cannot be measured prints nothing, so its rows fail as not measured.
    for failure in failures:
        print(f"tadr: not measured: {failure}", file=sys.stderr)
    if not result:
        sys.exit("tadr: no figure could be measured")
    measure.print_figures(result)


if __name__ == "__main__":
    main()
