"""Figures of the stock flow's run of sar_ctrl: violations after detailed routing and the final slacks.

Run as: python3 -m sopulse.flow FOLDER, where FOLDER holds the flow's work area (orfs/) and the timing reports.
"""

import json
import re
import sys
from pathlib import Path

from .measure import MeasurementError

ROUTE_METRICS = Path("orfs/logs/sky130hd/sar_ctrl/base/5_2_route.json")
VIOLATION_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


def violations(metrics):
    """Routing DRC errors and antenna-violating nets left by the detailed router."""
    total = 0
    for key in VIOLATION_KEYS:
        if key not in metrics:
            raise MeasurementError(f"the route metrics have no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise MeasurementError(f"{key} = {value!r} is not a count")
        total += value
    return total


def worst_slack(text, kind):
    """The one 'worst slack max|min X' line of a report_worst_slack output, in ns."""
    found = re.findall(rf"(?m)^worst slack {kind}\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasurementError(f"'worst slack {kind}' was found {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"worst slack {kind} {found[0]} is not a number") from None
    if value != value or abs(value) > 1e6:
        raise MeasurementError(f"worst slack {kind} {found[0]} is not a timed path")
    return value


def _read(path):
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text()


def figures(folder):
    try:
        metrics = json.loads(_read(folder / ROUTE_METRICS))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{folder / ROUTE_METRICS} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{folder / ROUTE_METRICS} does not hold a table of metrics")
    return {
        "violations": violations(metrics),
        "setup_slack_ns": worst_slack(_read(folder / "timing_slow.rpt"), "max"),
        "hold_slack_ns": worst_slack(_read(folder / "timing_fast.rpt"), "min"),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m sopulse.flow FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(Path(argv[0]))
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
