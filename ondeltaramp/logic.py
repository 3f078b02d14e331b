"""Logic bench and reset test of the conversion control."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .conversion import Analog, Channel, constant, read_window

# Analog part of the bench, near the typical corner
NOMINAL = {
    "step_up": 1.953e-3,
    "step_down": 1.949e-3,
    "phase_up": 0.448,
    "phase_down": 0.398,
    "offset": 0.4e-3,
    "reset_level": 0.18,
}

T_SIGN = 162
NO_ABORT, ABORT_RESET, ABORT_ROW_START = 0, 1, 2
STEP_SIZES = list(range(17)) + [32, 64, 128, 247]

# A crossing whose phase lands this close to a clock edge is moved, so that rounding of the
# bench's picosecond time step cannot decide the code
EDGE_MARGIN = 0.02

OUTPUT_BITS = 16
COMPILE_SECONDS = 600
RUN_SECONDS = 300


class BenchError(Exception):
    pass


@dataclass
class Row:
    """One row of a case: where the sample sits, and what else happens in the row.

    position is the sample in counts above the reset level, or relative to VINT where near_vint is
    set. sign forces the comparator's decision at the sign clock (True for up). abort is NO_ABORT,
    ABORT_RESET (rst_n asserted at abort_clock) or ABORT_ROW_START (a second row_start then).
    """

    position: float
    near_vint: bool = False
    sign: object = None
    frame_start: bool = False
    abort: int = NO_ABORT
    abort_clock: int = 0


@dataclass
class Case:
    name: str
    rows: list
    analog: dict = field(default_factory=lambda: dict(NOMINAL))


def analog_of(figures):
    return Analog(step_up=constant(figures["step_up"]), step_down=constant(figures["step_down"]),
                  offset=constant(figures["offset"]), phase_up=figures["phase_up"],
                  phase_down=figures["phase_down"], reset_level=figures["reset_level"])


def cases():
    """Every case of the bench."""
    found = []

    # Steps of each size, up then down, from a still column
    # The largest step spans the range that a ramp can reach without saturating, because every ramp
    # runs K counts past its sample.
    for size in STEP_SIZES:
        base = 4 if size > 128 else 60
        fraction = 0.3 if size > 128 else 0.1 + 0.8 * ((size * 37) % 100) / 100
        positions = [base, base + size, base, base + size, base]
        rows = [Row(position + fraction, frame_start=index == 0) for index, position in enumerate(positions)]
        found.append(Case(f"step_{size}", rows))

    # Near-zero differences that the comparator decides at once
    rows = [Row(80.3, frame_start=True)]
    for offset in (0.02, -0.02, 0.005, -0.005, 0.04, -0.04):
        rows.append(Row(offset, near_vint=True))
    found.append(Case("early_flip", rows))

    # A comparator that decides against VINT at the sign clock and flips once the ramp starts
    rows = [Row(80.3, frame_start=True)]
    for offset, sign in ((-0.02, True), (0.02, False), (-0.005, True), (0.005, False)):
        rows.append(Row(offset, near_vint=True, sign=sign))
    found.append(Case("early_flip_forced", rows))

    # Saturation at either end and the reset row after it
    found.append(Case("saturate_top", [Row(100.4, frame_start=True), Row(400.0), Row(40.4), Row(400.0),
                                       Row(400.0), Row(12.6)]))
    found.append(Case("saturate_bottom", [Row(60.4, frame_start=True), Row(-40.0), Row(-5.0), Row(30.4),
                                          Row(-5.0), Row(20.7)]))

    # Samples within K counts of either end, where the flip and the end of the range meet
    found.append(Case("range_ends", [Row(252.6, frame_start=True), Row(251.3), Row(2.6), Row(251.3),
                                     Row(4.3), Row(1.4)]))

    # Counts since the last reset past N_max
    found.append(Case("counts_bound", [Row(20.4 if index % 2 == 0 else 220.4, frame_start=index == 0)
                                       for index in range(9)]))

    # Conversions since the last reset reaching C_max
    found.append(Case("conversions_bound", [Row(20.3 + index % 2, frame_start=index == 0)
                                            for index in range(19)]))

    # rst_n asserted in the middle of a row, in the ramp and before it
    found.append(Case("reset_in_row", [Row(50.4, frame_start=True), Row(90.4), Row(20.4, abort=ABORT_RESET,
                                       abort_clock=T_SIGN + 10), Row(40.4), Row(45.4),
                                       Row(30.4, abort=ABORT_RESET, abort_clock=100), Row(33.4),
                                       Row(36.4)]))

    # row_start during a conversion
    found.append(Case("row_start_in_ramp", [Row(30.4, frame_start=True), Row(120.4, abort=ABORT_ROW_START,
                                            abort_clock=T_SIGN + 20), Row(125.4), Row(110.4)]))

    # A frame without frame_start, and a frame_start within a column
    found.append(Case("no_frame_start", [Row(70.4), Row(75.4), Row(72.4)]))
    found.append(Case("frame_start_in_column", [Row(70.4, frame_start=True), Row(75.4),
                                                Row(72.4, frame_start=True), Row(74.4)]))
    return found


def crossing_margin(channel, vsh, sign, frame_start):
    """Distance in clocks from the flip to the nearest edge at the first synchroniser flop."""
    analog = channel.analog
    start = analog.reset_level if channel.reset_pending or frame_start else channel.vint
    threshold = vsh + analog.offset(vsh)
    up = start < threshold if sign is None else sign
    counts = (threshold - start) / (analog.step_up(vsh) if up else -analog.step_down(vsh))
    landing = counts + analog.phase(up)
    return abs(landing - round(landing))


def expect(case, n_max, c_max):
    """The model's rows of a case: the sample, and the code, VALID count and reset row expected."""
    figures = case.analog
    analog = analog_of(figures)
    channel = Channel(analog, n_max=n_max, c_max=c_max)
    step = figures["step_up"]
    expected = []
    for row in case.rows:
        reset_row = channel.reset_pending or row.frame_start
        if row.near_vint:
            vsh = channel.vint - figures["offset"] + row.position * step
        else:
            vsh = figures["reset_level"] + row.position * step - figures["offset"]

        # Cut the ramp short, or end the row with rst_n
        if row.abort == ABORT_RESET:
            expected.append((vsh, row, 0, 0, reset_row))
            channel = Channel(analog, n_max=n_max, c_max=c_max)
            continue
        frame_start = row.frame_start
        if row.abort == ABORT_ROW_START:
            interrupt(channel, vsh, row)
            frame_start = False

        # Keep the flip away from a clock edge
        if not row.near_vint:
            while crossing_margin(channel, vsh, row.sign, frame_start) < EDGE_MARGIN:
                vsh += 0.05 * step

        result = channel.convert(vsh, frame_start=frame_start, sign=row.sign)
        expected.append((vsh, row, 1, result.code, reset_row))
    return expected


def interrupt(channel, vsh, row):
    """Move the channel by the part of a ramp that a second row_start cuts short.

    The source stays on from the sign clock to the edge that takes the second row_start, and the
    counter is expected to follow the integrator over that part. The part adds to neither bound.
    """
    analog = channel.analog
    if channel.reset_pending or row.frame_start:
        channel.state = 0
        channel.counts_since_reset = 0
        channel.conversions_since_reset = 0
        channel.vint = analog.reset_level
    channel.reset_pending = False
    up = channel.vint < vsh + analog.offset(vsh)
    counts = row.abort_clock + 1 - T_SIGN
    for _ in range(counts):
        channel.vint += analog.step(up, channel.vint)
        channel.state += 1 if up else -1
    if not 0 < channel.state < 255:
        raise BenchError("an interrupted ramp must stay inside the code range")


def write_plan(path, plan_cases, n_max, c_max):
    """Write the cases and the model's expectations for the bench; return the checks planned."""
    lines = []
    checks = 0
    for case in plan_cases:
        rows = expect(case, n_max, c_max)
        figures = case.analog
        lines.append(" ".join([case.name] + [repr(float(figures[name])) for name in
                                             ("step_up", "step_down", "phase_up", "phase_down", "offset",
                                              "reset_level")] + [str(len(rows))]))
        checks += 1  # outputs in reset at the start of the case
        for vsh, row, valid, code, reset_row in rows:
            sign = -1 if row.sign is None else int(bool(row.sign))
            lines.append(f"{vsh!r} {sign} {int(row.frame_start)} {row.abort} {row.abort_clock} "
                         f"{valid} {code} {int(reset_row)}")
            checks += 3 if valid else 2
            if row.abort == ABORT_RESET:
                checks += 1
    Path(path).write_text(f"{len(plan_cases)} {checks} {n_max} {c_max}\n" + "\n".join(lines) + "\n")
    return checks


def figure(text, name):
    """The one integer printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of '{name} = N' in the output")
    try:
        value = int(found[0])
    except ValueError as error:
        raise BenchError(f"'{name} = {found[0]}' is not a count") from error
    if value < 0:
        raise BenchError(f"'{name} = {value}' is negative")
    return value


def read_bench(text, planned):
    """Failures reported by the logic bench, after checking that it ran to the end."""
    checks = figure(text, "checks")
    failures = figure(text, "failures")
    if checks != planned:
        raise BenchError(f"the bench made {checks} checks of the {planned} planned")
    failing = len(re.findall(r"^FAIL ", text, flags=re.MULTILINE))
    if failing != failures:
        raise BenchError(f"{failing} FAIL lines against failures = {failures}")
    return failures


def read_reset(text, outputs):
    """Unknown output bits reported by the reset test, after checking that it ran to the end."""
    checked = figure(text, "checked_outputs")
    if checked != outputs:
        raise BenchError(f"the reset test checked {checked} output bits of {outputs}")
    return figure(text, "unknown_outputs")


def run(command, folder, seconds, what):
    """Run a tool with a time-out and return its output; a failure or time-out raises."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{what} timed out after {seconds} s") from error
    except OSError as error:
        raise BenchError(f"{what} could not start: {error}") from error
    output = done.stdout + done.stderr
    (Path(folder) / f"{what.replace(' ', '_')}.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{output[-3000:]}")
    return done.stdout


def compile_bench(root, folder, n_max, c_max):
    """Build the Verilator bench from the current tree's rtl/ and tb/."""
    command = ["verilator", "--binary", "--timing", "-Wall", "-Wno-DECLFILENAME", "--build-jobs", "2",
               "--no-sched-zero-delay",
               "--top-module", "ramp_ctrl_tb", f"-GN_MAX={n_max}", f"-GC_MAX={c_max}",
               "--Mdir", str(folder / "obj_dir"), "-o", "ramp_ctrl_tb",
               str(root / "tb" / "ramp_ctrl_tb.sv"), str(root / "rtl" / "ramp_ctrl.sv")]
    run(command, folder, COMPILE_SECONDS, "verilator compile")
    return folder / "obj_dir" / "ramp_ctrl_tb"


def run_reset_test(root, folder, n_max, c_max):
    """Compile and run the Icarus reset test; return the unknown output bits."""
    image = folder / "ramp_ctrl_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", "ramp_ctrl_reset_tb",
         f"-Pramp_ctrl_reset_tb.N_MAX={n_max}", f"-Pramp_ctrl_reset_tb.C_MAX={c_max}",
         str(root / "tb" / "ramp_ctrl_reset_tb.sv"), str(root / "rtl" / "ramp_ctrl.sv")],
        folder, COMPILE_SECONDS, "iverilog compile")
    output = run(["vvp", "-n", str(image)], folder, RUN_SECONDS, "reset test")
    return read_reset(output, OUTPUT_BITS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("usage: python3 -m ondeltaramp.logic [FOLDER] (or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()
    status = 0

    # Write the cases and the model's codes
    n_max, c_max = read_window(root / "cells" / "window.spice")
    plan_cases = cases()
    plan = folder / "logic_plan.txt"
    planned = write_plan(plan, plan_cases, n_max, c_max)
    print(f"logic: {len(plan_cases)} cases, {planned} checks, N_MAX {n_max}, C_MAX {c_max}",
          file=sys.stderr, flush=True)

    # Build and run the Verilator bench
    try:
        print("logic: compiling the Verilator bench", file=sys.stderr, flush=True)
        binary = compile_bench(root, folder, n_max, c_max)
        print("logic: running the Verilator bench", file=sys.stderr, flush=True)
        output = run([str(binary), f"+plan={plan}"], folder, RUN_SECONDS, "logic bench")
        for line in output.splitlines():
            if line.startswith(("case ", "FAIL ")):
                print(f"logic: {line}", file=sys.stderr, flush=True)
        print(f"failures = {read_bench(output, planned)}", flush=True)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr, flush=True)
        status = 1

    # Run the Icarus reset test
    try:
        print("logic: running the Icarus reset test", file=sys.stderr, flush=True)
        print(f"unknown_outputs = {run_reset_test(root, folder, n_max, c_max)}", flush=True)
    except BenchError as error:
        print(f"reset test failed: {error}", file=sys.stderr, flush=True)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
