import json
from pathlib import Path

import pytest

from bunlo.logic import (FLOW_STAGE, ReportError, flow_figures, main, read_corner_slack, read_reset_log,
                         read_results, worst_slack)

CASES = Path(__file__).resolve().parent / "cases" / "logic"
CORNER_REPORT = (CASES / "corner_slack.rpt").read_text()


# COCOTB RESULTS

def test_results_known_answer():
    tests, failed = read_results(CASES / "results_mixed.xml")
    assert tests == 4
    assert failed == ["first_fail/code=3", "tm_drop/drop_edge=40", "late_settling"]


def test_results_all_passed():
    assert read_results(CASES / "results_passed.xml") == (2, [])


@pytest.mark.parametrize("name", ["results_truncated.xml", "results_empty.xml", "results_absent.xml"])
def test_results_unusable(name):
    with pytest.raises(ReportError):
        read_results(CASES / name)


def test_results_command_line(capsys):
    assert main(["rtl", str(CASES / "results_mixed.xml")]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 3", "tests = 4"]
    assert main(["rtl", str(CASES / "results_truncated.xml")]) == 1


# RESET LOG

def test_reset_known_answers():
    assert read_reset_log((CASES / "reset_clean.log").read_text()) == 0
    assert read_reset_log((CASES / "reset_unknown.log").read_text()) == 2


def test_reset_cut_short():
    with pytest.raises(ReportError, match="no unknown_outputs"):
        read_reset_log((CASES / "reset_cut.log").read_text())


def test_reset_too_few_clocks():
    with pytest.raises(ReportError, match="fewer than"):
        read_reset_log((CASES / "reset_clean.log").read_text(), least_clocks=200)


def test_reset_command_line(capsys):
    assert main(["reset", str(CASES / "reset_unknown.log")]) == 0
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 2"]
    assert main(["reset", str(CASES / "reset_cut.log")]) == 1
    assert main(["reset", str(CASES / "reset_absent.log")]) == 1


# CORNER SLACK

def test_corner_slack_known_answer():
    slack = read_corner_slack(CORNER_REPORT)
    assert slack["slow"]["setup"] == {"asynchronous": 7998.0859, "clk": 7997.1772}
    assert slack["fast"]["hold"] == {"asynchronous": 0.2625, "clk": 0.1021}
    assert worst_slack(slack, "setup") == 7997.1772
    assert worst_slack(slack, "hold") == 0.1021


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


def test_worst_corner_either_order():
    # The slow corner holds the worst setup and the fast one the worst hold; with the corners'
    # names exchanged the same values must still be picked.
    slack = read_corner_slack(swap(CORNER_REPORT, "corner slow", "corner fast"))
    assert worst_slack(slack, "setup") == 7997.1772
    assert worst_slack(slack, "hold") == 0.1021


def test_worst_group_either_order():
    text = CORNER_REPORT.replace("0.8896", "-0.3000")
    assert worst_slack(read_corner_slack(text), "hold") == -0.3
    text = swap(CORNER_REPORT, "asynchronous  ", "clk           ").replace("0.8896", "-0.3000")
    assert worst_slack(read_corner_slack(text), "hold") == -0.3


@pytest.mark.parametrize("edit", [
    lambda text: text.split("corner fast")[0],
    lambda text: text.replace("0.1021", "0.1O21"),
    lambda text: text.replace("0.1021", "nan"),
    lambda text: text.replace("clk                                     0.1021\n", ""),
    lambda text: text + "Group                                    Slack\n",
    lambda text: text.replace("corner slow", "slow"),
    lambda text: text + "corner slow\n",
    lambda text: "",
])
def test_corner_slack_garbled(edit):
    with pytest.raises(ReportError):
        read_corner_slack(edit(CORNER_REPORT))


# FLOW FIGURES

FINAL_METRICS = {
    "finish__timing__setup__ws": 7997.18,
    "finish__timing__hold__ws": 0.10206,
    "finish__design__core__area": 2477.38,
    "finish__design__instance__count__stdcell": 128,
}


def flow_folder(root, final=FINAL_METRICS, route_errors=0, report=CORNER_REPORT):
    logs = root / "logs" / FLOW_STAGE
    reports = root / "reports" / FLOW_STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": route_errors}))
    (logs / "6_report.json").write_text(json.dumps(final))
    (reports / "6_corner_slack.rpt").write_text(report)
    return root


def test_flow_known_answer(tmp_path):
    figures = flow_figures(flow_folder(tmp_path, route_errors=3))
    assert figures == {"route_violations": 3, "setup_slack_ns": 7997.1772, "hold_slack_ns": 0.1021,
                       "area_um2": 2477.38, "cells": 128}


def test_flow_metrics_disagree(tmp_path):
    with pytest.raises(ReportError, match="hold slack"):
        flow_figures(flow_folder(tmp_path, final={**FINAL_METRICS, "finish__timing__hold__ws": 0.2021}))


@pytest.mark.parametrize("final", [
    {key: value for key, value in FINAL_METRICS.items() if key != "finish__design__core__area"},
    {**FINAL_METRICS, "finish__timing__setup__ws": "N/A"},
    {**FINAL_METRICS, "finish__design__instance__count__stdcell": float("inf")},
])
def test_flow_metric_unusable(tmp_path, final):
    with pytest.raises(ReportError):
        flow_figures(flow_folder(tmp_path, final=final))


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json", "6_corner_slack.rpt"])
def test_flow_report_missing(tmp_path, name):
    root = flow_folder(tmp_path)
    next(root.rglob(name)).unlink()
    with pytest.raises(ReportError, match="no report"):
        flow_figures(root)
    assert main(["flow", str(root)]) == 1


def test_flow_report_garbled(tmp_path):
    root = flow_folder(tmp_path)
    (root / "logs" / FLOW_STAGE / "6_report.json").write_text('{"finish__timing__setup__ws": 79')
    with pytest.raises(ReportError, match="unreadable"):
        flow_figures(root)

