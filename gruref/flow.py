"""Slack and violations of the trim register from the stock OpenROAD flow's reports."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK = re.compile(r"^slack (\S+) (\S+) (\S+)$", re.MULTILINE)
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
# These kit rules hold over the whole chip after its fill, as in signoff's own block DRC.
CHIP_RULE_WORDS = ("density", "coverage ratio")


class ReportError(Exception):
    pass


def read_slack(text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slack = {}
    for corner, check, value in SLACK.findall(text):
        key = (corner, check)
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"timing: unexpected slack line for {corner} {check}")
        if key in slack:
            raise ReportError(f"timing: {corner} {check} slack given twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise ReportError(f"timing: {corner} {check} slack {value!r} is not a number")
        slack[key] = number
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"timing: no slack for {', '.join(missing)}")
    return (min(slack[(corner, "setup")] for corner in CORNERS),
            min(slack[(corner, "hold")] for corner in CORNERS))


def read_route_errors(text):
    """Detailed-routing violations left, from the route step's metrics."""
    try:
        metrics = json.loads(text)
        errors = metrics["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"route: no final violation count ({error})") from error
    if not isinstance(errors, int) or isinstance(errors, bool) or errors < 0:
        raise ReportError(f"route: violation count {errors!r} is not a count")
    return errors


def read_antenna(text):
    """Antenna net violations after the last check in the route log."""
    found = ANTENNA.findall(text)
    if not found:
        raise ReportError("route: no antenna check in the log")
    return int(found[-1])


def read_drc(text):
    """KLayout markers, split into block rules and the chip's density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"drc: unreadable marker database ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None \
            or root.find("items") is None:
        raise ReportError("drc: not a KLayout marker database")

    chip_rules = set()
    for category in root.iter("category"):
        name = category.findtext("name", "")
        about = category.findtext("description", "").lower()
        if any(word in about for word in CHIP_RULE_WORDS):
            chip_rules.add(name)

    block = {}
    chip = {}
    for item in root.find("items").iter("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise ReportError("drc: marker without a rule")
        counts = chip if rule in chip_rules else block
        counts[rule] = counts.get(rule, 0) + 1
    return block, chip


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True, help="log of flow/timing.tcl")
    parser.add_argument("--route-metrics", required=True, help="5_2_route.json")
    parser.add_argument("--route-log", required=True, help="5_2_route.log")
    parser.add_argument("--drc", required=True, help="6_drc.lyrdb")
    args = parser.parse_args(argv)

    try:
        setup, hold = read_slack(Path(args.timing).read_text())
        route = read_route_errors(Path(args.route_metrics).read_text())
        antenna = read_antenna(Path(args.route_log).read_text())
        block, chip = read_drc(Path(args.drc).read_text())
    except (OSError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for rule, count in sorted(block.items()):
        print(f"DRC {rule}: {count} markers")
    if chip:
        print("chip density rules, left to the chip's fill: " + ", ".join(sorted(chip)))
    print(f"routing: {route} violations, antenna: {antenna} nets")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {route + antenna + sum(block.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
