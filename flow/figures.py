#!/usr/bin/env python3
"""Figures of the logic's flow run (benches/flow.sh): reads the flow's own metrics files and prints
violations = routing DRC errors + antenna-violating nets after detailed routing, and slack_ns = the
worst of setup and hold slack at the finish stage over the slow and fast corners (with the SDC's 5 %
derate). A missing file or key fails."""
import json
import os
import sys


def metric(path, key):
    try:
        data = json.load(open(path))
    except (OSError, ValueError) as e:
        sys.exit(f"flow figures: cannot read {path}: {e}")
    if key not in data:
        sys.exit(f"flow figures: {path} has no {key}")
    value = data[key]
    if not isinstance(value, (int, float)):
        sys.exit(f"flow figures: {key} in {path} is not a number: {value!r}")
    return value


def main(work):
    logs = os.path.join(work, "logs", "ihp-sg13g2", "kiestep_ctrl", "base")
    route = os.path.join(logs, "5_2_route.json")
    report = os.path.join(logs, "6_report.json")
    drc = metric(route, "detailedroute__route__drc_errors")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    setup = metric(report, "finish__timing__setup__ws")
    hold = metric(report, "finish__timing__hold__ws")
    print(f"drc_errors = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"slack_ns = {min(setup, hold):.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py WORK_FOLDER")
    main(sys.argv[1])
