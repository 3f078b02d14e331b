"""Tests of the sequence bench's own arithmetic."""

from pathlib import Path

import numpy as np
import pytest

from ondeltaramp import measure, sequence, steering
from ondeltaramp.crossings import figures

CASES = Path(__file__).parent / "cases"


# cases

def test_six_sample_case_reads_in_order():
    assert sequence.read_case(CASES / "six_samples.txt") == [20, 36, 20, 20, 21, 20]


def test_frame_case_has_thirty_rows_with_steps_both_ways():
    positions = sequence.read_case(CASES / "frame_column.txt")
    steps = np.diff(positions)
    assert len(positions) == 30
    assert np.any(steps > 0) and np.any(steps < 0) and np.count_nonzero(steps == 0) > 15


def test_dark_rows_stay_named():
    assert sequence.read_case(CASES / "dark_dark_grey.txt") == ["dark", "dark", 120]


def test_garbled_case_fails():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        sequence.read_case(CASES / "garbled_case.txt")


def test_empty_case_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("# nothing\n\n")
    with pytest.raises(measure.MeasureError):
        sequence.read_case(path)


# code correction

@pytest.mark.parametrize("periods, correction", [(0.3, 3), (0.97, 3), (1.2, 4), (0.0, 2)])
def test_code_correction_follows_the_synchroniser(periods, correction):
    assert sequence.code_correction(periods) == correction


# drift against the counter

def test_drift_finds_charge_per_conversion():
    lsb, reset = 2e-3, 0.18
    codes = [20, 23, 20, 23, 20]
    directions = ["up", "down", "up", "down", "up"]
    states = np.array([23, 20, 23, 20, 23])
    volts = reset + lsb * (states + 0.1 * np.arange(5))
    slope, error = sequence.drift(codes, directions, volts, reset, lsb)
    assert slope == pytest.approx(0.1)
    assert error[0] == pytest.approx(0.0, abs=1e-9)


def test_drift_sign_follows_direction_of_the_correction():
    lsb, reset = 2e-3, 0.18
    volts = reset + lsb * np.array([23, 20, 23])
    slope, _ = sequence.drift([20, 23, 20], ["up", "down", "up"], volts, reset, lsb)
    assert slope == pytest.approx(0.0, abs=1e-9)
    _, error = sequence.drift([20, 23, 20], ["down", "up", "down"], volts, reset, lsb)
    assert np.max(np.abs(error)) == pytest.approx(6)


def test_drift_needs_two_conversions():
    with pytest.raises(measure.MeasureError):
        sequence.drift([20], ["up"], [0.2], 0.18, 2e-3)


# steering fit

def test_uncounted_charge_of_each_direction():
    lsb = 1.95e-3
    counts = np.array([4, 16, 8])
    lsb_up, charge_up = steering.uncounted(counts, lsb * counts - 0.05 * lsb)
    lsb_down, charge_down = steering.uncounted(-counts, -lsb * counts + 0.02 * lsb)
    assert lsb_up == pytest.approx(lsb) and lsb_down == pytest.approx(lsb)
    assert charge_up == pytest.approx(-0.05) and charge_down == pytest.approx(0.02)


def test_uncounted_fails_on_swapped_direction():
    counts = np.array([4, 16, 8])
    with pytest.raises(measure.MeasureError):
        steering.uncounted(counts, -1.95e-3 * counts)


# crossings table

def bench_log(run, bench, corner, name, text):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_crossings_command_log_is_read(tmp_path):
    run = tmp_path / "run.steering.ff_hot_low"
    bench_log(run, "steering", "ff_hot_low", "command.log",
              "steering at ff_hot_low\nlsb_up_mv = 1.9434\nuncounted_up_lsb = -0.05491\n")
    assert figures(run) == {"lsb_up_mv": 1.9434, "uncounted_up_lsb": -0.05491}


def test_crossings_failed_run_has_no_figures(tmp_path):
    run = tmp_path / "run.steering.ff_hot_low"
    bench_log(run, "steering", "ff_hot_low", "command.log",
              "Traceback (most recent call last):\nSimulationError: steering exited with 1\n")
    assert figures(run) == {}
    assert figures(tmp_path / "run.noise.ff_hot_low") == {}


def test_crossings_samples_keep_the_larger_magnitude(tmp_path):
    run = tmp_path / "run.comparator_0.2.ff_hot_low"
    bench_log(run, "comparator", "ff_hot_low", "run.log", "delay_ns = 2.2629\npedestal_mv = -0.0041884\n")
    (run / "spec" / "comparator" / "sample_1").mkdir(parents=True)
    (run / "spec" / "comparator" / "sample_1" / "run.log").write_text("delay_ns = 2.1\npedestal_mv = -0.016861\n")
    assert figures(run) == {"delay_ns": 2.2629, "pedestal_mv": -0.016861}
