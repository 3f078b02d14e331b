"""OpenROAD flow of the conversion control."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
RETIME = ROOT / "flow" / "retime.tcl"
WORK = ROOT / "build" / "flow"

# Stages of the stock flow and their time-outs in minutes
STAGES = [("synth", 5), ("floorplan", 5), ("place", 5), ("cts", 5), ("grt", 5), ("route", 15),
          ("finish", 5)]
RETIME_MINUTES = 3
QUERY_MINUTES = 1

# Threads of each tool. The machine is shared, and a fixed count keeps the routing repeatable.
THREADS = 2

# Slacks beyond this mean that the timer found no constrained path
NO_PATH_NS = 1e3


class FlowError(RuntimeError):
    """A step of the flow failed or left no readable figure."""


def progress(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


# Report parsing

def route_drc_count(report, log):
    """Violations left by the detailed router, from its DRC report and its own final count."""
    if "Complete detail routing" not in log:
        raise FlowError("the route log does not show a completed detailed routing")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    logged = int(counts[-1])

    # Count the report's entries: each names its type, its sources and a box on a layer
    entries = re.split(r"^violation type: ", report, flags=re.MULTILINE)
    if entries[0].strip():
        raise FlowError("the DRC report does not start with a violation")
    for entry in entries[1:]:
        if not re.search(r"^\s*bbox = \([-\d. ,]+\) - \([-\d. ,]+\) on Layer \S+\s*$", entry,
                         flags=re.MULTILINE):
            raise FlowError(f"a DRC report entry has no box: {entry.splitlines()[0]}")
    reported = len(entries) - 1

    if reported != logged:
        raise FlowError(f"the DRC report lists {reported} violations, the route log {logged}")
    return reported


def antenna_count(log):
    """Nets that break the antenna rule at the flow's last check after detailed routing."""
    routed = log.rfind("Complete detail routing")
    if routed < 0:
        raise FlowError("the route log does not show a completed detailed routing")
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations\.", log[routed:])
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations\.", log[routed:])
    if not nets or not pins:
        raise FlowError("the route log shows no antenna check after detailed routing")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowError("the antenna check's net and pin counts disagree")
    return int(nets[-1])


def figures(text, names):
    """Named figures printed once each as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} is not finite: {found[0]}")
        values[name] = value
    return values


def worst_slack(setup, hold):
    """The smaller of a corner's setup and hold slacks."""
    for slack in (setup, hold):
        if abs(slack) >= NO_PATH_NS:
            raise FlowError(f"slack of {slack:g} ns: no constrained path")
    return min(setup, hold)


def make_variables(text, names):
    """Values that the flow's print-NAME targets wrote."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name}: (.*)$", text, flags=re.MULTILINE)
        if len(found) != 1 or not found[0].strip():
            raise FlowError(f"the flow gives no value of {name}")
        values[name] = found[0].strip()
    return values


# Running the tools

def run(command, minutes, log, env, cwd=None):
    """Run a command to its log; fail on a non-zero exit or when it overstays its time-out."""
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                   cwd=cwd, start_new_session=True)
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            # End the whole group, since make leaves its tools running otherwise
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{Path(log).name}: no end after {minutes} minutes") from None
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{Path(log).name}: exit status {status}")


def flow_environment():
    """Environment of the tools, with a home of their own inside the work folder."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["HOME"] = str(WORK / "home")
    return env


def make_command(flow_home, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}", *targets]


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def retime(library_files, folders, corner, env):
    """Worst setup and hold slack of the routed design with one corner's library alone."""
    report = WORK / f"retime_{corner}.rpt"
    log = WORK / f"retime_{corner}.log"
    corner_env = dict(env, RETIME_LIBERTY=library_files,
                      RETIME_ODB=str(folders["RESULTS_DIR"] / "6_final.odb"),
                      RETIME_SPEF=str(folders["RESULTS_DIR"] / "6_final.spef"),
                      RETIME_SDC=str(SDC), RETIME_REPORT=str(report))
    for name in ("RETIME_ODB", "RETIME_SPEF"):
        if not Path(corner_env[name]).is_file():
            raise FlowError(f"missing {corner_env[name]}")
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(RETIME)], RETIME_MINUTES, log,
        corner_env, cwd=WORK)
    values = figures(read_text(log), ["unrouted_nets", "setup_slack_ns", "hold_slack_ns"])
    slack = worst_slack(values["setup_slack_ns"], values["hold_slack_ns"])
    progress(f"{corner}: setup {values['setup_slack_ns']:.3f} ns, hold "
             f"{values['hold_slack_ns']:.3f} ns, {report.relative_to(ROOT)}")
    return slack, int(values["unrouted_nets"])


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow in {flow_home}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # Start from empty work folders
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "home").mkdir(parents=True)
    env = flow_environment()

    # Run the stock flow stage by stage
    started = time.monotonic()
    for stage, minutes in STAGES:
        progress(f"{stage} ...")
        stage_started = time.monotonic()
        run(make_command(flow_home, stage), minutes, WORK / f"{stage}.log", env)
        progress(f"{stage} done in {time.monotonic() - stage_started:.0f} s")

    # Ask the flow where it left its views and which libraries it timed with
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    query = make_command(flow_home, "-s", *(f"print-{name}" for name in names))
    run(query, QUERY_MINUTES, WORK / "variables.log", env)
    variables = make_variables(read_text(WORK / "variables.log"), names)
    folders = {name: Path(variables[name]) for name in names[:3]}

    # Read the router's own counts
    route_log = read_text(folders["LOG_DIR"] / "5_2_route.log")
    drc = route_drc_count(read_text(folders["REPORTS_DIR"] / "5_route_drc.rpt"), route_log)
    antennas = antenna_count(route_log)
    progress(f"routing DRC {drc}, antenna {antennas}")

    # Time the routed design at each library alone
    slow, unrouted_slow = retime(variables["SLOW_LIB_FILES"], folders, "slow", env)
    fast, unrouted_fast = retime(variables["FAST_LIB_FILES"], folders, "fast", env)
    unrouted = max(unrouted_slow, unrouted_fast)
    progress(f"unrouted nets {unrouted}")
    progress(f"flow took {time.monotonic() - started:.0f} s")

    print(f"violations = {drc + antennas + unrouted}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
