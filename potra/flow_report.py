"""Slack and routing figures of the trim register's flow."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
LOGS = "logs/ihp-sg13g2/trim_register/base"
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def read_slack(path):
    """Return the setup and hold slack (ns) of one corner's timing report."""
    text = Path(path).read_text()
    slack = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise ReportError(f"{path}: {len(found)} lines of {kind}_slack_ns, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"{path}: {kind} slack {found[0]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}: {kind} slack {found[0]} has no path behind it")
        slack[kind] = value
    return slack


def read_route(path):
    """Return the routing violations (DRC errors and antenna nets) after detailed routing."""
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        total += value
    return total


def figures(work):
    """Return the flow's figures from its work folder."""
    work = Path(work)
    result = {}
    for corner in CORNERS:
        slack = read_slack(work / f"slack_{corner}.rpt")
        result[f"setup_slack_{corner}_ns"] = slack["setup"]
        result[f"hold_slack_{corner}_ns"] = slack["hold"]
    result["route_violations"] = read_route(work / LOGS / "5_2_route.json")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    work = argv[0] if argv else "build/flow"
    try:
        values = figures(work)
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
