"""Whole loop on transistors"""

import os
import sys

from arkspread import bench, closed_loop, measure
from arkspread.bench import BenchError, Corner
from arkspread.measure import MeasureError
from arkspread.model import ModelError


def run_first():
    """Run ahead of the other benches where the host allows it, because the whole loop is CI's
    longest run and starts first."""
    try:
        os.nice(-5)
    except OSError:
        bench.log("the host keeps the loop at its normal priority")


def main(argv=None):
    bench.NAME[0] = "loop"
    try:
        corner = Corner.from_environment()
        run_first()
        figures = bench.timed(closed_loop.loop, corner)
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"loop: {error}")


if __name__ == "__main__":
    main()
