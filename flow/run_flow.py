#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py    stock OpenROAD flow of the search logic
# ----------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
WORK     = Path("build/flow")
CONFIG   = "flow/osc_sar/config.mk"
SDC      = "flow/osc_sar/constraint.sdc"
TIMING   = "flow/osc_sar/corner_timing.tcl"
DESIGN   = "osc_sar"
PLATFORM = "ihp-sg13g2"
CORES    = 1
CORNERS  = ("slow", "fast")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
def make_command(flow_home, *targets):
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def flow_variable(flow_home, name, env):
    result = subprocess.run(make_command(flow_home, f"print-{name}"),
                            capture_output=True, text=True, env=env)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not give {name}")
    paths = match.group(1).split()
    for path in paths:
        if not Path(path).is_file():
            raise FlowError(f"{name} names {path}, which is missing")
    return paths


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def route_violations(logs, reports):
    if not (reports / "5_route_drc.rpt").is_file():
        raise FlowError("the detailed route's DRC report is missing")
    metrics = json.loads((logs / "5_2_route.json").read_text())
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FlowError("the detailed route's DRC count is missing from 5_2_route.json")
    return count


def corner_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            value = float(match.group(2))
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{match.group(1)} reads {match.group(2)} in {log}")
            figures[match.group(1)] = value
    expected = {"unannotated_drivers", "setup_slack_ns", "hold_slack_ns", "slew_violations",
                "capacitance_violations", "fanout_violations", "antenna_violations", "end"}
    if set(figures) != expected:
        raise FlowError(f"{log} lacks {sorted(expected - set(figures))}")
    if figures["unannotated_drivers"] != 0:
        raise FlowError(f"nets without parasitics in {log}")
    return figures


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def main():
    os.chdir(ROOT)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    # Every run starts clean, so no stage is taken from an older source.
    shutil.rmtree(WORK, ignore_errors=True)
    scratch = WORK / "scratch"
    scratch.mkdir(parents=True)
    scratch.chmod(0o700)

    # Yosys' Liberty cache and Qt's runtime folder would land in /tmp.
    env = dict(os.environ, TMPDIR=str(scratch.resolve()), XDG_RUNTIME_DIR=str(scratch.resolve()))

    run(make_command(flow_home, "finish"), WORK / "flow.log", env)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs    = WORK / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Routed result at each kit corner, one session each
    openroad = flow_variable(flow_home, "OPENROAD_EXE", env)[0]
    figures = {}
    for corner in CORNERS:
        liberty = flow_variable(flow_home, f"{corner.upper()}_LIB_FILES", env)
        corner_env = dict(env, TIMING_LIBERTY=" ".join(liberty), TIMING_SDC=SDC,
                          TIMING_DB=str(results / "6_final.odb"),
                          TIMING_SPEF=str(results / "6_final.spef"))
        log = WORK / f"timing_{corner}.log"
        run([openroad, "-exit", "-no_init", "-threads", "1", TIMING], log, corner_env)
        figures[corner] = corner_figures(log)

    # Counted: the detailed route's DRC violations, the final layout's antenna
    # violations, and its max slew, capacitance and fanout violations at both
    # corners. Antennas don't depend on the corner, so they count once.
    violations = route_violations(logs, reports)
    violations += int(max(figures[corner]["antenna_violations"] for corner in CORNERS))
    for corner in CORNERS:
        violations += int(figures[corner]["slew_violations"]
                          + figures[corner]["capacitance_violations"]
                          + figures[corner]["fanout_violations"])

    # Worst of setup (recovery too) and hold (removal too), 5 % derate from the SDC
    slack = {corner: min(figures[corner]["setup_slack_ns"], figures[corner]["hold_slack_ns"])
             for corner in CORNERS}

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
