#!/usr/bin/env python3
"""Takes trim_ctrl through the stock OpenROAD flow and prints its worst slacks and route violations."""

import argparse
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup_slack_ns", "min": "hold_slack_ns"}
STAGES = pathlib.Path("ihp-sg13g2") / "trim_ctrl" / "base"
CORNER_REPORT = pathlib.Path("reports") / STAGES / "6_finish_corners.rpt"
ROUTE_METRICS = pathlib.Path("logs") / STAGES / "5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
# The flow takes about a minute. A run past this limit has hung, and fails.
RUN_LIMIT_S = 1800
# Four decimals in the report, so a difference may round by one step twice
ROUNDING_NS = 2e-4

HEADER = re.compile(r"finish corner (\S+) report_checks -path_delay (\S+)")
NUMBER = r"(-?\d+(?:\.\d+)?)"
SLACK = re.compile(rf"\s*{NUMBER}\s+slack \((MET|VIOLATED)\)\s*")
REQUIRED = re.compile(rf"\s*{NUMBER}\s+data required time\s*")
ARRIVAL = re.compile(rf"\s*{NUMBER}\s+data arrival time\s*")


class FlowError(Exception):
    pass


def path_slack(lines, corner, delay):
    """The slack of one path, checked against its arrival and required times."""
    text = "\n".join(lines)
    if f"Path Type: {delay}" not in lines:
        raise FlowError(f"a path in the {corner} {delay} section is not of type {delay}")
    if f"Corner: {corner}" not in lines:
        raise FlowError(f"a path in the {corner} {delay} section is not at corner {corner}")
    slacks = [line for line in lines if "slack" in line]
    if len(slacks) != 1:
        raise FlowError(f"a path at {corner} {delay} has {len(slacks)} slack lines")
    match = SLACK.fullmatch(slacks[0])
    if match is None:
        raise FlowError(f"garbled slack: {slacks[0].strip()!r}")
    slack = float(match.group(1))
    if (match.group(2) == "MET") != (slack >= 0):
        raise FlowError(f"slack {slack} marked {match.group(2)}")
    required = [float(m.group(1)) for m in map(REQUIRED.fullmatch, lines) if m]
    arrival = [float(m.group(1)) for m in map(ARRIVAL.fullmatch, lines) if m]
    if not required or not arrival:
        raise FlowError(f"a path at {corner} {delay} lacks its required or arrival time:\n{text}")
    # The summary repeats both times, the arrival time negated.
    margin = required[0] - arrival[0] if delay == "max" else arrival[0] - required[0]
    if abs(margin - slack) > ROUNDING_NS:
        raise FlowError(f"slack {slack} at {corner} {delay} is not its required and arrival "
                        f"times' difference {margin:.4f}")
    return slack


def corner_slacks(text):
    """Returns {(corner, delay): worst slack} from the corners' report."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("finish corner"):
            match = HEADER.fullmatch(line.strip())
            if match is None or match.group(2) not in CHECKS:
                raise FlowError(f"garbled section header: {line.strip()!r}")
            current = (match.group(1), match.group(2))
            if current in sections:
                raise FlowError(f"section {current} appears twice")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)

    slacks = {}
    for (corner, delay), lines in sections.items():
        paths = []
        for line in lines:
            if line.startswith("Startpoint:"):
                paths.append([])
            if paths:
                paths[-1].append(line.strip())
        if not paths:
            raise FlowError(f"no path in the {corner} {delay} section")
        slacks[corner, delay] = min(path_slack(path, corner, delay) for path in paths)

    missing = [f"{corner} {delay}" for corner in CORNERS for delay in CHECKS
               if (corner, delay) not in slacks]
    if missing:
        raise FlowError(f"missing section: {', '.join(missing)}")
    return slacks


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"the route metrics lack {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"garbled {ROUTE_KEY}: {count!r}")
    return count


def figures(report_path, metrics_path):
    """The worst over the corners, from the flow's own reports."""
    try:
        report = pathlib.Path(report_path).read_text()
        metrics = pathlib.Path(metrics_path).read_text()
    except OSError as error:
        raise FlowError(f"missing report: {error}") from error
    slacks = corner_slacks(report)
    result = {name: min(slacks[corner, delay] for corner in CORNERS)
              for delay, name in CHECKS.items()}
    if not all(math.isfinite(value) for value in result.values()):
        raise FlowError(f"slack not finite: {result}")
    result["route_violations"] = route_violations(metrics)
    return result


def flow_command(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at FLOW_HOME={flow_home!r}")
    if shutil.which("make") is None:
        raise FlowError("make is not installed")
    return ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]


def run_flow(folder, command, limit_s=RUN_LIMIT_S):
    """Runs the flow afresh in folder, its output in flow.log."""
    for name in FLOW_FOLDERS:
        shutil.rmtree(folder / name, ignore_errors=True)
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        try:
            run = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                 stdin=subprocess.DEVNULL, timeout=limit_s)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"the flow ran over {limit_s} s (log: {log_path})") from error
    if run.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"the flow stopped with code {run.returncode} (log: {log_path}):\n"
                        + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run trim_ctrl through the stock OpenROAD flow in FOLDER and print the worst "
                    "setup and hold slack over the slow and fast corners and the detailed "
                    "router's violations. Exits non-zero, with no figure, when the flow or a "
                    "report fails.")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(folder, flow_command(folder))
        result = figures(folder / CORNER_REPORT, folder / ROUTE_METRICS)
    except FlowError as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name in CHECKS.values():
        print(f"{name} = {result[name]:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
