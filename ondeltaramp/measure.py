"""Measurements on channel waveforms."""

import numpy as np

from .waveform import WaveformError

CODE_BITS = [f"c{bit}" for bit in range(7, -1, -1)]


class MeasureError(ValueError):
    """A measurement has no valid answer for its input."""


def crossings(time, signal, level, rising=True):
    """Interpolated times where a signal crosses a level in one direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal vectors of two or more points")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = signal[index], signal[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def conversions(digital, valid="valid", bits=CODE_BITS):
    """Codes reported by the logic: one (time, code) at each VALID strobe."""
    if valid not in digital.changes or any(bit not in digital.changes for bit in bits):
        raise MeasureError("the waveform lacks VALID or a code bit")
    starts = digital.edges(valid, rising=True)
    ends = digital.edges(valid, rising=False)
    result = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            raise WaveformError(f"VALID rises at {start:.4g} s and never falls")
        middle = 0.5 * (start + later[0])
        result.append((float(start), digital.bus_at(bits, middle)))
    return result


def linear_fit(counts, volts):
    """Slope and intercept of a straight-line transfer (LSB and reset level)."""
    counts = np.asarray(counts, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if counts.shape != volts.shape or np.unique(counts).size < 2:
        raise MeasureError("a transfer needs two or more distinct counts")
    if not np.all(np.isfinite(volts)):
        raise MeasureError("a transfer voltage is not finite")
    slope, intercept = np.polyfit(counts, volts, 1)
    return float(slope), float(intercept)


def current_match(volts, up, down):
    """Worst |I_up - I_down| over their mean across a sweep, in percent.

    Both currents are magnitudes. A current that is not positive means a sign or probe was swapped.
    """
    volts = np.asarray(volts, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if not (volts.shape == up.shape == down.shape) or volts.size < 2:
        raise MeasureError("the sweep and both currents must be equal vectors")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a current is not positive: check the sign of each probe")
    mean = 0.5 * (up + down)
    return float(np.max(np.abs(up - down) / mean) * 100.0)


def bow(volts, current):
    """Peak-to-peak change of one current over a sweep, in percent of its mean."""
    current = np.asarray(current, dtype=float)
    if current.size < 2 or np.any(current <= 0):
        raise MeasureError("a bow needs two or more positive currents")
    return float((current.max() - current.min()) / current.mean() * 100.0)


def ideal_code(column, offset, reset_level, lsb):
    """Code of a column voltage: its position above the integrator's reset level in LSB."""
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    return (np.asarray(column, dtype=float) + offset - reset_level) / lsb


def code_error(codes, ideal):
    """Worst |code - ideal code| over a sequence; every code must be present."""
    codes = list(codes)
    ideal = list(ideal)
    if len(codes) != len(ideal) or not codes:
        raise MeasureError(f"{len(codes)} codes against {len(ideal)} ideal codes")
    if any(code is None for code in codes):
        raise MeasureError("a code is missing")
    return float(max(abs(code - target) for code, target in zip(codes, ideal)))


def average_power(time, supplies, start, stop):
    """Average power over a window from supply voltages and the currents they deliver.

    supplies: list of (volts, amps) pairs on the time axis, amps positive out of the supply.
    """
    time = np.asarray(time, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    energy = 0.0
    for volts, amps in supplies:
        power = np.interp(grid, time, np.asarray(volts) * np.asarray(amps))
        energy += np.trapezoid(power, grid)
    return energy / (stop - start)
