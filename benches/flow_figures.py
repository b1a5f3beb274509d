#!/usr/bin/env python3
# Figures of the cal_sar flow

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)


class ReportError(Exception):
    pass


def route_violations(path):
    """Routing errors and antenna violations that the detailed router reports."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        total += value
    return total


def drc_violations(path):
    """Violations in KLayout's report, by rule."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    rules = root.findall("categories/category/name")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    # A deck that ran lists its rules even when nothing breaks them
    if not rules:
        raise ReportError(f"{path}: lists no rule, so no deck ran")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError(f"{path}: an item without a rule")
        try:
            multiplicity = int(item.findtext("multiplicity") or 1)
        except ValueError as error:
            raise ReportError(f"{path}: unreadable multiplicity under {rule}") from error
        counts[rule] = counts.get(rule, 0) + multiplicity
    return counts


def corner_slack(path):
    """Worst setup and hold slack in ns from one corner's timing run."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    found = {}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in ("registers", "setup_ns", "hold_ns"):
            try:
                found[words[0]] = float(words[1])
            except ValueError as error:
                raise ReportError(f"{path}: unreadable line '{line}'") from error
    for key in ("registers", "setup_ns", "hold_ns"):
        if key not in found:
            raise ReportError(f"{path}: no {key} line")
    if found["registers"] < 1:
        raise ReportError(f"{path}: no register was timed")
    for key in ("setup_ns", "hold_ns"):
        # OpenSTA reports an unconstrained design as 1e39
        if not math.isfinite(found[key]) or abs(found[key]) > 1e6:
            raise ReportError(f"{path}: {key} of {found[key]:g} means nothing was timed")
    return found["setup_ns"], found["hold_ns"]


def figures(route, drc, timing):
    """The three figures, worst over the corners."""
    if not timing:
        raise ReportError("no corner was timed")
    drc_counts = drc_violations(drc)
    violations = route_violations(route) + sum(drc_counts.values())
    slacks = {corner: corner_slack(path) for corner, path in timing.items()}
    setup = min(setup for setup, _ in slacks.values())
    hold = min(hold for _, hold in slacks.values())
    return violations, setup, hold, drc_counts, slacks


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=PATH")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="ORFS metrics of detailed routing (5_2_route.json)")
    parser.add_argument("--drc", required=True, help="report database of the kit's KLayout DRC on the final GDS")
    parser.add_argument("--timing", required=True, nargs="+", type=corner_path, help="CORNER=PATH of each timing run")
    args = parser.parse_args(argv)

    try:
        violations, setup, hold, drc_counts, slacks = figures(args.route, args.drc, dict(args.timing))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    # Report each corner, then the figures
    for rule, count in sorted(drc_counts.items()):
        print(f"flow_figures: KLayout rule {rule}, count {count}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"flow_figures: {corner} corner, setup slack {corner_setup:.3f} ns, hold slack {corner_hold:.3f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
