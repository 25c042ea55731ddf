import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGES = Path("ihp-sg13g2") / "lane_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


# REPORTS

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no report {path}")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path} is empty")
    return text


def read_metrics(path):
    """The flow's metrics file of one stage as a dictionary."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as problem:
        raise ValueError(f"{path}: {problem}") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} holds no metrics")
    return metrics


def corner_slacks(text):
    """Worst slack (ns) of each corner and check from the corner report.

    Each line reads 'CORNER CHECK SLACK ENDPOINT'. Every corner of CORNERS
    must give both checks exactly once; a line that reads otherwise, a slack
    that is not a finite number or a corner with no path raises ValueError.
    """
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) < 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ValueError(f"corner report line {number} unread: {line!r}")
        key = (fields[0], fields[1])
        if key in slacks:
            raise ValueError(f"corner report gives {fields[1]} at {fields[0]} twice")
        if fields[2] == "none":
            raise ValueError(f"no {fields[1]} path at {fields[0]}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise ValueError(f"corner report line {number} has no slack: {line!r}") from None
        if not math.isfinite(slack):
            raise ValueError(f"corner report line {number} has slack {fields[2]}")
        slacks[key] = slack
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ValueError(f"corner report lacks {', '.join(missing)}")
    return slacks


def worst(slacks, check):
    """(slack, corner) of the lower slack of one check over the corners."""
    return min((slacks[(corner, check)], corner) for corner in CORNERS)


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise ValueError(f"metrics lack {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"metric {key} is {value!r}")
    if kind is int:
        if value != int(value) or value < 0:
            raise ValueError(f"metric {key} is {value!r}, not a count")
        return int(value)
    if not math.isfinite(value):
        raise ValueError(f"metric {key} is {value!r}")
    return float(value)


def route_violations(metrics):
    return metric(metrics, "detailedroute__route__drc_errors", int)


def antenna_figures(metrics):
    """Nets that break the antenna rule after detailed routing, and diodes added after it.

    The flow reports -1 diodes when its repair after detailed routing did not run.
    """
    violations = metric(metrics, "detailedroute__antenna__violating__nets", int)
    diodes = metric(metrics, "detailedroute__antenna_diodes_count")
    if diodes != int(diodes) or diodes < -1:
        raise ValueError(f"metric detailedroute__antenna_diodes_count is {diodes!r}")
    return violations, int(diodes)


def design_figures(metrics):
    """Standard cell count and core area (um2) of the final design."""
    return (metric(metrics, "finish__design__instance__count__stdcell", int),
            metric(metrics, "finish__design__core__area"))


def figures(work):
    """Every figure of a finished flow in the folder work."""
    reports = Path(work) / "reports" / STAGES
    logs = Path(work) / "logs" / STAGES
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    route = read_metrics(logs / "5_2_route.json")
    violations = route_violations(route)
    antenna_nets, late_diodes = antenna_figures(route)
    cells, core_area = design_figures(read_metrics(logs / "6_report.json"))
    return {"slacks": slacks, "route_violations": violations, "antenna_nets": antenna_nets,
            "late_diodes": late_diodes, "cells": cells, "core_area_um2": core_area}


# FLOW RUN
def run_flow(work):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # signoff gives a command bench one core
    environment = dict(os.environ, NUM_CORES="1")
    with open(work / "flow.log", "w") as log:
        status = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise RuntimeError(f"the flow exited with {status}, see {work / 'flow.log'}")


def main():
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    run_flow(WORK)
    result = figures(WORK)
    slacks = result["slacks"]
    setup, setup_corner = worst(slacks, "setup")
    hold, hold_corner = worst(slacks, "hold")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[(corner, 'setup')]:.4f} ns, "
              f"hold slack {slacks[(corner, 'hold')]:.4f} ns")
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"antenna_nets = {result['antenna_nets']}")
    print(f"diodes_after_routing = {result['late_diodes']}")
    print(f"cells = {result['cells']}")
    print(f"core_area_um2 = {result['core_area_um2']:.0f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as problem:
        print(f"flow bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
