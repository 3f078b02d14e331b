"""Tests of the channel measurements."""

from pathlib import Path

import numpy as np
import pytest

from ondeltaramp import measure
from ondeltaramp.waveform import WaveformError, read_vcd, read_wrdata

CASES = Path(__file__).parent / "cases"


def vcd_text(events_file):
    """VCD text, as eprvcd writes it, from a table of (time in ps, wire, value) lines."""
    rows = [line.split() for line in events_file.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    wires = list(dict.fromkeys(wire for _, wire, _ in rows))
    codes = {wire: chr(33 + index) for index, wire in enumerate(wires)}
    lines = ["$date December 23, 2026 $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {codes[wire]} {wire} $end" for wire in wires]
    lines += ["$enddefinitions $end", "$dumpvars"]
    now = None
    for time, wire, value in rows:
        if int(time) == 0:
            lines.append(f"{value}{codes[wire]}")
            continue
        if now is None:
            lines.append("$end")
        if time != now:
            lines.append(f"#{time}")
            now = time
        lines.append(f"{value}{codes[wire]}")
    return "\n".join(lines) + "\n"


def write_vcd(tmp_path, text, name="conversions.vcd"):
    path = tmp_path / name
    path.write_text(text)
    return path


# code extraction

def test_codes_from_valid_strobes(tmp_path):
    events = read_vcd(write_vcd(tmp_path, vcd_text(CASES / "conversions.events")))
    reports = measure.conversions(events)
    assert [code for _, code in reports] == [12, 7, 129]
    assert [time for time, _ in reports] == pytest.approx([1e-6, 2e-6, 3e-6])


def test_code_bits_are_most_significant_first(tmp_path):
    events = read_vcd(write_vcd(tmp_path, vcd_text(CASES / "conversions.events")))
    reversed_bits = list(reversed(measure.CODE_BITS))
    reports = measure.conversions(events, bits=reversed_bits)
    assert [code for _, code in reports] == [48, 224, 129]


def test_truncated_vcd_fails(tmp_path):
    text = vcd_text(CASES / "conversions.events")
    with pytest.raises(WaveformError):
        read_vcd(write_vcd(tmp_path, text[:300]))


def test_garbled_vcd_fails(tmp_path):
    text = vcd_text(CASES / "conversions.events").replace("#2000000\n", "#2000000\n1?\n")
    with pytest.raises(WaveformError):
        read_vcd(write_vcd(tmp_path, text))


def test_strobe_that_never_ends_fails(tmp_path):
    text = "\n".join(vcd_text(CASES / "conversions.events").splitlines()[:-2]) + "\n"
    events = read_vcd(write_vcd(tmp_path, text))
    with pytest.raises(WaveformError):
        measure.conversions(events)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_vcd(tmp_path / "absent.vcd")


# analog waveforms

def test_wrdata_reads_each_vector():
    waves = read_wrdata(CASES / "ramp.txt", ["col", "idda"])
    assert waves.at("col", 1.5e-6) == pytest.approx(0.35)
    assert waves["idda"][-1] == pytest.approx(3e-6)


@pytest.mark.parametrize("name", ["ramp_truncated.txt", "ramp_garbled.txt"])
def test_broken_wrdata_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["col", "idda"])


def test_wrdata_with_wrong_vector_count_fails():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "ramp.txt", ["col"])


# crossings

def test_crossing_of_a_known_ramp():
    time = np.linspace(0, 10e-9, 11)
    signal = time / 10e-9 * 1.8
    assert measure.crossings(time, signal, 0.9, rising=True) == pytest.approx([5e-9])
    assert measure.crossings(time, signal, 0.9, rising=False).size == 0


def test_crossing_direction_of_a_falling_edge():
    time = np.linspace(0, 10e-9, 11)
    signal = 1.8 - time / 10e-9 * 1.8
    assert measure.crossings(time, signal, 0.45, rising=False) == pytest.approx([7.5e-9])


# transfer fit

def test_lsb_and_reset_level_of_a_known_transfer():
    counts = np.array([20, 60, 100])
    volts = 0.181 + counts * 1.96e-3
    lsb, reset_level = measure.linear_fit(counts, volts)
    assert lsb == pytest.approx(1.96e-3, rel=1e-9)
    assert reset_level == pytest.approx(0.181, abs=1e-12)


def test_transfer_needs_two_counts():
    with pytest.raises(measure.MeasureError):
        measure.linear_fit([20, 20], [0.2, 0.2])


# current match

def test_match_of_known_currents():
    volts = np.linspace(0.2, 0.6, 5)
    up = np.full(5, 404e-9)
    down = np.array([400e-9, 400e-9, 396e-9, 400e-9, 400e-9])
    assert measure.current_match(volts, up, down) == pytest.approx(8 / 400 * 100)


def test_match_is_the_same_with_up_and_down_swapped():
    volts = np.linspace(0.2, 0.6, 3)
    up = np.array([400e-9, 410e-9, 420e-9])
    down = np.array([420e-9, 410e-9, 400e-9])
    assert measure.current_match(volts, up, down) == pytest.approx(measure.current_match(volts, down, up))
    assert measure.current_match(volts, up, down) == pytest.approx(20 / 410 * 100)


def test_match_picks_the_worst_point_wherever_it_lies():
    volts = np.linspace(0.2, 0.6, 3)
    early = measure.current_match(volts, np.array([410e-9, 400e-9, 400e-9]), np.full(3, 400e-9))
    late = measure.current_match(volts, np.array([400e-9, 400e-9, 410e-9]), np.full(3, 400e-9))
    assert early == pytest.approx(late)
    assert early == pytest.approx(10 / 405 * 100)


def test_match_refuses_a_current_of_the_wrong_sign():
    volts = np.linspace(0.2, 0.6, 3)
    with pytest.raises(measure.MeasureError):
        measure.current_match(volts, np.full(3, 400e-9), np.full(3, -400e-9))


def test_bow_of_a_known_current():
    assert measure.bow([0.2, 0.4, 0.6], [398e-9, 400e-9, 402e-9]) == pytest.approx(1.0)


# ideal codes and code error

def test_ideal_code_of_a_known_column():
    assert measure.ideal_code(0.2200, 1e-3, 0.181, 2e-3) == pytest.approx(20.0)


def test_code_error_takes_the_worst_in_either_order():
    ideal = [20.0, 36.05, 19.9]
    assert measure.code_error([20, 37, 20], ideal) == pytest.approx(0.95)
    assert measure.code_error([20, 20, 37][::-1], ideal[::-1]) == pytest.approx(
        measure.code_error([37, 20, 20], [19.9, 36.05, 20.0]))


def test_missing_code_fails():
    with pytest.raises(measure.MeasureError):
        measure.code_error([20, None], [20.0, 36.0])
    with pytest.raises(measure.MeasureError):
        measure.code_error([20], [20.0, 36.0])


# power

def test_average_power_of_known_supplies():
    time = np.linspace(0, 10e-6, 101)
    volts = np.full(101, 1.8)
    amps = np.where(time < 5e-6, 2e-6, 0.0)
    power = measure.average_power(time, [(volts, amps), (volts, np.full(101, 1e-6))], 0.0, 10e-6)
    assert power == pytest.approx(1.8 * (1e-6 + 1e-6), rel=2e-2)


def test_power_window_outside_the_waveform_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(WaveformError):
        measure.average_power(time, [(np.ones(11), np.ones(11))], 0.0, 20e-6)
