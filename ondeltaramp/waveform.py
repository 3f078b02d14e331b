"""Waveform readers for ngspice output."""

from dataclasses import dataclass, field

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, truncated or garbled."""


@dataclass
class Analog:
    """Analog vectors on one time axis, as written by ngspice's wrdata."""

    time: np.ndarray
    signals: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.signals[name]

    def at(self, name, when):
        """Interpolate one signal at the given times."""
        return np.interp(when, self.time, self.signals[name])

    @property
    def stop(self):
        return float(self.time[-1])


def read_wrdata(path, names):
    """Read a wrdata file of the given vector names (one time column each, as ngspice writes it)."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    if not rows:
        raise WaveformError(f"{path} is empty")

    # Skip the optional header line
    if not _is_number(rows[0][0]):
        rows = rows[1:]
    width = 2 * len(names)
    if not rows or any(len(row) != width for row in rows):
        raise WaveformError(f"{path}: expected {width} columns on every line")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time is not monotonic")
    signals = {name: table[:, 2 * index + 1] for index, name in enumerate(names)}
    return Analog(time=time, signals=signals)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


@dataclass
class Digital:
    """Digital events from an ngspice eprvcd file: name -> (times, values)."""

    stop: float
    changes: dict = field(default_factory=dict)

    def value_at(self, name, when):
        """The last value of a signal at or before the given time."""
        times, values = self.changes[name]
        index = np.searchsorted(times, when, side="right") - 1
        if index < 0:
            raise WaveformError(f"{name} has no value at {when}")
        return values[index]

    def edges(self, name, rising=True):
        """Times where a signal goes to 1 (rising) or to 0."""
        times, values = self.changes[name]
        wanted = 1 if rising else 0
        result = [t for i, (t, v) in enumerate(zip(times, values))
                  if v == wanted and i > 0 and values[i - 1] == 1 - wanted]
        return np.array(result)

    def bus_at(self, names, when):
        """An unsigned word from bit names, most significant first."""
        word = 0
        for name in names:
            bit = self.value_at(name, when)
            if bit not in (0, 1):
                raise WaveformError(f"{name} is unknown at {when}")
            word = 2 * word + bit
        return word


def read_vcd(path):
    """Read the one-bit wires of a VCD file written by eprvcd."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    scale = None
    codes = {}
    changes = {}
    now = 0
    in_header = True
    ended = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                scale = _vcd_scale(line)
            elif line.startswith("$var"):
                parts = line.split()
                if len(parts) < 6 or parts[2] != "1":
                    raise WaveformError(f"{path}:{number}: only one-bit wires are read")
                codes[parts[3]] = parts[4]
                changes[parts[4]] = ([], [])
            elif line.startswith("$enddefinitions"):
                in_header = False
            continue
        if line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                stamp = int(line[1:])
            except ValueError as error:
                raise WaveformError(f"{path}:{number}: bad time stamp") from error
            if stamp < now:
                raise WaveformError(f"{path}:{number}: time goes back")
            now = stamp
            ended = True
            continue
        if line[0] in "01xXzZ" and line[1:] in codes:
            value = int(line[0]) if line[0] in "01" else -1
            times, values = changes[codes[line[1:]]]
            times.append(now)
            values.append(value)
            continue
        raise WaveformError(f"{path}:{number}: unparsed line {line!r}")

    if scale is None or in_header or not codes or not ended:
        raise WaveformError(f"{path}: truncated or not a VCD file")
    stop = now * scale
    result = {}
    for name, (times, values) in changes.items():
        if not times:
            raise WaveformError(f"{path}: {name} has no value")
        result[name] = (np.array(times, dtype=float) * scale, np.array(values, dtype=int))
    return Digital(stop=stop, changes=result)


def _vcd_scale(line):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    text = line.replace("$timescale", "").replace("$end", "").strip().replace(" ", "")
    digits = text.rstrip("munpfs")
    unit = text[len(digits):]
    if unit not in units or not digits.isdigit():
        raise WaveformError(f"bad timescale {line!r}")
    return int(digits) * units[unit]
