"""Data readers and small measurements behind the datasheet plots."""

import csv
import math
import re
from pathlib import Path

from mtmeas.ber import first_rise
from mtmeas.prbs import prbs7
from mtmeas.waveform import MeasurementError, column, read_table, value_at

SLICER_P = "v(xdut.out_p)"
SLICER_N = "v(xdut.out_n)"


# Run folders of signoff sim

def run_file(run, bench, corner, name, at=None):
    """The file name written by one run of bench at corner, with the --at values given.

    signoff sim names a run's folder after its corner and any changed parameters,
    for example slow_hot_pin_dbm_-25.0_rate_mbps_622.0, so we match on the values.
    """
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        raise MeasurementError(f"{base}: no runs of bench {bench}")
    wanted = []
    for folder in sorted(base.iterdir()):
        if not folder.is_dir():
            continue
        changes = _folder_changes(folder.name, corner)
        if changes is None:
            continue
        if all(key in changes and math.isclose(changes[key], float(value)) for key, value in (at or {}).items()):
            wanted.append(folder)
    if len(wanted) != 1:
        found = ", ".join(folder.name for folder in wanted) or "none"
        raise MeasurementError(f"{base}: need one run at {corner} {at or ''}, found {found}")
    path = wanted[0] / name
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path


def _folder_changes(folder, corner):
    if folder == corner:
        return {}
    if not folder.startswith(corner + "_"):
        return None
    rest = folder[len(corner) + 1:]
    pairs = re.findall(r"([a-z][a-z0-9_]*?)_(-?\d+(?:\.\d+)?(?:e-?\d+)?)(?:_|$)", rest)
    if "_".join(f"{key}_{value}" for key, value in pairs) != rest:
        return None
    return {key: float(value) for key, value in pairs}


# Eye at the slicer input

def link_eye(path, rate_mbps, bits=32, max_latency_bits=3, steps_per_bit=32):
    """(times, slicer input in V, sampling instants, sent bits, eye height in V) of a link run."""
    table = read_table(path)
    times = column(table, "time")
    differential = [p - n for p, n in zip(column(table, SLICER_P), column(table, SLICER_N))]
    start = first_rise(times, column(table, "v(envelope)"), 0.5)
    sent = prbs7(bits)
    bit_time = 1e-6 / rate_mbps
    delay, height = eye_opening(times, differential, start, bit_time, sent, max_latency_bits, steps_per_bit)
    # a closed eye has no crossings to centre on
    if height > 0:
        delay = centre_on_crossings(times, differential, start, bit_time, sent, delay)
    instants = [start + delay + (k + 0.5) * bit_time for k in range(bits)]
    samples = [value_at(times, differential, instant) for instant in instants]
    height = min(v for v, bit in zip(samples, sent) if bit) - max(v for v, bit in zip(samples, sent) if not bit)
    return times, differential, instants, sent, height


def eye_opening(times, values, start, bit_time, sent, max_latency_bits=3, steps_per_bit=32):
    """(delay, height): the sampling delay after start that opens the eye most, and its opening.

    The opening is the lowest sample of a one less the highest sample of a zero, so a
    closed or inverted eye gives a negative height. A limited chain gives a flat top
    over a range of delays, so we take the middle of the widest run within 1% of the best.
    """
    if bit_time <= 0 or not any(sent) or all(sent):
        raise MeasurementError("the pattern needs ones and zeros and a positive bit time")
    heights = []
    for step in range(max_latency_bits * steps_per_bit + 1):
        delay = bit_time * step / steps_per_bit
        samples = [value_at(times, values, start + delay + (k + 0.5) * bit_time) for k in range(len(sent))]
        ones = [value for value, bit in zip(samples, sent) if bit]
        zeros = [value for value, bit in zip(samples, sent) if not bit]
        heights.append(min(ones) - max(zeros))
    best = max(heights)
    near = best - 0.01 * abs(best)
    widest, run_start = (0, 1), None
    for step, height in enumerate(heights + [None]):
        if height is not None and height >= near:
            if run_start is None:
                run_start = step
        elif run_start is not None:
            if step - run_start > widest[1] - widest[0]:
                widest = (run_start, step)
            run_start = None
    middle = (widest[0] + widest[1] - 1) // 2
    return bit_time * middle / steps_per_bit, heights[middle]


def centre_on_crossings(times, values, start, bit_time, sent, delay):
    """The delay moved so that the bit boundaries fall on the mean crossing of the mid level.

    The mid level is halfway between the ones and zeros sampled at delay. Each edge of
    the pattern is looked for within half a bit of its boundary.
    """
    samples = [value_at(times, values, start + delay + (k + 0.5) * bit_time) for k in range(len(sent))]
    ones = [v for v, bit in zip(samples, sent) if bit]
    zeros = [v for v, bit in zip(samples, sent) if not bit]
    level = (sum(ones) / len(ones) + sum(zeros) / len(zeros)) / 2
    offsets = []
    for k in range(1, len(sent)):
        if sent[k] == sent[k - 1]:
            continue
        boundary = start + delay + k * bit_time
        rising = sent[k] == 1
        found = [t0 + (level - v0) * (t1 - t0) / (v1 - v0)
                 for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:])
                 if boundary - bit_time / 2 <= t0 <= boundary + bit_time / 2
                 and (v0 < level <= v1 if rising else v0 > level >= v1)]
        if not found:
            raise MeasurementError(f"no crossing of {level:g} within half a bit of {boundary:g} s")
        offsets.append(min(found, key=lambda t: abs(t - boundary)) - boundary)
    return delay + sum(offsets) / len(offsets)


def fold(times, values, instants, bit_time):
    """One trace for each sampling instant, from one bit before it to one bit after, in UI."""
    traces = []
    for instant in instants:
        low, high = instant - bit_time, instant + bit_time
        if low < times[0] or high > times[-1]:
            raise MeasurementError(f"the record does not cover {low:g} to {high:g} s")
        inside = [(t, v) for t, v in zip(times, values) if low <= t <= high]
        phase = [-1.0] + [(t - instant) / bit_time for t, _ in inside] + [1.0]
        trace = [value_at(times, values, low)] + [v for _, v in inside] + [value_at(times, values, high)]
        traces.append((phase, trace))
    return traces


# Bandwidth

def ac_table(path):
    """(frequency in Hz, gain) from a two-column wrdata file of the bandwidth bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    frequency, gain = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: {len(words)} values where frequency and gain are expected")
        try:
            f, g = float(words[0]), float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not (math.isfinite(f) and math.isfinite(g)) or f <= 0 or g < 0:
            raise MeasurementError(f"{path}:{number}: frequency {words[0]} and gain {words[1]} are not a response")
        if frequency and f <= frequency[-1]:
            raise MeasurementError(f"{path}:{number}: frequency does not rise")
        frequency.append(f)
        gain.append(g)
    if len(frequency) < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    return frequency, gain


def corner_frequency(frequency, gain):
    """First frequency where the gain falls 3 dB under its first point, interpolated in log frequency."""
    if gain[0] <= 0:
        raise MeasurementError("no gain at the first frequency")
    level = gain[0] / math.sqrt(2)
    for (f0, g0), (f1, g1) in zip(zip(frequency, gain), zip(frequency[1:], gain[1:])):
        if g0 >= level > g1:
            share = (g0 - level) / (g0 - g1)
            return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))
    raise MeasurementError("the gain never falls 3 dB")


# Detector bias sweep

DETECTOR_COLUMNS = ["ibias_ua", "envelope_mv", "pole_ghz", "headroom_mv"]


def detector_sweep(path):
    """{column: values} of the detector_bias bench's table, ordered by bias current."""
    table = read_table(path)
    if list(table) != DETECTOR_COLUMNS:
        raise MeasurementError(f"{path}: the header is not {' '.join(DETECTOR_COLUMNS)}")
    currents = table["ibias_ua"]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise MeasurementError(f"{path}: bias currents do not rise")
    # a .meas that found nothing leaves a zero in the bench's table
    for name in ("envelope_mv", "pole_ghz"):
        if min(table[name]) <= 0:
            raise MeasurementError(f"{path}: {name} is not positive at every bias")
    return table


def current_for_pole(table, pole_ghz):
    """Least bias current in uA whose bb pole reaches pole_ghz, interpolated."""
    points = list(zip(table["ibias_ua"], table["pole_ghz"]))
    if points[0][1] >= pole_ghz:
        return points[0][0]
    for (i0, p0), (i1, p1) in zip(points, points[1:]):
        if p0 < pole_ghz <= p1:
            return i0 + (pole_ghz - p0) * (i1 - i0) / (p1 - p0)
    raise MeasurementError(f"no bias current in the sweep reaches {pole_ghz} GHz")


# Tables that the model's make targets write

SENSITIVITY_COLUMNS = ["corner", "level", "pin_dbm", "bit_errors", "swing_mv"]
CALIBRATION_COLUMNS = ["trim_corner", "hold_corner", "amp_offset_mv", "junction_offset_ln", "done", "code", "ratio",
                       "residual_mv", "residual_other_end_mv", "in_range"]


def _csv_rows(path, columns):
    """(path, [(line number, {column: text})]), after any '#' lines above the header."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    first = 0
    while first < len(lines) and lines[first].startswith("#"):
        first += 1
    reader = csv.reader(lines[first:])
    header = next(reader, None)
    if header is None or [word.strip() for word in header] != columns:
        raise MeasurementError(f"{path}: the header is not {','.join(columns)}")
    rows = []
    for number, words in enumerate(reader, start=first + 2):
        if not any(word.strip() for word in words):
            continue
        if len(words) != len(columns):
            raise MeasurementError(f"{path}:{number}: {len(words)} fields under {len(columns)} columns")
        rows.append((number, dict(zip(columns, (word.strip() for word in words)))))
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    return path, rows


def origin(path):
    """The '#' line at the top of a generated table, which names the command and revision."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    first = path.read_text().split("\n", 1)[0]
    return first.lstrip("#").strip() if first.startswith("#") else ""


def _number(path, number, row, name, whole=False):
    word = row[name]
    try:
        value = int(word) if whole else float(word)
    except ValueError:
        raise MeasurementError(f"{path}:{number}: {name} '{word}' is not {'a whole number' if whole else 'a number'}") from None
    if not whole and not math.isfinite(value):
        raise MeasurementError(f"{path}:{number}: {name} is {word}")
    return value


def sensitivity_table(path):
    """Records of the model's sensitivity sweep: corner, level, pin_dbm, bit_errors, swing_mv."""
    path, rows = _csv_rows(path, SENSITIVITY_COLUMNS)
    records = []
    for number, row in rows:
        if not row["corner"]:
            raise MeasurementError(f"{path}:{number}: no corner")
        record = {
            "corner": row["corner"],
            "level": _number(path, number, row, "level", whole=True),
            "pin_dbm": _number(path, number, row, "pin_dbm"),
            "bit_errors": _number(path, number, row, "bit_errors", whole=True),
            "swing_mv": _number(path, number, row, "swing_mv"),
        }
        if record["bit_errors"] < 0 or record["level"] not in range(4):
            raise MeasurementError(f"{path}:{number}: level {record['level']} or bit_errors {record['bit_errors']} out of range")
        records.append(record)
    return records


def error_free_floor(records, corner, level):
    """Lowest input power from which every point of the sweep up to -25 dBm is error-free.

    None when -25 dBm itself has bit errors.
    """
    points = sorted((r["pin_dbm"], r["bit_errors"]) for r in records if r["corner"] == corner and r["level"] == level)
    if not any(pin >= -25 for pin, _ in points) or not any(pin <= -25 for pin, _ in points):
        raise MeasurementError(f"the sweep at {corner}, level {level} does not reach -25 dBm from both sides")
    floor = None
    for pin, errors in reversed([point for point in points if point[0] <= -25]):
        if errors:
            break
        floor = pin
    return floor


def worst_floor(records, level):
    """(corner, floor) of the corner that needs the most input power, or is not error-free at -25 dBm."""
    corners = sorted({r["corner"] for r in records if r["level"] == level})
    if not corners:
        raise MeasurementError(f"no sweep at level {level}")
    floors = [(corner, error_free_floor(records, corner, level)) for corner in corners]
    return max(floors, key=lambda pair: math.inf if pair[1] is None else pair[1])


def calibration_table(path):
    """Records of the model's calibration over swept offsets, trimmed at one corner and held at another."""
    path, rows = _csv_rows(path, CALIBRATION_COLUMNS)
    flags = {"1": True, "0": False}
    records = []
    for number, row in rows:
        if not row["trim_corner"] or not row["hold_corner"]:
            raise MeasurementError(f"{path}:{number}: no trim or hold corner")
        record = {"trim_corner": row["trim_corner"], "hold_corner": row["hold_corner"]}
        for name in ("done", "in_range"):
            if row[name] not in flags:
                raise MeasurementError(f"{path}:{number}: {name} '{row[name]}' is not 1 or 0")
            record[name] = flags[row[name]]
        for name in ("code", "ratio"):
            record[name] = _number(path, number, row, name, whole=True)
            if record[name] not in range(64):
                raise MeasurementError(f"{path}:{number}: {name} {record[name]} is not 0 to 63")
        for name in ("amp_offset_mv", "junction_offset_ln", "residual_mv", "residual_other_end_mv"):
            record[name] = _number(path, number, row, name)
        records.append(record)
    return records


def worst_residual(records, column="residual_other_end_mv"):
    """(trim corner, hold corner, amp offset, junction offset, residual) of the in-range case with the
    largest residual magnitude in column; a calibration that never raised done counts as in range."""
    if column not in ("residual_mv", "residual_other_end_mv"):
        raise MeasurementError(f"no residual column {column}")
    inside = [r for r in records if r["in_range"]]
    if not inside:
        raise MeasurementError("no offset within the trim range")
    worst = max(inside, key=lambda r: abs(r[column]))
    return worst["trim_corner"], worst["hold_corner"], worst["amp_offset_mv"], worst["junction_offset_ln"], worst[column]
