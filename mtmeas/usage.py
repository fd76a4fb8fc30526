"""The CPU time that a command bench prints for the run-time table."""

import resource
import time


def cpu_seconds():
    """CPU time of this process and every child it has waited for, ngspice and Verilator included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report(bench, started, tools="ngspice"):
    """The comment line that tools/run_times.py reads from the bench's command.log."""
    print(f"# {bench} bench took {time.time() - started:.0f} s, {cpu_seconds():.1f} CPU s with {tools}", flush=True)
