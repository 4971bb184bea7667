"""Bias deck figures"""

import os
import sys
from pathlib import Path

import numpy as np

from arkspread import measure

COPIES = {
    "fast": ("v(vdd_fast)", "v(en_fast)", "i(vf0)", "i(vf1)", "i(vf2)"),
    "slow": ("v(vdd_slow)", "v(en_slow)", "i(vs0)", "i(vs1)", "i(vs2)"),
}
DESIGN_CURRENTS = (100e-6, 20e-6, 20e-6)
SETTLE_BAND = 0.05
DRIFT_LIMIT = 0.01
MINIMUM_CURRENT = 1e-9


def column(data, name):
    if name not in data:
        raise measure.MeasureError(f"waveform has no column {name}")
    return np.asarray(data[name], dtype=float)


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"fewer than two samples from {start:g} s to {stop:g} s")
    return float(values[inside].mean())


def settling_time(time, current, final, start, stop):
    """Time after start at which current enters and stays within the band around final."""
    band = SETTLE_BAND * abs(final)
    span = (time >= start) & (time <= stop)
    indices = np.nonzero(span)[0]
    outside = indices[np.abs(current[indices] - final) > band]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= time.size or not span[last + 1]:
        raise measure.MeasureError("iout0 does not settle within 5% before the enable falls")
    edge = final + band if current[last] > final else final - band
    t0, t1 = time[last], time[last + 1]
    i0, i1 = current[last], current[last + 1]
    crossing = t0 + (edge - i0) * (t1 - t0) / (i1 - i0)
    return max(crossing - start, 0.0)


def copy_figures(data, names, copy):
    """Output currents, start-up time and disabled current of one bias copy."""
    time = column(data, "time")
    supply, enable = column(data, names[0]), column(data, names[1])
    currents = [column(data, name) for name in names[2:]]

    # find supply and enable edges
    full = float(supply.max())
    if full <= 0:
        raise measure.MeasureError(f"the {copy} supply never rises")
    ready = measure.crossings(time, supply, 0.9 * full, "rise")
    if ready.size == 0:
        raise measure.MeasureError(f"the {copy} supply never reaches 90%")
    ready = float(ready[0])
    falls = measure.crossings(time, enable, full / 2, "fall")
    falls = falls[falls > ready]
    if falls.size == 0:
        raise measure.MeasureError(f"the {copy} enable never falls after the supply is up")
    disable = float(falls[0])

    # average the enabled currents
    finals = [window_mean(time, current, disable - 250e-9, disable - 50e-9) for current in currents]
    if finals[0] < MINIMUM_CURRENT:
        raise measure.MeasureError(f"{copy} iout0 reads {finals[0] * 1e6:.3g} uA, so the bias carries no current")

    # check iout0 is flat before the enable falls
    early = window_mean(time, currents[0], disable - 250e-9, disable - 200e-9)
    late = window_mean(time, currents[0], disable - 100e-9, disable - 50e-9)
    if abs(late - early) > DRIFT_LIMIT * finals[0]:
        raise measure.MeasureError(f"{copy} iout0 still drifts before the enable falls, so it does not settle")

    # time iout0 into its band and read the disabled current
    startup = settling_time(time, currents[0], finals[0], ready, disable - 50e-9)
    off = window_mean(time, sum(currents), disable + 500e-9, float(time[-1]))
    return finals, startup, off


def figures(data):
    for names in COPIES.values():
        for name in ("time",) + names:
            column(data, name)
    fast, fast_startup, fast_off = copy_figures(data, COPIES["fast"], "fast")
    slow, slow_startup, slow_off = copy_figures(data, COPIES["slow"], "slow")

    # deviation of every output from its design current
    deviations = [
        100.0 * (current / design - 1.0)
        for currents in (fast, slow)
        for current, design in zip(currents, DESIGN_CURRENTS)
    ]

    return {
        "iout0_ua": fast[0] * 1e6,
        "iout1_ua": fast[1] * 1e6,
        "iout2_ua": fast[2] * 1e6,
        "iout0_slow_ua": slow[0] * 1e6,
        "current_least_pct": min(deviations),
        "current_most_pct": max(deviations),
        "startup_ns": fast_startup * 1e9,
        "startup_slow_ns": slow_startup * 1e9,
        "off_ua": max(fast_off, slow_off) * 1e6,
    }


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "bias.txt"
    print(f"bias: reading {path}", file=sys.stderr)
    try:
        measure.print_figures(figures(measure.read_wrdata(path)))
    except measure.MeasureError as error:
        sys.exit(f"bias: {error}")


if __name__ == "__main__":
    main()
