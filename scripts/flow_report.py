#!/usr/bin/env python3
# ============================================================================
# flow_report.py    Slack, violations and area from the routed logic
# ============================================================================

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(
    r"corner\s+(\S+)\s+setup_ns\s+(-?\d+(?:\.\d+)?)\s+hold_ns\s+(-?\d+(?:\.\d+)?)\s*$"
)

# The flow rounds its finish metrics, so the corners' worst must agree with
# them only to within this, in ns.
AGREEMENT_NS = 0.002

FINISH_KEYS = {
    "setup":    "finish__timing__setup__ws",
    "hold":     "finish__timing__hold__ws",
    "cells":    "finish__design__instance__count__stdcell",
    "area_um2": "finish__design__instance__area__stdcell",
}

ROUTE_KEYS = {
    "drc":     "detailedroute__route__drc_errors",
    "antenna": "detailedroute__antenna__violating__nets",
}


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_corners(path, corners=CORNERS):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line: {line.strip()}")
        name, setup, hold = match.group(1), float(match.group(2)), float(match.group(3))
        if name in slack:
            raise ReportError(f"{path}:{number}: corner {name} given twice")
        slack[name] = (setup, hold)

    missing = [name for name in corners if name not in slack]
    extra = [name for name in slack if name not in corners]
    if missing or extra:
        raise ReportError(f"{path}: corners {sorted(slack)}, expected {list(corners)}")
    return slack


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics record")

    values = {}
    for name, key in keys.items():
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: {key} is {value!r}, not a number")
        values[name] = value
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def count(value, key):
    if value < 0 or value != int(value):
        raise ReportError(f"{key} is {value}, not a count")
    return int(value)


def figures(run):
    run = Path(run)
    slack = read_corners(run / "reports" / "6_corners.rpt")
    finish = read_metrics(run / "logs" / "6_report.json", FINISH_KEYS)
    route = read_metrics(run / "logs" / "5_2_route.json", ROUTE_KEYS)

    setup = min(values[0] for values in slack.values())
    hold = min(values[1] for values in slack.values())
    for name, worst in (("setup", setup), ("hold", hold)):
        if abs(worst - finish[name]) > AGREEMENT_NS:
            raise ReportError(
                f"worst {name} slack over the corners ({worst:.4f} ns) differs from "
                f"the finish metric ({finish[name]:.4f} ns)"
            )

    drc = count(route["drc"], ROUTE_KEYS["drc"])
    antenna = count(route["antenna"], ROUTE_KEYS["antenna"])

    result = {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": drc + antenna,
        "route_drc": drc,
        "antenna_nets": antenna,
        "cells": count(finish["cells"], FINISH_KEYS["cells"]),
        "area_um2": finish["area_um2"],
    }
    for name in CORNERS:
        result[f"setup_slack_{name}_ns"] = slack[name][0]
        result[f"hold_slack_{name}_ns"] = slack[name][1]
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_report.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
