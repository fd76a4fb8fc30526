"""Chain model bench: runs of the whole chain give the model's parameters, then the model meets the transistors."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import chain_model, fit, ngspice, usage
from .offset import trip_point
from .swing import swing
from .waveform import MeasurementError, column, mean_between, read_table

ROOT = Path(__file__).resolve().parent.parent
STANDARD_CELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CARRIER_PERIOD = 1 / 60e9
# The replica feed in mt_bias: 47 fixed units and two half units, then the ratio
# code's binary groups, so the replica runs at 48 + code units, less a half unit
# while the ratio's rounding unit is on
RATIO_BASE_UNITS = 48

# Carrier record timing, in ns: the -25 dBm burst keeps the swing testbench's 2 ns of
# settling after each edge with windows of 0.5 ns (30 carrier periods), then -30 dBm
# and -20 dBm follow without a gap, and the -20 dBm burst ends for the detector's slew.
ON_NS, OFF_NS, WEAK_NS, STRONG_NS, END_NS, STOP_NS = 1.0, 3.5, 6.0, 7.0, 8.0, 8.6
EDGE_NS = 0.08
# Two decks run side by side and make up the record: the -25 dBm burst up to the
# quiet just before the -30 dBm burst, and the two steps from an operating point
# of their own, started as far ahead of the -30 dBm burst as the first deck is
# ahead of its burst. The chain is quiet where the records join.
JOIN_NS = WEAK_NS - EDGE_NS
STEPS_SHIFT_NS = WEAK_NS - ON_NS
MAX_CARRIER_STEP = 1.02e-12
LEVEL_WINDOW_NS = 0.5
STEPS_DB = {"weak": -5.0, "nominal": 0.0, "strong": 5.0}

CARRIER_DECK = """mirrortrim model: carrier bursts through the whole chain at mid code
.include {header}
.include {netlist}
.include {cells}
.include {root}/spice/mt_frontend.spice
.include {root}/spice/mirrortrim.spice
.include {root}/benches/static_code.spice

.param carrier_amplitude = {amplitude}

* supplies through 0.5 ohm, as in the link
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {{vdd}}
rsupply_logic supply_logic vdd_logic 0.5

venvelope envelope 0 pwl({envelope})
bemf emf 0 v = {{carrier_amplitude}} * v(envelope) * sin(2 * pi * 60g * time)
rsource emf rf_in 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd_logic 0 mt_static_code code=32 round_on=0
xload data vdd_logic 0 mt_data_load

.option method=trap reltol=1e-4
.control
save v(xdut.out_p) v(xdut.out_n) v(xdut.bb_p) v(xdut.bb_n) v(xdut.xcore.trim_p) v(xdut.xcore.trim_n) v(envelope)
tran 1p {stop}n 0 1p
let differential = v(xdut.out_p) - v(xdut.out_n)
let baseband = v(xdut.bb_n) - v(xdut.bb_p)
let stage1 = v(xdut.xcore.trim_p) - v(xdut.xcore.trim_n)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {table} differential baseband stage1 v(envelope)
.endc
.end
"""

STATIC_DECK = """mirrortrim model: DAC codes, .ac and DC transfers of the whole chain without carrier
.include {header}
.include {netlist}
.include {cells}
.include {root}/spice/mt_frontend.spice
.include {root}/benches/static_code.spice

* The chain built from its parts as in the bandwidth testbench, so that the
* pumped emitter takes a source; the code comes from bench sources through kit buffers.
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {{vdd}}
rsupply_logic supply_logic vdd_logic 0.5
vtest em_p 0 dc 0 ac 1
rsource rf_in 0 50

xfrontend rf_in rf_p rf_n bb_p bb_n 0 mt_frontend
xcore rf_p rf_n bb_p bb_n em_p tie code5 code4 code3 code2 code1 code0 round out_p out_n
+ ibias_p ibias_n ibias_1 ibias_2 ibias_dac vdd 0 mt_core
xbias ibias_p ibias_n ibias_1 ibias_2 ibias_dac ibias_s bias_ok
+ ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mt_bias
xslicer out_p out_n data ibias_s vdd 0 mt_slicer
xload data vdd_logic 0 mt_data_load
{code_drivers}

* Current between stage 1's loads; positive raises trim_p - trim_n
itrip xcore.trim_n xcore.trim_p dc 0

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* mid code, rounding unit off
op
let mid_stage1 = v(xcore.trim_p) - v(xcore.trim_n)
let mid_out = v(out_p) - v(out_n)
let mid_baseband = v(bb_n) - v(bb_p)
let mid_common = (v(out_p) + v(out_n)) / 2
print mid_stage1 mid_out mid_baseband mid_common

ac dec 20 1meg 20g
let baseband = mag(v(bb_n) - v(bb_p))
let stage1 = mag(v(xcore.trim_p) - v(xcore.trim_n))
let stage2 = mag(v(out_p) - v(out_n))
wrdata response.txt baseband stage1 stage2

dc vtest -0.3 0.3 0.005
let baseband = v(bb_n) - v(bb_p)
let stage1 = v(xcore.trim_p) - v(xcore.trim_n)
let differential = v(out_p) - v(out_n)
wrdata stage1_sweep.txt baseband stage1 differential

dc itrip -150u 150u 2u
let stage1 = v(xcore.trim_p) - v(xcore.trim_n)
let differential = v(out_p) - v(out_n)
wrdata stage2_sweep.txt stage1 differential v(data)

* fine steps across the slicer's trip
dc itrip -10u 10u 0.2u
let stage1 = v(xcore.trim_p) - v(xcore.trim_n)
let differential = v(out_p) - v(out_n)
wrdata trip_sweep.txt stage1 differential v(data)
{code_steps}
.endc
.end
"""

CODE_STEP = """
{alters}
op
let {name}_stage1 = v(xcore.trim_p) - v(xcore.trim_n)
let {name}_out = v(out_p) - v(out_n)
let {name}_baseband = v(bb_n) - v(bb_p)
print {name}_stage1 {name}_out {name}_baseband
"""
TOP_DBM = -15.0
STAGE1_FIT_FROM_MV = -20.0
# A detector that gives little envelope still gets stage fits over a useful range
STAGE1_FIT_LEAST_TOP_MV = 60.0
STAGE2_FIT_FROM_MV = -150.0
# Each step sets the DAC code, its rounding unit and the ratio code; None is the neutral ratio
CODES = {"code0": (0, 0, None), "code63": (63, 0, None), "round32": (32, 1, None),
         "ratio0": (32, 0, 0), "ratio63": (32, 0, 63)}

# Slicer deck: steps from 100 mV on the far side to each overdrive, both ways
OVERDRIVES_MV = (4.0, 10.0, 25.0, 100.0)
FAR_MV = 150.0
SEGMENT_NS = 5.0
RAMP_PS = 50.0

SLICER_DECK = """mirrortrim model: slicer delay against overdrive
.include {header}
.include {netlist}
.include {cells}
.include {root}/benches/static_code.spice

.param common = {{vdd - 0.3}}
.param trip = 0

* bias from a bench reference through a kit mirror, as in the slicer testbench
vsupply vdd 0 {{vdd}}
iref pbias 0 20u
xmirror_ref pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmirror ibias_s pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage 2 stand-in, 2 kohm a side
vstep step 0 pwl({steps})
vshift shifted step 0
bsource_p source_p 0 v = {{common}} + (v(shifted) + {{trip}}) / 2
bsource_n source_n 0 v = {{common}} - (v(shifted) + {{trip}}) / 2
rsource_p source_p in_p 2k
rsource_n source_n in_n 2k

xdut in_p in_n data ibias_s vdd 0 mt_slicer
xload data vdd 0 mt_data_load

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vshift {sweep_low} {sweep_high} 0.0002
let input = v(in_p) - v(in_n)
wrdata slicer_trip.txt input v(data)
meas dc crossing when v(data)={half} cross=1
let trip_v = crossing - {far}
print trip_v
set trip_value = "$&trip_v"
alterparam trip = $trip_value
reset
tran 10p {stop}n 0 10p
let input = v(in_p) - v(in_n)
wrdata slicer_steps.txt input v(data)
.endc
.end
"""


def envelope_points():
    ramp = EDGE_NS / 2
    weak = 10 ** (STEPS_DB["weak"] / 20)
    strong = 10 ** (STEPS_DB["strong"] / 20)
    return [(0, 0), (ON_NS - ramp, 0), (ON_NS + ramp, 1), (OFF_NS - ramp, 1), (OFF_NS + ramp, 0),
            (WEAK_NS - ramp, 0), (WEAK_NS + ramp, weak), (STRONG_NS - ramp, weak), (STRONG_NS + ramp, strong),
            (END_NS - ramp, strong), (END_NS + ramp, 0), (STOP_NS, 0)]


def pwl(points):
    return " ".join(f"{t:g}n {v:.5g}" for t, v in points)


def split_envelope():
    """(points, stop) of the burst deck and of the steps deck, each in its own time."""
    points = envelope_points()
    burst = [point for point in points if point[0] < JOIN_NS] + [(JOIN_NS, 0)]
    steps = [(0, 0)] + [(t - STEPS_SHIFT_NS, v) for t, v in points if t > JOIN_NS]
    return (burst, JOIN_NS), (steps, STOP_NS - STEPS_SHIFT_NS)


def joined(burst, steps):
    """One carrier record from the two decks' tables, the steps moved to their place."""
    shift, join = STEPS_SHIFT_NS * 1e-9, JOIN_NS * 1e-9
    keep = [index for index, t in enumerate(column(burst, "time")) if t <= join]
    later = [index for index, t in enumerate(column(steps, "time")) if t + shift > join]
    if not keep or not later:
        raise MeasurementError("the burst and steps records do not reach the join")
    record = {}
    for name in burst:
        if name not in steps:
            raise MeasurementError(f"the steps record has no column {name}")
        moved = [steps[name][index] + (shift if name == "time" else 0) for index in later]
        record[name] = [burst[name][index] for index in keep] + moved
    return record


def slicer_steps():
    """(pwl text of the step source relative to the trip, [(time of crossing, overdrive, rising)], stop in ns).

    Every step crosses the trip. Those back to the far side are not measured."""
    levels = [-FAR_MV]
    for overdrive in OVERDRIVES_MV:
        levels += [overdrive, -FAR_MV]
    levels += [FAR_MV]
    for overdrive in OVERDRIVES_MV:
        levels += [-overdrive, FAR_MV]
    points, events = [(0.0, levels[0])], []
    for index, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        start = index * SEGMENT_NS
        ramp = RAMP_PS / 1000
        points += [(start, before), (start + ramp, after)]
        share = -before / (after - before)
        events.append((start + share * ramp, abs(after), after > 0))
    stop = (len(levels)) * SEGMENT_NS
    points.append((stop, levels[-1]))
    text = " ".join(f"{t:.4f}n {v / 1000:.5f}" for t, v in points)
    return text, events, stop


def neutral_ratio_code():
    """The ratio code at which the replica runs at the pumped feed's current, the static code block's default."""
    text = (ROOT / "benches" / "static_code.spice").read_text()
    header = re.search(r"^\.subckt\s+mt_static_code\b.*?(?=^[^+])", text, re.MULTILINE | re.DOTALL)
    found = re.search(r"\bratio\s*=\s*(\d+)\b", header.group(0)) if header else None
    if not found:
        raise MeasurementError("benches/static_code.spice gives mt_static_code no default ratio")
    return int(found.group(1))


def code_drivers(vdd, neutral):
    lines = []
    for name, value in (("code", 32), ("ratio", neutral)):
        for bit in range(6):
            lines.append(f"v{name}{bit} {name}{bit}_source 0 dc {vdd * ((value >> bit) & 1)}")
            lines.append(f"xdrive_{name}{bit} {name}{bit} {name}{bit}_source vdd_logic 0 sg13g2_buf_1")
    for name in ("round", "ratio_round", "tie"):
        lines.append(f"v{name} {name}_source 0 dc 0")
        lines.append(f"xdrive_{name} {name} {name}_source vdd_logic 0 sg13g2_buf_1")
    return "\n".join(lines)


def code_steps(vdd, neutral):
    steps = []
    for name, (code, rounding, ratio) in CODES.items():
        ratio = neutral if ratio is None else ratio
        alters = [f"alter vcode{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(6)]
        alters += [f"alter vratio{bit} dc = {vdd * ((ratio >> bit) & 1)}" for bit in range(6)]
        alters.append(f"alter vround dc = {vdd * rounding}")
        steps.append(CODE_STEP.format(name=name, alters="\n".join(alters)))
    return "".join(steps)


def decks(settings):
    common = {"header": settings["header"], "netlist": settings["netlist"], "cells": STANDARD_CELLS, "root": ROOT}
    amplitude = 35.6e-3 * 10 ** ((settings["pin_dbm"] + 25) / 20)
    carrier, carrier_steps = (CARRIER_DECK.format(amplitude=f"{amplitude:.6g}", envelope=pwl(points), stop=stop,
                                                  table=table, **common)
                              for (points, stop), table in zip(split_envelope(), ("carrier.txt", "carrier_steps.txt")))
    neutral = neutral_ratio_code()
    static = STATIC_DECK.format(code_drivers=code_drivers(settings["vdd"], neutral),
                                code_steps=code_steps(settings["vdd"], neutral), **common)
    steps, events, stop = slicer_steps()
    slicer = SLICER_DECK.format(steps=steps, stop=stop, half=settings["vdd"] / 2, far=FAR_MV / 1e3,
                                sweep_low=FAR_MV / 1e3 - 0.04, sweep_high=FAR_MV / 1e3 + 0.04, **common)
    return {"carrier": carrier, "carrier_steps": carrier_steps, "static": static, "slicer": slicer}, events


def printed(log_text, name):
    """Value printed by ngspice's print as 'name = value'; the last one wins."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if not found:
        raise MeasurementError(f"the log prints no {name}")
    return float(found[-1])


# Fits from each deck

def carrier_fits(table, pin_dbm):
    times = column(table, "time")
    differential = column(table, "differential")
    baseband = column(table, "baseband")
    ns = 1e-9
    quiet_before = (0.5 * ns, ON_NS * ns)
    quiet_after = ((OFF_NS + 2) * ns, WEAK_NS * ns)
    envelope = column(table, "v(envelope)")
    steps = [t1 - t0 for t0, t1, e0, e1 in zip(times, times[1:], envelope, envelope[1:]) if min(e0, e1) > 0.5]
    if not steps:
        raise MeasurementError("the carrier is never on")
    if max(steps) > MAX_CARRIER_STEP:
        raise MeasurementError(f"a step of {max(steps) * 1e12:.2f} ps with the carrier on, over 1 ps")
    transistor_swing = 1e3 * swing(times, differential, quiet_before, ((ON_NS + 2) * ns, OFF_NS * ns), quiet_after)

    def level(stop_ns):
        return 1e3 * mean_between(times, baseband, (stop_ns - LEVEL_WINDOW_NS) * ns, stop_ns * ns)

    quiet = (1e3 * mean_between(times, baseband, *quiet_before) + 1e3 * mean_between(times, baseband, *quiet_after)) / 2
    envelopes = {"nominal": level(OFF_NS) - quiet, "weak": level(STRONG_NS) - quiet, "strong": level(END_NS) - quiet}
    powers = [fit.dbm_to_mw(pin_dbm + STEPS_DB[name]) for name in envelopes]
    k2, psat = fit.detector(powers, list(envelopes.values()))

    # Edges of the nominal burst, the carrier ripple averaged out
    start, stop = (ON_NS - 0.5) * ns, (WEAK_NS - 0.5) * ns
    window = [index for index, t in enumerate(times) if start <= t <= stop]
    smooth_times, smooth = fit.period_average([times[i] for i in window], [baseband[i] for i in window],
                                              CARRIER_PERIOD)
    on_level = level(OFF_NS) / 1e3
    rise = fit.edge_time_constant(smooth_times, smooth, (ON_NS - EDGE_NS) * ns, quiet / 1e3, on_level)
    fall = fit.edge_time_constant(smooth_times, smooth, (OFF_NS - EDGE_NS) * ns, on_level, quiet / 1e3)

    # Fastest fall at the end of the -20 dBm burst, where the feed slews bb_p back
    start = (END_NS - 0.5) * ns
    window = [index for index, t in enumerate(times) if t >= start]
    smooth_times, smooth = fit.period_average([times[i] for i in window], [baseband[i] for i in window],
                                              CARRIER_PERIOD)
    slew = fit.fall_slew(smooth_times, smooth, (END_NS - EDGE_NS) * ns, CARRIER_PERIOD)
    return {"swing_mv": transistor_swing, "envelopes_mv": envelopes, "k2": k2, "psat": psat,
            "rise_ps": rise * 1e12, "fall_ps": fall * 1e12, "slew_mv_ps": slew * 1e3 / 1e12,
            "carrier_step_ps": max(steps) * 1e12}


def static_fits(folder, log_text, vdd, top_envelope_mv, temperature_c):
    response = read_table(folder / "response.txt")
    frequencies = next(iter(response.values()))
    baseband, stage1, stage2 = (column(response, name) for name in ("baseband", "stage1", "stage2"))
    stage1_pole = fit.corner_frequency(frequencies, [a / b for a, b in zip(stage1, baseband)])
    stage2_pole = fit.corner_frequency(frequencies, [a / b for a, b in zip(stage2, stage1)])
    baseband_pole = fit.corner_frequency(frequencies, baseband)
    chain_bandwidth = fit.corner_frequency(frequencies, stage2)

    # A tanh does not follow the pairs' sharper knee over the whole sweep, so each
    # stage is fitted over the inputs that the chain meets: stage 1 up to the
    # envelope at the top of the sensitivity sweep, stage 2 up to what stage 1 then
    # gives, and down to where the DAC and the threshold take stage 1's output.
    first = read_table(folder / "stage1_sweep.txt")
    baseband_mv = [1e3 * v for v in column(first, "baseband")]
    first_stage1_mv = [1e3 * v for v in column(first, "stage1")]
    top_mv = max(top_envelope_mv, STAGE1_FIT_LEAST_TOP_MV)
    kept = [index for index, v in enumerate(baseband_mv) if STAGE1_FIT_FROM_MV <= v <= top_mv]
    if len(kept) < 8:
        raise MeasurementError(f"the stage 1 sweep has {len(kept)} points up to {top_mv:.0f} mV")
    stage1_top_mv = max(first_stage1_mv[i] for i in kept)
    gain1, limit1, offset1, rms1 = fit.limiter([baseband_mv[i] for i in kept], [first_stage1_mv[i] for i in kept],
                                               where="output")

    second = read_table(folder / "stage2_sweep.txt")
    stage1_mv = [1e3 * v for v in column(second, "stage1")]
    differential_mv = [1e3 * v for v in column(second, "differential")]
    fine = read_table(folder / "trip_sweep.txt")
    trip_mv = trip_point(column(fine, "stage1"), [1e3 * v for v in column(fine, "differential")],
                         column(fine, "v(data)"), vdd / 2)
    pairs = list(zip(stage1_mv, differential_mv))
    pairs += list(zip(first_stage1_mv, [1e3 * v for v in column(first, "differential")]))
    pairs = sorted(pair for pair in pairs if STAGE2_FIT_FROM_MV <= pair[0] <= stage1_top_mv)
    gain2, limit2, offset2, rms2 = fit.limiter([x for x, _ in pairs], [y for _, y in pairs], where="input")

    mid_stage1 = 1e3 * printed(log_text, "mid_stage1")
    mid_baseband = 1e3 * printed(log_text, "mid_baseband")
    mid_out = 1e3 * printed(log_text, "mid_out")
    code0 = 1e3 * printed(log_text, "code0_stage1")
    code63 = 1e3 * printed(log_text, "code63_stage1")
    round32 = 1e3 * printed(log_text, "round32_stage1")

    # Mid code steers one unit, half a step, so the offset at stage 1's output is
    # what is left at mid code, with stage 2's input offset folded in.
    step = (code63 - code0) / 63
    if step <= 0:
        raise MeasurementError(f"the DAC's step of {step:.3g} mV does not raise the slicer input with the code")
    chain_offset = mid_stage1 - step / 2 - fit.tanh_stage(mid_baseband, gain1, limit1) + offset2

    # The ratio trim moves the pair's Vbe difference, so it is read at the baseband
    ratio_ends = [1e3 * printed(log_text, f"ratio{code}_baseband") for code in (0, 63)]
    ratio_gain = fit.ratio_gain([0, 63], ratio_ends, temperature_c, RATIO_BASE_UNITS)
    return {
        "stage1": (gain1, limit1, offset1, rms1), "stage2": (gain2, limit2, offset2, rms2),
        "stage1_pole": stage1_pole / 1e6, "stage2_pole": stage2_pole / 1e6,
        "baseband_pole": baseband_pole / 1e6, "bandwidth": chain_bandwidth / 1e6,
        "trip_mv": trip_mv, "chain_offset_mv": chain_offset, "mid_out_mv": mid_out,
        "step_mv": step, "mid_error_mv": mid_stage1 - (code63 + code0) / 2 - step / 2,
        "round_mv": round32 - mid_stage1,
        "ratio_gain": ratio_gain, "temperature_c": temperature_c,
    }


def slicer_fits(folder, events, vdd):
    table = read_table(folder / "slicer_steps.txt")
    times, data = column(table, "time"), column(table, "v(data)")
    overdrives, delays = [], []
    for crossing, overdrive, rising in events:
        if overdrive >= FAR_MV:
            continue
        when = crossing * 1e-9
        for (t0, v0), (t1, v1) in zip(zip(times, data), zip(times[1:], data[1:])):
            if t1 <= when:
                continue
            if (v0 - vdd / 2) * (v1 - vdd / 2) <= 0 and v0 != v1 and (v1 > v0) == rising:
                flipped = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
                break
        else:
            raise MeasurementError(f"data never answered {overdrive:g} mV at {crossing:g} ns")
        if flipped - when > SEGMENT_NS * 1e-9:
            raise MeasurementError(f"data took longer than a segment to answer {overdrive:g} mV")
        overdrives.append(overdrive)
        delays.append((flipped - when) * 1e12)
    fixed, slope = fit.slicer_delay(overdrives, delays)
    return {"delay_ps": fixed, "double_integral": slope ** 2 / 2, "delays": list(zip(overdrives, delays))}


def parameters(carrier, static, slicer, neutral):
    gain1, limit1, _, _ = static["stage1"]
    gain2, limit2, _, _ = static["stage2"]
    for name, gain in (("stage 1", gain1), ("stage 2", gain2)):
        if gain <= 0:
            raise MeasurementError(f"{name} inverts (gain {gain:.3g}), against the chain's polarity")
    return {
        "DETECTOR_K2_MV_PER_MW": carrier["k2"], "DETECTOR_PSAT_MW": carrier["psat"],
        "DETECTOR_RISE_PS": carrier["rise_ps"], "DETECTOR_FALL_PS": carrier["fall_ps"],
        "DETECTOR_SLEW_MV_PS": carrier["slew_mv_ps"],
        "STAGE1_GAIN": gain1, "STAGE1_LIMIT_MV": limit1, "STAGE1_POLE_MHZ": static["stage1_pole"],
        "STAGE2_GAIN": gain2, "STAGE2_LIMIT_MV": limit2, "STAGE2_POLE_MHZ": static["stage2_pole"],
        "CHAIN_OFFSET_MV": static["chain_offset_mv"],
        "DAC_STEP_MV": static["step_mv"],
        "DAC_ROUND_MV": static["round_mv"],
        "SLICER_TRIP_MV": static["trip_mv"], "SLICER_DELAY_PS": slicer["delay_ps"],
        "SLICER_DOUBLE_INTEGRAL_MV_PS2": slicer["double_integral"],
        "TEMPERATURE_C": static["temperature_c"], "RATIO_GAIN": static["ratio_gain"],
        "RATIO_BASE_UNITS": RATIO_BASE_UNITS, "RATIO_NEUTRAL_CODE": neutral,
    }


def settings_from_environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            raise MeasurementError(f"{name} is not set")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temperature_c": float(os.environ["SIGNOFF_TEMP"]),
        "pin_dbm": float(os.environ.get("SIGNOFF_PIN_DBM", "-25")),
    }


def block_runs(settings):
    """Run the four decks, the two carrier decks beside the other two, and fit them."""
    folder = settings["folder"]
    texts, events = decks(settings)
    with ThreadPoolExecutor(max_workers=3) as pool:
        carrier_jobs = [pool.submit(ngspice.run, folder, name, texts[name]) for name in ("carrier", "carrier_steps")]

        def static_then_slicer():
            return ngspice.run(folder, "static", texts["static"]), ngspice.run(folder, "slicer", texts["slicer"])

        other_job = pool.submit(static_then_slicer)
        static_log, _ = other_job.result()
        for job in carrier_jobs:
            job.result()
    record = joined(read_table(folder / "carrier.txt"), read_table(folder / "carrier_steps.txt"))
    carrier = carrier_fits(record, settings["pin_dbm"])
    top_envelope_mv = fit.detector_mv(fit.dbm_to_mw(TOP_DBM), carrier["k2"], carrier["psat"])
    static = static_fits(folder, static_log, settings["vdd"], top_envelope_mv, settings["temperature_c"])
    slicer = slicer_fits(folder, events, settings["vdd"])
    return carrier, static, slicer


def model_run(folder, parameter_file, pin_dbm, level):
    binary = chain_model.build(folder / "model", parameter_file)
    text = chain_model.run(binary, {"level": level, "pin_first": -35, "pin_last": -15, "swing_dbm": pin_dbm},
                           folder / "model" / "bench.log")
    results = chain_model.parse(text)
    if pin_dbm not in results["swings"]:
        raise MeasurementError(f"the model printed no burst at {pin_dbm:g} dBm")
    if not results["calibrations"] or results["calibrations"][0].get("done") != 1:
        raise MeasurementError("the model's calibration never raised done")
    swing_mv = chain_model.swing_mv(*results["swings"][pin_dbm])
    errors = {int(level_dbm): chain_model.pattern_errors(pattern) for level_dbm, pattern in results["patterns"].items()}
    if sorted(errors) != list(range(-35, -14)):
        raise MeasurementError(f"the model ran {len(errors)} carrier levels, not -35 to -15 dBm")
    return swing_mv, errors, results["calibrations"][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="chain model bench")
    parser.parse_args(argv)
    started = time.time()
    try:
        settings = settings_from_environment()
        folder = settings["folder"]
        carrier, static, slicer = block_runs(settings)
        values = parameters(carrier, static, slicer, neutral_ratio_code())
        parameter_file = folder / "mt_chain_params.svh"
        chain_model.write_parameters(parameter_file, values,
                                     f"Generated by python3 -m mtmeas.model from the block runs at {settings['corner']}; "
                                     "do not edit.")
        level = chain_model.default_level()
        model_swing, errors, calibration = model_run(folder, parameter_file, settings["pin_dbm"], level)
        error_pct = fit.swing_error_pct(model_swing, carrier["swing_mv"])
        lowest = fit.sensitivity(errors, top_dbm=-15)
    except (MeasurementError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model not measured: {error}", file=sys.stderr)
        usage.report("model", started, "ngspice and Verilator")
        return 1

    for name, value in values.items():
        print(f"{name.lower()} = {value:.6g}")
    gain1, limit1, _, rms1 = static["stage1"]
    gain2, limit2, _, rms2 = static["stage2"]
    print(f"stage1_fit_rms_mv = {rms1:.3f}")
    print(f"stage2_fit_rms_mv = {rms2:.3f}")
    for name, envelope in carrier["envelopes_mv"].items():
        print(f"envelope_{name}_mv = {envelope:.3f}")
    for overdrive, delay in slicer["delays"]:
        print(f"# slicer delay {delay:.1f} ps at {overdrive:g} mV")
    print(f"carrier_step_ps = {carrier['carrier_step_ps']:.3f}")
    print(f"baseband_pole_mhz = {static['baseband_pole']:.1f}")
    print(f"transistor_bandwidth_mhz = {static['bandwidth']:.1f}")
    print(f"model_code = {calibration['code']:.0f}")
    print(f"model_ratio = {calibration['ratio']:.0f}")
    for level_dbm in sorted(errors):
        print(f"# model bit errors at {level_dbm} dBm, level {level}: {errors[level_dbm]}")
    print(f"transistor_swing_mv = {carrier['swing_mv']:.3f}")
    print(f"model_swing_mv = {model_swing:.3f}")
    print(f"swing_error_pct = {error_pct:.3f}")
    if lowest is None:
        print("the model loses bits at -15 dBm, so no level up to it is error-free", file=sys.stderr)
        print("sensitivity_dbm = -14")
    else:
        print(f"sensitivity_dbm = {lowest}")
    usage.report("model", started, "ngspice and Verilator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
