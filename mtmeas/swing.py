"""Slicer-input swing, carrier on minus carrier off, positive toward data = 1."""

from .waveform import MeasurementError, mean_between


def swing(times, differential, off_before, on, off_after):
    """Each window is (start, stop) in s; the two off windows are averaged."""
    for name, window in (("off_before", off_before), ("on", on), ("off_after", off_after)):
        if window is None or len(window) != 2:
            raise MeasurementError(f"window {name} is missing")
    quiet = (mean_between(times, differential, *off_before) + mean_between(times, differential, *off_after)) / 2
    return mean_between(times, differential, *on) - quiet
