"""Settling run with a behavioural DCO and divider"""

import sys

from arkspread import bench, closed_loop, measure
from arkspread.bench import BenchError, Corner
from arkspread.measure import MeasureError
from arkspread.model import ModelError


def settle(corner):
    return closed_loop.loop(corner, behavioural=True)


def main(argv=None):
    bench.NAME[0] = "settle"
    try:
        figures = bench.timed(settle, Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"settle: {error}")


if __name__ == "__main__":
    main()
