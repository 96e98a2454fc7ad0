#!/usr/bin/env python3
"""Slack and violation figures of the sequencer's flow."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    return path.read_text(errors="replace")


def worst_slack(text):
    """Worst slack over every corner and check, with the table it came from."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = re.fullmatch(rf"slack (\w+) (\w+) ({NUMBER})", line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise FigureError(f"unreadable slack line: {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise FigureError(f"slack of {key[0]} {key[1]} given twice")
        slacks[key] = float(match[3])
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FigureError(f"no slack for {', '.join(missing)}")
    return min(slacks.values()), slacks


def antenna_count(text):
    counts = []
    for line in text.splitlines():
        if line.startswith("antenna"):
            match = re.fullmatch(r"antenna (\d+)", line.strip())
            if not match:
                raise FigureError(f"unreadable antenna line: {line!r}")
            counts.append(int(match[1]))
    if len(counts) != 1:
        raise FigureError(f"expected one antenna count, found {len(counts)}")
    return counts[0]


def route_violations(log_text, report_text):
    """The detailed router's last violation count, which must agree with its DRC report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FigureError("the detailed route log has no violation count")
    logged = int(counts[-1])
    listed = sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))
    if report_text.strip() and not listed:
        raise FigureError("the detailed route DRC report lists nothing that reads as a violation")
    if listed != logged:
        raise FigureError(f"the route log counts {logged} violations and its report lists {listed}")
    return logged


def magic_violations(text):
    """Magic's DRC count of the final GDS, from a log that shows the layout was read."""
    instances = re.findall(r"^magic instances = (\d+)$", text, re.MULTILINE)
    counts = re.findall(r"^magic drc count = (\S+)$", text, re.MULTILINE)
    if len(instances) != 1 or len(counts) != 1:
        raise FigureError("the Magic log lacks its instance line or its DRC count")
    if int(instances[0]) == 0:
        raise FigureError("Magic read no instances from the GDS")
    if not counts[0].isdigit():
        raise FigureError(f"unreadable Magic DRC count {counts[0]!r}")
    return int(counts[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--magic", required=True)
    args = parser.parse_args(argv)
    try:
        timing = read_text(args.timing)
        slack, slacks = worst_slack(timing)
        antennas = antenna_count(timing)
        routing = route_violations(read_text(args.route_log), read_text(args.route_report))
        magic = magic_violations(read_text(args.magic))
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for (corner, check), value in slacks.items():
        print(f"{corner} {check} slack {value:.3f} ns")
    print(f"detailed route DRC {routing}, antenna nets {antennas}, Magic DRC {magic}")
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {routing + antennas + magic}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
