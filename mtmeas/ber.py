"""Bit errors of a received CMOS waveform against the PRBS7 that was sent."""

import argparse
import os
import sys

from .prbs import prbs7
from .waveform import MeasurementError, column, read_table, run_file, value_at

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


def first_rise(times, values, level):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if v0 < level <= v1:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise MeasurementError("the envelope never rises, so the pattern start is unknown")


def largest_step(times, envelope):
    """Largest time step taken while the carrier is fully on."""
    steps = [t1 - t0 for t0, t1, e0, e1 in zip(times, times[1:], envelope, envelope[1:]) if min(e0, e1) >= 0.999]
    if not steps:
        raise MeasurementError("the carrier is never fully on")
    return max(steps)


def measure(path, rate, vdd, bits=32, data="v(data)", envelope="v(envelope)"):
    """(errors, latency, largest time step while the pattern runs) of a link run's table.

    The pattern starts where the envelope rises through 0.5.
    """
    table = read_table(path)
    times, carrier = column(table, "time"), column(table, envelope)
    start = first_rise(times, carrier, 0.5)
    errors, latency = bit_errors(times, column(table, data), prbs7(bits), start, 1 / rate, vdd / 2)
    return errors, latency, largest_step(times, carrier)


def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasurementError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name} = {value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="bit errors of a link run, from the run's own folder and settings")
    parser.add_argument("--table", default="link_data.txt", help="wrdata file in the run folder")
    parser.add_argument("--bits", type=int, default=32)
    args = parser.parse_args(argv)
    try:
        rate = setting("SIGNOFF_RATE_MBPS") * 1e6
        vdd = setting("SIGNOFF_VDD")
        errors, latency, step = measure(run_file(args.table), rate, vdd, args.bits)
    except MeasurementError as error:
        print(f"bit errors not measured: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"latency_ns = {latency * 1e9:.3f}")
    print(f"carrier_step_ps = {step * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
