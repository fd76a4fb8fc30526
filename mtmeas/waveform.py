"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames set."""

import math
import os
import sys
from pathlib import Path


class MeasurementError(Exception):
    """A measurement that cannot be made from the data given."""


def read_table(path):
    """Return {column name: list of floats} from a wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasurementError(f"{path}: repeated column name in {names}")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}:{number}: {word} under {name}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasurementError(f"no column {name} (have {', '.join(table)})")
    return table[name]


def value_at(times, values, when):
    """Linear interpolation of values at time when."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasurementError(f"time {when:g} s lies outside the record")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (when - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def mean_between(times, values, start, stop):
    """Time average of a piecewise-linear record between start and stop."""
    if not times or start < times[0] or stop > times[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def run_file(name):
    """A file that the deck wrote in its run folder, $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def report(name, what, measure):
    """Print measure()'s value as name, or why it could not be measured; the exit code."""
    try:
        value = measure()
    except MeasurementError as error:
        print(f"{what} not measured: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {value:.3f}")
    return 0
