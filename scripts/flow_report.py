#!/usr/bin/env python3
"""Figures of the tracker's routed layout"""

import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def drc_count(report_text):
    """Count the violations listed in a detailed-route DRC report."""
    count = 0
    for line in report_text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not re.match(r"(srcs|bbox|cont|comment)\b", stripped):
            raise ReportError(f"unexpected line in the DRC report: {stripped[:60]}")
    return count


def route_log_count(log_text):
    """Return the violation count of the last detailed-route iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log gives no violation count")
    return int(counts[-1])


def antenna_count(log_text):
    """Return the net antenna violations that check_antennas found."""
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations", log_text)
    if len(counts) != 1:
        raise ReportError(f"expected one antenna count, found {len(counts)}")
    return int(counts[0])


def timing_figures(log_text):
    """Return the corner and its setup slack, hold slack and unrouted nets."""
    figures = {}
    corner = None
    pattern = re.compile(r"^timing (\S+) (setup_slack_ns|hold_slack_ns|unrouted_nets) (\S+)\s*$")
    for line in log_text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        if corner is not None and match.group(1) != corner:
            raise ReportError("a timing log holds two corners")
        corner = match.group(1)
        if match.group(2) in figures:
            raise ReportError(f"{match.group(2)} is given twice at {corner}")
        if not re.fullmatch(NUMBER, match.group(3)):
            raise ReportError(f"{match.group(2)} at {corner} is not a number: {match.group(3)}")
        value = float(match.group(3))
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise ReportError(f"{match.group(2)} at {corner} is {match.group(3)}, so nothing was timed")
        figures[match.group(2)] = value
    for name in ("setup_slack_ns", "hold_slack_ns", "unrouted_nets"):
        if name not in figures:
            raise ReportError(f"a timing log gives no {name}")
    return corner, figures


def flow_figures(drc_text, route_text, antenna_text, timing_texts):
    """Return violations and the worst setup and hold slack over the corners."""
    if len(timing_texts) < 2:
        raise ReportError("timing needs at least a slow and a fast corner")
    drc = max(drc_count(drc_text), route_log_count(route_text))
    antenna = antenna_count(antenna_text)
    corners = {}
    for text in timing_texts:
        corner, figures = timing_figures(text)
        if corner in corners:
            raise ReportError(f"corner {corner} is given twice")
        corners[corner] = figures
    unrouted = max(int(figures["unrouted_nets"]) for figures in corners.values())
    return {
        "drc": drc,
        "antenna": antenna,
        "unrouted": unrouted,
        "corners": corners,
        "violations": drc + antenna + unrouted,
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the tracker's routed layout")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report")
    parser.add_argument("--route-log", required=True, help="detailed-route log")
    parser.add_argument("--antenna", required=True, help="log of the session that checked antennas")
    parser.add_argument("timing", nargs="+", help="timing log of each corner")
    arguments = parser.parse_args(argv[1:])
    try:
        result = flow_figures(read(arguments.drc), read(arguments.route_log),
                              read(arguments.antenna), [read(path) for path in arguments.timing])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    # Show each part, then the figures
    print(f"flow: routing DRC {result['drc']}, antenna {result['antenna']}, unrouted {result['unrouted']}")
    for corner, figures in result["corners"].items():
        print(f"flow: {corner}: setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
