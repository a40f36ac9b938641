"""Hayslew gain decoder flow figures"""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_AGREEMENT_NS = 0.001
REPORT_AGREEMENT_NS = 0.006


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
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


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ReportError(f"{path}: {key} is not finite")
    return float(value)


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {key} is not a count: {value}")
    return int(value)


def timed_slack(value, what):
    # An unconstrained path reports a huge slack, which would pass any row.
    if abs(value) >= 1e3:
        raise ReportError(f"{what} is {value} ns, so the path is not timed")
    return value


def corner_slacks(text, path):
    """Worst slack of each check at each corner, from finish.tcl's lines."""
    pattern = re.compile(r"^corner (\S+) (\S+) slack (\S+) ns$")
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("corner "):
            continue
        match = pattern.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unparsed line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{path}: unknown corner or check in {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{path}: unparsed slack in {line!r}")
        if not math.isfinite(number):
            raise ReportError(f"{path}: slack is not finite in {line!r}")
        if (corner, check) in slacks:
            raise ReportError(f"{path}: {corner} {check} slack given twice")
        slacks[corner, check] = timed_slack(number, f"{corner} {check} slack")
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise ReportError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def last_count(text, pattern, what, path):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise ReportError(f"{path} has no {what}")
    return int(found[-1])


def finish_report_slack(text, path):
    found = re.findall(r"^worst slack max (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'worst slack max' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ReportError(f"{path}: unparsed worst slack {found[0]!r}")


def figures(metrics_path, finish_path, route_metrics_path, route_log_path, corners_path):
    metrics = read_metrics(metrics_path)
    route_metrics = read_metrics(route_metrics_path)
    route_log = read_text(route_log_path)
    slacks = corner_slacks(read_text(corners_path), corners_path)
    result = {}

    # take the slack at each corner, and the worst of both
    for check in CHECKS:
        for corner in CORNERS:
            result[f"{check}_slack_ns_{corner}"] = slacks[corner, check]
        worst = min(slacks[corner, check] for corner in CORNERS)
        flow = timed_slack(metric(metrics, f"finish__timing__{check}__ws", metrics_path),
                           f"the flow's {check} slack")
        if abs(flow - worst) > SLACK_AGREEMENT_NS:
            raise ReportError(f"the flow's worst {check} slack {flow} ns differs from "
                              f"the worst of both corners, {worst} ns")
        result[f"{check}_slack_ns"] = worst

    # check the finish report to its printed digits
    printed = finish_report_slack(read_text(finish_path), finish_path)
    if abs(printed - result["setup_slack_ns"]) > REPORT_AGREEMENT_NS:
        raise ReportError(f"{finish_path} gives a worst setup slack of {printed} ns, "
                          f"against {result['setup_slack_ns']} ns")

    # count routing DRC and antennas, from the metrics and the log alike
    drc = count(route_metrics, "detailedroute__route__drc_errors", route_metrics_path)
    drc_log = last_count(route_log, r"Number of violations = (\d+)\.", "routing violation count",
                         route_log_path)
    antennas = count(route_metrics, "detailedroute__antenna__violating__nets", route_metrics_path)
    antennas_log = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna check",
                              route_log_path)
    if drc != drc_log:
        raise ReportError(f"routing violations: {drc} in the metrics, {drc_log} in the log")
    if antennas != antennas_log:
        raise ReportError(f"antenna nets: {antennas} in the metrics, {antennas_log} in the log")
    result["route_drc"] = drc
    result["antenna_nets"] = antennas
    result["violations"] = drc + antennas

    # read the size of the block
    result["core_area_um2"] = metric(metrics, "finish__design__core__area", metrics_path)
    result["cell_count"] = count(metrics, "finish__design__instance__count__stdcell", metrics_path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--metrics", required=True, help="the flow's 6_report.json")
    parser.add_argument("--finish", required=True, help="the flow's 6_finish.rpt")
    parser.add_argument("--route-metrics", required=True, help="the flow's 5_2_route.json")
    parser.add_argument("--route-log", required=True, help="the flow's 5_2_route.log")
    parser.add_argument("--corners", required=True, help="output of flow/finish.tcl")
    args = parser.parse_args(argv)
    try:
        result = figures(args.metrics, args.finish, args.route_metrics, args.route_log, args.corners)
    except ReportError as error:
        print(f"report.py: failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
