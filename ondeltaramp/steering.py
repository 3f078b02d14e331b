"""Charge left on Cint per conversion, through the whole channel's steering."""

import sys

import numpy as np

from . import bench, measure, spice
from .sequence import (NOMINAL_LSB, TRANSFER_FIRST, TRANSFER_ROW, CODE_CORRECTION, channel_stimulus,
                       clock_edge, row_events)

# Conversions after the first ramp from the reset level, as (direction, counts)
FIRST_COUNTS = 40
CONVERSIONS = [("up", 4), ("down", 4), ("up", 16), ("down", 16), ("up", 8), ("down", 8),
               ("down", 12), ("up", 12)]


def uncounted(counts, changes):
    """LSB and uncounted charge per conversion of one direction, from a straight-line fit.

    counts are signed in the ramp's direction; the charge is in LSB, positive where it raises VINT.
    """
    lsb, charge = measure.linear_fit(counts, changes)
    if lsb <= 0:
        raise measure.MeasureError("the ramps do not move VINT in their direction")
    return lsb, charge / lsb


def conversions(corner, comparator):
    """Charge left per conversion in each direction, with the comparator woken as in a row or left off."""
    events = [(0.0, {})]
    column = [(0.0, bench.VRST)]
    position = 0
    plan = [("up", FIRST_COUNTS)] + CONVERSIONS
    ends = []
    for row, (direction, counts) in enumerate(plan):
        start = TRANSFER_FIRST + row * TRANSFER_ROW
        sign = 1 if direction == "up" else -1
        ramp, stop = row_events(start, up=counts if sign > 0 else 0, down=counts if sign < 0 else 0,
                                reset=row == 0)
        if not comparator:
            ramp = [(time, {name: level for name, level in changes.items() if name != "cmp_en"})
                    for time, changes in ramp]
        events += ramp
        position += sign * counts

        # Hold the column where the sample of this conversion would be
        level = bench.VRST + (position - sign * (CODE_CORRECTION - 0.5)) * NOMINAL_LSB
        column += [(start - 10e-9, column[-1][1]), (start, level)]
        ends.append(clock_edge(start, stop + 20))
    finish = TRANSFER_FIRST + len(plan) * TRANSFER_ROW

    # Take VINT from the end of one conversion to the end of the next
    # The source nodes fall to VRST with SRC_EN after the power-down and return to the column when the
    # next row starts, and both edges couple onto VINT. Only a whole row holds both.
    tag = "steering" if comparator else "steering_quiet"
    waves = channel_stimulus(corner, tag, events, column, "", ["v(vint)", "v(col)"], finish)
    ends = np.array(ends)
    changes = waves.at("vint", ends[1:]) - waves.at("vint", ends[:-1])
    results = {}
    for direction in ("up", "down"):
        rows = [index for index, (name, _) in enumerate(CONVERSIONS) if name == direction]
        sign = 1 if direction == "up" else -1
        counts = [sign * CONVERSIONS[index][1] for index in rows]
        results[direction] = uncounted(counts, changes[rows])
    return results


def main():
    corner = spice.Corner.from_environment()
    print(f"steering at {corner.name}", file=sys.stderr, flush=True)

    # Convert as the channel does, then again with the comparator left off to part its kick out
    results = conversions(corner, comparator=True)
    quiet = conversions(corner, comparator=False)
    for direction in ("up", "down"):
        print(f"lsb_{direction}_mv = {results[direction][0] * 1e3:.5f}")
        print(f"uncounted_{direction}_lsb = {results[direction][1]:.5f}")
        print(f"uncounted_{direction}_quiet_lsb = {quiet[direction][1]:.5f}")
    worst = max(abs(results["up"][1]), abs(results["down"][1]))
    print(f"uncounted_lsb = {worst:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
