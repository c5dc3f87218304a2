"""Worst slack over the Liberty corners and the detailed route's violations, from the flow's files."""

import argparse
import json
import math
import sys

from .wrdata import MeasurementError, read_text

CORNERS = ("slow", "fast")


def corner_slacks(path):
    """Setup and hold slack in ns for each corner, from the lines 'slack CORNER SETUP HOLD' of the timing log."""
    lines = read_text(path).splitlines()
    slacks = {}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0] != "slack":
            continue
        if len(fields) != 4 or fields[1] not in CORNERS:
            raise MeasurementError(f"{path}:{number}: expected 'slack CORNER SETUP HOLD': {line}")
        if fields[1] in slacks:
            raise MeasurementError(f"{path}:{number}: corner {fields[1]} given twice")
        try:
            setup, hold = float(fields[2]), float(fields[3])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(setup) and math.isfinite(hold)):
            raise MeasurementError(f"{path}:{number}: slack is not finite: {line}")
        slacks[fields[1]] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no slack for corner {', '.join(missing)}")
    return slacks


def route_violations(path):
    """The detailed router's violation count after its last iteration, from its metrics file."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise MeasurementError(f"{path}: no violation count")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slack", required=True, help="timing log of flow/slack.tcl")
    parser.add_argument("--route", required=True, help="metrics of the detailed route (5_2_route.json)")
    args = parser.parse_args(argv)
    try:
        slacks = corner_slacks(args.slack)
        violations = route_violations(args.route)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[corner][0]:.3f} ns, hold slack {slacks[corner][1]:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
