"""Parameters of the channel model, from transistor runs at one corner."""

import re
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, spice
from .sequence import (CODE_CORRECTION, NOMINAL_LSB, OFFSET_LEVEL, SIGN_CLOCK, TRANSFER_FIRST, TRANSFER_ROW,
                       channel_stimulus, clock_edge, code_correction, offset, row_events)
from .waveform import read_wrdata

# Ramps across the range from a reset at either end (case S1: a wake-up, then a long ramp)
# 360 counts reach past 0.17 V going down even at the smallest LSB (1.7 mV at ss_cold), so no part of
# the range is read from a table's end.
RAMP_COUNTS = 360
RAMP_FROM = {"up": 0.15, "down": 0.75}

# The column stays at or beyond the ramp's end, so the comparator holds one state throughout as in a
# conversion. A down ramp's column stops at the bottom of the range: below it the down source, which dumps
# into the column before the ramp, collapses as in no legal row and drags its bias lines.
RAMP_COLUMN = {"up": 0.85, "down": 0.2}
RAMP_SKIP = 4
RAMP_SPAN = 8

# Column levels of the offset table; the lag comes from the first
OFFSET_LEVELS = [OFFSET_LEVEL, 0.4, 0.6]

# Conversions that part the source node's share from the fixed charge: (direction, counts, column
# beyond VINT in the ramp's direction in LSB)
FIRST_COUNTS = 60
CHARGE_ROWS = [("up", 6, 3.5), ("down", 6, 3.5), ("up", 14, 11.5), ("down", 14, 11.5),
               ("up", 10, 2.0), ("down", 10, 2.0), ("up", 8, 10.5), ("down", 8, 10.5),
               ("down", 12, 9.5), ("up", 12, 9.5)]
IDLE_WINDOW = 0.5e-6

# Integrating capacitor of the noise estimate, as in the noise bench
CINT = 2e-12

TABLES = ["step_up", "step_down", "offset_up", "offset_down", "noise_up", "noise_down", "noise_shared"]
SCALARS = ["reset_level_v", "lsb_v", "phase_up", "phase_down", "share_up", "share_down", "charge_up_v",
           "charge_down_v", "sample_noise_v", "reset_noise_v", "energy_fixed_j", "energy_count_j",
           "idle_power_w"]


class ParameterError(ValueError):
    """A parameter file is missing, truncated or garbled."""


def ramp(corner, direction):
    """VINT per count against VINT over a long ramp from a reset at one end of the range."""
    up = direction == "up"
    start = TRANSFER_FIRST
    events, stop = row_events(start, up=RAMP_COUNTS if up else 0, down=0 if up else RAMP_COUNTS)
    edges = np.array([clock_edge(start, SIGN_CLOCK + count) for count in range(RAMP_COUNTS + 1)])
    waves = channel_stimulus(corner, f"ramp_{direction}", events, [(0.0, RAMP_COLUMN[direction])], "", ["v(vint)"],
                             clock_edge(start, stop + 20), reset_level=RAMP_FROM[direction])
    volts = waves.at("vint", edges)[RAMP_SKIP:]
    steps = np.abs(volts[RAMP_SPAN:] - volts[:-RAMP_SPAN]) / RAMP_SPAN
    middles = 0.5 * (volts[RAMP_SPAN:] + volts[:-RAMP_SPAN])
    order = np.argsort(middles)
    return middles[order], steps[order]


def offsets(corner, direction):
    """Offset and rounding phase against the column level for one ramp direction."""
    values, phases, lag = [], [], None
    for level in OFFSET_LEVELS:
        found, measured_lag, _, periods = offset(corner, direction, level, lag)
        lag = measured_lag if lag is None else lag
        if code_correction(periods) != CODE_CORRECTION:
            raise measure.MeasureError(f"{direction} ramps at {level} V need a code correction of "
                                       f"{code_correction(periods)}, the logic applies {CODE_CORRECTION}")
        values.append(found)
        phases.append(periods - np.floor(periods))
    return np.array(values), float(np.mean(phases))


def charges(corner):
    """The source node's share at steer-on, the fixed charge per conversion, and the energy per row.

    Each direction's change of VINT over a conversion is fitted as a * counts + share * (VCOL - VINT) + c,
    with VINT taken before the comparator wakes and after it powers down.
    """
    events = [(0.0, {})]
    column = [(0.0, bench.VRST)]
    position = 0.0
    plan = [("up", FIRST_COUNTS, 0.0)] + CHARGE_ROWS
    before, after, ends, columns = [], [], [], []
    for row, (direction, counts, beyond) in enumerate(plan):
        start = TRANSFER_FIRST + row * TRANSFER_ROW
        sign = 1 if direction == "up" else -1
        ramp_events, stop = row_events(start, up=counts if sign > 0 else 0, down=counts if sign < 0 else 0,
                                       reset=row == 0)
        events += ramp_events
        level = bench.VRST + (position + sign * beyond) * NOMINAL_LSB
        column += [(start - 10e-9, column[-1][1]), (start, level)]
        columns.append(level)
        position += sign * counts
        before.append(clock_edge(start, bench.HOLD_CLOCK) - 20e-9)
        after.append(clock_edge(start, stop + 20))
        ends.append(start + TRANSFER_ROW)
    finish = TRANSFER_FIRST + len(plan) * TRANSFER_ROW
    waves = channel_stimulus(corner, "charges", events, column, "", ["v(vint)", "i(vdda)"], finish)

    # Fit each direction's conversions
    start_volts = waves.at("vint", np.array(before))
    changes = waves.at("vint", np.array(after)) - start_volts
    found = {}
    for direction in ("up", "down"):
        rows = [index + 1 for index, row in enumerate(CHARGE_ROWS) if row[0] == direction]
        sign = 1 if direction == "up" else -1
        matrix = np.array([[sign * plan[row][1], columns[row] - start_volts[row], 1.0] for row in rows])
        solution, *_ = np.linalg.lstsq(matrix, changes[rows], rcond=None)
        found[direction] = (float(solution[1]), float(solution[2]))

    # Energy of each conversion row from VDDA, less the powered-down power over the same time
    energies, counts = [], []
    for row in range(1, len(plan)):
        start = TRANSFER_FIRST + row * TRANSFER_ROW
        supply = [(np.full_like(waves.time, corner.vdd), -waves["vdda"])]
        energies.append(measure.average_power(waves.time, supply, start, ends[row]) * TRANSFER_ROW)
        counts.append(plan[row][1])
    idle = measure.average_power(waves.time, [(np.full_like(waves.time, corner.vdd), -waves["vdda"])],
                                 finish - IDLE_WINDOW, finish - 10e-9)
    energy_count, energy_row = measure.linear_fit(counts, energies)
    return found, energy_row - idle * TRANSFER_ROW, energy_count, idle


def noise(corner):
    """Sampled noise of the pixel and comparator, reset kT/C, and the sources' current spectra."""
    text = (corner.root / "benches" / "noise.sp").read_text()
    text = text.replace("../cells/window.spice", str(corner.root / "cells" / "window.spice"))
    text = text.split("\n", 1)[1]
    spectra = corner.folder / "source_spectra.txt"
    text = text.replace("\n.endc", f"\nsetplot noise5\nwrdata {spectra} s_up_only s_down_only s_shared\n.endc", 1)
    figures = spice.run(corner.preamble("model noise terms") + text, "model_noise", corner.folder)
    for name in ("pixel_noise_mv", "comparator_noise_mv", "reset_noise_mv"):
        if name not in figures:
            raise measure.MeasureError(f"the noise run printed no {name}")
    waves = read_wrdata(spectra, ["up", "down", "shared"])
    sample = 1e-3 * np.hypot(figures["pixel_noise_mv"], figures["comparator_noise_mv"])
    return sample, 1e-3 * figures["reset_noise_mv"], waves.time, waves["up"], waves["down"], waves["shared"]


def measure_corner(corner):
    """Every parameter of the model at one corner, from its own transistor runs."""
    parameters = {"corner": corner.name}
    tables = {}
    for direction in ("up", "down"):
        print(f"ramping {direction} across the range", file=sys.stderr, flush=True)
        tables[f"step_{direction}"] = ramp(corner, direction)
    for direction in ("up", "down"):
        print(f"measuring the offset of {direction} ramps at {len(OFFSET_LEVELS)} levels",
              file=sys.stderr, flush=True)
        values, phase = offsets(corner, direction)
        tables[f"offset_{direction}"] = (np.array(OFFSET_LEVELS), values)
        parameters[f"phase_{direction}"] = phase
    print("measuring the charge left per conversion", file=sys.stderr, flush=True)
    found, energy_fixed, energy_count, idle = charges(corner)
    for direction in ("up", "down"):
        parameters[f"share_{direction}"], parameters[f"charge_{direction}_v"] = found[direction]
    parameters.update(energy_fixed_j=energy_fixed, energy_count_j=energy_count, idle_power_w=idle)
    print("running the noise terms", file=sys.stderr, flush=True)
    sample, reset, frequency, up, down, shared = noise(corner)
    parameters.update(sample_noise_v=sample, reset_noise_v=reset)
    tables.update(noise_up=(frequency, up), noise_down=(frequency, down), noise_shared=(frequency, shared))

    # The reset level and LSB of the up ramp, for the ideal codes
    volts, steps = tables["step_up"]
    parameters["lsb_v"] = float(np.interp(0.4, volts, steps))
    parameters["reset_level_v"] = bench.VRST
    return parameters, tables


def write(path, parameters, tables):
    """Write the parameters as name = value lines and tables of two columns, closed by an end line."""
    lines = ["# ondeltaramp model parameters, written by python3 -m ondeltaramp.model"]
    lines += [f"corner = {parameters['corner']}"]
    lines += [f"{name} = {parameters[name]:.9e}" for name in SCALARS]
    for name in TABLES:
        axis, values = tables[name]
        lines.append(f"table {name} {len(axis)}")
        lines += [f"{x:.9e} {y:.9e}" for x, y in zip(axis, values)]
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Read a parameter file; a missing, truncated or garbled file raises ParameterError."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    lines = [line for line in lines if line and not line.startswith("#")]
    if not lines or lines[-1] != "end":
        raise ParameterError(f"{path} is truncated: no end line")
    parameters, tables = {}, {}
    index = 0
    while index < len(lines) - 1:
        line = lines[index]
        table = re.fullmatch(r"table (\w+) (\d+)", line)
        if table:
            name, rows = table.group(1), int(table.group(2))
            body = lines[index + 1:index + 1 + rows]
            if len(body) != rows or any(len(row.split()) != 2 for row in body):
                raise ParameterError(f"{path}: table {name} is short or garbled")
            try:
                values = np.array([[float(item) for item in row.split()] for row in body])
            except ValueError as error:
                raise ParameterError(f"{path}: table {name}: {error}") from error
            if rows < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values[:, 0]) <= 0):
                raise ParameterError(f"{path}: table {name} needs two or more finite rows on a rising axis")
            tables[name] = (values[:, 0], values[:, 1])
            index += 1 + rows
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ParameterError(f"{path}: unparsed line '{line}'")
        name, value = name.strip(), value.strip()
        if name == "corner":
            parameters[name] = value
        else:
            try:
                parameters[name] = float(value)
            except ValueError as error:
                raise ParameterError(f"{path}: {name}: {error}") from error
            if not np.isfinite(parameters[name]):
                raise ParameterError(f"{path}: {name} is not finite")
        index += 1
    missing = [name for name in ["corner"] + SCALARS if name not in parameters]
    missing += [name for name in TABLES if name not in tables]
    if missing:
        raise ParameterError(f"{path} lacks {', '.join(missing)}")
    return parameters, tables
