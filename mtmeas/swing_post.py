"""Prints swing_mv from a swing run's table."""

import sys

from .swing import swing
from .waveform import MeasurementError, column, read_table, report, run_file


def measure():
    table = read_table(run_file("swing_data.txt"))
    times = column(table, "time")
    envelope = column(table, "v(envelope)")
    edges = [t for (t, v), (_, w) in zip(zip(times, envelope), zip(times[1:], envelope[1:])) if (v - 0.5) * (w - 0.5) < 0]
    if len(edges) != 2:
        raise MeasurementError(f"the envelope has {len(edges)} edges, not 2")
    on, off = edges
    # Skip the first 2 ns after each edge, where the chain is still settling.
    return 1e3 * swing(times, column(table, "differential"), (0.5e-9, on), (on + 2e-9, off), (off + 2e-9, times[-1]))


if __name__ == "__main__":
    sys.exit(report("swing_mv", "swing", measure))
