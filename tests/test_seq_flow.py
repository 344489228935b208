import json
from pathlib import Path

import pytest

from rxfe.seq_flow import ReportError, cell_count, corner_slacks, main, route_violations, worst_slacks

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "seq_timing_slow.rpt"
FAST = CASES / "seq_timing_fast.rpt"
ROUTE = CASES / "seq_route.json"
FINISH = CASES / "seq_finish.json"


def report(corner, setup, hold):
    return f"corner {corner}\nFound 0 unannotated drivers.\nworst slack max {setup}\nworst slack min {hold}\n"


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


# known reports
def test_known_corner_reports():
    assert corner_slacks(SLOW.read_text()) == ("slow", 37.7820, 0.1461)
    assert corner_slacks(FAST.read_text()) == ("fast", 39.0961, 0.0770)


def test_known_metrics():
    assert route_violations(ROUTE) == 0
    assert cell_count(FINISH) == 82


def test_known_run_figures(capsys):
    assert main(["--route", str(ROUTE), "--finish", str(FINISH), str(SLOW), str(FAST)]) == 0
    assert figures(capsys.readouterr().out) == {
        "cells": 82,
        "route_violations": 0,
        "setup_slack_ns": 37.782,
        "hold_slack_ns": 0.077,
    }


def test_route_violations_add_drc_and_antenna(tmp_path):
    metrics = json.loads(ROUTE.read_text())
    metrics["detailedroute__route__drc_errors"] = 3
    metrics["detailedroute__antenna__violating__nets"] = 1
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert route_violations(path) == 4


# worst of two corners
@pytest.mark.parametrize("flip", [False, True])
def test_worst_setup_and_hold_from_different_corners(flip):
    rows = [("slow", 1.5, 0.30), ("fast", 2.5, 0.05)]
    if flip:
        rows.reverse()
    assert worst_slacks(rows) == ((1.5, "slow"), (0.05, "fast"))


@pytest.mark.parametrize("flip", [False, True])
def test_worst_negative_slack(flip):
    rows = [("slow", -0.4, 0.2), ("fast", 3.0, -0.02)]
    if flip:
        rows.reverse()
    assert worst_slacks(rows) == ((-0.4, "slow"), (-0.02, "fast"))


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_known_reports_in_both_orders(order, capsys):
    assert main(["--route", str(ROUTE), "--finish", str(FINISH)] + [str(path) for path in order]) == 0
    values = figures(capsys.readouterr().out)
    assert values["setup_slack_ns"] == 37.782
    assert values["hold_slack_ns"] == 0.077


def test_one_corner_is_not_enough():
    with pytest.raises(ReportError):
        worst_slacks([("slow", 1.0, 0.1)])


def test_same_corner_twice():
    with pytest.raises(ReportError):
        worst_slacks([("slow", 1.0, 0.1), ("slow", 2.0, 0.2)])


# missing or garbled sections
@pytest.mark.parametrize("text", [
    "corner slow\nworst slack max 1.0\n",
    "corner slow\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack min 0.1\n",
    "corner slow\ncorner fast\nworst slack max 1.0\nworst slack min 0.1\n",
    report("slow", "INF", 0.1),
    report("slow", 1.0, "nan"),
    report("slow", "1.0ns", 0.1),
    report("slow", 1.0, 0.1) + "worst slack min 0.2\n",
    report("slow", 1.0, 0.1) + "Warning: There are 11 unconstrained endpoints.\n",
    "",
])
def test_garbled_corner_report(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


@pytest.mark.parametrize("content", [
    None,
    "",
    "{not json",
    "[1, 2]",
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": 0.5, "detailedroute__antenna__violating__nets": 0}',
])
def test_garbled_route_metrics(tmp_path, content):
    path = tmp_path / "route.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ReportError):
        route_violations(path)


def test_missing_cell_count(tmp_path):
    path = tmp_path / "finish.json"
    path.write_text('{"finish__design__instance__count": 82}')
    with pytest.raises(ReportError):
        cell_count(path)


def test_missing_corner_report_prints_no_figure(tmp_path, capsys):
    status = main(["--route", str(ROUTE), "--finish", str(FINISH), str(SLOW), str(tmp_path / "fast.rpt")])
    captured = capsys.readouterr()
    assert status == 1
    assert figures(captured.out) == {}
    assert "no such report" in captured.err


def test_garbled_corner_report_prints_no_figure(tmp_path, capsys):
    path = tmp_path / "fast.rpt"
    path.write_text(report("fast", 2.0, "-"))
    assert main(["--route", str(ROUTE), "--finish", str(FINISH), str(SLOW), str(path)]) == 1
    assert figures(capsys.readouterr().out) == {}
