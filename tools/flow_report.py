#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_report.py    Decoder flow figures from the sign-off checks
# ----------------------------------------------------------------------------

import argparse
import math
import sys

CORNERS = ("slow", "fast")
ELECTRICAL = ("slew_violations", "capacitance_violations")
DRC_FIELDS = ("violation type:", "srcs:", "bbox =", "congestion information:", "comment:", "type:")


class ReportError(Exception):
    pass


# ============================================================================
# Readers
# ============================================================================

def read_checks(text):
    """`name value` lines written by the check script, as floats."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ReportError(f"line {number} is not `name value`: {line!r}")
        name, value = fields
        if name in values:
            raise ReportError(f"{name} appears twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ReportError(f"{name} has no number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise ReportError(f"{name} is {value}")
    return values


def count_drc(text):
    """Markers in a detailed router DRC report; an empty report has none."""
    markers = 0
    boxes = 0
    for line in text.splitlines():
        entry = line.strip()
        if not entry:
            continue
        if not entry.startswith(DRC_FIELDS):
            raise ReportError(f"unknown DRC report line: {line!r}")
        if entry.startswith("violation type:"):
            markers += 1
        elif entry.startswith("bbox ="):
            boxes += 1
    if boxes != markers:
        raise ReportError(f"{markers} violations but {boxes} locations in the DRC report")
    return markers


def count(values, name):
    if name not in values:
        raise ReportError(f"{name} is missing from the checks")
    value = values[name]
    if value < 0 or value != int(value):
        raise ReportError(f"{name} = {value} is not a count")
    return int(value)


def slack(values, corner):
    """Worst of setup and hold slack at one corner, in ns."""
    found = []
    for check in ("max", "min"):
        name = f"{corner}_slack_{check}_ns"
        if name not in values:
            raise ReportError(f"{name} is missing from the checks")
        found.append(values[name])
    return min(found)


# ============================================================================
# Figures
# ============================================================================

def figures(checks, drc_text):
    values = {}
    for text in checks:
        for name, value in read_checks(text).items():
            if name in values:
                raise ReportError(f"{name} is given by two check files")
            values[name] = value

    violations = count_drc(drc_text) + count(values, "antenna_violations")
    for corner in CORNERS:
        violations += sum(count(values, f"{corner}_{name}") for name in ELECTRICAL)

    return {
        "violations":    violations,
        "slack_slow_ns": slack(values, "slow"),
        "slack_fast_ns": slack(values, "fast"),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--checks", action="append", required=True, help="check script output, once per corner")
    parser.add_argument("--drc", required=True, help="detailed router DRC report of the final layout")
    args = parser.parse_args()

    try:
        checks = []
        for path in args.checks:
            with open(path) as stream:
                checks.append(stream.read())
        with open(args.drc) as stream:
            drc_text = stream.read()
        result = figures(checks, drc_text)
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
