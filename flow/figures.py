import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^corner (\S+) (setup|hold)_slack_ns = (\S+)$")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports a slack of 1e30 when no path is timed.
NO_PATH_NS = 1e6


class FigureError(Exception):
    pass


def worst_slacks(log_text):
    """Worst setup and hold slack, in ns, over both corners of a timing log."""
    found = {}
    for line in log_text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"unreadable {check} slack '{text}' at the {corner} corner") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FigureError(f"{check} slack {text} at the {corner} corner: no timed path")
        if (corner, check) in found:
            raise FigureError(f"two {check} slacks at the {corner} corner")
        found[(corner, check)] = value

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in found:
                raise FigureError(f"no {check} slack at the {corner} corner")
    return {check: min(found[(corner, check)] for corner in CORNERS) for check in CHECKS}


def route_violations(metrics_text):
    """Violation count that the detailed router left, from its metrics file."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"route metrics hold no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{ROUTE_METRIC} is {count!r}, not a count")
    return count


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read the {what} ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Worst routed slack over both corners and the route violation count")
    parser.add_argument("timing_log")
    parser.add_argument("route_metrics")
    arguments = parser.parse_args(argv)
    try:
        slacks = worst_slacks(read(arguments.timing_log, "timing log"))
        violations = route_violations(read(arguments.route_metrics, "route metrics"))
    except FigureError as error:
        print(f"encoder_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
