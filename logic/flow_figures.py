#!/usr/bin/env python3
"""Violations and the worst slacks of a polstep_dec flow run, from the flow's own reports."""

import re
import sys
from pathlib import Path

SECTION = re.compile(r"^finish (report_checks -path_delay (?:max|min))$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
CORNER = re.compile(r"^Corner: (slow|fast)$")


class ReportError(Exception):
    pass


def worst_slacks(report):
    """Setup and hold slack of the first path under report_checks max and min, in ns."""
    slacks = {}
    section = None
    corner = None
    for line in report.read_text().splitlines():
        match = SECTION.match(line)
        if match:
            section, corner = match.group(1), None
            continue
        if line.startswith("finish "):
            section = None
            continue
        if section is None or section in slacks:
            continue
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = SLACK.match(line)
        if match:
            if corner is None:
                raise ReportError(f"{report.name}: {section} has a slack but no corner")
            slacks[section] = (float(match.group(1)), corner)
    for section in ("report_checks -path_delay max", "report_checks -path_delay min"):
        if section not in slacks:
            raise ReportError(f"{report.name}: no slack under '{section}'")
    return slacks["report_checks -path_delay max"], slacks["report_checks -path_delay min"]


def corners_loaded(log):
    """The corners the final report was timed at, from its read_liberty lines."""
    corners = set(re.findall(r"^read_liberty -corner (\S+) ", log.read_text(), re.M))
    if corners != {"slow", "fast"}:
        raise ReportError(f"{log.name}: corners {sorted(corners)}, not slow and fast")


def route_violations(log, markers):
    """Detailed-route DRC count from the router's log, checked against its marker file."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log.read_text())
    if not counts:
        raise ReportError(f"{log.name}: no final violation count")
    count = int(counts[-1])
    entries = sum(1 for line in markers.read_text().splitlines() if line.startswith("violation type"))
    if entries != count:
        raise ReportError(f"{markers.name} lists {entries} violations, the log {count}")
    return count


def antenna_violations(log, report):
    """The last antenna check of the route step; its report file lists only violators."""
    text = log.read_text()
    if not report.exists():
        raise ReportError(f"{report.name} is missing")
    nets = re.findall(r"Found (\d+) net violations", text)
    pins = re.findall(r"Found (\d+) pin violations", text)
    if not nets or not pins:
        raise ReportError(f"{log.name}: no antenna summary")
    return int(nets[-1]) + int(pins[-1])


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py FLOW_DIR", file=sys.stderr)
        return 2
    work = Path(argv[1])
    reports = work / "reports/ihp-sg13g2/polstep_dec/base"
    logs = work / "logs/ihp-sg13g2/polstep_dec/base"
    try:
        corners_loaded(logs / "6_report.log")
        (setup, _), (hold, _) = worst_slacks(reports / "6_finish.rpt")
        violations = (route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
                      + antenna_violations(logs / "5_2_route.log", reports / "drt_antennas.log"))
    except (ReportError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
