"""Tests of the flow's report reading."""

from pathlib import Path

import pytest

from ondeltaramp import flow
from ondeltaramp.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text(errors="replace")


# routing DRC

def test_drc_count_of_report_excerpt():
    assert flow.route_drc_count(case("route_drc.rpt"), case("route.log")) == 5


def test_empty_drc_report_after_clean_routing_is_zero():
    log = case("route.log").replace("Number of violations = 5.", "Number of violations = 0.")
    assert flow.route_drc_count("", log) == 0


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError):
        flow.route_drc_count(case("route_drc_truncated.rpt"), case("route.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.route_drc_count(case("route_drc_garbled.rpt"), case("route.log"))


def test_drc_report_against_other_count_fails():
    log = case("route.log").replace("Number of violations = 5.", "Number of violations = 7.")
    with pytest.raises(FlowError):
        flow.route_drc_count(case("route_drc.rpt"), log)


def test_unfinished_routing_fails():
    log = case("route.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(FlowError):
        flow.route_drc_count("", log)


# antenna check

def test_antenna_count_is_the_last_check():
    assert flow.antenna_count(case("route.log")) == 1


def test_log_without_antenna_check_fails():
    log = case("route.log").split("[INFO DRT-0180]")[0]
    with pytest.raises(FlowError):
        flow.antenna_count(log)


# retiming figures

def test_retime_figures():
    values = flow.figures(case("retime_slow.log"),
                          ["unrouted_nets", "setup_slack_ns", "hold_slack_ns"])
    assert values == {"unrouted_nets": 0, "setup_slack_ns": 0.3514, "hold_slack_ns": 0.8115}


def test_missing_figure_fails():
    text = case("retime_slow.log").replace("hold_slack_ns", "hold_slack")
    with pytest.raises(FlowError):
        flow.figures(text, ["setup_slack_ns", "hold_slack_ns"])


@pytest.mark.parametrize("value", ["nan", "INF", "0.35.1", ""])
def test_garbled_figure_fails(value):
    text = case("retime_slow.log").replace("= 0.3514", f"= {value}")
    with pytest.raises(FlowError):
        flow.figures(text, ["setup_slack_ns"])


def test_truncated_retime_output_fails():
    text = case("retime_slow.log").split("setup_slack_ns")[0]
    with pytest.raises(FlowError):
        flow.figures(text, ["unrouted_nets", "setup_slack_ns", "hold_slack_ns"])


# worst slack

@pytest.mark.parametrize("setup, hold, worst", [
    (0.35, 0.18, 0.18), (0.18, 0.35, 0.18), (-0.2, 0.5, -0.2), (0.5, -0.2, -0.2)])
def test_worst_slack_either_order(setup, hold, worst):
    assert flow.worst_slack(setup, hold) == worst


def test_slack_without_constrained_path_fails():
    with pytest.raises(FlowError):
        flow.worst_slack(1e30, 0.2)


# flow variables

def test_make_variables():
    text = "RESULTS_DIR: /work/build/flow/results\nSLOW_LIB_FILES: a.lib b.lib\n"
    values = flow.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values["SLOW_LIB_FILES"] == "a.lib b.lib"


def test_empty_make_variable_fails():
    with pytest.raises(FlowError):
        flow.make_variables("FAST_LIB_FILES: \n", ["FAST_LIB_FILES"])


# tool runs

def test_failing_tool_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.run(["false"], 1, tmp_path / "false.log", env=None)


def test_tool_past_its_time_out_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.run(["sleep", "30"], 0.02, tmp_path / "sleep.log", env=None)
