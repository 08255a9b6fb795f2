#!/usr/bin/env python3
"""OpenROAD flow report reader."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("sky130hd") / "trim_ctrl" / "base"
ROUTE_METRICS = Path("logs") / RUN / "5_2_route.json"
FINAL_METRICS = Path("logs") / RUN / "6_report.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
CELL_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"

SECTION = re.compile(r"^== (\w+) ==$")
CORNER_LINE = re.compile(r"^corner (\S+)$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
SECTION_CHECK = {"setup": "max", "hold": "min"}


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not a finite number")
    return value


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report not found")
    return path.read_text()


def read_metric(path, key):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is '{value}', not a number")
    return number(str(value), f"{path}: {key}")


def read_route_violations(path):
    value = read_metric(path, ROUTE_KEY)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {ROUTE_KEY} is {value}, not a count")
    return int(value)


def read_slack(path, corner):
    """Worst setup and hold slack in ns of one corner's report."""
    corners = []
    section = None
    slack = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        match = CORNER_LINE.match(line)
        if match:
            corners.append(match.group(1))
            continue
        match = SECTION.match(line)
        if match:
            section = match.group(1)
            continue
        if section in SECTION_CHECK and line.startswith("worst slack"):
            match = WORST_LINE.match(line)
            if not match:
                raise FlowError(f"{path}: unreadable line '{line}'")
            if match.group(1) != SECTION_CHECK[section]:
                raise FlowError(f"{path}: '{line}' in the {section} section")
            if section in slack:
                raise FlowError(f"{path}: two worst slacks in the {section} section")
            slack[section] = number(match.group(2), f"{path}: {section} slack")

    # Check the report's corner and sections
    if corners != [corner]:
        raise FlowError(f"{path}: corner {corners or 'missing'}, expected {corner}")
    for name in SECTION_CHECK:
        if name not in slack:
            raise FlowError(f"{path}: no worst slack in a {name} section")
    return slack["setup"], slack["hold"]


def read_run(work):
    work = Path(work)
    figures = {"route_violations": read_route_violations(work / ROUTE_METRICS)}
    for corner in CORNERS:
        setup, hold = read_slack(work / "timing" / f"{corner}.rpt", corner)
        figures[f"{corner}_setup_slack_ns"] = setup
        figures[f"{corner}_hold_slack_ns"] = hold
    figures["setup_slack_ns"] = min(figures[f"{corner}_setup_slack_ns"] for corner in CORNERS)
    figures["hold_slack_ns"] = min(figures[f"{corner}_hold_slack_ns"] for corner in CORNERS)
    figures["cell_count"] = int(read_metric(work / FINAL_METRICS, CELL_KEY))
    figures["area_um2"] = read_metric(work / FINAL_METRICS, AREA_KEY)
    return figures


def format_figures(figures):
    order = ["route_violations", "setup_slack_ns", "hold_slack_ns"]
    order += [f"{corner}_{kind}_slack_ns" for corner in CORNERS for kind in SECTION_CHECK]
    order += ["cell_count", "area_um2"]
    lines = []
    for name in order:
        value = figures[name]
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: flow.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_run(argv[1])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
