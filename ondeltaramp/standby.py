"""Powered-down current of the channel after a conversion."""

import sys

import numpy as np

from . import bench, measure, spice
from .sequence import main_run, row_start

PHOTOCURRENT = 1e-12
SETTLE = 2e-6


def main():
    corner = spice.Corner.from_environment()
    print(f"standby at {corner.name}", file=sys.stderr, flush=True)

    # Convert one row, then average VDDA's current once the channel is down
    waves, events = main_run(corner, [PHOTOCURRENT], tag="standby")
    reports = measure.conversions(events)
    if len(reports) != 1:
        raise measure.MeasureError(f"{len(reports)} conversions in one row")
    down = reports[0][0] + 2 * bench.CLOCK + SETTLE
    end = row_start(1)
    if down >= end - 1e-6:
        raise measure.MeasureError("the conversion left no powered-down time in the row")
    window = (waves.time >= down) & (waves.time <= end)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("no time points in the powered-down window")
    current = -np.trapezoid(waves["idda"][window], waves.time[window]) / (
        waves.time[window][-1] - waves.time[window][0])
    print(f"code = {reports[0][1]}")
    print(f"idle_na = {current * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
