"""Model bench"""

import sys

from arkspread import bench, fits, measure, model
from arkspread.bench import BenchError, Corner, log
from arkspread.measure import MeasureError
from arkspread.model import ModelError


# Normal starts (spread off, every register at reset but FREQUENCY) at the ends of the legal range
# and at words whose modulator pattern leaves few or no comparisons without a coarse step.
RANGE_WORDS = (29.6, 29.8, 29.99, 30.6, 30.8, 30.96)
RANGE_SEEDS = (1, 2, 3)


def range_starts(blocks):
    """Failed starts and the latest lock time over RANGE_WORDS and RANGE_SEEDS."""
    failed, latest = 0, 0.0
    for n in RANGE_WORDS:
        registers = model.Registers(word=model.word_of(n), spread=False)
        for seed in RANGE_SEEDS:
            try:
                start = model.cold_start(blocks, registers, seed=seed)
            except model.StartFailure as failure:
                failed += 1
                log(f"model: N = {n}, seed {seed}: start-up {failure}")
                continue
            latest = max(latest, start.lock_time_us)
            log(f"model: N = {n}, seed {seed}: locked at {start.lock_time_us:.1f} us in band {start.band}")
    return failed, latest


def model_bench(corner):
    blocks = fits.fit_blocks(corner)
    fits.log_fit(blocks)
    result = model.figures(blocks, report=lambda step, loop: log(f"model: {step}"))
    log(f"model: band {result['band']}, {result['fine_clipped_cycles']} cycles with the fine word clipped, "
        f"{result['lost_lock_cycles']} cycles out of lock over three triangles")

    # A loop that loses lock still prints its frequency error, which is the figure that shows it.
    names = ("bandwidth_mhz", "peaking_db", "freq_error_ppm", "lock_time_us", "lost_lock_cycles")
    figures = {name: result[name] for name in names}

    # A failed start has no lock time, so the latest lock time is printed only when every start locked.
    failed, latest = range_starts(blocks)
    figures["range_failed_starts"] = failed
    if not failed:
        figures["range_lock_time_us"] = latest
    return figures


def main(argv=None):
    bench.NAME[0] = "model"
    try:
        figures = bench.timed(model_bench, Corner.from_environment())
        measure.print_figures(figures)
    except (BenchError, MeasureError, ModelError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
