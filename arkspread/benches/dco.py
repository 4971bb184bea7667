"""DCO deck figures"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

BANDS = 32
FINE_TOP = 511
TARGET_HZ = 3.05e9
SETTLE = 2.5e-9
MIN_CYCLES = 10
CLOCK_TOLERANCE = 0.01

# spread and twice the band-search error, in MHz
FINE_MARGIN_MHZ = 15.25 + 2 * 4
DRIFT_TEMPERATURES = ("-40", "125")
DRIFT_SUPPLIES = ("1.71", "1.89")

# code steps
STEP_WINDOW = 4
STEP_TOLERANCE_HZ = 260e3
STEP_SPAN_AFTER = 15e-9
STEP_SPAN_BEFORE = 3e-9
FINE_BITS = 9


def _tank_devices():
    """Drain, gate and source nets of every tank device type, as wrdata columns; "0" is ground."""
    devices = [("xm1", "v(outp)", "v(outn)", "v(xdco.tail)"),
               ("xm2", "v(outn)", "v(outp)", "v(xdco.tail)"),
               ("xmt", "v(xdco.tail)", "v(iout0)", "0")]
    for k in range(9):
        devices.append((f"xfp{k}", f"v(xdco.fs{k})", "v(outp)", f"v(xdco.fs{k})"))
        devices.append((f"xfn{k}", f"v(xdco.fs{k})", "v(outn)", f"v(xdco.fs{k})"))
    for k in range(5):
        devices += [(f"xbs{k}", f"v(xdco.ba{k})", f"v(xdco.bandb{k})", f"v(xdco.bb{k})"),
                    (f"xbda{k}", f"v(xdco.ba{k})", f"v(xdco.bandb{k})", "v(xdco.vlow)"),
                    (f"xbdb{k}", f"v(xdco.bb{k})", f"v(xdco.bandb{k})", "v(xdco.vlow)"),
                    (f"xbm{k}", f"v(xdco.pk{k})", f"v(band{k})", "v(xdco.vmid)"),
                    (f"xbz{k}", f"v(xdco.pk{k})", f"v(xdco.bandb{k})", "v(xdco.vlow)")]
    return devices


TANK_DEVICES = _tank_devices()


def run_frequency(path, vdd):
    """Tank frequency of one run, checked against the buffered clock."""
    data = measure.read_wrdata(path)
    for name in ("vd", "v(clk)"):
        if name not in data:
            raise measure.MeasureError(f"{Path(path).name}: no column {name}")
    time = data["time"]

    # count whole cycles after settling
    rises = measure.crossings(time, data["vd"], 0.0, "rise")
    rises = rises[rises >= SETTLE]
    if rises.size < MIN_CYCLES + 1:
        raise measure.MeasureError(f"{Path(path).name}: {max(rises.size - 1, 0)} cycles after {SETTLE * 1e9:g} ns, {MIN_CYCLES} needed")
    tank = (rises.size - 1) / (rises[-1] - rises[0])

    # the buffer must follow the tank cycle for cycle
    # The buffer's AC-coupled self-bias is still settling in the window and moves the clk edges by a
    # few picoseconds, so the two rates are compared to 1%. A lost cycle in the window shows as 7%.
    clock = measure.frequency(time, data["v(clk)"], vdd / 2, start=SETTLE)
    if abs(clock - tank) > CLOCK_TOLERANCE * tank:
        raise measure.MeasureError(f"{Path(path).name}: clk runs at {clock / 1e9:.4f} GHz, the tank at {tank / 1e9:.4f} GHz")
    return tank


def _checked_plan(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.ndim != 1 or low.shape != high.shape or low.size < 2:
        raise measure.MeasureError("band plan needs two equal lists of at least two bands")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise measure.MeasureError("band plan holds NaN or infinite frequencies")
    flat = np.nonzero(high <= low)[0]
    if flat.size:
        raise measure.MeasureError(f"band {flat[0]}: the fine code does not raise the frequency")
    return low, high


def band_figures(low, high):
    """Coverage, overlap, fine range and band step from each band's frequency at fine code 0 and 511."""
    low, high = _checked_plan(low, high)
    span = high - low

    # shared range of neighbours over the narrower fine range
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrower = np.minimum(span[:-1], span[1:])
    overlap = 100.0 * shared / narrower

    # largest step at either end of the fine range
    step = np.maximum(np.abs(np.diff(low)), np.abs(np.diff(high)))

    return {
        "low_ghz": float(low.min()) / 1e9,
        "high_ghz": float(high.max()) / 1e9,
        "overlap_pct": float(overlap.min()),
        "fine_mhz": float(span.min()) / 1e6,
        "band_step_mhz": float(step.max()) / 1e6,
    }


def headroom(fine_mhz, band_step_mhz, drift_mhz):
    """Fine range left after the band step, the spread, the search error and the drift counted twice."""
    if drift_mhz < 0:
        raise measure.MeasureError(f"negative drift {drift_mhz:g} MHz")
    return fine_mhz - band_step_mhz - FINE_MARGIN_MHZ - 2 * drift_mhz


def drift(frequencies):
    """Largest frequency change over the temperature and supply runs, given as {(temperature, supply): Hz}."""
    wanted = {(t, v) for t in DRIFT_TEMPERATURES for v in DRIFT_SUPPLIES}
    missing = sorted(wanted - set(frequencies))
    if missing:
        raise measure.MeasureError(f"no drift run at {', '.join(f'{t} C {v} V' for t, v in missing)}")
    values = np.array([frequencies[key] for key in sorted(wanted)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("a drift run has no finite frequency")
    return float(values.max() - values.min())


def stress(data, devices=TANK_DEVICES, start=SETTLE):
    """Largest gate-source, gate-drain or drain-source voltage of the devices after start, and its device."""
    time = np.asarray(data["time"], dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"fewer than two samples after {start:g} s")

    def net(name):
        if name == "0":
            return np.zeros(np.count_nonzero(keep))
        if name not in data:
            raise measure.MeasureError(f"no column {name}")
        values = np.asarray(data[name], dtype=float)[keep]
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} holds NaN or infinite values")
        return values

    worst, where = -1.0, None
    for name, drain, gate, source in devices:
        d, g, s = net(drain), net(gate), net(source)
        peak = float(max(np.abs(g - s).max(), np.abs(g - d).max(), np.abs(d - s).max()))
        if peak > worst:
            worst, where = peak, name
    return worst, where


def clock_levels(time, clock, vdd, start=SETTLE):
    """Least cycle high level and greatest cycle low level of clk, as shares of vdd in %, and its duty."""
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    rises = measure.crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < MIN_CYCLES + 1:
        raise measure.MeasureError(f"clk crosses {vdd / 2:g} V rising {rises.size} times after {start:g} s, "
                                   f"{MIN_CYCLES + 1} needed")
    highs, lows = [], []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = clock[(time >= first) & (time < second)]
        if inside.size < 4:
            raise measure.MeasureError("too few samples in a clk cycle to read its levels")
        highs.append(inside.max())
        lows.append(inside.min())
    duty = measure.duty_cycle(time, clock, vdd / 2, start=start)
    return 100.0 * min(highs) / vdd, 100.0 * max(lows) / vdd, duty


def preset(low, high, target=TARGET_HZ):
    """Band and fine code that reach target nearest fine mid-code, taking the fine tuning as linear."""
    low, high = _checked_plan(low, high)
    code = FINE_TOP * (target - low) / (high - low)
    band = int(np.argmin(np.abs(code - FINE_TOP / 2)))
    if not 0 <= code[band] <= FINE_TOP:
        raise measure.MeasureError(f"no band reaches {target / 1e9:g} GHz within its fine range")
    return band, int(np.floor(code[band] + 0.5))


def fine_lsb(steps):
    """LSB in Hz from runs at one band, given as {fine code: frequency}."""
    if len(steps) != 2:
        raise measure.MeasureError(f"{len(steps)} fine-step runs, 2 needed")
    (code_low, freq_low), (code_high, freq_high) = sorted(steps.items())
    lsb = (freq_high - freq_low) / (code_high - code_low)
    if not lsb > 0:
        raise measure.MeasureError(f"fine codes {code_low} and {code_high} give no rise in frequency")
    return lsb


def window_frequencies(time, tank):
    """Frequency over each run of STEP_WINDOW periods of tank, with each window's start and end."""
    rises = measure.crossings(time, tank, 0.0, "rise")
    if rises.size < STEP_WINDOW + 1:
        raise measure.MeasureError(f"{rises.size} tank cycles, at least {STEP_WINDOW + 1} needed")
    start, end = rises[:-STEP_WINDOW], rises[STEP_WINDOW:]
    return start, end, STEP_WINDOW / (end - start)


def fine_code(levels, vdd):
    """Fine code from the nine fine input levels, bit 0 first."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (FINE_BITS,):
        raise measure.MeasureError(f"{levels.size} fine bit levels, {FINE_BITS} needed")
    bits = measure.logic_levels(levels, vdd)
    return int(sum(int(bit) << k for k, bit in enumerate(bits)))


def code_step(data, vdd):
    """Time of the fine-code step and the codes before and after it, read from the fine inputs."""
    time = np.asarray(data["time"], dtype=float)
    names = [f"v(fine{k})" for k in range(FINE_BITS)]
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasureError(f"no column {missing[0]}")
    edges = []
    for name in names:
        edges.extend(measure.crossings(time, data[name], vdd / 2, "both"))
    if not edges:
        raise measure.MeasureError("no fine input changes")
    at = min(edges)
    if max(edges) - at > 0.5e-9:
        raise measure.MeasureError(f"the fine inputs change over {(max(edges) - at) * 1e9:.2f} ns, not at once")
    before = fine_code([data[name][0] for name in names], vdd)
    after = fine_code([data[name][-1] for name in names], vdd)
    return at, before, after


def settled_frequency(time, tank, at):
    """Mean window frequency over the STEP_SPAN_BEFORE before time at, checked to be steady."""
    start, end, frequency = window_frequencies(time, tank)
    inside = (start >= at - STEP_SPAN_BEFORE) & (end <= at)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two whole windows in the {STEP_SPAN_BEFORE * 1e9:g} ns before the step")
    spread = np.ptp(frequency[inside])
    if spread > STEP_TOLERANCE_HZ:
        raise measure.MeasureError(f"the frequency moves {spread / 1e3:.0f} kHz before the step, so it had not settled")
    return float(frequency[inside].mean())


def code_settle(time, tank, at, final):
    """Time after the step at until every window frequency stays within STEP_TOLERANCE_HZ of final
    (None where the last window is still outside), and the largest window frequency's distance
    from final after the step."""
    start, end, frequency = window_frequencies(time, tank)
    if end[-1] - at < STEP_SPAN_AFTER:
        raise measure.MeasureError(f"the run ends {(end[-1] - at) * 1e9:.1f} ns after the step, "
                                   f"{STEP_SPAN_AFTER * 1e9:g} ns needed")
    after = start >= at
    error = np.abs(frequency[after] - final)
    outside = np.nonzero(error > STEP_TOLERANCE_HZ)[0]
    if outside.size and outside[-1] == error.size - 1:
        return None, float(error.max())
    settle = end[after][outside[-1]] if outside.size else end[after][0]
    return float(settle - at), float(error.max())


def code_steps(folder, vdd, band):
    """Settling time and largest move of every code step, each pair of steps giving the other its final frequency."""
    pattern = re.compile(r"dco_codestep_band(\d+)_fine(\d+)_to(\d+)\.txt")
    runs = {}
    for path in sorted(folder.glob("dco_codestep_*.txt")):
        match = pattern.fullmatch(path.name)
        if not match:
            raise measure.MeasureError(f"{path.name}: unexpected code-step file name")
        if abs(int(match.group(1)) - band) > 1:
            raise measure.MeasureError(f"code steps ran at band {match.group(1)}, far from the preset band {band}")
        data = measure.read_wrdata(path)
        if "vd" not in data:
            raise measure.MeasureError(f"{path.name}: no column vd")
        at, before, after = code_step(data, vdd)
        if (before, after) != (int(match.group(2)), int(match.group(3))):
            raise measure.MeasureError(f"{path.name}: the fine inputs step from {before} to {after}")
        runs[(before, after)] = (data, at)
    if not runs:
        raise measure.MeasureError("no code-step runs")
    if (255, 256) not in runs:
        raise measure.MeasureError("no code step from 255 to 256, the carry into bit 8")

    results = {}
    for (before, after), (data, at) in sorted(runs.items()):
        if (after, before) not in runs:
            raise measure.MeasureError(f"no step from {after} to {before} to give the settled frequency at {after}")
        back, back_at = runs[(after, before)]
        final = settled_frequency(back["time"], back["vd"], back_at)
        settle, move = code_settle(data["time"], data["vd"], at, final)
        settled = "does not settle in the run" if settle is None else f"settles in {settle * 1e9:.2f} ns"
        print(f"dco: code {before} to {after} {settled}, largest move "
              f"{move / 1e6:.3f} MHz, final {final / 1e9:.6f} GHz", file=sys.stderr)
        results[(before, after)] = (settle, move)
    return results


def figures(folder, vdd):
    # read the band sweep, with clock levels and device voltages
    low = np.empty(BANDS)
    high = np.empty(BANDS)
    levels = []
    worst, where = -1.0, None
    for band in range(BANDS):
        for code, store in ((0, low), (FINE_TOP, high)):
            path = folder / f"dco_band{band}_fine{code}.txt"
            store[band] = run_frequency(path, vdd)
            data = measure.read_wrdata(path)
            levels.append(clock_levels(data["time"], data["v(clk)"], vdd))
            peak, device = stress(data)
            if peak > worst:
                worst, where = peak, f"{device} at band {band} code {code}"
        print(f"dco: band {band} spans {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz", file=sys.stderr)
    result = band_figures(low, high)
    band, fine = preset(low, high)
    levels = np.array(levels)
    result.update(clock_high_pct=float(levels[:, 0].min()), clock_low_pct=float(levels[:, 1].max()),
                  clock_duty_least_pct=float(levels[:, 2].min()), clock_duty_most_pct=float(levels[:, 2].max()))

    # read the drift runs at the preset band and code
    pattern = re.compile(r"dco_drift_band(\d+)_fine(\d+)_(-?\d+)C_([\d.]+)V\.txt")
    frequencies = {}
    for path in sorted(folder.glob("dco_drift_*.txt")):
        match = pattern.fullmatch(path.name)
        if not match:
            raise measure.MeasureError(f"{path.name}: unexpected drift file name")
        if abs(int(match.group(1)) - band) > 1:
            raise measure.MeasureError(f"drift ran at band {match.group(1)}, far from the preset band {band}")
        rail = float(match.group(4))
        frequencies[(match.group(3), match.group(4))] = run_frequency(path, rail)
        data = measure.read_wrdata(path)
        peak, device = stress(data)
        if peak > worst:
            worst, where = peak, f"{device} at {match.group(3)} C and {match.group(4)} V"
        print(f"dco: {match.group(3)} C, {match.group(4)} V runs at "
              f"{frequencies[(match.group(3), match.group(4))] / 1e9:.4f} GHz", file=sys.stderr)
    result["drift_mhz"] = drift(frequencies) / 1e6
    result["headroom_mhz"] = headroom(result["fine_mhz"], result["band_step_mhz"], result["drift_mhz"])
    print(f"dco: largest device voltage {worst:.3f} V on {where}", file=sys.stderr)
    result["stress_v"] = worst

    # read the fine steps about the deck's preset
    pattern = re.compile(r"dco_step_band(\d+)_fine(\d+)\.txt")
    steps = {}
    step_bands = set()
    for path in sorted(folder.glob("dco_step_band*_fine*.txt")):
        match = pattern.fullmatch(path.name)
        if not match:
            raise measure.MeasureError(f"{path.name}: unexpected fine-step file name")
        step_bands.add(int(match.group(1)))
        steps[int(match.group(2))] = run_frequency(path, vdd)
    if len(step_bands) != 1:
        raise measure.MeasureError(f"fine steps ran at {len(step_bands)} bands, 1 expected")
    step_band = step_bands.pop()
    if abs(step_band - band) > 1:
        raise measure.MeasureError(f"fine steps ran at band {step_band}, far from the preset band {band}")

    result.update(preset_band=band, preset_fine=fine, fine_lsb_khz=fine_lsb(steps) / 1e3)

    # read the code steps at the preset band
    # A step that never settles leaves its row without a figure, which fails it.
    settling = code_steps(folder, vdd, band)
    if all(settle is not None for settle, _ in settling.values()):
        result["code_settle_ns"] = max(settle for settle, _ in settling.values()) * 1e9
    result["code_move_mhz"] = max(move for _, move in settling.values()) / 1e6
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"dco: reading the sweep in {folder}", file=sys.stderr)
    try:
        measure.print_figures(figures(folder, vdd))
    except measure.MeasureError as error:
        sys.exit(f"dco: {error}")


if __name__ == "__main__":
    main()
