#!/usr/bin/env python3
"""Sequencer flow figures."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
CORNER_GROUPS = ("slow", "fast")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def last_count(text, tag, pattern, where):
    """Count on the last line that carries the tag, which must match the pattern."""
    lines = [line for line in text.splitlines() if tag in line]
    if not lines:
        raise FlowReportError(f"{where}: no {tag} line")
    match = re.search(pattern, lines[-1])
    if not match:
        raise FlowReportError(f"{where}: garbled {tag} line {lines[-1]!r}")
    return int(match.group(1))


def read_slack(text, where):
    """Setup and hold slack of each corner, and the electrical violation counts."""
    slack = {}
    electrical = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["slack"]:
            match = re.fullmatch(rf"slack (\w+) (setup|hold) ({NUMBER})", line.strip())
            if not match:
                raise FlowReportError(f"{where}: garbled slack line {line!r}")
            value = float(match.group(3))
            # OpenSTA gives about 1e30 where no path ends
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowReportError(f"{where}: {match.group(1)} has no constrained {match.group(2)} path")
            slack[(match.group(1), match.group(2))] = value
        elif words[:1] == ["electrical"]:
            match = re.fullmatch(r"electrical (\w+) (\d+)", line.strip())
            if not match:
                raise FlowReportError(f"{where}: garbled violation line {line!r}")
            electrical[match.group(1)] = int(match.group(2))
    return slack, electrical


def worst_slack(slack, check, where):
    """Least slack of one check over the slow and fast corners, each of which must be there."""
    values = []
    for group in CORNER_GROUPS:
        found = [value for (corner, kind), value in slack.items()
                 if kind == check and (corner == group or corner.startswith(group + "_"))]
        if not found:
            raise FlowReportError(f"{where}: no {check} slack at a {group} corner")
        values += found
    return min(values)


def read_figures(logs, reports, slack_log):
    """Violations and worst slacks of one flow run; any missing or garbled report raises."""
    logs, reports = Path(logs), Path(reports)

    # read the routing, antenna and DRC counts
    route_log = logs / "5_2_route.log"
    route_text = read_text(route_log)
    routing = last_count(route_text, "DRT-0199", r"\] +Number of violations = (\d+)\.$", route_log)
    antenna = last_count(route_text, "ANT-0002", r"\] Found (\d+) net violations\.$", route_log)
    drc_report = reports / "6_drc_count.rpt"
    drc_text = read_text(drc_report).strip()
    if not re.fullmatch(r"\d+", drc_text):
        raise FlowReportError(f"{drc_report}: expected one count, found {drc_text[:40]!r}")
    drc = int(drc_text)

    # read the timing of each corner
    slack, electrical = read_slack(read_text(slack_log), slack_log)
    missing = [name for name in ELECTRICAL if name not in electrical]
    if missing:
        raise FlowReportError(f"{slack_log}: no count of {', '.join(missing)} violations")

    parts = {"routing": routing, "antenna": antenna, "drc": drc, **electrical}
    return {
        "parts": parts,
        "slack": slack,
        "violations": sum(parts.values()),
        "setup_slack_ns": worst_slack(slack, "setup", slack_log),
        "hold_slack_ns": worst_slack(slack, "hold", slack_log),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="the flow's log folder")
    parser.add_argument("--reports", required=True, help="the flow's report folder")
    parser.add_argument("--slack", required=True, help="output of corner_slack.tcl")
    args = parser.parse_args()
    try:
        figures = read_figures(args.logs, args.reports, args.slack)
    except FlowReportError as error:
        sys.exit(f"seq_flow: {error}")

    # print progress, then the figures
    print("seq_flow: " + ", ".join(f"{name} {count}" for name, count in figures["parts"].items()))
    for (corner, check), value in sorted(figures["slack"].items()):
        print(f"seq_flow: {corner} {check} slack {value:.3f} ns")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
