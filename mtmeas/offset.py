"""Decision offset at the slicer input from a DC sweep of a trip current."""

from .waveform import MeasurementError


def crossings(sweep, values, level):
    """Sweep points where values pass through level, by linear interpolation."""
    found = []
    for (x0, y0), (x1, y1) in zip(zip(sweep, values), zip(sweep[1:], values[1:])):
        if (y0 - level) * (y1 - level) < 0 or (y1 == level and y0 != level):
            found.append(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return found


def interpolate(sweep, values, at):
    pairs = sorted(zip(sweep, values))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= at <= x1:
            return y0 if x1 == x0 else y0 + (at - x0) * (y1 - y0) / (x1 - x0)
    raise MeasurementError(f"{at:g} lies outside the sweep")


def trip_point(sweep, differential, data, threshold):
    """Slicer-input differential at which data passes threshold, in the units of differential."""
    if not (len(sweep) == len(differential) == len(data)) or len(sweep) < 2:
        raise MeasurementError("sweep, differential and data differ in length or are empty")
    flips = crossings(sweep, data, threshold)
    if not flips:
        raise MeasurementError("data never crosses the threshold in the sweep")
    if len(flips) > 1:
        raise MeasurementError(f"data crosses the threshold {len(flips)} times, so the trip point is ambiguous")
    return interpolate(sweep, differential, flips[0])


def decision_offset(differential_at_code, trip):
    """Positive when the held code sits toward data = 1 from the trip point."""
    return differential_at_code - trip
