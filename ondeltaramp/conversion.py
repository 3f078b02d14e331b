"""Clock-by-clock conversion of the channel."""

from dataclasses import dataclass, field

import numpy as np

SYNC_STAGES = 2
LAG_CLOCKS = 1
K = SYNC_STAGES + LAG_CLOCKS
N_MAX = 512
C_MAX = 8
TOP = 255


@dataclass
class Analog:
    """The analog part of one corner, as the conversion sees it.

    step_up and step_down give the size of one count (V) against VINT, from the sources' currents over
    Cint for one clock period. The comparator trips where VINT - VSH crosses offset(VSH). The phase
    is where the crossing of an integer count lands within the clock period at the synchroniser's
    first flop, so a crossing at x counts into the ramp is first seen at clock ceil(x + phase).
    """

    step_up: object
    step_down: object
    offset: object
    phase_up: float
    phase_down: float
    reset_level: float

    # Charge left on Cint by one conversion that the counter never sees
    share_up: float = 0.0          # the source node's share at steer-on, of (VCOL - VINT)
    share_down: float = 0.0
    kick_up: float = 0.0           # comparator wake-up and power-down together, V
    kick_down: float = 0.0
    steer_off_up: float = 0.0      # steer-off, V
    steer_off_down: float = 0.0

    def step(self, up, volts):
        return float(self.step_up(volts)) if up else -float(self.step_down(volts))

    def phase(self, up):
        return self.phase_up if up else self.phase_down

    def share(self, up):
        return self.share_up if up else self.share_down

    def kick(self, up):
        return self.kick_up if up else self.kick_down

    def steer_off(self, up):
        return self.steer_off_up if up else self.steer_off_down


def read_window(path):
    """The logic's bounds on the counts and on the conversions since the last reset."""
    found = {}
    for line in open(path):
        words = line.split()
        if len(words) == 4 and words[0] == ".param" and words[2] == "=":
            found[words[1]] = words[3]
    try:
        return int(found["n_max"]), int(found["c_max"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path} lacks an integer n_max or c_max") from error


def constant(value):
    """A step or offset that does not depend on the voltage."""
    return lambda volts: value


def tabled(volts, values):
    """A step or offset interpolated from a table against voltage."""
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.shape != values.shape or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise ValueError("a table needs two or more points on a rising voltage axis")
    if not np.all(np.isfinite(values)):
        raise ValueError("a table value is not finite")
    return lambda at: float(np.interp(at, volts, values))


@dataclass
class Row:
    """One conversion: the code, how the ramp ran and where it left the integrator."""

    code: int
    up: bool
    counts: int
    state: int
    vint: float
    reset_row: bool
    steered: bool = True
    trace: list = field(default_factory=list)


class Channel:
    """The integrator and the conversion control, row by row, as rtl/ramp_ctrl.sv runs them."""

    def __init__(self, analog, n_max=N_MAX, c_max=C_MAX, trace=False):
        self.analog = analog
        self.n_max = n_max
        self.c_max = c_max
        self.trace = trace
        self.state = 0
        self.vint = analog.reset_level
        self.counts_since_reset = 0
        self.conversions_since_reset = 0
        self.reset_pending = True
        self.direction_up = True

    def convert(self, vsh, vcol=None, frame_start=False, ramp_noise=0.0, reset_noise=0.0, sign=None):
        """Convert one held sample and return the row.

        vcol is the column at steer-on (the held sample where not given). ramp_noise is a voltage
        added to VINT for each count of the ramp, as the sources' noise over this row, and
        reset_noise is the kT/C left on Cint where this row resets it. sign, where given, is the
        comparator's decision at the sign clock (True for up) in place of VINT against the threshold,
        as a comparator that decides one way and flips at once.
        """
        analog = self.analog
        vcol = vsh if vcol is None else vcol

        # Reset the integrator on a reset row
        reset_row = self.reset_pending or frame_start
        self.reset_pending = False
        if reset_row:
            self.state = 0
            self.counts_since_reset = 0
            self.conversions_since_reset = 0
            self.vint = analog.reset_level + reset_noise

        # Take the sign from the comparator
        threshold = vsh + analog.offset(vsh)
        up = self.vint < threshold if sign is None else bool(sign)
        self.direction_up = up
        if self.state == (TOP if up else 0):
            return self._report(up, 0, reset_row, steered=False)

        # Steer the source onto Cint
        self.vint += analog.share(up) * (vcol - self.vint)
        trace = [self.vint] if self.trace else []

        # Ramp until the synchronised flip, at least K counts, or to the end of the range
        phase = analog.phase(up)
        seen = None
        counts = 0
        while True:
            before = self.vint
            self.vint += analog.step(up, before) + ramp_noise
            counts += 1
            if seen is None and (self.vint >= threshold if up else self.vint <= threshold):
                crossing = counts - 1 + (threshold - before) / (self.vint - before)
                seen = int(np.ceil(crossing + phase))
            self.state += 1 if up else -1
            if self.trace:
                trace.append(self.vint)
            stop = seen is not None and counts >= max(K, seen + SYNC_STAGES)
            if stop or self.state == (TOP if up else 0):
                break

        # Steer back to the column; the comparator powers down
        self.vint += analog.steer_off(up) + analog.kick(up)
        row = self._report(up, counts, reset_row)
        row.trace = trace
        return row

    def _report(self, up, counts, reset_row, steered=True):
        if up:
            code = TOP if self.state == TOP else max(self.state - K, 0)
        else:
            code = 0 if self.state == 0 else min(self.state + K, TOP)
        total = self.counts_since_reset + counts
        self.counts_since_reset = min(total, self.n_max + 1)
        self.conversions_since_reset = min(self.conversions_since_reset + 1, self.c_max)
        if self.state in (0, TOP) or total > self.n_max or self.conversions_since_reset >= self.c_max:
            self.reset_pending = True
        return Row(code, up, counts, self.state, self.vint, reset_row, steered)
