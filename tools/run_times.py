"""CPU time of each bench of a signoff run, from the logs in its run folders."""

import argparse
import math
import re
import sys
from pathlib import Path

# A deck bench's run.log ends with the ngspice process's CPU time, which
# tools/cpu_seconds.sh prints from the deck's last line, and a command bench's
# command.log with the line that mtmeas.usage or flow/run.sh prints.
TOTALS = {
    "run.log": re.compile(r"^Total CPU time \(seconds\) = (\S+)[ \t]*$", re.M),
    "command.log": re.compile(r"^# \w+ bench took \S+ s, (\S+) CPU s\b", re.M),
}


class RunTimeError(Exception):
    """A run folder that gives no CPU time."""


def run_seconds(folder):
    """CPU seconds of one run, the last total that its log gives."""
    logs = [Path(folder) / name for name in TOTALS if (Path(folder) / name).is_file()]
    if not logs:
        raise RunTimeError(f"{folder}: no run.log or command.log, so the run never started")
    if len(logs) > 1:
        raise RunTimeError(f"{folder}: both run.log and command.log, so the bench is neither a deck nor a command")
    log = logs[0]
    found = TOTALS[log.name].findall(log.read_text(errors="replace"))
    if not found:
        raise RunTimeError(f"{log}: no CPU time, so the run was cut short or its deck never asks for it")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise RunTimeError(f"{log}: CPU time '{found[-1]}' is not a number") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise RunTimeError(f"{log}: CPU time {found[-1]} s")
    return seconds


def bench_times(run):
    """{bench: [CPU seconds of each run]} of one configuration's output folder."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{spec}: no such folder")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run_seconds(point) for point in sorted(bench.iterdir()) if point.is_dir()]
        if runs:
            benches[bench.name] = runs
    if not benches:
        raise RunTimeError(f"{spec}: no run folders")
    return benches


def table(configurations):
    """Markdown rows, most CPU time first: configuration, bench, runs, CPU minutes in all, longest run."""
    rows = []
    for name, run in configurations:
        for bench, runs in bench_times(run).items():
            rows.append((sum(runs), name, bench, len(runs), max(runs)))
    rows.sort(reverse=True)
    lines = ["| Configuration | Bench | Runs | CPU minutes in all | Longest run (CPU minutes) |",
             "| --- | --- | --- | --- | --- |"]
    lines += [f"| {name} | {bench} | {count} | {total / 60:.1f} | {longest / 60:.1f} |"
              for total, name, bench, count, longest in rows]
    lines.append(f"| all | | {sum(row[3] for row in rows)} | {sum(row[0] for row in rows) / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU minutes of each bench of a signoff run, from its run logs")
    parser.add_argument("runs", nargs="+", help="output folders of signoff run, such as build/signoff/mirrortrim")
    args = parser.parse_args(argv)
    try:
        print(table([(Path(run).name, run) for run in args.runs]))
    except RunTimeError as error:
        print(f"run times not read: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
