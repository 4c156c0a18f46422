"""Routing violations and worst slacks read from the stock flow's outputs."""
import json
import math
import re


class FlowError(Exception):
    """A flow output is missing, garbled or lacks a figure."""


CORNERS = ("slow", "fast")
CHECKS = ("max", "min")
SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (\S+)$")


def route_violations(metrics_path):
    """Violations left by detailed routing, from the route step's metrics JSON."""
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_path}: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{metrics_path} has no count of detailed-route violations")
    return value


def read_slacks(text):
    """Slack lines of scripts/flow/timing.tcl as {(corner, check): ns}; every pair must be there."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"unknown slack line: {line.strip()}")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"slack is not a number: {line.strip()}") from error
        # A check with no path reads as a huge slack, which is fine, but a NaN or a repeated
        # line means the log is garbled
        if math.isnan(number) or (corner, check) in slacks:
            raise FlowError(f"garbled slack line: {line.strip()}")
        slacks[(corner, check)] = number
    missing = [pair for pair in ((c, k) for c in CORNERS for k in CHECKS) if pair not in slacks]
    if missing:
        raise FlowError(f"no slack for {', '.join(f'{c} {k}' for c, k in missing)}")
    return slacks


def worst_slacks(blocks):
    """Worst setup or hold slack of all blocks at each corner, from a list of read_slacks results."""
    if not blocks:
        raise FlowError("no block timed")
    return {corner: min(block[(corner, check)] for block in blocks for check in CHECKS)
            for corner in CORNERS}
