"""Run time of each bench of a signoff run, from the file times in its run folders."""

import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    """A run folder that gives no run time."""


def run_seconds(folder):
    """From the first command line that signoff wrote (*.cmd) to the last file written."""
    files = [path for path in Path(folder).iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.suffix == ".cmd"]
    if not starts:
        raise RunTimeError(f"{folder}: no command line (*.cmd), so the run never started")
    return max(path.stat().st_mtime for path in files) - min(starts)


def bench_times(run):
    """{bench: [seconds of each run]} of one configuration's output folder."""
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
    """Markdown rows, longest bench first: configuration, bench, runs, minutes in all, longest run."""
    rows = []
    for name, run in configurations:
        for bench, runs in bench_times(run).items():
            rows.append((sum(runs), name, bench, len(runs), max(runs)))
    rows.sort(reverse=True)
    lines = ["| Configuration | Bench | Runs | Minutes in all | Longest run (minutes) |", "| --- | --- | --- | --- | --- |"]
    lines += [f"| {name} | {bench} | {count} | {total / 60:.1f} | {longest / 60:.1f} |" for total, name, bench, count, longest in rows]
    lines.append(f"| all | | {sum(row[3] for row in rows)} | {sum(row[0] for row in rows) / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="minutes of each bench of a signoff run, from its run folders")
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
