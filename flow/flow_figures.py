# ==========================================================================
# flow_figures.py    violations and worst slack from the ORFS run
# ==========================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE    = Path("sky130hd") / "rx_sequencer" / "base"
CORNERS  = ("slow", "fast")
DRC_KEY  = "detailedroute__route__drc_errors"
NO_PATHS = 1e6


class FlowError(Exception):
    """A report or metric of the flow that is missing or cannot be read."""

    def __init__(self, path, fault):
        super().__init__(f"{Path(path).name}: {fault}")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(path, "file missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(path, f"cannot be read ({error})") from None


def number(path, field, line):
    try:
        value = float(field)
    except ValueError:
        raise FlowError(path, f"line {line} is not numeric: {field}") from None
    if not math.isfinite(value):
        raise FlowError(path, f"line {line} is not finite: {field}")
    return value


# --------------------------------------------------------------------------
# Slack and unrouted nets
# --------------------------------------------------------------------------

def read_corners(path):
    """Setup and hold slack of each corner, and the unrouted net count."""
    text = read_text(path)
    if not text.strip():
        raise FlowError(path, "file empty")
    if not text.endswith("\n"):
        raise FlowError(path, "truncated (last line has no newline)")
    lines = [(k, line.split()) for k, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines or lines[0][1] != ["corner", "setup_ns", "hold_ns"]:
        raise FlowError(path, "header 'corner setup_ns hold_ns' missing")

    slack, unrouted = {}, None
    for line, fields in lines[1:]:
        if fields[0] == "unrouted":
            if len(fields) != 2 or not fields[1].isdigit() or unrouted is not None:
                raise FlowError(path, f"line {line} is not one unrouted count")
            unrouted = int(fields[1])
            continue
        if len(fields) != 3:
            raise FlowError(path, f"line {line} has {len(fields)} fields, expected 3")
        corner = fields[0]
        if corner not in CORNERS:
            raise FlowError(path, f"line {line} names corner {corner}, expected one of {' '.join(CORNERS)}")
        if corner in slack:
            raise FlowError(path, f"corner {corner} appears twice")
        setup, hold = (number(path, field, line) for field in fields[1:])

        # OpenSTA gives a huge slack where a corner has no constrained path
        if abs(setup) > NO_PATHS or abs(hold) > NO_PATHS:
            raise FlowError(path, f"corner {corner} has no constrained path")
        slack[corner] = (setup, hold)

    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FlowError(path, f"corner {' '.join(missing)} missing")
    if unrouted is None:
        raise FlowError(path, "unrouted count missing")
    return slack, unrouted


# --------------------------------------------------------------------------
# Routing DRC
# --------------------------------------------------------------------------

def read_route_drc(metrics_path, report_path):
    """Violations left by the detailed router, from its metric and its report alike."""
    text = read_text(metrics_path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(metrics_path, f"not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or DRC_KEY not in metrics:
        raise FlowError(metrics_path, f"metric {DRC_KEY} missing")
    count = metrics[DRC_KEY]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(metrics_path, f"metric {DRC_KEY} is not a count: {count!r}")

    markers = len(re.findall(r"^\s*violation type:", read_text(report_path), re.MULTILINE))
    if markers != count:
        raise FlowError(report_path, f"{markers} violations listed, but the metric gives {count}")
    return count


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def figures(run):
    run = Path(run)
    slack, unrouted = read_corners(run / "reports" / STAGE / "6_corners.rpt")
    drc = read_route_drc(run / "logs" / STAGE / "5_2_route.json",
                         run / "reports" / STAGE / "5_route_drc.rpt")
    return {
        "violations":     drc + unrouted,
        "setup_slack_ns": min(setup for setup, _ in slack.values()),
        "hold_slack_ns":  min(hold for _, hold in slack.values()),
    }, slack, (drc, unrouted)


def main():
    parser = argparse.ArgumentParser(description="Sign-off figures of the sequencer's ORFS run.")
    parser.add_argument("run", type=Path, help="WORK_HOME of the flow")
    arguments = parser.parse_args()
    try:
        values, slack, (drc, unrouted) = figures(arguments.run)
    except FlowError as error:
        print(f"flow_figures.py: error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"corner {corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"routing: {drc} DRC violations, {unrouted} unrouted nets")
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
