"""Row sequences of the whole channel on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import bench, measure, spice
from .waveform import read_vcd, read_wrdata

FIRST_ROW = 70e-6
RESET_LEAD = 6e-6
RESET_WIDTH = 1e-6
TARGET_TOLERANCE = 0.1
SEARCH_TOLERANCE = 0.03
LOGIC_DELAY = 0.4e-9
COSIM_DELAY = 0.3e-9
BRIDGE_DELAY = 50e-12
SYNC_STAGES = 2
CODE_CORRECTION = 3
DARK = "dark"


# Integrator transfer: ramp lengths, each from a reset, with the column at the ramp's end
TRANSFER_COUNTS = [20, 60, 100]
TRANSFER_ROW = 3e-6
TRANSFER_FIRST = 70e-6
NOMINAL_LSB = 2e-3

# Offset: bench ramps of VINT across a held column level, from 8 LSB away
OFFSET_LEVEL = bench.VRST + 20 * NOMINAL_LSB
OFFSET_SPAN = 8 * NOMINAL_LSB
OFFSET_FIRST = 5e-6

SIGN_CLOCK = 162
STEERING_GATE = {"up": "xchannel.xintegrator.up_int", "down": "xchannel.xintegrator.dn_int"}


class SequenceError(RuntimeError):
    """A check of the sequence bench failed."""


def row_start(row):
    return FIRST_ROW + row * bench.ROW


def clock_edge(start, clock):
    """Time at which a logic output changes after the given clock of a row."""
    return start + bench.first_edge() + clock * bench.CLOCK + LOGIC_DELAY


def hold_time(start):
    return clock_edge(start, bench.HOLD_CLOCK)


def column_time(start):
    """When the column is read: just before the hold, ahead of the S/H switch's charge injection."""
    return hold_time(start) - 2e-9


def pixel_timing(start):
    """Reset and select window of the pixel read in the row that starts at the given time."""
    reset_start = start - RESET_LEAD
    return reset_start, reset_start + RESET_WIDTH, start - 50e-9, start + bench.ROW - 100e-9


def logic_pwl(name, start, windows):
    """A logic-level drive that is high over the given (on clock, off clock) windows of a row."""
    points = [(0.0, 0)]
    for on, off in windows:
        points += [(clock_edge(start, on), 0), (clock_edge(start, on) + 100e-12, 1)]
        if off is not None:
            points += [(clock_edge(start, off), 1), (clock_edge(start, off) + 100e-12, 0)]
    text = " ".join(f"{time:.12e} {{{level}*vddd}}" for time, level in points)
    return f"V{name} {name} 0 pwl({text})\n"


def pixel_transfer(corner, photocurrents, tag, rows=None):
    """Column voltage at the hold for each photocurrent, each pixel on a column of its own.

    Each pixel is read at the time of its row in the sequence (the first row by default), because a
    soft reset at 85 C still depends on how long the photodiode has floated since power-up.
    """
    rows = [0] * len(photocurrents) if rows is None else list(rows)
    columns = range(len(photocurrents))
    deck = [corner.preamble(f"pixel transfer {tag}"), bench.supplies(),
            bench.references([f"ibias{column}" for column in columns])]
    probes = []
    for column, current, row in zip(columns, photocurrents, rows):
        start = row_start(row)
        text = bench.pixel(column, *pixel_timing(start), current)
        deck.append(text.replace(" col 0 pixel3t", f" col{column} 0 pixel3t"))
        deck.append(logic_pwl(f"sh_l{column}", start, [(0, bench.HOLD_CLOCK)]) +
                    logic_pwl(f"col_en_l{column}", start, [(0, None)]) +
                    f"Xshbuf{column} sh_l{column} 0 0 vddd vddd sh{column} sky130_fd_sc_hd__buf_2\n"
                    f"Xshinv{column} sh_l{column} 0 0 vddd vddd shb{column} sky130_fd_sc_hd__inv_2\n"
                    f"Xcolbuf{column} col_en_l{column} 0 0 vddd vddd colen{column} sky130_fd_sc_hd__buf_1\n"
                    f"Xbias{column} col{column} colen{column} ibias{column} 0 colbias\n"
                    f"Xhold{column} col{column} sh{column} shb{column} vsh{column} vdda 0 samplehold\n"
                    f"Ccolumn{column} col{column} 0 {bench.COLUMN_LOAD:g}\n")

        # load the column with the other five pixels, unselected
        for other in range(5):
            deck.append(f"Xidle{column}_{other} vddpix idle{column}_{other} 0 0 col{column} 0 pixel3t\n")
        probes.append(f"v(col{column})")

    stop = hold_time(row_start(max(rows))) + 100e-9
    deck.append(f".save {' '.join(probes)}\n.control\n{bench.transient(stop)}\n"
                f"wrdata transfer_{tag}.txt {' '.join(probes)}\n.endc\n.end\n")
    spice.run("".join(deck), f"transfer_{tag}", corner.folder)
    waves = read_wrdata(corner.folder / f"transfer_{tag}.txt", probes)
    return np.array([waves.at(probe, column_time(row_start(row))) for probe, row in zip(probes, rows)])


def channel_stimulus(corner, tag, events, column, extra, probes, stop, reset_level=bench.VRST):
    """Run the channel with its logic lines driven by a d_source, the column by a bench source."""
    names = bench.LOGIC_OUTPUTS
    corner.folder.mkdir(parents=True, exist_ok=True)
    (corner.folder / f"{tag}_logic.txt").write_text(bench.digital_source(events, names))
    drive = " ".join(f"{time:.9e} {level:.6f}" for time, level in column)
    deck = [corner.preamble(tag, ["integrator", "channel"]), bench.supplies(),
            bench.references(reset_level=reset_level),
            f"Astimulus [{' '.join(names)}] stimulus\n"
            f".model stimulus d_source input_file=\"{tag}_logic.txt\"\n",
            bench.logic_bridges(), bench.channel_instance(),
            f"Vcolumn column_source 0 pwl({drive})\nRcolumn column_source col 20k\n", extra,
            f".save {' '.join(probes)}\n.control\n{bench.transient(stop)}\n"
            f"wrdata {tag}.txt {' '.join(probes)}\n.endc\n.end\n"]
    spice.run("".join(deck), tag, corner.folder)
    return read_wrdata(corner.folder / f"{tag}.txt", [probe[2:-1] for probe in probes])


def row_events(start, up=0, down=0, reset=True):
    """Logic events of one row with a ramp of a given number of counts."""
    stop = SIGN_CLOCK + up + down
    events = [(clock_edge(start, 0), {"int_rst": int(reset), "sh": 1, "src_en": 1}),
              (clock_edge(start, 148), {"int_rst": 0}),
              (clock_edge(start, bench.HOLD_CLOCK), {"sh": 0}),
              (clock_edge(start, 151), {"cmp_en": 1})]
    if up or down:
        line = "up" if up else "dn"
        events += [(clock_edge(start, SIGN_CLOCK), {line: 1}), (clock_edge(start, stop), {line: 0})]
    events.append((clock_edge(start, stop + 2), {"src_en": 0, "cmp_en": 0}))
    return events, stop


def trip(corner, direction, mode, level=OFFSET_LEVEL):
    """VINT at the comparator's flip on a ramp that starts at the sign clock, as in a conversion.

    The ramp comes from a bench current ("fast" at the conversion's rate, "slow" at a quarter of it) or
    from the channel's own source through the steering ("steer"). Returns VINT at the flip less the held
    column, in VINT's comparator-off frame (the wake-up kick taken out), the ramp's rate, the kick, and
    the delay from the sign clock's edge to the ramp's origin.
    """
    sign = 1 if direction == "up" else -1
    steer = mode == "steer"
    start = TRANSFER_FIRST if steer else OFFSET_FIRST
    amps = bench.IREF / 4 if mode == "slow" else bench.IREF
    counts = int(round(2 * OFFSET_SPAN / NOMINAL_LSB * bench.IREF / amps))
    events, _ = row_events(start, up=counts if steer and sign > 0 else 0,
                           down=counts if steer and sign < 0 else 0)
    wake = clock_edge(start, 151)
    ramp_start = clock_edge(start, SIGN_CLOCK)
    stop = clock_edge(start, SIGN_CLOCK + counts)
    events[-1] = (clock_edge(start, SIGN_CLOCK + counts + 2), events[-1][1])
    extra = ""
    if not steer:
        points = [(0, 0), (ramp_start, 0), (ramp_start + 0.1e-9, sign * amps), (stop, sign * amps)]
        extra = "Iramp 0 vint pwl(" + " ".join(f"{time:.9e} {value:.6e}" for time, value in points) + ")\n"
    tag = f"offset_{direction}_{mode}" + ("" if level == OFFSET_LEVEL else f"_{level * 1e3:.0f}mv")
    gate = STEERING_GATE[direction]
    waves = channel_stimulus(corner, tag, events, [(0.0, level)], extra,
                             ["v(col)", "v(vint)", "v(comp_out)", f"v({gate})"], stop,
                             reset_level=level - sign * OFFSET_SPAN)
    before = waves.at("vint", ramp_start - 2e-9)
    kick = before - waves.at("vint", wake - 5e-9)
    during = (waves.time > ramp_start) & (waves.time < stop - 25e-9)
    flips = measure.crossings(waves.time[during], waves["comp_out"][during], 0.5 * corner.vddd,
                              rising=(direction == "down"))
    if flips.size != 1:
        raise measure.MeasureError(f"{tag} gave {flips.size} flips")
    tripped = waves.at("vint", flips[0])
    rate = (tripped - waves.at("vint", flips[0] - 20e-9)) / 20e-9

    # Time the ramp from the INT switch's gate, not from VINT, whose step at steer-on belongs to the LSB
    closing = measure.crossings(waves.time, waves[gate], 0.5 * corner.vddd, rising=True)
    closing = closing[closing > ramp_start]
    if steer and closing.size == 0:
        raise measure.MeasureError(f"{tag}: the INT switch never closed")
    origin = closing[0] - (ramp_start - LOGIC_DELAY) if steer else float("nan")
    column = waves.at("col", column_time(start))
    return tripped - kick - column, rate, kick, origin


def offset(corner, direction, level=OFFSET_LEVEL, lag=None):
    """Offset, lag and rounding phase of the channel for one ramp direction.

    VINT floats on Cint as in a conversion, so the comparator's wake-up kick lands on both inputs. The
    kick depends on the sign of the input difference, so each direction is measured from its own side.
    Two bench ramps give the lag of the comparator path (level = trip + rate * lag). A third ramp runs
    through the real steering, as a conversion does, and its level at the flip less rate * lag is the
    offset used for the ideal codes.

    The phase is where a crossing on an integer LSB lands within the clock period at the
    synchroniser's first flop: the delay from the sign clock's edge to the ramp's origin (with the
    logic's own output delay), plus the lag, plus the input bridge. A sample on an integer LSB lies
    half-way between two codes' thresholds when the phase is half a period. A lag that is given is
    taken instead of measured, for further column levels.
    """
    if lag is None:
        fast, fast_rate, _, _ = trip(corner, direction, "fast", level)
        slow, slow_rate, _, _ = trip(corner, direction, "slow", level)
        lag = (fast - slow) / (fast_rate - slow_rate)
    steered, steered_rate, kick, origin = trip(corner, direction, "steer", level)
    delay = origin - LOGIC_DELAY + COSIM_DELAY + lag + BRIDGE_DELAY
    return steered - steered_rate * lag, lag, kick, delay / bench.CLOCK


def code_correction(periods):
    """Counts between a crossing on an integer LSB and the stop, for a delay in clock periods.

    The flip reaches the first synchroniser flop at the first edge after the delay, and the ramp stops
    at the edge that sees it through the synchroniser.
    """
    return SYNC_STAGES + int(np.ceil(periods))


def integrator_transfer(corner):
    """LSB and reset level from ramps of several lengths through the real steering."""
    events = [(0.0, {})]
    column = [(0.0, bench.VRST)]
    samples = []
    for index, counts in enumerate(TRANSFER_COUNTS):
        start = TRANSFER_FIRST + index * TRANSFER_ROW
        row, stop = row_events(start, up=counts)
        events += row
        level = bench.VRST + counts * NOMINAL_LSB
        column += [(start - 10e-9, column[-1][1]), (start, level)]
        samples.append(clock_edge(start, stop + 20))
    finish = TRANSFER_FIRST + len(TRANSFER_COUNTS) * TRANSFER_ROW
    waves = channel_stimulus(corner, "integrator", events, column, "", ["v(vint)"], finish)
    volts = waves.at("vint", np.array(samples))
    lsb, reset_level = measure.linear_fit(TRANSFER_COUNTS, volts)
    residual = volts - (reset_level + lsb * np.array(TRANSFER_COUNTS))
    return lsb, reset_level, float(np.max(np.abs(residual)) / lsb)


def find_photocurrents(corner, targets):
    """Photocurrents that put the column at each row's target at the hold, and the pixel's dark level.

    targets holds one column voltage a row, or None for a dark row. Returns the dark level and one
    photocurrent a row (None for a dark row), or None in place of the list when a target lies above
    the dark level. The third item holds each row's transfer slope in volts per ampere.
    """
    coarse = np.linspace(0.0, 6e-9, 13)
    columns = pixel_transfer(corner, coarse, "coarse")
    dark = float(columns[0])
    lit = [row for row, target in enumerate(targets) if target is not None]
    wanted = np.array([targets[row] for row in lit])
    if np.any(wanted > dark):
        return dark, None, None
    below = np.nonzero(columns < wanted.min())[0]
    if below.size == 0:
        raise measure.MeasureError("a target lies below the coarse photocurrent sweep")
    span = slice(0, below[0] + 1)
    coarse, columns = coarse[span], columns[span]
    if np.any(np.diff(columns) >= 0):
        raise measure.MeasureError("the pixel transfer is not monotonic above the targets")
    slope = np.gradient(columns, coarse)

    # Refine each photocurrent by Newton steps on a column of its own. The first row is read at its own
    # time and every later row at the second row's, since the photodiode's history has settled by then
    # to within a few hundredths of an LSB.
    pairs = sorted({(target, min(row, 1)) for target, row in zip(wanted, lit)})
    goals = np.array([target for target, _ in pairs])
    currents = np.interp(goals, columns[::-1], coarse[::-1])
    for attempt in range(4):
        print(f"refining the photocurrents, pass {attempt + 1}", file=sys.stderr, flush=True)
        reached = pixel_transfer(corner, currents, f"fine{attempt}", rows=[group for _, group in pairs])
        error = reached - goals
        if np.all(np.abs(error) < SEARCH_TOLERANCE * NOMINAL_LSB):
            break
        currents = currents - error / np.interp(currents, coarse, slope)
    else:
        raise measure.MeasureError("the photocurrent search did not converge")
    found = [None] * len(targets)
    slopes = [None] * len(targets)
    for row in lit:
        current = float(currents[pairs.index((targets[row], min(row, 1)))])
        found[row] = current
        slopes[row] = float(np.interp(current, coarse, slope))
    return dark, found, slopes


def main_run(corner, photocurrents, tag="sequence"):
    """Rows of the whole channel with its logic, from the supplies' power-up, one a pixel.

    The first row is the frame's first row. A photocurrent of None leaves its pixel dark.
    """
    names = ["rst_n", "row_start", "frame_start"]
    events = [(0.0, {}), (bench.RESET_RELEASE, {"rst_n": 1})]
    for row in range(len(photocurrents)):
        start = row_start(row)
        events += [(start, {"row_start": 1, "frame_start": int(row == 0)}),
                   (start + bench.CLOCK, {"row_start": 0})]
    events.append((row_start(1), {"frame_start": 0}))
    (corner.folder / "stimulus.txt").write_text(bench.digital_source(events, names))

    deck = [corner.preamble(f"channel rows {tag}", ["integrator", "channel"]),
            bench.supplies(), bench.references(), bench.clock(), bench.control(corner.root),
            bench.logic_bridges(), bench.channel_instance()]
    for row, current in enumerate(photocurrents):
        deck.append(bench.pixel(row, *pixel_timing(row_start(row)), current or 0.0))
    stop = row_start(len(photocurrents)) + 100e-9
    wires = " ".join(["clk"] + bench.LOGIC_OUTPUTS + bench.CODE_BITS + ["valid", "comp"])
    analog = ["v(col)", "v(vsh)", "v(vint)", "v(vdda)", "v(vddpix)", "i(vdda)", "i(vddpix)", "v(comp_out)"] + \
             [f"v({name}_l)" for name in bench.LOGIC_OUTPUTS]
    deck.append(f".save {' '.join(analog)}\n"
                ".control\n"
                f"{bench.transient(stop)}\n"
                f"wrdata {tag}.txt {' '.join(analog)}\n"
                f"eprvcd {wires} > {tag}.vcd\n"
                ".endc\n.end\n")
    spice.run("".join(deck), tag, corner.folder, timeout=3600)
    columns = ["col", "vsh", "vint", "vdda", "vddpix", "idda", "iddpix", "comp_out"] + \
              [f"{name}_l" for name in bench.LOGIC_OUTPUTS]
    return read_wrdata(corner.folder / f"{tag}.txt", columns), read_vcd(corner.folder / f"{tag}.vcd")


def ramp_direction(events, row):
    """The direction the logic ramped in a row: "up", "down", or None where it did not steer."""
    start, end = row_start(row), row_start(row) + bench.ROW
    ups = [time for time in events.edges("up") if start <= time < end]
    downs = [time for time in events.edges("dn") if start <= time < end]
    if len(ups) + len(downs) > 1:
        raise measure.MeasureError(f"row {row + 1} ramped {len(ups)} times up and {len(downs)} times down")
    if not ups and not downs:
        return None
    return "up" if ups else "down"


def read_case(path):
    """Sample positions of a sequence case: LSB above the reset level, or "dark" for an unlit pixel."""
    positions = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if text == DARK:
            positions.append(DARK)
            continue
        try:
            positions.append(float(text))
        except ValueError as error:
            raise measure.MeasureError(f"{path}:{number}: unparsed position {text!r}") from error
    if not positions:
        raise measure.MeasureError(f"{path} holds no positions")
    return positions


def drift(codes, directions, volts, reset_level, lsb):
    """Charge left per conversion against the counter, in LSB a conversion.

    After each conversion the counter's state is the code plus the correction in the ramp's direction,
    and VINT should sit on that state's grid position. The slope of VINT's distance from it over the
    conversions since the reset is the uncounted charge per conversion.
    """
    states = np.array([code + (CODE_CORRECTION if direction == "up" else -CODE_CORRECTION)
                       for code, direction in zip(codes, directions)], dtype=float)
    error = (np.asarray(volts, dtype=float) - reset_level) / lsb - states
    if error.size < 2:
        raise measure.MeasureError("a drift needs two or more conversions")
    slope, _ = measure.linear_fit(np.arange(error.size), error)
    return slope, error


def run(corner, positions, calibrate_only=False):
    """Convert a case on the whole channel and print its figures; returns what a caller needs.

    A bench check that fails raises SequenceError with the reason.
    """
    # Measure LSB, reset level, offset and rounding phase at this corner
    print("measuring the integrator transfer", file=sys.stderr, flush=True)
    lsb, reset_level, residual = integrator_transfer(corner)
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"transfer_residual_lsb = {residual:.4f}")
    print(f"reset_level_v = {reset_level:.6f}")
    offsets = {}
    for direction in ("up", "down"):
        print(f"measuring the offset and lag of {direction} ramps", file=sys.stderr, flush=True)
        offsets[direction], lag, kick, periods = offset(corner, direction)
        phase = periods - np.floor(periods)
        print(f"offset_{direction}_mv = {offsets[direction] * 1e3:.4f}")
        print(f"lag_{direction}_ns = {lag * 1e9:.3f}")
        print(f"wake_kick_{direction}_mv = {kick * 1e3:.4f}")
        print(f"phase_{direction} = {phase:.3f}")
        print(f"phase_margin_{direction} = {0.5 - abs(phase - 0.5):.3f}")
        if code_correction(periods) != CODE_CORRECTION:
            raise SequenceError(f"{direction} ramps need a code correction of {code_correction(periods)}, "
                                f"the logic applies {CODE_CORRECTION}")
    channel_offset = 0.5 * (offsets["up"] + offsets["down"])
    if calibrate_only:
        return None

    # Set the pixels on integer positions
    print("searching the photocurrents", file=sys.stderr, flush=True)
    targets = [None if position == DARK else reset_level - channel_offset + position * lsb
               for position in positions]
    dark, photocurrents, slopes = find_photocurrents(corner, targets)
    print(f"dark_v = {dark:.4f}")
    if photocurrents is None:
        raise SequenceError(f"a target lies above the pixel's dark level ({dark:.4f} V)")

    # Convert the rows, then correct the photocurrents once on the whole channel's own columns. The
    # sources dump into the column until the hold, which the pixel transfer run leaves out; at 85 C
    # that moves the column by a tenth of an LSB.
    checked = [row for row, position in enumerate(positions)
               if position != DARK and (row == 0 or positions[row - 1] != DARK)]
    for attempt in range(2):
        print(f"converting {len(positions)} rows, pass {attempt + 1}", file=sys.stderr, flush=True)
        waves, events = main_run(corner, photocurrents)
        columns = waves.at("col", np.array([column_time(row_start(row)) for row in range(len(positions))]))
        placed = measure.ideal_code(columns, channel_offset, reset_level, lsb)
        misses = [row + 1 for row in checked if abs(placed[row] - positions[row]) > TARGET_TOLERANCE]
        if not misses:
            break
        print(f"rows {misses} are off their integer positions by more than {TARGET_TOLERANCE} LSB",
              file=sys.stderr, flush=True)
        for row in checked:
            error = (placed[row] - positions[row]) * lsb
            photocurrents[row] -= error / slopes[row]
    else:
        raise SequenceError(f"rows {misses} stay off their integer positions after the correction")

    reports = measure.conversions(events)
    codes = []
    for row in range(len(positions)):
        start, end = row_start(row), row_start(row) + bench.ROW
        found = [code for time, code in reports if start <= time < end]
        codes.append(found[0] if len(found) == 1 else None)
    directions = [ramp_direction(events, row) for row in range(len(positions))]
    ideal = np.array([np.clip(measure.ideal_code(column, offsets[direction or "up"], reset_level, lsb), 0, 255)
                      for column, direction in zip(columns, directions)])

    for row, (code, target) in enumerate(zip(codes, ideal)):
        print(f"code_{row + 1} = {code if code is not None else -1}")
        print(f"ideal_{row + 1} = {target:.3f}")
        print(f"column_{row + 1}_v = {columns[row]:.6f}")
    power = measure.average_power(waves.time, [(waves["vdda"], -waves["idda"]),
                                               (waves["vddpix"], -waves["iddpix"])],
                                  row_start(0), row_start(len(positions)))
    print(f"power_uw = {power * 1e6:.4f}")

    # Follow the charge left per conversion over the rows of the frame's first reset window
    resets = [row for row in range(1, len(positions))
              if waves.at("int_rst_l", row_start(row) + 1e-6) > 0.5 * corner.vddd]
    window = range(resets[0] if resets else len(positions))
    if len(window) >= 2 and all(directions[row] and codes[row] not in (None, 0, 255) for row in window):
        settled = np.array([row_start(row + 1) - 200e-9 for row in window])
        slope, _ = drift([codes[row] for row in window], [directions[row] for row in window],
                         waves.at("vint", settled), reset_level, lsb)
        print(f"drift_lsb_per_conversion = {slope:.5f}")

    if any(code is None for code in codes):
        raise SequenceError("a code is missing")
    print(f"code_error_lsb = {measure.code_error(codes, ideal):.4f}")
    return {"codes": codes, "columns": columns, "directions": directions, "ideal": ideal}



def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a sequence of pixels on the whole channel.")
    parser.add_argument("case", type=Path, help="file of sample positions, one a row")
    parser.add_argument("--calibrate-only", action="store_true",
                        help="stop after the LSB, offsets and rounding phases")
    args = parser.parse_args(argv)
    positions = read_case(args.case)
    corner = spice.Corner.from_environment()
    print(f"{len(positions)} rows of {args.case.name} at {corner.name}", file=sys.stderr, flush=True)
    try:
        run(corner, positions, args.calibrate_only)
    except SequenceError as error:
        print(error, file=sys.stderr)
        return 1
    return 0

if __name__ == "__main__":
    sys.exit(main())
