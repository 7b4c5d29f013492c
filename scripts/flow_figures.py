import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = "logs/ihp-sg13g2/decimator/base/5_2_route.json"
ROUTE_KEY = "detailedroute__route__drc_errors"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)


def route_violations(text):
    """Violations left by the detailed router, from the flow's metrics of that step."""
    count = json.loads(text)[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"{ROUTE_KEY} is {count!r}, not a count")
    return count


def worst_slacks(text):
    """Setup and hold slack in ns, from report_worst_slack -max and -min of one corner."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        slack = float(value)
        if side in found or not math.isfinite(slack):
            raise ValueError(f"worst {side} slack {value} can't stand for the corner")
        found[side] = slack
    if set(found) != {"max", "min"}:
        raise ValueError("the report lacks a worst max or min slack")
    return found["max"], found["min"]


def figures(run):
    run = Path(run)
    slacks = {corner: worst_slacks((run / f"timing_{corner}.rpt").read_text()) for corner in CORNERS}
    values = {"route_violations": route_violations((run / ROUTE_METRICS).read_text())}
    for index, kind in enumerate(("setup", "hold")):
        for corner in CORNERS:
            values[f"{kind}_slack_{corner}_ns"] = slacks[corner][index]
    return values


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except (OSError, ValueError, KeyError) as error:
        print(f"flow_figures: {error!r}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
