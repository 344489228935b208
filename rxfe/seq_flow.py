"""Figures of the sequencer's flow run: route violations, cell count and the worst slacks over its corners."""

import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def read_metrics(path, keys):
    """Integer values of the given keys in one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        values[key] = value
    return values


def route_violations(path):
    """Detailed router's DRC count plus the nets that still break the antenna rule."""
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    return sum(read_metrics(path, keys).values())


def cell_count(path):
    """Instances of the finished block, taps included and fillers left out."""
    key = "finish__design__instance__count__stdcell"
    return read_metrics(path, [key])[key]


SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)

# check_setup's warnings, such as unconstrained endpoints, leave paths out of the worst slack
UNTIMED = re.compile(r"^Warning: There (is|are) .*$", re.MULTILINE)


def corner_slacks(text, source="report"):
    """Corner name, setup and hold slack (ns) of one corner's timing report."""
    corners = CORNER.findall(text)
    if len(corners) != 1:
        raise ReportError(f"{source}: {len(corners)} corner lines, expected one")
    untimed = UNTIMED.search(text)
    if untimed:
        raise ReportError(f"{source}: check_setup reports '{untimed.group(0)}'")
    slacks = {}
    for kind, value in SLACK.findall(text):
        if kind in slacks:
            raise ReportError(f"{source}: worst slack {kind} given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst slack {kind} reads '{value}'") from None
        if not math.isfinite(number):
            raise ReportError(f"{source}: worst slack {kind} reads '{value}'")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{source}: no worst slack {kind}")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Least setup and least hold slack over (corner, setup, hold) rows, each with its corner."""
    if len(reports) < 2:
        raise ReportError(f"{len(reports)} corner reports, expected a slow and a fast one")
    names = [corner for corner, _, _ in reports]
    if len(set(names)) != len(names):
        raise ReportError(f"corners given twice: {', '.join(names)}")
    setup = min(reports, key=lambda row: row[1])
    hold = min(reports, key=lambda row: row[2])
    return (setup[1], setup[0]), (hold[2], hold[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed route step (5_2_route.json)")
    parser.add_argument("--finish", required=True, help="metrics of the final report step (6_report.json)")
    parser.add_argument("timing", nargs="+", help="timing report of each corner")
    options = parser.parse_args(argv)
    try:
        violations = route_violations(options.route)
        cells = cell_count(options.finish)
        reports = [corner_slacks(read_text(path), path) for path in options.timing]
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(reports)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for corner, corner_setup, corner_hold in reports:
        print(f"corner {corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"cells = {cells}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
