"""One mismatch sample of the trim: calibration at level 0, then decision offsets.

The calibration runs the real logic in d_cosim with the carrier off. In the same
ngspice session, which keeps the sample's mismatch, bench selectors then hand the
DAC's code, the ratio code, both half steps and the input tie to bench sources,
and .dc sweeps of a current between stage 1's load nodes find the slicer's trip
point at the held codes and at mid codes. When the sample sits at one end of the
temperature range, the held codes are also swept at the other end, because a trim
made cold must still hold hot.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

from . import ngspice, usage
from .offset import decision_offset, trip_point
from .waveform import MeasurementError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
LIMIT_MV = 12.0
OTHER_END = {0.0: 85.0, 85.0: 0.0}
STANDARD_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
# One uA between the load nodes moves the slicer input by about 6.5 mV at the
# slow corners. Each sweep starts from its far negative end, where the slicer is
# settled, and runs to the same distance above zero. The offset before trim has
# reached 145 mV (22 uA), so the mid-code sweep covers +-32 uA (about +-210 mV).
SWEEP_UA = (-32.0, 32.0)
# At a held code the trip lies within a few LSB of zero current, even at the
# other end of the temperature range (residuals have reached 35 mV, 5.4 uA), so
# those sweeps cover +-8 uA (about +-52 mV). A sweep that misses its trip fails.
HELD_SWEEP_UA = (-8.0, 8.0)
# Steps of the sweep, in turn. Each lands on zero current from both ranges, the
# mid-code sweep taking twice the step. At slow_hot a sample now and then loses
# convergence at one sweep point beside the trip, with ngspice naming the
# detector junction, so the session is run again on the next grid.
SWEEP_STEPS_UA = (0.25, 0.2, 0.4)

class HeldLinesError(MeasurementError):
    """The logic or the selectors held the wrong lines, which no other sweep grid mends."""


# The logic's lines that the bench hands over, and the ones read back as codes
CODE_LINES = [f"code{bit}" for bit in range(6)]
RATIO_LINES = [f"ratio{bit}" for bit in range(6)]
HELD_LINES = CODE_LINES + ["round"] + RATIO_LINES + ["ratio_round", "tie"]
# Held low through every sweep
OFF_LINES = ("round", "ratio_round", "tie")
MID_CODE = 32

# One sweep a case, from a far end through the trip point. Each point starts from
# the one before, which converges where a fresh operating point beside the
# trip point does not (seen at slow_hot with the detector junctions).
SWEEP = """
* {name}: code {code}, ratio {ratio} at {temp} C
{codes}
option temp = {temp}
dc itrip {low}u {high}u {step}u
let differential = v(xdut.out_p) - v(xdut.out_n)
wrdata {name}.txt differential v(data) {lines}
"""


# The core's own code, ratio and tie lines, written beside each sweep so that what
# the core saw there is read back, not assumed from the selectors.
LINES = " ".join(f"v({line})" for line in HELD_LINES)


def neutral_ratio(path=ROOT / "benches" / "static_code.spice"):
    """The ratio code at which the replica runs at the pumped feed's current.

    It is the default ratio of the static code block, which every deck without
    logic uses, so the mid-code sweep reads it from there.
    """
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the neutral ratio: {error}")
    found = re.search(r"^\.subckt\s+mt_static_code\b.*?\bratio=(\d+)", text, flags=re.M | re.S)
    if not found:
        raise MeasurementError(f"{path} gives mt_static_code no default ratio")
    ratio = int(found.group(1))
    if not 0 <= ratio <= 63:
        raise MeasurementError(f"neutral ratio {ratio} is not a 6-bit code")
    return ratio


def selector(line, vdd):
    """A bench source that drives one of the core's or the bias block's code lines.

    It copies the logic's driver while select is low and the held source once
    select is high; select only moves between analyses, never inside one.
    """
    return f"b{line} {line} 0 v = v(select) > {vdd / 2} ? v(held_{line}) : v({line}_logic)"


def deck(vdd, tstop_ns=1300):
    held_sources = "\n".join(f"vheld_{line} held_{line} 0 0" for line in HELD_LINES)
    selectors = "\n".join(selector(line, vdd) for line in HELD_LINES)
    logic_lines = " ".join(f"v({line}_logic)" for line in HELD_LINES)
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

* The codes and the tie reach the core and the bias block through bench
* selectors: from the logic's drivers while it calibrates, from bench sources
* during the sweeps, when d_cosim is back in reset. They are bench parts, not
* the product's, so they are ideal sources that copy one input or the other and
* cost no device evaluations.
vselect select 0 0
{held_sources}
{selectors}

* Trip current between stage 1's load nodes; positive raises out_p - out_n
itrip xdut.xcore.trim_n xdut.xcore.trim_p dc 0

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xlogic rstn_source level1_source level0_source sample_source
+ bias_ok data code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic round_logic
+ tie_logic ratio5_logic ratio4_logic ratio3_logic ratio2_logic ratio1_logic ratio0_logic ratio_round_logic
+ mute done vdd_logic 0 mt_logic_harness

* A teraohm from every node to ground: without it the reference's junction
* stalled on the supply ramp with "timestep too small" in 2 of 80 samples.
.option method=gear reltol=1e-3 itl2=400 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(done) {logic_lines} {LINES} v(data) v(xdut.out_p) v(xdut.out_n)
* Both searches are over once done rises, near 900 ns and by 1000 ns at the
* latest, so the transient stops 20 ns after done and gives up at 1300 ns. Its
* step stays at 500 ps at most: at 1 ns, 3 of 40 samples at slow_cold stalled
* in the reference's HBT with "timestep too small".
stop when v(done) gt {vdd / 2}
tran 50p {tstop_ns}n 0 500p uic
delete all
let settled = time[length(time) - 1] + 20e-9
set settled_time = $&settled
stop when time gt $settled_time
resume
wrdata calibration.txt v(done) {logic_lines}
.endc
.end
"""


def held_bits(vdd):
    """Control lines that read the held codes off the end of the calibration.

    The comparison is written gt, since > would redirect the output of let to a file.
    """
    lines = ["let last = length(time) - 1"]
    for line in HELD_LINES:
        lines.append(f"let held_{line} = v({line}_logic)[last] gt {vdd / 2}")
    lines.append(f"let held_done = v(done)[last] gt {vdd / 2}")
    lines.append("let held_code = " + " + ".join(f"{1 << bit} * held_code{bit}" for bit in range(6)))
    lines.append("let held_ratio = " + " + ".join(f"{1 << bit} * held_ratio{bit}" for bit in range(6)))
    lines.append("print held_code held_ratio held_round held_ratio_round held_tie held_done")
    # Variables outlive the tran plot, which the sweeps replace.
    for line in CODE_LINES + RATIO_LINES:
        lines.append(f"let source_{line} = held_{line} * {vdd}")
        lines.append(f"set volts_{line} = $&source_{line}")
    return "\n".join(lines)


def code_alters(lines, code, vdd):
    if code == "held":
        return [f"alter vheld_{line} dc = $volts_{line}" for line in lines]
    return [f"alter vheld_{line} dc = {vdd * ((code >> bit) & 1)}" for bit, line in enumerate(lines)]


def sweep(name, code, ratio, vdd, temp, step):
    codes = "\n".join(code_alters(CODE_LINES, code, vdd) + code_alters(RATIO_LINES, ratio, vdd))
    if code == "held":
        low, high = HELD_SWEEP_UA
    else:
        # The offset before trim is only reported, so its sweep takes twice the step.
        low, high = SWEEP_UA
        step = 2 * step
    return SWEEP.format(name=name, code=code, ratio=ratio, codes=codes, temp=temp, low=low, high=high, step=step,
                        lines=LINES)


def session(vdd, temp, step, neutral):
    """The whole deck: calibration, then sweeps at the held codes, mid codes and the other end."""
    plan = [("held", "held", "held", temp), ("mid", MID_CODE, neutral, temp)]
    if temp in OTHER_END:
        plan.append(("held_other_end", "held", "held", OTHER_END[temp]))
    # A .dc right after the uic transient fails its first operating point, so the
    # circuit is reset first. The run keeps its mismatch draw across reset.
    # The calibration only has to decide its bits, and at reltol 1e-3 its transient
    # takes 40% fewer steps and held the same codes; the sweeps that measure the
    # offsets go back to 1e-4.
    commands = [held_bits(vdd), "reset", "option reltol=1e-4", f"alter vselect dc = {vdd}"]
    commands += [f"alter vheld_{line} dc = 0" for line in OFF_LINES]
    commands += [sweep(name, code, ratio, vdd, at, step) for name, code, ratio, at in plan]
    head, tail = deck(vdd).split(".endc", 1)
    return head + "\n".join(commands) + "\n.endc" + tail, [(name, code, ratio) for name, code, ratio, _ in plan]


def run_ngspice(folder, text):
    # The harness names its d_cosim library under $ROOT, which signoff fills in for decks only.
    harness = (ROOT / "benches" / "logic_harness.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "logic_harness.spice").write_text(harness)
    return ngspice.run(folder, "trim", text)


def held_codes(path, vdd):
    """The DAC code and ratio code that the logic holds at the end of the calibration.

    done must be high, and tie and both half steps low.
    """
    table = read_table(path)

    def last(line):
        return column(table, f"v({line})")[-1] > vdd / 2

    if not last("done"):
        raise HeldLinesError("done never rose, so no code was held")
    for line, what in (("round_logic", "the rounding unit"), ("ratio_round_logic", "the ratio's half step"),
                       ("tie_logic", "the input tie")):
        if last(line):
            raise HeldLinesError(f"{what} is still on after done")
    code = sum(int(last(f"{line}_logic")) << bit for bit, line in enumerate(CODE_LINES))
    ratio = sum(int(last(f"{line}_logic")) << bit for bit, line in enumerate(RATIO_LINES))
    return code, ratio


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
    """The codes, half steps and tie that the core's lines held through a sweep.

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
        raise HeldLinesError(f"sweep {name}: line {line} is not held at a rail "
                               f"({min(values):.3f} to {max(values):.3f} V)")

    held = {line: level(line) for line in OFF_LINES}
    held["code"] = sum(level(line) << bit for bit, line in enumerate(CODE_LINES))
    held["ratio"] = sum(level(line) << bit for bit, line in enumerate(RATIO_LINES))
    return held


def check_lines(folder, name, vdd, code, ratio):
    """Fails unless a sweep held the intended codes with tie and both half steps low."""
    held = code_on_lines(folder, name, vdd)
    wrong = [f"{line} high" for line in OFF_LINES if held[line]]
    if held["code"] != code:
        wrong.append(f"DAC code {held['code']}, not {code}")
    if held["ratio"] != ratio:
        wrong.append(f"ratio code {held['ratio']}, not {ratio}")
    if wrong:
        raise HeldLinesError(f"sweep {name}: the lines held " + ", ".join(wrong))


def measure_once(folder, vdd, temp, step):
    text, plan = session(vdd, temp, step, neutral_ratio())
    run_ngspice(folder, text)
    results = dict(zip(("code", "ratio"), held_codes(folder / "calibration.txt", vdd)))
    for name, code, ratio in plan:
        check_lines(folder, name, vdd, results["code"] if code == "held" else code,
                    results["ratio"] if ratio == "held" else ratio)
        results[name] = offset_of(folder, name, vdd) * 1e3
    return results


def measure(folder, vdd, temp):
    for attempt, step in enumerate(SWEEP_STEPS_UA):
        try:
            return measure_once(folder, vdd, temp, step)
        except MeasurementError as error:
            if isinstance(error, HeldLinesError) or attempt == len(SWEEP_STEPS_UA) - 1:
                raise
            log = folder / "trim.log"
            if log.exists():
                log.rename(folder / f"trim_{step}ua.log")
            print(f"trim sweep at {step} uA steps failed ({error}); running again at {SWEEP_STEPS_UA[attempt + 1]} uA",
                  file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim of one mismatch sample")
    parser.parse_args(argv)
    started = time.time()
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
        usage.report("trim", started)
        return 1
    residual = abs(results["held"])
    print(f"offset_before_mv = {results['mid']:.3f}")
    print(f"code = {results['code']}")
    print(f"ratio = {results['ratio']}")
    print(f"residual_mv = {residual:.3f}")
    print(f"within_12mv = {int(residual <= LIMIT_MV)}")
    if "held_other_end" in results:
        drifted = abs(results["held_other_end"])
        print(f"residual_other_end_mv = {drifted:.3f}")
        print(f"within_12mv_other_end = {int(drifted <= LIMIT_MV)}")
    usage.report("trim", started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
