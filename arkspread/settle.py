"""Settling run with an event-exact DCO and divider"""

import sys
from dataclasses import replace

import numpy as np

from arkspread import bench, closed_loop, decks, fits, measure
from arkspread.bench import BenchError, Corner
from arkspread.measure import MeasureError
from arkspread.model import ModelError

CYCLES = 44
LOCK_BY = 33

# The initial error is set against the settled phase that the balance probe finds. At ss_hot the
# TDC's 21 ps LSB is 2.6 ps at the loop input, so one word of difference between the model and the
# run is 30% of a 9 ps step. The run starts 14 ps off there, which the TDC's +-8 LSB still reads.
INITIAL_ERROR_S = 9.5e-12
INITIAL_ERRORS_S = {"ss_hot": 14e-12}


def edge_time(time, wave, vdd, start=0.0):
    """Mean 10 to 90% time of the rising and falling edges after start, as a 0 to 100% ramp."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise MeasureError("the clock needs one sample a time point")
    if not np.all(np.isfinite(wave)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the clock holds NaN values or its time does not rise")
    kept = time >= start
    time, wave = time[kept], wave[kept]
    widths = []
    for direction in ("rise", "fall"):
        low = measure.crossings(time, wave, 0.1 * vdd, direction)
        high = measure.crossings(time, wave, 0.9 * vdd, direction)
        first, second = (low, high) if direction == "rise" else (high, low)
        for edge in first:
            later = second[(second > edge) & (second < edge + 1e-9)]
            if later.size:
                widths.append(later[0] - edge)
    if len(widths) < 4:
        raise MeasureError(f"the clock has {len(widths)} full-swing edges, too few to time")
    return float(np.mean(widths)) / 0.8


def buffer_edge(corner, folder):
    """Edge of the DCO buffer at its stand-in load, from the tuning runs about the preset band."""
    files = sorted(folder.glob("tune_band*.txt"))
    if not files:
        raise BenchError(f"no tuning run in {folder} to time the DCO buffer's edge")
    edges = [edge_time(data["time"], data["v(clk)"], corner.vdd, start=4e-9)
             for data in map(measure.read_wrdata, files)]
    return float(np.median(edges))


# An output's edge is looked for within this many periods of the event that launches it. The
# falling edges reach 2.5 periods at ss_hot.
RETIMER_REACH = 8


def retimer_timing(data, frequency, vdd):
    """Delays and edges of the retimer's outputs in a run of the retimer deck.

    Returns delays keyed (output, sign, code, direction), from the clock event that launches the
    output's edge to its half-swing crossing, with sign and code None for the outputs that do not
    follow the code, and 0 to 100% edges keyed (output, direction).
    """
    period = 1 / frequency
    time = data["time"]
    missing = [name for name in ["v(clk)"] + [f"v({output})" for output in decks.RETIMER_OUTPUTS] if name not in data]
    if missing:
        raise MeasureError(f"the retimer run lacks {', '.join(missing)}")

    # the clock's events lie on the ideal grid, half a period in
    clock = measure.crossings(time, data["v(clk)"], vdd / 2, "rise")
    grid = (np.round(clock * frequency - 0.5) + 0.5) * period
    if clock.size < 10 or np.max(np.abs(clock - grid - np.median(clock - grid))) > 0.5e-12:
        raise MeasureError("the retimer deck's clock is off its event grid")

    found, edges = {}, {}
    for index, (sign, code) in enumerate(decks.RETIMER_CYCLES):
        start = decks.RETIMER_LEAD + index * decks.RETIMER_PERIODS
        for output, tap in decks.retimer_launches(sign, code).items():
            wave = data[f"v({output})"]
            for direction in ("rise", "fall"):
                follows = (direction == "rise") != (output == "tap11b")
                launch = (start + tap - 0.5 + (0 if follows else decks.RETIMER_HIGH)) * period
                crossing = measure.crossings(time, wave, vdd / 2, direction)
                crossing = crossing[(crossing > launch) & (crossing < launch + RETIMER_REACH * period)]
                if crossing.size != 1:
                    raise MeasureError(f"retimer cycle {index} (sign {sign}, code {code}) has {crossing.size} "
                                       f"{direction} edges of {output}")
                found.setdefault((output, sign, code, direction), []).append(crossing[0] - launch)
                low = measure.crossings(time, wave, 0.1 * vdd, direction)
                high = measure.crossings(time, wave, 0.9 * vdd, direction)
                first, second = (low, high) if direction == "rise" else (high, low)
                first = first[(first > crossing[0] - 0.5e-9) & (first < crossing[0])]
                second = second[(second > crossing[0]) & (second < crossing[0] + 0.5e-9)]
                if first.size == 0 or second.size == 0:
                    raise MeasureError(f"the {direction} of {output} in retimer cycle {index} is not full swing")
                edges.setdefault((output, direction), []).append((second[0] - first[-1]) / 0.8)

    # the outputs that do not follow the code are averaged over every cycle
    delays = {}
    for (output, sign, code, direction), values in found.items():
        if output in ("start_main", "start_aux"):
            delays[(output, sign, code, direction)] = float(np.mean(values))
        else:
            delays.setdefault((output, None, None, direction), []).extend(values)
    for key, values in list(delays.items()):
        if isinstance(values, list):
            if np.ptp(values) > 2e-12:
                raise MeasureError(f"the retimer's {key[0]} {key[3]} delay moves {np.ptp(values) * 1e12:.1f} ps "
                                   "with the code, though no code path reaches it")
            delays[key] = float(np.mean(values))
    return delays, {key: float(np.mean(values)) for key, values in edges.items()}


def fit_retimer(corner, folder, frequency, edge):
    """Run the retimer deck on the event clock; return the text of the retimer's event model."""
    bench.run_ngspice(decks.retimer_fit_deck(corner, folder, frequency, edge), "retimer fit")
    delays, edges = retimer_timing(measure.read_wrdata(folder / "retimer.txt"), frequency, corner.vdd)
    widths = [delays[("start_aux", 0, code, "rise")] - delays[("start_main", 0, code, "rise")]
              for code in range(10)]
    bench.log("retimer: t_div " + f"{delays[('tdiv', None, None, 'rise')] * 1e12:.1f} ps after its event, INP "
              "less m periods at m = 0 to 9: " + ", ".join(f"{width * 1e12:+.2f}" for width in widths) + " ps")
    return decks.retimer_model(delays, edges, corner.vdd)


def fitted_plant(corner, folder):
    band, code, centre, step, band_step = fitted = fits.fitted_dco(corner, folder)
    edge = buffer_edge(corner, folder)
    bench.log(f"DCO buffer edge {edge * 1e12:.1f} ps from 0 to 100%")
    retimer = fit_retimer(corner, folder, centre, edge)
    cells, osdi = decks.behavioural_cells(corner, folder, fitted, edge, retimer=retimer)
    return closed_loop.Plant(band, code, step, centre, cells, osdi, behavioural=True)


def settle_deck(corner, folder, name, ref_delay, stop, plant, step_s=decks.SETTLE_STEP_S):
    return decks.settle_deck(corner, folder, name, ref_delay, stop, plant.cells, plant.osdi, step_s=step_s)


# The fits run one at a time, so that the three corners' runs side by side hold one simulation each.
SETTLE = closed_loop.Mode("settle", CYCLES, INITIAL_ERROR_S, fitted_plant, settle_deck, fit_workers=1)


def settle(corner, step_s=decks.SETTLE_STEP_S):
    mode = replace(SETTLE, initial_error_s=INITIAL_ERRORS_S.get(corner.name, INITIAL_ERROR_S))
    if step_s != decks.SETTLE_STEP_S:
        mode = replace(mode, deck=lambda *args: settle_deck(*args, step_s=step_s))
    bench.log(f"initial error aimed at {mode.initial_error_s * 1e12:.1f} ps from the settled phase, "
              f"step limit {step_s * 1e12:g} ps")
    figures = closed_loop.loop(corner, mode)
    if "lock_cycle" in figures:
        bench.log(f"lock flag up from cycle {figures['lock_cycle']} of {CYCLES} (at most {LOCK_BY})")
    return figures


def main(argv=()):
    bench.NAME[0] = "settle"

    # a step limit on the command line serves the comparison at half the limit
    step_s = decks.SETTLE_STEP_S
    if argv:
        if len(argv) != 2 or argv[0] != "--step":
            sys.exit("usage: python3 -m arkspread.settle [--step SECONDS]")
        step_s = float(argv[1])
    try:
        figures = bench.timed(lambda corner: settle(corner, step_s), Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"settle: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
