"""Tests of the channel model and its parameter file."""

import numpy as np
import pytest

from ondeltaramp import parameters as parameter_file
from ondeltaramp.conversion import K, Analog, Channel, constant, read_window, tabled
from ondeltaramp.model import Model, convert_frame, inl

LSB = 2e-3
RESET = 0.18
VOLTS = np.linspace(0.15, 0.75, 61)
FREQUENCY = np.logspace(2, 9, 71)


def hand_parameters(**changes):
    values = {"corner": "hand", "reset_level_v": RESET, "lsb_v": LSB, "phase_up": 0.5, "phase_down": 0.5,
              "share_up": 0.0, "share_down": 0.0, "charge_up_v": 0.0, "charge_down_v": 0.0,
              "sample_noise_v": 0.3e-3, "reset_noise_v": 45e-6, "energy_fixed_j": 20e-12,
              "energy_count_j": 1e-12, "idle_power_w": 5e-6}
    values.update(changes)
    return values


def hand_tables(up=None, down=None):
    flat = np.full_like(VOLTS, LSB)
    levels = np.array([0.2, 0.4, 0.6])
    return {"step_up": (VOLTS, flat if up is None else up), "step_down": (VOLTS, flat if down is None else down),
            "offset_up": (levels, np.zeros(3)), "offset_down": (levels, np.zeros(3)),
            "noise_up": (FREQUENCY, 1e-22 / FREQUENCY), "noise_down": (FREQUENCY, 1e-22 / FREQUENCY),
            "noise_shared": (FREQUENCY, 5e-23 / FREQUENCY)}


def bowed(depth):
    """Steps that grow linearly across the range, so the transfer bows by a known amount."""
    return LSB * (1 + depth * (VOLTS - 0.4) / 0.2)


def bow_inl(depth):
    """INL of the transfer with bowed steps, by integrating counts against voltage."""
    volts = np.linspace(0.2, 0.6, 4001)
    steps = LSB * (1 + depth * (volts - 0.4) / 0.2)
    counts = np.concatenate(([0], np.cumsum(np.diff(volts) / steps[1:])))
    line = counts[-1] * (volts - volts[0]) / (volts[-1] - volts[0])
    return np.max(np.abs(counts - line))


# conversion rules of the logic

def ideal_channel(**changes):
    options = dict(step_up=constant(LSB), step_down=constant(LSB), offset=constant(0.0), phase_up=0.5,
                   phase_down=0.5, reset_level=RESET)
    options.update(changes)
    return Channel(Analog(**options), n_max=512, c_max=8)


def test_codes_of_integer_positions_known_by_hand():
    channel = ideal_channel()
    rows = [channel.convert(RESET + position * LSB) for position in (20, 36, 20, 20, 21)]
    assert [row.code for row in rows] == [20, 36, 20, 20, 21]
    assert [row.counts for row in rows] == [23, 16, 22, 6, 5]
    assert [row.up for row in rows] == [True, True, False, True, False]
    assert rows[0].reset_row and not any(row.reset_row for row in rows[1:])


def test_rounding_follows_the_phase():
    early = ideal_channel(phase_up=0.3)
    late = ideal_channel(phase_up=0.7)
    assert early.convert(RESET + 20.6 * LSB).code == 20
    assert late.convert(RESET + 20.4 * LSB).code == 21


def test_ramp_lasts_at_least_k_counts():
    channel = ideal_channel()
    channel.convert(RESET + 30 * LSB)
    row = channel.convert(RESET + (30 + K + 0.01) * LSB)
    assert row.counts == K
    assert row.code == 30 + K


def test_saturation_reports_255_and_resets_next_row():
    channel = ideal_channel()
    top = channel.convert(0.9)
    assert top.code == 255 and top.state == 255
    assert channel.convert(RESET + 40 * LSB).reset_row


def test_reset_after_c_max_conversions():
    channel = ideal_channel()
    rows = [channel.convert(RESET + (20 + row % 2) * LSB) for row in range(17)]
    assert [index for index, row in enumerate(rows) if row.reset_row] == [0, 8, 16]


def test_share_moves_vint_toward_the_column():
    plain = ideal_channel()
    shared = ideal_channel(share_up=0.02)
    plain.convert(RESET + 20 * LSB)
    shared.convert(RESET + 20 * LSB)
    assert shared.vint - plain.vint == pytest.approx(0.02 * 20 * LSB, rel=0.05)


def test_window_file_is_read(tmp_path):
    path = tmp_path / "window.spice"
    path.write_text("* window\n.param n_max = 300\n.param c_max = 6\n")
    assert read_window(path) == (300, 6)
    path.write_text("* window\n.param n_max = 300\n")
    with pytest.raises(ValueError):
        read_window(path)


# ramp INL

def test_inl_of_known_transitions():
    levels = {code: 0.2 + code * LSB + (0.3 * LSB if code == 50 else 0.0) for code in range(0, 201)}
    assert inl(levels) == pytest.approx(0.3, abs=1e-3)


def test_ramp_inl_of_a_bowed_source_matches_its_integral():
    model = Model(hand_parameters(), hand_tables(up=bowed(0.01)), 512, 8)
    assert model.ramp_inl("up") == pytest.approx(bow_inl(0.01), abs=0.05)
    steeper = Model(hand_parameters(), hand_tables(up=bowed(0.02)), 512, 8)
    assert steeper.ramp_inl("up") == pytest.approx(2 * model.ramp_inl("up"), rel=0.2)


def test_swapped_sources_swap_the_directions_inl():
    model = Model(hand_parameters(), hand_tables(up=bowed(0.02)), 512, 8)
    swapped = Model(hand_parameters(), hand_tables(down=bowed(0.02)), 512, 8)
    assert model.ramp_inl("up") > 0.3 > model.ramp_inl("down")
    assert swapped.ramp_inl("down") > 0.3 > swapped.ramp_inl("up")


def test_frame_codes_known_by_hand():
    model = Model(hand_parameters(), hand_tables(), 512, 8)
    positions = np.array([[20, 100], [36, 90], [20, 90], [21, 250]])
    codes, ideal, energy = convert_frame(model, RESET + positions * LSB)
    assert codes.tolist() == positions.tolist()
    assert np.max(np.abs(codes - ideal)) < 0.02
    # Each ramp runs to K - 0.5 counts past its sample, from where the last one stopped
    counts = (20 + K) + 16 + 22 + 7 + (100 + K) + 16 + 6 + 160
    assert energy == pytest.approx(8 * 20e-12 + counts * 1e-12)


# parameter file

def write_hand_file(path):
    parameter_file.write(path, hand_parameters(), hand_tables())
    return path


def test_parameter_file_round_trip(tmp_path):
    parameters, tables = parameter_file.read(write_hand_file(tmp_path / "model.txt"))
    assert parameters["share_up"] == 0.0 and parameters["lsb_v"] == pytest.approx(LSB)
    assert np.allclose(tables["step_up"][1], LSB)


def test_truncated_parameter_file_fails(tmp_path):
    path = write_hand_file(tmp_path / "model.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.read(path)


def test_garbled_parameter_file_fails(tmp_path):
    path = write_hand_file(tmp_path / "model.txt")
    path.write_text(path.read_text().replace("share_up = ", "share_up = x"))
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.read(path)
    path = write_hand_file(tmp_path / "model.txt")
    path.write_text(path.read_text().replace("table step_down 61", "table step_down 62"))
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.read(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameter_file.ParameterError):
        parameter_file.read(tmp_path / "absent.txt")


def test_table_needs_a_rising_axis():
    with pytest.raises(ValueError):
        tabled([0.2, 0.2, 0.4], [1, 2, 3])
