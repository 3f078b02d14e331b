"""Tests of the loop gain measurement."""

from pathlib import Path

import numpy as np
import pytest

from ondeltaramp import loop
from ondeltaramp.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def two_pole(gain, first, second, frequency):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def exact_margin(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(two_pole(gain, first, second, middle)) > 1:
            low = middle
        else:
            high = middle
    return middle, 180 - np.degrees(np.arctan(middle / first) + np.arctan(middle / second))


FREQUENCY = np.logspace(1, 9, 8 * 40 + 1)


# crossover and phase margin

@pytest.mark.parametrize("second", [1e6, 2e6, 4e6])
def test_two_pole_loop(second):
    crossing, margin = exact_margin(1000, 1e3, second)
    found, found_margin = loop.crossover(FREQUENCY, two_pole(1000, 1e3, second, FREQUENCY))
    assert found == pytest.approx(crossing, rel=0.01)
    assert found_margin == pytest.approx(margin, abs=0.5)


def test_second_pole_twice_as_high_reads_more_margin():
    _, near = loop.crossover(FREQUENCY, two_pole(1000, 1e3, 1e6, FREQUENCY))
    _, far = loop.crossover(FREQUENCY, two_pole(1000, 1e3, 2e6, FREQUENCY))
    assert far - near > 10


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="positive feedback"):
        loop.crossover(FREQUENCY, -two_pole(1000, 1e3, 2e6, FREQUENCY))


def test_gain_that_never_falls_below_unity_fails():
    with pytest.raises(MeasureError, match="never falls"):
        loop.crossover(FREQUENCY[:100], two_pole(1000, 1e3, 2e6, FREQUENCY[:100]))


def test_short_or_garbled_gain_fails():
    with pytest.raises(MeasureError):
        loop.crossover(FREQUENCY[:2], two_pole(1000, 1e3, 2e6, FREQUENCY[:2]))
    gain = two_pole(1000, 1e3, 2e6, FREQUENCY)
    gain[5] = np.nan
    with pytest.raises(MeasureError):
        loop.crossover(FREQUENCY, gain)


# wrdata files

def test_gain_file_round_trip(tmp_path):
    gain = two_pole(1000, 1e3, 2e6, FREQUENCY)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, gain.real, gain.imag]))
    frequency, read = loop.read_gain(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert read == pytest.approx(gain)


def test_truncated_or_garbled_gain_file_fails(tmp_path):
    gain = two_pole(1000, 1e3, 2e6, FREQUENCY)
    path = tmp_path / "loop.txt"
    np.savetxt(path, np.column_stack([FREQUENCY, gain.real, gain.imag]))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    with pytest.raises(MeasureError):
        loop.read_gain(path)
    path.write_text("\n".join(lines[:10] + ["1e6 nope 0.1"]) + "\n")
    with pytest.raises(MeasureError):
        loop.read_gain(path)
    with pytest.raises(MeasureError):
        loop.read_gain(tmp_path / "missing.txt")


# opening the loop

def test_every_amplifier_gate_on_n4k_moves():
    text, moved = loop.break_loop((CASES / "isrc_loop.spice").read_text())
    assert moved == 2
    lines = text.splitlines()
    assert lines[2].split()[2] == "n2k"
    assert lines[3].split()[2] == loop.BROKEN and lines[4].split()[2] == loop.BROKEN
    assert lines[5].split()[2] == "nreg"
    assert lines[-2] == f"Vloop {loop.BROKEN} n4k dc 0 ac 1"
    assert lines[-1] == ".ends"


def test_netlist_without_the_loop_fails():
    text = (CASES / "isrc_loop.spice").read_text().replace(" n4k nreg VDDA", " n2k nreg VDDA")
    text = text.replace("nreg n4k ntail", "nreg n2k ntail")
    with pytest.raises(MeasureError, match="loop's input"):
        loop.break_loop(text)


def test_netlist_without_ends_fails():
    text = (CASES / "isrc_loop.spice").read_text().replace(".ends", "")
    with pytest.raises(MeasureError, match="no .ends"):
        loop.break_loop(text)
    with pytest.raises(MeasureError, match="no subcircuit"):
        loop.break_loop(text, cell="comparator")
