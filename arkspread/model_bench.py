"""Model bench"""

import sys

from arkspread import bench, fits, measure, model
from arkspread.bench import BenchError, Corner, log
from arkspread.measure import MeasureError
from arkspread.model import ModelError


def model_bench(corner):
    blocks = fits.fit_blocks(corner)
    fits.log_fit(blocks)
    result = model.figures(blocks, report=lambda step, loop: log(f"model: {step}"))
    log(f"model: band {result['band']}, {result['fine_clipped_cycles']} cycles with the fine word clipped, "
        f"{result['lost_lock_cycles']} cycles out of lock over three triangles")

    # A loop that loses lock still prints its frequency error, which is the figure that shows it.
    names = ("bandwidth_mhz", "peaking_db", "freq_error_ppm", "lock_time_us", "lost_lock_cycles")
    return {name: result[name] for name in names}


def main(argv=None):
    bench.NAME[0] = "model"
    try:
        figures = bench.timed(model_bench, Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
