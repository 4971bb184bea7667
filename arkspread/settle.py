"""Settling run with a behavioural DCO and divider"""

import sys

from arkspread import bench, closed_loop, decks, fits, measure
from arkspread.bench import BenchError, Corner
from arkspread.measure import MeasureError
from arkspread.model import ModelError


def fitted_plant(corner, folder):
    band, code, centre, step, band_step = fitted = fits.fitted_dco(corner, folder)
    cells, osdi = decks.behavioural_cells(corner, folder, fitted)
    return closed_loop.Plant(band, code, step, centre, cells, osdi, behavioural=True)


def settle_deck(corner, folder, name, ref_delay, stop, plant):
    return decks.loop_deck(corner, folder, name, ref_delay, stop, plant.cells, plant.osdi)


# The settle run starts from 10 ps, which saves it four cycles.
SETTLE = closed_loop.Mode("settle", 48, 10e-12, fitted_plant, settle_deck)


def settle(corner):
    return closed_loop.loop(corner, SETTLE)


def main(argv=None):
    bench.NAME[0] = "settle"
    try:
        figures = bench.timed(settle, Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"settle: {error}")


if __name__ == "__main__":
    main()
