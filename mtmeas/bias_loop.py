"""Loop gain and step response of the Vbe/R loop in mt_bias.

The loop runs from the collector node vc through the second stage XMG back to
the junction's base. A copy of the cell is probed at XMG's gate with a 0 V
source and a 0 A current source, so the operating point does not move, and the
loop gain comes from one voltage and one current injection (Middlebrook's
double injection). The same copy then takes a small current step into vc.
"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import usage
from .waveform import MeasurementError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CELL = "mt_bias"
PROBED = "mt_bias_probed"
STAGE = "xmg"
LOOP_NODE = "vc"
STEP_UA = 0.2
STEP_AT_NS = 200.0
STOP_NS = 700.0
SETTLE_BAND = 0.05


def probed_cell(netlist):
    """The mt_bias subcircuit of netlist, renamed, with XMG's gate moved onto the probe."""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{CELL}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise MeasurementError(f"no .subckt {CELL} in the netlist")
    stop = next((index for index in range(start + 1, len(lines))
                 if lines[index].lower().startswith(".ends")), None)
    if stop is None:
        raise MeasurementError(f".subckt {CELL} has no .ends")
    body = lines[start:stop]
    body[0] = re.sub(rf"(?i)\.subckt\s+{CELL}", f".subckt {PROBED}", body[0], count=1)
    stages = [index for index, line in enumerate(body) if line.split() and line.split()[0].lower() == STAGE]
    if len(stages) != 1:
        raise MeasurementError(f"expected one {STAGE.upper()} in {CELL}, found {len(stages)}")
    words = body[stages[0]].split()
    if len(words) < 5 or words[2] != LOOP_NODE:
        raise MeasurementError(f"{STAGE.upper()}'s gate is not on {LOOP_NODE}: {body[stages[0]]}")
    words[2] = "vc_probe"
    body[stages[0]] = " ".join(words)
    body += ["vprobe vc_probe vc dc 0 ac 0", "iprobe 0 vc_probe dc 0 ac 0", ".ends " + PROBED]
    return "\n".join(body) + "\n"


def deck(header, netlist_path, probed_path):
    return f"""mt_bias Vbe/R loop: double injection at XMG's gate, then a current step into vc
.include {header}
.include {netlist_path}
.include {STANDARD_CELLS}
.include {probed_path}
.include {ROOT}/spice/mt_frontend.spice
.include {ROOT}/benches/static_code.spice

rsource rf_in 0 50
xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
xcore rf_p rf_n bb_p bb_n 0 tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd 0 mt_core
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_static_code code=32 round_on=0
xload data vdd 0 mt_data_load

vsupply supply 0 dc {{vdd}}
rsupply supply vdd 10
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 {PROBED}
cok bias_ok 0 5f
istep 0 xbias.vc dc 0 pwl(0 0 {STEP_AT_NS}n 0 {STEP_AT_NS + 1}n {STEP_UA}u)

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
alter @v.xbias.vprobe[acmag] = 1
ac dec 40 1k 10g
let a_real = real(v(xbias.vc_probe))
let a_imag = imag(v(xbias.vc_probe))
wrdata voltage_injection.txt a_real a_imag
alter @v.xbias.vprobe[acmag] = 0
alter @i.xbias.iprobe[acmag] = 1
ac dec 40 1k 10g
let d_real = real(-i(v.xbias.vprobe))
let d_imag = imag(-i(v.xbias.vprobe))
wrdata current_injection.txt d_real d_imag
alter @i.xbias.iprobe[acmag] = 0
save v(xbias.vd)
tran 0.1n {STOP_NS}n 0 0.5n
wrdata step.txt v(xbias.vd)
.endc
.end
"""


def loop_gain(voltage_run, current_run):
    """Return ratio from the two injections at one frequency.

    voltage_run is the load-side voltage with 1 V injected in series, and
    current_run the current from the driving side into the load side with 1 A
    injected at the load side.
    """
    total = voltage_run + current_run
    return -total / (1 + total)


def margins(frequencies, gains):
    """(dc gain in dB, unity-gain frequency, phase margin in degrees) of a loop gain."""
    if len(frequencies) != len(gains) or len(gains) < 3:
        raise MeasurementError("too few points of the loop gain")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasurementError("frequencies are not rising")
    if abs(gains[0]) <= 1:
        raise MeasurementError(f"loop gain {abs(gains[0]):.3g} at {frequencies[0]:g} Hz, so the loop has no gain to lose")
    if gains[0].real <= 0:
        raise MeasurementError(f"loop gain at {frequencies[0]:g} Hz has phase {math.degrees(cmath.phase(gains[0])):.1f} deg, "
                               "so the loop feeds back positively or is probed the wrong way round")
    phases = [cmath.phase(gains[0])]
    for gain in gains[1:]:
        step = cmath.phase(gain) - phases[-1]
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phases.append(phases[-1] + step)
    for index in range(1, len(gains)):
        low, high = abs(gains[index - 1]), abs(gains[index])
        if low >= 1 > high:
            share = math.log(low) / (math.log(low) - math.log(high))
            lf, hf = math.log(frequencies[index - 1]), math.log(frequencies[index])
            crossing = math.exp(lf + share * (hf - lf))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 20 * math.log10(abs(gains[0])), crossing, 180 + math.degrees(phase)
    raise MeasurementError(f"loop gain stays above 1 up to {frequencies[-1]:g} Hz")


def step_figures(times, values, step_at):
    """(overshoot in % of the change, settling time to 5% of the change after step_at)."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasurementError("too few points in the step response")
    before = [value for time, value in zip(times, values) if time <= step_at]
    if not before or times[-1] <= step_at:
        raise MeasurementError("the record does not span the step")
    start, final = before[-1], values[-1]
    change = final - start
    if change == 0:
        raise MeasurementError("the step moved nothing")
    after = [(time, value) for time, value in zip(times, values) if time > step_at]
    overshoot = max(0.0, max((value - final) / change for _, value in after)) * 100
    outside = [time for time, value in after if abs(value - final) > SETTLE_BAND * abs(change)]
    settle = (outside[-1] - step_at) if outside else 0.0
    if outside and outside[-1] >= after[-1][0]:
        raise MeasurementError("the step response has not settled by the end of the record")
    return overshoot, settle


def first_column(table):
    return next(iter(table.values()))


def read_response(folder, name, real, imag):
    table = read_table(folder / name)
    return first_column(table), [complex(a, b) for a, b in zip(column(table, real), column(table, imag))]


def measure(folder, header, netlist_path):
    probed = folder / "mt_bias_probed.spice"
    probed.write_text(probed_cell(Path(netlist_path).read_text()))
    harness = folder / "bias_loop.sp"
    harness.write_text(deck(header, netlist_path, probed.name))
    log = folder / "bias_loop.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", harness.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
            raise MeasurementError(f"ngspice: {line.strip()} (see {log})")

    frequencies, voltage = read_response(folder, "voltage_injection.txt", "a_real", "a_imag")
    other, current = read_response(folder, "current_injection.txt", "d_real", "d_imag")
    if other != frequencies:
        raise MeasurementError("the two injections ran at different frequencies")
    gains = [loop_gain(a, d) for a, d in zip(voltage, current)]
    figures = dict(zip(("loop_gain_db", "crossover_mhz", "phase_margin_deg"), margins(frequencies, gains)))
    figures["crossover_mhz"] /= 1e6

    step = read_table(folder / "step.txt")
    overshoot, settle = step_figures(first_column(step), column(step, "v(xbias.vd)"), STEP_AT_NS * 1e-9)
    figures["step_overshoot_pct"] = overshoot
    figures["step_settle_ns"] = settle * 1e9
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain and step response of mt_bias's Vbe/R loop")
    parser.parse_args(argv)
    started = time.time()
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        figures = measure(Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except (MeasurementError, OSError) as error:
        print(f"bias loop not measured: {error}", file=sys.stderr)
        usage.report("bias_loop", started)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    usage.report("bias_loop", started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
