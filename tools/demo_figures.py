"""Figures of one run of a bench, read from that run's own logs."""

import argparse
import math
import re
import sys
from pathlib import Path

from mtmeas.waveform import MeasurementError
from tools.plots.readers import run_file

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
# A deck's figures are in run.log, and its post step's in post.log
LOGS = ("run.log", "post.log")


def figures(folder):
    """{name: value} of every 'name = number' line in the run's logs; the last one wins."""
    found = {}
    for name in LOGS:
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1).lower()] = value
    return found


def point(words):
    """{name: value} from NAME=VALUE words."""
    at = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MeasurementError(f"--at takes NAME=VALUE, not {word}")
        at[name] = value
    return at


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of one run of a bench, from its run.log and post.log")
    parser.add_argument("--run", required=True, help="out folder of signoff sim")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--at", action="append", default=[], help="NAME=VALUE of the run, as given to signoff sim")
    parser.add_argument("--figures", nargs="+", required=True, help="names to print, in this order")
    args = parser.parse_args(argv)
    try:
        folder = run_file(args.run, args.bench, args.corner, "run.log", point(args.at)).parent
        found = figures(folder)
        missing = [name for name in args.figures if name.lower() not in found]
        if missing:
            raise MeasurementError(f"{folder}: no {', '.join(missing)} in {' or '.join(LOGS)}")
    except MeasurementError as error:
        print(f"figures not read: {error}", file=sys.stderr)
        return 1
    conditions = ", ".join([args.corner, *args.at])
    print(f"{args.bench} at {conditions}, from {folder}:")
    for name in args.figures:
        print(f"  {name} = {found[name.lower()]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
