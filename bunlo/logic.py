import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_STAGE = "sky130hd/selftest/base"
CORNERS = ("slow", "fast")
RESET_LEAST_CLOCKS = 100  # a whole run after reset


class ReportError(Exception):
    pass


# COCOTB RESULTS

def read_results(path):
    """Tests run and names of the failed ones, from a cocotb xUnit results file."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise ReportError(f"{path}: no results file") from None
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: unreadable results ({error})") from None

    cases = root.findall(".//testcase")
    if not cases:
        raise ReportError(f"{path}: no test cases")
    failed = []
    for case in cases:
        name = case.get("name")
        if not name:
            raise ReportError(f"{path}: a test case without a name")

        # A skipped test did not run, so it counts as failed.
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.append(name)
    return len(cases), failed


# RESET TEST

RESET_LINE = re.compile(r"^(unknown_outputs|checked_clocks) = (\d+)$")


def read_reset_log(text, least_clocks=1):
    """Unknown output bits counted by the reset testbench, from its log."""
    figures = {}
    for line in text.splitlines():
        match = RESET_LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise ReportError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    for key in ("unknown_outputs", "checked_clocks"):
        if key not in figures:
            raise ReportError(f"reset log has no {key}")
    if figures["checked_clocks"] < least_clocks:
        raise ReportError(f"reset test checked {figures['checked_clocks']} clocks, fewer than {least_clocks}")
    return figures["unknown_outputs"]


# FLOW REPORTS

def metric(metrics, key, source):
    if key not in metrics:
        raise ReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{source}: {key} is {value!r}")
    return float(value)


def read_json(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ReportError(f"{path}: no report") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable report ({error})") from None


GROUP_LINE = re.compile(r"^(\S+)\s+(\S+)$")
SLACK_AGREEMENT_NS = 0.01  # the metrics round slack to fewer digits than the corner report


def read_corner_slack(text, corners=CORNERS, groups=("clk",)):
    """Slack of each path group, setup then hold, for each corner of the flow's corner report."""
    slack = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("corner "):
            corner = line.split(None, 1)[1]
            if corner in slack:
                raise ReportError(f"corner {corner} reported twice")
            slack[corner] = []
        elif line.split() == ["Group", "Slack"]:
            if corner is None:
                raise ReportError("a slack table before any corner")
            slack[corner].append({})
        elif set(line) == {"-"}:
            continue
        else:
            match = GROUP_LINE.match(line)
            if corner is None or not slack[corner] or not match:
                raise ReportError(f"unexpected line '{line}'")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"unreadable slack in '{line}'") from None
            if not math.isfinite(value):
                raise ReportError(f"slack {value} in '{line}'")
            slack[corner][-1][match.group(1)] = value

    for corner in corners:
        tables = slack.get(corner)
        if tables is None:
            raise ReportError(f"no corner {corner}")
        if len(tables) != 2 or not all(tables):
            raise ReportError(f"corner {corner} needs a setup and a hold table with paths, has {len(tables)}")
        for check, table in zip(("setup", "hold"), tables):
            missing = [group for group in groups if group not in table]
            if missing:
                raise ReportError(f"corner {corner} has no {check} slack for {' '.join(missing)}")
    return {corner: {"setup": slack[corner][0], "hold": slack[corner][1]} for corner in corners}


def worst_slack(slack, check):
    """Lowest slack of a check over every corner and path group."""
    return min(min(groups[check].values()) for groups in slack.values())


def flow_figures(work):
    """Figures of the routed controller from the flow's own reports under work."""
    logs = Path(work) / "logs" / FLOW_STAGE
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    corner_report = Path(work) / "reports" / FLOW_STAGE / "6_corner_slack.rpt"
    route_metrics = read_json(route)
    final_metrics = read_json(final)
    try:
        slack = read_corner_slack(corner_report.read_text())
    except FileNotFoundError:
        raise ReportError(f"{corner_report}: no report") from None
    except ReportError as error:
        raise ReportError(f"{corner_report}: {error}") from None

    figures = {"route_violations": int(metric(route_metrics, "detailedroute__route__drc_errors", route))}
    for check in ("setup", "hold"):
        worst = worst_slack(slack, check)
        overall = metric(final_metrics, f"finish__timing__{check}__ws", final)
        if abs(worst - overall) > SLACK_AGREEMENT_NS:
            raise ReportError(f"{corner_report}: worst {check} slack {worst} ns, the metrics have {overall} ns")
        figures[f"{check}_slack_ns"] = worst
    figures["area_um2"] = metric(final_metrics, "finish__design__core__area", final)
    figures["cells"] = int(metric(final_metrics, "finish__design__instance__count__stdcell", final))
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bunlo.logic")
    parser.add_argument("report", choices=("rtl", "reset", "flow"))
    parser.add_argument("path", type=Path)
    args = parser.parse_args(argv)
    try:
        if args.report == "rtl":
            tests, failed = read_results(args.path)
            for name in failed:
                print(f"rtl: failed {name}", file=sys.stderr)
            print(f"failures = {len(failed)}")
            print(f"tests = {tests}")
        elif args.report == "reset":
            print(f"unknown_outputs = {read_reset_log(args.path.read_text(), RESET_LEAST_CLOCKS)}")
        else:
            figures = flow_figures(args.path)
            print(f"route_violations = {figures['route_violations']}")
            print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
            print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
            print(f"area_um2 = {figures['area_um2']:.1f}")
            print(f"cells = {figures['cells']}")
    except (ReportError, OSError) as error:
        print(f"{args.report}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
