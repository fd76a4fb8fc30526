"""One ngspice batch run of a deck written into a run folder."""

import subprocess

from .waveform import MeasurementError

FAILURES = ("simulation(s) aborted", "timestep too small")


def run(folder, name, text):
    """Writes name.sp in folder, runs it there and returns its log; a failed run raises."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    words = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {name}; see {log}")
    for line in words.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or any(failure in lowered for failure in FAILURES):
            raise MeasurementError(f"ngspice on {name}: {line.strip()} (see {log})")
    return words
