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


def fitted_plant(corner, folder):
    band, code, centre, step, band_step = fitted = fits.fitted_dco(corner, folder)
    edge = buffer_edge(corner, folder)
    bench.log(f"DCO buffer edge {edge * 1e12:.1f} ps from 0 to 100%")
    cells, osdi = decks.behavioural_cells(corner, folder, fitted, edge)
    return closed_loop.Plant(band, code, step, centre, cells, osdi, behavioural=True)


def settle_deck(corner, folder, name, ref_delay, stop, plant):
    return decks.settle_deck(corner, folder, name, ref_delay, stop, plant.cells, plant.osdi)


SETTLE = closed_loop.Mode("settle", CYCLES, INITIAL_ERROR_S, fitted_plant, settle_deck)


def settle(corner):
    mode = replace(SETTLE, initial_error_s=INITIAL_ERRORS_S.get(corner.name, INITIAL_ERROR_S))
    bench.log(f"initial error aimed at {mode.initial_error_s * 1e12:.1f} ps from the settled phase")
    figures = closed_loop.loop(corner, mode)
    if "lock_cycle" in figures:
        bench.log(f"lock flag up from cycle {figures['lock_cycle']} of {CYCLES} (at most {LOCK_BY})")
    return figures


def main(argv=None):
    bench.NAME[0] = "settle"
    try:
        figures = bench.timed(settle, Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"settle: {error}")


if __name__ == "__main__":
    main()
