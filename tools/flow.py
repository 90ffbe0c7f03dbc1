#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
WORK = PROJECT / "build" / "flow"
RUN_FOLDERS = ("logs", "objects", "reports", "results")
STAGE = Path("ihp-sg13g2") / "slicer_cal" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# slacks are written with four decimals, the metrics unrounded
AGREEMENT_NS = 2e-4


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} has no number for {name}")
    return value


def drc_count(path):
    count = 0
    for line in read_text(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{path}: unexpected line {line!r}")
    return count


def route_violations(drc_report, route_metrics):
    metrics = read_metrics(route_metrics)
    errors = metric(metrics, "detailedroute__route__drc_errors", route_metrics)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", route_metrics)
    listed = drc_count(drc_report)
    if listed != errors:
        raise ReportError(f"{drc_report} lists {listed} violations, {route_metrics} counts {errors}")
    return int(errors + antenna)


def corner_slacks(path):
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match:
            raise ReportError(f"{path}: unexpected line {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise ReportError(f"{path}: {corner} {check} given twice")
        # an unconstrained corner reports a slack of about 1e30
        if abs(value) > 1e3:
            raise ReportError(f"{path}: {corner} {check} has no constrained path")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(corner_report, finish_metrics):
    slacks = corner_slacks(corner_report)
    metrics = read_metrics(finish_metrics)
    worst = {}
    for check in CHECKS:
        worst[check] = min(slacks[corner, check] for corner in CORNERS)
        name = f"finish__timing__{check}__ws"
        overall = metric(metrics, name, finish_metrics)
        if abs(overall - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"worst {check} slack {worst[check]} of {corner_report} differs from {overall} in {name}")
    return worst


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    worst = worst_slacks(reports / "6_corner_slack.rpt", logs / "6_report.json")
    return {"route_violations": violations, "setup_slack_ns": worst["setup"], "hold_slack_ns": worst["hold"]}


def run_flow(work, flow_home):
    for name in RUN_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    home = environment.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        environment["HOME"] = str(work / "home")
        (work / "home").mkdir(exist_ok=True)

    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        "NUM_CORES=2", "finish",
    ]
    log = work / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    # make runs in the work folder, so what the flow writes to its current folder stays there
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"flow run took {wall:.0f} s wall and {cpu:.0f} s CPU, log in {log}", file=sys.stderr)
    if result.returncode != 0:
        raise ReportError(f"the flow stopped with exit status {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="Run OpenROAD-flow-scripts on slicer_cal and print its figures.")
    parser.add_argument("--read", action="store_true", help="read the reports of the last run without running")
    arguments = parser.parse_args()

    try:
        if not arguments.read:
            flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
            if not (flow_home / "Makefile").is_file():
                raise ReportError(f"no OpenROAD-flow-scripts in {flow_home}")
            if not os.environ.get("PDK_ROOT"):
                raise ReportError("PDK_ROOT is not set")
            run_flow(WORK, flow_home)
        values = figures(WORK)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
