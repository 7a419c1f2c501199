#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RESULTS = Path("logs") / "sky130hd" / "tanlix_ctrl" / "base"


def read_figure(text, name):
    """The one number printed as 'name = X'; anything else is an error."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(.*?)\s*$")
    values = [m.group(1) for m in map(pattern.match, text.splitlines()) if m]
    if len(values) != 1:
        raise ValueError(f"{len(values)} '{name} =' lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"'{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"'{name} = {values[0]}' is not finite")
    return value


def read_route_violations(text):
    """Detailed-routing violations left after the last iteration, from the step's metrics."""
    metrics = json.loads(text)
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"detailedroute__route__drc_errors is {value!r}, not a count")
    return value


def main(work):
    work = Path(work)
    figures = {"route_violations": read_route_violations((work / RESULTS / "5_2_route.json").read_text())}
    for corner in CORNERS:
        text = (work / f"timing_{corner}.log").read_text()
        figures[f"setup_slack_{corner}_ns"] = read_figure(text, "setup_slack_ns")
        figures[f"hold_slack_{corner}_ns"] = read_figure(text, "hold_slack_ns")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: report.py BUILD_FLOW_DIR")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"flow report: {error}")
