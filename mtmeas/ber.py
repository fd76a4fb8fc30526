"""Bit errors of a received CMOS waveform against the PRBS7 that was sent."""

import argparse
import sys

from .prbs import prbs7
from .waveform import MeasurementError, column, read_table, value_at

LATENCY_STEPS_PER_BIT = 16


def decide(times, volts, when, threshold):
    return 1 if value_at(times, volts, when) > threshold else 0


def count_errors(times, volts, sent, start, bit_time, threshold, latency):
    received = [decide(times, volts, start + latency + (k + 0.5) * bit_time, threshold) for k in range(len(sent))]
    return sum(r != s for r, s in zip(received, sent))


def bit_errors(times, volts, sent, start, bit_time, threshold, max_latency_bits=3):
    """(errors, latency in s) at the centre of the widest run of latencies with the fewest errors.

    The receive chain's delay is not known ahead, so we sweep the sampling latency over
    max_latency_bits and keep the middle of the best eye, as a clock recovery would.
    """
    if bit_time <= 0 or not sent:
        raise MeasurementError("no bits to compare")
    last = start + max_latency_bits * bit_time + len(sent) * bit_time
    if times[0] > start or times[-1] < last:
        raise MeasurementError(f"record from {times[0]:g} to {times[-1]:g} s does not cover {start:g} to {last:g} s")
    steps = max_latency_bits * LATENCY_STEPS_PER_BIT
    errors = [count_errors(times, volts, sent, start, bit_time, threshold, bit_time * step / LATENCY_STEPS_PER_BIT)
              for step in range(steps + 1)]
    fewest = min(errors)
    best_run, run_start = (0, 0), None
    for step, count in enumerate(errors + [None]):
        if count == fewest and run_start is None:
            run_start = step
        elif count != fewest and run_start is not None:
            if step - run_start > best_run[1] - best_run[0]:
                best_run = (run_start, step)
            run_start = None
    centre = (best_run[0] + best_run[1] - 1) / 2
    return fewest, bit_time * centre / LATENCY_STEPS_PER_BIT


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit errors of a link run")
    parser.add_argument("table", help="wrdata file with time and the data column")
    parser.add_argument("--column", default="v(data)")
    parser.add_argument("--start", type=float, required=True, help="start of the first bit at the source, s")
    parser.add_argument("--rate", type=float, required=True, help="bit rate, b/s")
    parser.add_argument("--bits", type=int, default=32)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        table = read_table(args.table)
        times, volts = column(table, "time"), column(table, args.column)
        errors, latency = bit_errors(times, volts, prbs7(args.bits), args.start, 1 / args.rate, args.vdd / 2)
    except MeasurementError as error:
        print(f"bit errors not measured: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"latency_ns = {latency * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
