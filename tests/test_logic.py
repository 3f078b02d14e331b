"""Tests of the logic bench's plan, its readers and the benches themselves."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ondeltaramp import logic
from ondeltaramp.conversion import K, Analog, Channel, constant, read_window

ROOT = Path(__file__).resolve().parents[1]
LSB = 2e-3
RESET = 0.18


def ideal_channel():
    analog = Analog(step_up=constant(LSB), step_down=constant(LSB), offset=constant(0.0), phase_up=0.5,
                    phase_down=0.5, reset_level=RESET)
    return Channel(analog, n_max=512, c_max=8)


def plan_rows(path):
    lines = path.read_text().splitlines()
    cases, checks, n_max, c_max = (int(word) for word in lines[0].split())
    found = {}
    index = 1
    for _ in range(cases):
        words = lines[index].split()
        count = int(words[-1])
        found[words[0]] = [line.split() for line in lines[index + 1:index + 1 + count]]
        index += 1 + count
    assert index == len(lines)
    return checks, n_max, c_max, found


# forced sign decision of the model

def test_forced_sign_ramps_k_counts_against_the_comparator():
    channel = ideal_channel()
    channel.convert(RESET + 30.3 * LSB)
    state = channel.state
    row = channel.convert(channel.vint - 0.02 * LSB, sign=True)
    assert row.up and row.counts == K and row.state == state + K


def test_default_sign_follows_vint():
    forced = ideal_channel()
    plain = ideal_channel()
    for channel in (forced, plain):
        channel.convert(RESET + 30.3 * LSB)
    assert not plain.convert(plain.vint - 0.02 * LSB).up
    assert not forced.convert(forced.vint - 0.02 * LSB, sign=None).up


# case writer

def test_plan_holds_every_case_with_the_models_codes(tmp_path):
    path = tmp_path / "plan.txt"
    checks = logic.write_plan(path, logic.cases(), 512, 8)
    planned, n_max, c_max, rows = plan_rows(path)
    assert (planned, n_max, c_max) == (checks, 512, 8)
    assert {f"step_{size}" for size in logic.STEP_SIZES} <= set(rows)

    # Saturation reports an end of the range and resets the next row
    top = rows["saturate_top"]
    assert [row[6] for row in top[1:3]] == ["255", "40"] and top[2][7] == "1"
    bottom = rows["saturate_bottom"]
    assert [row[6] for row in bottom[1:4]] == ["0", "0", "30"]
    assert [row[7] for row in bottom[1:4]] == ["0", "1", "1"]

    # A conversion cut short by rst_n reports nothing, and the next row resets
    aborted = rows["reset_in_row"]
    assert aborted[2][3] == "1" and aborted[2][5] == "0" and aborted[3][7] == "1"

    # The first row after rst_n resets without frame_start
    assert rows["no_frame_start"][0][2] == "0" and rows["no_frame_start"][0][7] == "1"

    # Reset rows every C_MAX conversions
    bound = rows["conversions_bound"]
    assert [index for index, row in enumerate(bound) if row[7] == "1"] == [0, 8, 16]


def test_forced_rows_report_where_vint_stands():
    # Each ramp of K counts leaves VINT about K counts past the code it reports, so a sample at VINT
    # steps the code by K each row
    expected = logic.expect(next(case for case in logic.cases() if case.name == "early_flip_forced"), 512, 8)
    assert [code for _, _, _, code, _ in expected] == [80, 80 + K, 80 + 2 * K, 80 + K, 80 + 2 * K]


def test_plan_follows_the_window(tmp_path):
    path = tmp_path / "plan.txt"
    logic.write_plan(path, logic.cases(), 300, 4)
    _, n_max, c_max, rows = plan_rows(path)
    assert (n_max, c_max) == (300, 4)
    bound = rows["conversions_bound"]
    assert [index for index, row in enumerate(bound) if row[7] == "1"] == [0, 4, 8, 12, 16]


# readers of the outputs

BENCH_OUTPUT = """case step_0: 5 rows, 0 failures
FAIL saturate_top row 1: code 0, expected 255
FAIL saturate_top row 3: code 0, expected 255
case saturate_top: 6 rows, 2 failures
checks = 40
failures = 2
"""


def test_bench_output_known_answer():
    assert logic.read_bench(BENCH_OUTPUT, 40) == 2


@pytest.mark.parametrize("text", [
    BENCH_OUTPUT.rsplit("failures", 1)[0],
    BENCH_OUTPUT.replace("failures = 2", "failures = two"),
    BENCH_OUTPUT.replace("failures = 2", "failures = 1"),
    BENCH_OUTPUT.replace("checks = 40", "checks = 39"),
    BENCH_OUTPUT + "failures = 0\n",
    "",
])
def test_truncated_or_garbled_bench_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_bench(text, 40)


def test_reset_output_known_answer_and_truncation():
    text = "unknown output bit 3 just after reset\nchecked_outputs = 16\nunknown_outputs = 1\n"
    assert logic.read_reset(text, 16) == 1
    with pytest.raises(logic.BenchError):
        logic.read_reset(text.replace("unknown_outputs = 1\n", ""), 16)
    with pytest.raises(logic.BenchError):
        logic.read_reset(text.replace("checked_outputs = 16", "checked_outputs = 8"), 16)


# the benches themselves

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    n_max, c_max = read_window(ROOT / "cells" / "window.spice")
    return folder, logic.compile_bench(ROOT, folder, n_max, c_max), n_max, c_max


def test_bench_passes_on_the_design(built):
    folder, binary, n_max, c_max = built
    plan = folder / "plan.txt"
    planned = logic.write_plan(plan, logic.cases(), n_max, c_max)
    output = logic.run([str(binary), f"+plan={plan}"], folder, logic.RUN_SECONDS, "logic bench")
    assert logic.read_bench(output, planned) == 0


def test_bench_catches_a_wrong_code(built):
    folder, binary, n_max, c_max = built
    plan = folder / "wrong.txt"
    planned = logic.write_plan(plan, logic.cases(), n_max, c_max)
    lines = plan.read_text().splitlines()
    step = lines.index(next(line for line in lines if line.startswith("step_5 ")))
    words = lines[step + 2].split()
    words[6] = str(int(words[6]) + 1)
    lines[step + 2] = " ".join(words)
    plan.write_text("\n".join(lines) + "\n")
    output = logic.run([str(binary), f"+plan={plan}"], folder, logic.RUN_SECONDS, "logic bench")
    assert logic.read_bench(output, planned) == 1
    assert "FAIL step_5 row 1: code" in output


def test_command_prints_both_figures(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ondeltaramp.logic", str(tmp_path)], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_reset_test_counts_an_uninitialised_output(tmp_path):
    patch = ROOT / "tests" / "cases" / "reset_code_uninitialised.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    run = tmp_path / "run"
    run.mkdir()
    assert logic.run_reset_test(ROOT, run, 512, 8) == 0
    assert logic.run_reset_test(tmp_path, run, 512, 8) == 8
