"""Whole loop on transistors"""

import sys

from arkspread import bench, closed_loop, measure
from arkspread.bench import BenchError, Corner
from arkspread.measure import MeasureError
from arkspread.model import ModelError


def main(argv=None):
    bench.NAME[0] = "loop"
    try:
        figures = bench.timed(closed_loop.loop, Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
