#!/usr/bin/env python3
# ============================================================================
# sar_flow_figures.py    Route and slack figures of the register's flow
# ============================================================================

import argparse
import json
import math
import os
import shutil
import sys
from pathlib import Path

DESIGN  = Path("ihp-sg13g2/sar_register/base")
CORNERS = ("slow", "fast")
TOOLS   = ("openroad", "yosys")

# Final counts of the detailed router and its antenna check
ROUTE_METRICS = ("detailedroute__route__drc_errors",
                 "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def check_tools():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no flow Makefile")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: report is missing")
    return path.read_text()


def key_line(text, key):
    for number, line in enumerate(text.splitlines(), 1):
        if f'"{key}"' in line:
            return number
    return 0


def route_violations(path):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}:{error.lineno}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}:1: not a table of metrics")

    total = 0
    for key in ROUTE_METRICS:
        if key not in metrics:
            raise FlowError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}:{key_line(text, key)}: {key} is "
                            f"{value!r}, not a count")
        total += value
    return total


def corner_slack(path, corner):
    text = read_text(path)
    fields = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() == "paths":
            break
        words = line.split()
        if len(words) != 2:
            raise FlowError(f"{path}:{number}: cannot read '{line}'")
        fields[words[0]] = (words[1], number)
    else:
        raise FlowError(f"{path}: no paths section")

    if fields.get("corner", ("", 0))[0] != corner:
        raise FlowError(f"{path}: not a report of corner {corner}")

    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in fields:
            raise FlowError(f"{path}: no {name} line")
        value, number = fields[name]
        try:
            slacks.append(float(value))
        except ValueError:
            raise FlowError(f"{path}:{number}: {name} is '{value}', "
                            "not a number")
        if not math.isfinite(slacks[-1]):
            raise FlowError(f"{path}:{number}: {name} is '{value}'")
    return min(slacks)


def figures(work):
    work = Path(work)
    result = {"route_violations":
              route_violations(work / "logs" / DESIGN / "5_2_route.json")}
    for corner in CORNERS:
        report = work / "reports" / DESIGN / f"corner_{corner}.rpt"
        result[f"slack_{corner}_ns"] = corner_slack(report, corner)
    return result


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", default="build/flow",
                        help="the flow's WORK_HOME")
    parser.add_argument("--tools", action="store_true",
                        help="check the tools and read nothing")
    args = parser.parse_args()

    try:
        check_tools()
        if args.tools:
            return
        values = figures(args.work)
    except FlowError as error:
        sys.exit(f"error: {error}")

    print(f"route_violations = {values['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {values[f'slack_{corner}_ns']:.4f}")


if __name__ == "__main__":
    main()
