"""Loop gain of the down cascode's regulation."""

import re
import sys

import numpy as np

from . import measure, spice
from .bench import IREF

# The source is idle on VRST (0.18 V), dumps into the column and ramps on Cint over the range
LEVELS = [0.18, 0.2, 0.3, 0.4, 0.6]

# The amplifier's inverting input: every PMOS gate on n4k
SENSE = "n4k"
BROKEN = "n4k_loop"


def break_loop(netlist, cell="isrc", sense=SENSE, broken=BROKEN):
    """The netlist with the loop opened at the amplifier's input and a test source across the cut.

    Every pfet whose gate is on the sense net moves to its own net, which a 0 V source with an AC
    of 1 joins back to the sense net. The wiring capacitance stays on the sense net.
    """
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{cell}\b", line.strip(), re.IGNORECASE)), None)
    if start is None:
        raise measure.MeasureError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index].strip(), re.IGNORECASE)), None)
    if end is None:
        raise measure.MeasureError(f"the subcircuit {cell} has no .ends")
    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "pfet" not in words[5].lower():
            continue
        if words[2] == sense:
            words[2] = broken
            lines[index] = " ".join(words)
            moved += 1
    if moved == 0:
        raise measure.MeasureError(f"no pfet gate on {sense} in {cell}: the loop's input was not found")
    lines.insert(end, f"Vloop {broken} {sense} dc 0 ac 1")
    return "\n".join(lines) + "\n", moved


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin (degrees) of a complex loop gain T(f).

    T is the return ratio, positive at low frequency for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 3:
        raise measure.MeasureError("the loop gain needs three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))) or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the loop gain is not finite on a rising frequency axis")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise measure.MeasureError("the loop gain starts at or below unity")
    if gain[0].real <= 0:
        raise measure.MeasureError("the loop gain is negative at low frequency: the loop is positive feedback")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise measure.MeasureError("the loop gain never falls below unity")
    index = below[0]
    phase = np.unwrap(np.angle(gain)) * 180 / np.pi
    share = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
    logs = np.log(frequency[index - 1]) + share * (np.log(frequency[index]) - np.log(frequency[index - 1]))
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(np.exp(logs)), float(180 + at)


def read_gain(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector (frequency, real, imaginary)."""
    try:
        rows = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if rows and not re.match(r"^[-+0-9.]", rows[0][0]):
        rows = rows[1:]
    if len(rows) < 3 or any(len(row) != 3 for row in rows):
        raise measure.MeasureError(f"{path}: expected three columns on three or more lines")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: unparsed value ({error})") from error
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def deck(corner, netlist, level, output):
    """AC run of the opened loop with IDN held at one level."""
    return (f"* down cascode loop gain, IDN at {level} V\n"
            f".include {corner.header}\n{netlist}\n"
            f"Vdda vdda 0 {corner.vdd}\n"
            f"Iref vdda iref {IREF:g}\n"
            "xsrc iref iup idn vdda 0 isrc\n"
            "Vup iup 0 0.4\n"
            f"Vdn idn 0 {level}\n"
            ".control\n"
            "op\n"
            "ac dec 40 10 1g\n"
            f"let return = -v(xsrc.{SENSE}) / v(xsrc.{BROKEN})\n"
            f"wrdata {output} return\n"
            ".endc\n.end\n")


def main():
    corner = spice.Corner.from_environment()
    print(f"down cascode loop at {corner.name}", file=sys.stderr, flush=True)
    netlist, moved = break_loop(corner.netlist.read_text())
    print(f"loop opened at {moved} gate(s) on {SENSE}", file=sys.stderr, flush=True)
    worst, slowest, lowest = None, None, None
    for level in LEVELS:
        name = f"loop_{int(round(level * 1000))}mv"
        output = corner.folder / f"{name}.txt"
        spice.run(deck(corner, netlist, level, output), name, corner.folder)
        frequencies, gain = read_gain(output)
        frequency, margin = crossover(frequencies, gain)
        dc_db = 20 * np.log10(abs(gain[0]))
        print(f"IDN at {level} V: {dc_db:.1f} dB, crossover {frequency / 1e6:.3f} MHz, "
              f"phase margin {margin:.1f} degrees", file=sys.stderr, flush=True)
        worst = margin if worst is None else min(worst, margin)
        slowest = frequency if slowest is None else min(slowest, frequency)
        lowest = dc_db if lowest is None else min(lowest, dc_db)
    print(f"phase_margin_deg = {worst:.2f}")
    print(f"crossover_mhz = {slowest / 1e6:.4f}")
    print(f"dc_gain_db = {lowest:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
