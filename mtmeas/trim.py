"""One mismatch sample of the trim: calibration at level 0, then decision offsets.

The calibration runs the real logic in d_cosim with the carrier off. In the same
ngspice session, which keeps the sample's mismatch, bench selectors then hand the code
inputs to bench sources, and .dc sweeps of a current between stage 1's load nodes
find the slicer's trip point at the held code and at mid code. When the sample
sits at one end of the temperature range, the held code is also swept at the
other end, because a trim made cold must still hold hot.
"""

import argparse
import os
import sys
from pathlib import Path

from . import ngspice
from .offset import decision_offset, trip_point
from .waveform import MeasurementError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 12.0
OTHER_END = {0.0: 85.0, 85.0: 0.0}
STANDARD_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
# One uA between the load nodes moves the slicer input by about 6.6 mV at
# slow_cold. The offset before trim has reached 140 mV, so the mid-code sweep
# covers +-40 uA (about +-260 mV).
SWEEP_UA = (-40.0, 40.0)
# At a held code the trip lies within a few LSB of zero current, even at the
# other end of the temperature range (residuals up to 35 mV), so those sweeps
# cover +-16 uA (about +-105 mV) and cost less.
HELD_SWEEP_UA = (-16.0, 16.0)
# Steps of the sweep, in turn. Each lands on zero current from both ranges. At
# slow_hot a sample now and then loses convergence at one sweep point beside the
# trip, with ngspice naming the detector junction, so the session is run again
# on the next grid.
SWEEP_STEPS_UA = (0.25, 0.2, 0.4)

# One sweep a case, from a far end through the trip point. Each point starts from
# the one before, which converges where a fresh operating point beside the
# trip point does not (seen at slow_hot with the detector junctions).
SWEEP = """
* {name}: code {code} at {temp} C
{codes}
option temp = {temp}
dc itrip {low}u {high}u {step}u
let differential = v(xdut.out_p) - v(xdut.out_n)
wrdata {name}.txt differential v(data) {lines}
"""


# The DAC's own code lines, written beside each sweep so that the code that the
# DAC saw there is read back, not assumed from the selectors.
LINES = " ".join([f"v(code{bit})" for bit in range(6)] + ["v(round)"])


def selector(line, held_source, vdd):
    """A bench source that drives one of the DAC's code lines.

    It copies the logic's driver while select is low and the held source once
    select is high; select only moves between analyses, never inside one.
    """
    return f"b{line} {line} 0 v = v(select) > {vdd / 2} ? v({held_source}) : v({line}_logic)"


def deck(vdd, tstop_ns=1300):
    code_sources = "\n".join(f"vheld{bit} held{bit}_source 0 0" for bit in range(6))
    selectors = "\n".join([selector(f"code{bit}", f"held{bit}_source", vdd) for bit in range(6)]
                          + [selector("round", "heldround_source", vdd)])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    return f"""mirrortrim trim: calibration at level 0, then trip-point sweeps
.include {header}
.include {netlist}
.include {STANDARD_CELLS}
.include {ROOT}/spice/mt_frontend.spice
.include {ROOT}/spice/mirrortrim.spice
.include logic_harness.spice

.param ramp = 10n
.param level_strap = 0
.include {ROOT}/benches/power_up.spice
vsample sample_source 0 0
rsource rf_in 0 50

* The code reaches the DAC through bench selectors: from the logic's drivers
* while it calibrates, from bench sources during the sweeps, when d_cosim is
* back in reset. They are bench parts, not the product's, so they are ideal
* sources that copy one input or the other and cost no device evaluations.
vselect select 0 0
{code_sources}
vheldround heldround_source 0 0
{selectors}

* Trip current between stage 1's load nodes; positive raises out_p - out_n
itrip xdut.xcore.trim_n xdut.xcore.trim_p dc 0

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round vdd 0 mirrortrim
xlogic rstn_source level1_source level0_source sample_source
+ bias_ok data code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic round_logic
+ mute done vdd_logic 0 mt_logic_harness

.option method=gear reltol=1e-3 itl2=400
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(done) v(code5_logic) v(code4_logic) v(code3_logic) v(code2_logic) v(code1_logic) v(code0_logic) v(round_logic) v(data) v(xdut.out_p) v(xdut.out_n)
* The search is over once done rises, so the transient stops 20 ns later. Its
* step stays at 500 ps at most: at 1 ns, 3 of 40 samples at slow_cold stalled
* in the reference's HBT with "timestep too small".
stop when v(done) gt {vdd / 2}
tran 50p {tstop_ns}n 0 500p uic
delete all
let settled = time[length(time) - 1] + 20e-9
set settled_time = $&settled
stop when time gt $settled_time
resume
wrdata calibration.txt v(done) v(code5_logic) v(code4_logic) v(code3_logic) v(code2_logic) v(code1_logic) v(code0_logic) v(round_logic)
.endc
.end
"""


def held_bits(vdd):
    """Control lines that read the held code off the end of the calibration.

    The comparison is written gt, since > would redirect the output of let to a file.
    """
    lines = ["let last = length(time) - 1"]
    for bit in range(6):
        lines.append(f"let held{bit} = v(code{bit}_logic)[last] gt {vdd / 2}")
    lines.append(f"let held_round = v(round_logic)[last] gt {vdd / 2}")
    lines.append(f"let held_done = v(done)[last] gt {vdd / 2}")
    lines.append("let held_code = " + " + ".join(f"{1 << bit} * held{bit}" for bit in range(6)))
    lines.append("print held_code held_round held_done")
    # Variables outlive the tran plot, which the sweeps replace.
    for bit in range(6):
        lines.append(f"let source{bit} = held{bit} * {vdd}")
        lines.append(f"set held_source{bit} = $&source{bit}")
    return "\n".join(lines)


def sweep(name, code, vdd, temp, step):
    if code == "held":
        codes = "\n".join(f"alter vheld{bit} dc = $held_source{bit}" for bit in range(6))
    else:
        codes = "\n".join(f"alter vheld{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6))
    if code == "held":
        low, high = HELD_SWEEP_UA
    else:
        # The offset before trim is only reported, so its sweep takes twice the step.
        low, high = SWEEP_UA
        step = 2 * step
    return SWEEP.format(name=name, code=code, codes=codes, temp=temp, low=low, high=high, step=step, lines=LINES)


def session(vdd, temp, step):
    """The whole deck: calibration, then sweeps at the held code, mid code and the other end."""
    plan = [("held", "held", temp), ("mid", 32, temp)]
    if temp in OTHER_END:
        plan.append(("held_other_end", "held", OTHER_END[temp]))
    # A .dc right after the uic transient fails its first operating point, so the
    # circuit is reset first. The run keeps its mismatch draw across reset.
    # The calibration only has to decide six bits, and at reltol 1e-3 its transient
    # takes 40% fewer steps and held the same codes; the sweeps that measure the
    # offsets go back to 1e-4.
    commands = [held_bits(vdd), "reset", "option reltol=1e-4", f"alter vselect dc = {vdd}", "alter vheldround dc = 0"]
    commands += [sweep(name, code, vdd, at, step) for name, code, at in plan]
    head, tail = deck(vdd).split(".endc", 1)
    return head + "\n".join(commands) + "\n.endc" + tail, [(name, code) for name, code, _ in plan]


def run_ngspice(folder, text):
    # The harness names its d_cosim library under $ROOT, which signoff fills in for decks only.
    harness = (ROOT / "benches" / "logic_harness.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "logic_harness.spice").write_text(harness)
    return ngspice.run(folder, "trim", text)


def held_code(folder, vdd):
    table = read_table(folder / "calibration.txt")
    if column(table, "v(done)")[-1] < vdd / 2:
        raise MeasurementError("done never rose, so no code was held")
    if column(table, "v(round_logic)")[-1] > vdd / 2:
        raise MeasurementError("the rounding unit is still on after done")
    return sum(int(column(table, f"v(code{bit}_logic)")[-1] > vdd / 2) << bit for bit in range(6))


def first_column(table):
    return next(iter(table.values()))


def offset_of(folder, name, vdd):
    """Differential at zero trip current less the differential at which data flips."""
    table = read_table(folder / f"{name}.txt")
    currents, differential = first_column(table), column(table, "differential")
    zero = min(range(len(currents)), key=lambda index: abs(currents[index]))
    if abs(currents[zero]) > 1e-12:
        raise MeasurementError(f"sweep {name} has no point at zero current")
    trip = trip_point(currents, differential, column(table, "v(data)"), vdd / 2)
    return decision_offset(differential[zero], trip)


def code_on_lines(folder, name, vdd):
    """The code and rounding unit that the DAC's lines held through a sweep.

    Each line must stay within 10% of a rail at every point, or the sweep did
    not hold one code.
    """
    table = read_table(folder / f"{name}.txt")

    def level(line):
        values = column(table, f"v({line})")
        if all(value > 0.9 * vdd for value in values):
            return 1
        if all(value < 0.1 * vdd for value in values):
            return 0
        raise MeasurementError(f"sweep {name}: line {line} is not held at a rail "
                               f"({min(values):.3f} to {max(values):.3f} V)")

    return sum(level(f"code{bit}") << bit for bit in range(6)), level("round")


def measure_once(folder, vdd, temp, step):
    text, plan = session(vdd, temp, step)
    run_ngspice(folder, text)
    results = {"code": held_code(folder, vdd)}
    for name, code in plan:
        expected = results["code"] if code == "held" else code
        seen, rounding = code_on_lines(folder, name, vdd)
        if seen != expected or rounding:
            raise MeasurementError(f"sweep {name}: the DAC saw code {seen} with the rounding unit "
                                   f"{'on' if rounding else 'off'}, not code {expected} with it off")
        results[name] = offset_of(folder, name, vdd) * 1e3
    return results


def measure(folder, vdd, temp):
    for attempt, step in enumerate(SWEEP_STEPS_UA):
        try:
            return measure_once(folder, vdd, temp, step)
        except MeasurementError as error:
            if attempt == len(SWEEP_STEPS_UA) - 1:
                raise
            log = folder / "trim.log"
            if log.exists():
                log.rename(folder / f"trim_{step}ua.log")
            print(f"trim sweep at {step} uA steps failed ({error}); running again at {SWEEP_STEPS_UA[attempt + 1]} uA",
                  file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim of one mismatch sample")
    parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            if not os.environ.get(name):
                raise MeasurementError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        results = measure(folder, vdd, temp)
    except (MeasurementError, ValueError) as error:
        print(f"trim not measured: {error}", file=sys.stderr)
        return 1
    residual = abs(results["held"])
    print(f"code_held = {results['code']}")
    print(f"offset_before_mv = {results['mid']:.3f}")
    print(f"residual_mv = {residual:.3f}")
    print(f"within_12mv = {int(residual <= LIMIT_MV)}")
    if "held_other_end" in results:
        drifted = abs(results["held_other_end"])
        print(f"residual_other_end_mv = {drifted:.3f}")
        print(f"within_12mv_other_end = {int(drifted <= LIMIT_MV)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
