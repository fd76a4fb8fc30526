"""Route violations and worst slacks of mt_cal from the OpenROAD flow's corner report."""

import argparse
import math
import sys
from pathlib import Path

from .waveform import MeasurementError

REPORT_NAME = "6_corners.rpt"
CORNERS = ("slow", "fast")
ROUTE_COUNTS = ("drc_markers", "router_violations", "antenna_nets", "unrouted_nets")

# OpenSTA reports an unconstrained design's slack as about 1e30
LARGEST_SLACK_NS = 1e6


def read_sections(path):
    """The report's sections as {title: {key: text}}."""
    path = Path(path)
    if path.is_dir():
        path = path / REPORT_NAME
    if not path.is_file():
        raise MeasurementError(f"no flow report {path}")
    sections = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "==":
            title = " ".join(words[1:])
            if not title or title in sections:
                raise MeasurementError(f"{path}:{number}: bad or repeated section '{line}'")
            current = sections[title] = {}
        elif current is None or len(words) != 2 or words[0] in current:
            raise MeasurementError(f"{path}:{number}: can't read '{line}'")
        else:
            current[words[0]] = words[1]
    return sections


def entry(sections, title, key):
    if title not in sections:
        raise MeasurementError(f"flow report has no '{title}' section")
    if key not in sections[title]:
        raise MeasurementError(f"flow report's '{title}' section has no {key}")
    return sections[title][key]


def count(sections, title, key):
    text = entry(sections, title, key)
    if not text.isdigit():
        raise MeasurementError(f"{title} {key} '{text}' is not a count")
    return int(text)


def slack_ns(sections, title):
    text = entry(sections, title, "worst_slack_ns")
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{title} slack '{text}' is not a number") from error
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise MeasurementError(f"{title} slack {text} ns means no constrained path")
    return value


def figures(path):
    sections = read_sections(path)
    drc, router, antenna, unrouted = (count(sections, "route", key) for key in ROUTE_COUNTS)
    return {
        "route_violations": max(drc, router) + antenna + unrouted,
        "setup_slack_ns": min(slack_ns(sections, f"setup {corner}") for corner in CORNERS),
        "hold_slack_ns": min(slack_ns(sections, f"hold {corner}") for corner in CORNERS),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help=f"the flow's reports folder or its {REPORT_NAME}")
    args = parser.parse_args(argv)
    try:
        results = figures(args.reports)
    except MeasurementError as error:
        print(f"flow not measured: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {results['route_violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
