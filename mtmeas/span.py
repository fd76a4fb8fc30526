"""Trim DAC span at the slicer input, the smaller side from mid code."""

from .waveform import MeasurementError


def span(levels, low=0, middle=32, high=63):
    """levels is {code: differential}; a DAC that runs backwards gives a negative span."""
    missing = [code for code in (low, middle, high) if code not in levels]
    if missing:
        raise MeasurementError(f"no level at code {', '.join(map(str, missing))}")
    return min(levels[high] - levels[middle], levels[middle] - levels[low])
