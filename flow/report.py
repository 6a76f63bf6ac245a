#!/usr/bin/env python3
import math
import os
import re
import sys


class ReportError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: missing")
    with open(path) as handle:
        return handle.read().splitlines()


# ROUTING DRC
# Each violation of the detailed router's report opens with its type, and its source nets and
# box follow on indented lines.
ROUTE_LINE = re.compile(r"\s*(violation type:|srcs:|bbox = |congestion information:)")


def route_violations(path):
    count = 0
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        if not ROUTE_LINE.match(line):
            raise ReportError(f"{path}:{number}: unexpected line: {line.strip()}")
        if line.strip().startswith("violation type:"):
            count += 1
    return count


# KLAYOUT DRC
def klayout_violations(path):
    lines = [line.strip() for line in read_lines(path) if line.strip()]
    if len(lines) != 1 or not lines[0].isdigit():
        raise ReportError(f"{path}: expected a single count, found {lines[:3]}")
    return int(lines[0])


# ANTENNAS
# The checker writes nothing for a clean design, and one 'Net NAME' line for each violating net,
# with its pins and layers on indented lines.
def antenna_violations(path):
    count = 0
    for number, line in enumerate(read_lines(path), 1):
        if not line.strip():
            continue
        if line.startswith("Net "):
            count += 1
        elif not line[0].isspace():
            raise ReportError(f"{path}:{number}: unexpected line: {line.strip()}")
    return count


# SLACK
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SLACK_NAMES = ("outputs", "timed_outputs", "setup_slack_ns", "hold_slack_ns")


def corner_slack(path):
    """Worst of the setup and hold slack in one OpenSTA log, in ns."""
    values = {}
    for line in read_lines(path):
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in SLACK_NAMES:
            if match.group(1) in values:
                raise ReportError(f"{path}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}: {match.group(1)} is not a number: {match.group(2)}")
            values[match.group(1)] = value
    missing = [name for name in SLACK_NAMES if name not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if values["outputs"] < 1 or values["timed_outputs"] != values["outputs"]:
        raise ReportError(f"{path}: {values['timed_outputs']:g} of {values['outputs']:g} outputs timed")
    # OpenSTA gives a huge slack where no path is constrained.
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(values[name]) or abs(values[name]) > 1e6:
            raise ReportError(f"{path}: {name} {values[name]:g}, no constrained path")
    return min(values["setup_slack_ns"], values["hold_slack_ns"])


def main(arguments):
    if len(arguments) != 3:
        raise ReportError("usage: report.py REPORTS_DIR SLOW_STA_LOG FAST_STA_LOG")
    reports, slow_log, fast_log = arguments
    route = route_violations(os.path.join(reports, "5_route_drc.rpt"))
    klayout = klayout_violations(os.path.join(reports, "6_drc_count.rpt"))
    antenna = antenna_violations(os.path.join(reports, "drt_antennas.log"))
    slow = corner_slack(slow_log)
    fast = corner_slack(fast_log)
    print(f"route_drc = {route}")
    print(f"klayout_drc = {klayout}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {route + klayout + antenna}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        sys.exit(1)
