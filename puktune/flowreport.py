"""OpenROAD flow report reader"""

import json
import math
import pathlib
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("unrouted_nets", "antenna_nets")
# Rounding of the slack written with four digits against the metrics' six
SLACK_TOLERANCE_NS = 0.001
# Beyond this a slack is the timer's infinity, so no path was timed
LARGEST_SLACK_NS = 1e6

CHECK_LINE = re.compile(r"^(\w+) (setup|hold) (\S+)$")
COUNT_LINE = re.compile(r"^(\w+) (\d+)$")
BOX_LINE = re.compile(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+$")


class FlowReportError(ValueError):
    """A flow report that is missing, incomplete or not in the expected form."""


def _text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{path}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
        raise FlowReportError(f"{path}: slack {text} means an untimed corner")
    return value


def read_checks(path):
    """Slack per corner and check, and the routing counts, from 6_checks.rpt."""
    slack = {}
    counts = {}
    for line in _text(path).splitlines():
        if not line.strip():
            continue
        check = CHECK_LINE.match(line)
        count = COUNT_LINE.match(line)
        if check and check.group(1) in CORNERS:
            key = (check.group(1), check.group(2))
            if key in slack:
                raise FlowReportError(f"{path}: {key[0]} {key[1]} is given twice")
            slack[key] = _number(check.group(3), path)
        elif count and count.group(1) in COUNTS:
            if count.group(1) in counts:
                raise FlowReportError(f"{path}: {count.group(1)} is given twice")
            counts[count.group(1)] = int(count.group(2))
        else:
            raise FlowReportError(f"{path}: unread line {line!r}")

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    missing += [name for name in COUNTS if name not in counts]
    if missing:
        raise FlowReportError(f"{path}: no " + ", ".join(missing))
    return slack, counts


def count_drc(path):
    """Violations in the detailed router's DRC report; an empty report has none."""
    violations = 0
    boxes = 0
    for line in _text(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif BOX_LINE.match(line):
            boxes += 1
        elif not line[0].isspace() or violations == 0:
            raise FlowReportError(f"{path}: unread line {line!r}")
    if boxes != violations:
        raise FlowReportError(f"{path}: {violations} violations but {boxes} boxes")
    return violations


def read_metrics(path):
    """One stage's metrics JSON as a dictionary."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a metrics object")
    return metrics


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: no number for {name}")
    return value


def figures(reports, logs):
    """violations, setup_slack_ns and hold_slack_ns of a finished flow, and its size."""
    reports = pathlib.Path(reports)
    logs = pathlib.Path(logs)
    slack, counts = read_checks(reports / "6_checks.rpt")
    drc = count_drc(reports / "5_route_drc.rpt")

    # Check the router's own count against its report
    route_path = logs / "5_2_route.json"
    routed = metric(read_metrics(route_path), "detailedroute__route__drc_errors", route_path)
    if routed != drc:
        raise FlowReportError(f"{route_path}: {routed} DRC errors against {drc} in the report")

    # Pick the worst corner of each check
    worst = {check: min(slack[(corner, check)] for corner in CORNERS) for check in CHECKS}

    # Check the corners against the flow's overall worst slack
    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    for check in CHECKS:
        overall = metric(final, f"finish__timing__{check}__ws", final_path)
        if abs(overall - worst[check]) > SLACK_TOLERANCE_NS:
            raise FlowReportError(f"{final_path}: worst {check} slack {overall} against {worst[check]} over the corners")

    return {
        "violations": drc + counts["antenna_nets"] + counts["unrouted_nets"],
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "die_area_um2": metric(final, "finish__design__die__area", final_path),
        "cells": metric(final, "finish__design__instance__count__stdcell", final_path),
    }
