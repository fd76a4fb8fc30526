"""Prints span_mv from the levels that a dac run printed."""

import re
import sys

from .span import span
from .waveform import MeasurementError, report, run_file


def levels_from_log(text):
    levels = {}
    for code, value in re.findall(r"^\s*level_code(\d+)\s*=\s*(\S+)", text, re.M):
        try:
            levels[int(code)] = float(value)
        except ValueError:
            raise MeasurementError(f"level_code{code} = {value} is not a number") from None
    return levels


def measure():
    path = run_file("run.log")
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return span(levels_from_log(path.read_text()))


if __name__ == "__main__":
    sys.exit(report("span_mv", "span", measure))
