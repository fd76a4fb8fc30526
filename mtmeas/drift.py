"""Offset drift of each mismatch group, one kit sigma at a time, at the slow process.

Each case gives one group a one-sigma difference in one of the kit's mismatch
parameters, holds mid code and takes the decision offset at 0 and 85 C with the
trim bench's trip-current sweep. Group rows add their parameters' effects as
root sums of squares, so each row is one sigma of that group's offset and drift.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .offset import decision_offset, trip_point
from .waveform import MeasurementError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi"
STANDARD_CELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ("mt_detector", "mt_amp", "mt_dac", "mt_bias", "mt_slicer")
VDD = 1.08
TEMPERATURES = (0, 85)
CODE = 32
SWEEP_UA = (-15.0, 15.0, 0.025)

# Where each cell sits under the bench's xdut
PLACES = {"mt_detector": "xdut.xcore.xdetector", "mt_amp": "xdut.xcore.xamp", "mt_dac": "xdut.xcore.xdac",
          "mt_bias": "xdut.xbias", "mt_slicer": "xdut.xslicer"}

# Mismatch groups: (name, [(cell, devices on the + side, devices on the - side)]).
# A reference shared by both sides goes in the + list alone.
GROUPS = [
    ("stage 1 pair", [("mt_amp", ["xm1p"], ["xm1n"])]),
    ("stage 1 loads", [("mt_amp", ["xr1p"], ["xr1n"])]),
    ("pedestal sinks", [("mt_dac", ["xmpedp"], ["xmpedn"])]),
    ("pedestal reference", [("mt_dac", ["xmnr"], [])]),
    ("stage 2 pair", [("mt_amp", ["xm2p"], ["xm2n"])]),
    ("stage 2 loads", [("mt_amp", ["xr2p"], ["xr2n"])]),
    ("detector junctions", [("mt_detector", ["xq1*"], ["xq2*"])]),
    ("detector feed resistors", [("mt_detector", ["xr1"], ["xr2"])]),
    ("detector feed mirrors", [("mt_bias", ["xmpp_*", "xmpp8"], ["xmpn_*", "xmpn5", "xmr5_*", "xmr4_*", "xmr3", "xmr2", "xmr1", "xmr0"])]),
    ("DAC units", [("mt_dac", ["xmu5_*"], ["xmu4_*", "xmu3_*", "xmu2_*", "xmu1_*", "xmu0"])]),
    ("slicer pair", [("mt_slicer", ["xm1p"], ["xm1n"])]),
    ("slicer loads", [("mt_slicer", ["xr1p"], ["xr1n"])]),
]

PARAMETERS = {"nmos": ("vt", "beta", "w", "l"), "pmos": ("vt", "beta", "w", "l"),
              "rppd": ("rsh", "w", "l"), "npn": ("area",)}


def expand(path):
    return Path(os.path.expandvars(str(path)))


def read_kit(path):
    path = expand(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text(errors="replace")


def kit_sigmas(models=MODELS):
    """The kit's mismatch constants: MOS from its .param lines, rppd and npn13G2 from their models."""
    mos = read_kit(f"{models}/sg13g2_moslv_mismatch.lib")
    values = dict(re.findall(r"\.param\s+(sg13g2_lv_\w+_mm)\s*=\s*(\S+)", mos))
    sigmas = {}
    for kind in ("nmos", "pmos"):
        try:
            sigmas[kind] = {key: float(values[f"sg13g2_lv_{kind}_{name}_mm"])
                            for key, name in (("vt", "delvto"), ("beta", "factuo"), ("w", "dw"), ("l", "dl"))}
        except KeyError as missing:
            raise MeasurementError(f"the kit's MOS mismatch file has no {missing}") from None
    resistors = read_kit(f"{models}/resistors_mod_mismatch.lib")
    rppd = re.search(r"\.model res_rppd r3_cmc(.*?)\.ends", resistors, re.S)
    if not rppd:
        raise MeasurementError("the kit's resistor mismatch file has no rppd model")
    found = dict(re.findall(r"smm_(rsh|w|l)\s*=\s*(\S+)", rppd.group(1)))
    if set(found) != {"rsh", "w", "l"}:
        raise MeasurementError(f"rppd mismatch constants incomplete: {found}")
    sigmas["rppd"] = {key: float(value) for key, value in found.items()}
    hbt = read_kit(f"{models}/sg13g2_hbt_mod_mismatch.lib")
    area = re.search(r"subckt npn13G2 .*?qarea='agauss\(1,\s*([0-9.eE+-]+),", hbt, re.S)
    if not area:
        raise MeasurementError("the kit's npn13G2 mismatch model has no area term")
    sigmas["npn"] = {"area": float(area.group(1))}
    return sigmas


def si(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", word)
    if not match:
        raise MeasurementError(f"'{word}' is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def plain_name(name):
    """Instance names without brackets, since ngspice's @device[parameter] cannot hold them."""
    return name.replace("[", "_").replace("]", "")


def plain_netlist(text):
    lines = []
    for line in text.splitlines():
        if line[:1] in "Xx":
            name, _, rest = line.partition(" ")
            line = f"{plain_name(name)} {rest}"
        lines.append(line)
    return "\n".join(lines)


def read_cell(text):
    """{instance: (kind, {parameter: value})} of the kit devices in one cell's netlist."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "npn13G2")), None)
        if model is None:
            continue
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "npn13G2": "npn"}[model]
        sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        devices[plain_name(words[0]).lower()] = (kind, {key: si(sizes[key]) for key in ("w", "l") if key in sizes})
    return devices


def one_sigma(kind, parameter, sizes, sigmas):
    """One device's one-sigma shift, in the unit that its alter takes."""
    constant = sigmas[kind][parameter]
    if kind in ("nmos", "pmos"):
        area = sizes["w"] * sizes["l"] * 1e12
        return {"vt": constant / math.sqrt(area), "beta": constant / math.sqrt(area), "w": constant, "l": constant}[parameter]
    return constant


def spread(positive, negative, sigma):
    """Shift for each device so that the two sides' sums differ by one sigma.

    Every device draws alone, so the difference of the sums has sigma * sqrt(n) over n
    devices, and n equal shifts of sigma / sqrt(n) reach it. A shared reference (no
    minus side) gets its own sum's sigma the same way.
    """
    count = len(positive) + len(negative)
    if count == 0:
        raise MeasurementError("a group with no devices")
    step = sigma / math.sqrt(count)
    return [(name, step) for name in positive] + [(name, -step) for name in negative]


def alters(kind, parameter, place, shifts, sizes):
    """ngspice alter lines for one parameter, shifts in one-sigma units of that parameter."""
    lines = []
    for name, shift in shifts:
        if kind in ("nmos", "pmos"):
            device = f"@n.{place}.{name}.nsg13_lv_{kind}"
            if parameter == "vt":
                lines.append(f"alter {device}[delvto] = {shift:.6e}")
            elif parameter == "beta":
                lines.append(f"alter {device}[factuo] = {1 + shift:.8f}")
            else:
                lines.append(f"alter {device}[{parameter}] = {sizes[name][parameter] + shift:.6e}")
        elif kind == "rppd":
            device = f"@n.{place}.{name}.nr1"
            numbers = {"rsh": 0.0, "w": 0.0, "l": 0.0, parameter: shift}
            lines.append(f"alter {device}[sw_mman] = 1")
            lines += [f"alter {device}[nsmm_{key}] = {value:.6f}" for key, value in numbers.items()]
        else:
            lines.append(f"alter @q.{place}.{name}.qnpn13g2[area] = {1 + shift:.6f}")
    return lines


def matching(devices, patterns):
    names = []
    for pattern in patterns:
        if pattern.endswith("*"):
            found = sorted(name for name in devices if name.startswith(pattern[:-1]))
        else:
            found = [pattern] if pattern in devices else []
        if not found:
            raise MeasurementError(f"no device {pattern}")
        names += found
    return names


def cases(netlists, sigmas):
    """[(group, parameter, sigma text, alter lines)], nominal first."""
    plan = [("nominal", "", "", [])]
    for group, members in GROUPS:
        lines_by_parameter, sigma_text = {}, {}
        for cell, positive, negative in members:
            devices = netlists[cell]
            plus, minus = matching(devices, positive), matching(devices, negative)
            kinds = {devices[name][0] for name in plus + minus}
            if len(kinds) != 1:
                raise MeasurementError(f"{group} mixes device kinds {kinds}")
            kind = kinds.pop()
            sizes = {name: devices[name][1] for name in plus + minus}
            for parameter in PARAMETERS[kind]:
                sigma = one_sigma(kind, parameter, sizes[plus[0]], sigmas)
                shifts = spread(plus, minus, 1.0 if kind == "rppd" else sigma)
                lines_by_parameter.setdefault(parameter, []).extend(
                    alters(kind, parameter, PLACES[cell], shifts, sizes))
                sigma_text[parameter] = describe(kind, parameter, sigma, sizes[plus[0]], sigmas)
        for parameter, lines in lines_by_parameter.items():
            plan.append((group, parameter, sigma_text[parameter], lines))
    return plan


def describe(kind, parameter, sigma, sizes, sigmas):
    if kind in ("nmos", "pmos"):
        return {"vt": f"{sigma * 1e3:.2f} mV", "beta": f"{sigma * 100:.3f}%",
                "w": f"{sigma * 1e9:.0f} nm", "l": f"{sigma * 1e9:.0f} nm"}[parameter]
    if kind == "rppd":
        w, l = sizes["w"] * 1e6, sizes["l"] * 1e6
        constant = sigmas["rppd"][parameter]
        return {"rsh": f"{constant / math.sqrt(w * l):.3f}%", "w": f"{constant / math.sqrt(l) * 1e3:.1f} nm",
                "l": f"{constant / math.sqrt(w) * 1e3:.1f} nm"}[parameter]
    return f"{sigma * 100:.0f}% area"


def deck(alter_lines, netlist_folder):
    includes = "\n".join(f".include {netlist_folder}/{cell}.spice" for cell in CELLS)
    low, high, step = SWEEP_UA
    sweeps = []
    for temp in TEMPERATURES:
        sweeps.append(f"option temp = {temp}\n"
                      f"dc itrip {low}u {high}u {step}u\n"
                      "let differential = v(xdut.out_p) - v(xdut.out_n)\n"
                      f"wrdata t{temp}.txt differential v(data)")
    return f"""mirrortrim drift: one mismatch case at code {CODE}, slow process, 0 and 85 C
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.param vdd = {VDD}
{includes}
.include {STANDARD_CELLS}
.include {ROOT}/spice/mt_frontend.spice
.include {ROOT}/spice/mt_core.spice
.include {ROOT}/spice/mirrortrim.spice
.include {ROOT}/benches/static_code.spice

* supplies through 0.5 ohm, as in the link
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.5
vsupply_logic supply_logic 0 {{vdd}}
rsupply_logic supply_logic vdd_logic 0.5
rsource rf_in 0 50

xdut rf_in data bias_ok code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd 0 mirrortrim
xcode code5 code4 code3 code2 code1 code0 round
+ tie ratio5 ratio4 ratio3 ratio2 ratio1 ratio0 ratio_round vdd_logic 0 mt_static_code code={CODE} round_on=0
xload data vdd_logic 0 mt_data_load

* trip current between stage 1's load nodes; positive raises out_p - out_n
itrip xdut.xcore.trim_n xdut.xcore.trim_p dc 0

.option method=gear reltol=1e-4 itl2=400
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
{chr(10).join(alter_lines)}
{chr(10).join(sweeps)}
.endc
.end
"""


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {expand(OSDI)}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def offset_mv(path):
    table = read_table(path)
    currents, differential = next(iter(table.values())), column(table, "differential")
    zero = min(range(len(currents)), key=lambda index: abs(currents[index]))
    if abs(currents[zero]) > 1e-12:
        raise MeasurementError(f"{path} has no point at zero current")
    return decision_offset(differential[zero], trip_point(currents, differential, column(table, "v(data)"), VDD / 2)) * 1e3


def run_case(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "drift.sp").write_text(os.path.expandvars(text))
    with open(folder / "drift.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    words = (folder / "drift.log").read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} in {folder}")
    for line in words.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "no such device" in lowered:
            raise MeasurementError(f"{folder}: {line.strip()}")
    return [offset_mv(folder / f"t{temp}.txt") for temp in TEMPERATURES]


def group_rows(results):
    """Root sum of squares over each group's parameters, after the nominal offsets are taken off.

    results is [(group, parameter, sigma text, [offset at each temperature])], nominal first.
    """
    if not results or results[0][0] != "nominal":
        raise MeasurementError("the nominal case must come first")
    nominal = results[0][3]
    rows, order = {}, []
    for group, parameter, sigma, offsets in results[1:]:
        if group not in rows:
            rows[group] = {"sigma": [], "parts": []}
            order.append(group)
        rows[group]["sigma"].append(f"{parameter} {sigma}")
        rows[group]["parts"].append([offset - base for offset, base in zip(offsets, nominal)])
    table = []
    for group in order:
        parts = rows[group]["parts"]
        cold = math.sqrt(sum(part[0] ** 2 for part in parts))
        hot = math.sqrt(sum(part[1] ** 2 for part in parts))
        drift = math.sqrt(sum((part[1] - part[0]) ** 2 for part in parts))
        table.append((group, ", ".join(rows[group]["sigma"]), cold, hot, drift))
    return nominal, table


def render(results):
    nominal, table = group_rows(results)
    lines = [f"Decision offset at code {CODE}, ss, {VDD} V, res/cap/hbt wcs; one kit sigma of difference a group",
             f"nominal: {nominal[0]:.2f} mV at 0 C, {nominal[1]:.2f} mV at 85 C (taken off every row below)",
             "",
             f"{'group':<24} {'0 C (mV)':>9} {'85 C (mV)':>10} {'drift (mV)':>11}  sigma (each device)"]
    for group, sigma, cold, hot, drift in sorted(table, key=lambda row: -row[4]):
        lines.append(f"{group:<24} {cold:9.2f} {hot:10.2f} {drift:11.2f}  {sigma}")
    lines += ["", "Each parameter alone (signed, mV):",
              f"{'group':<24} {'parameter':<9} {'0 C':>8} {'85 C':>8} {'drift':>8}"]
    for group, parameter, _, offsets in results[1:]:
        cold, hot = (offset - base for offset, base in zip(offsets, nominal))
        lines.append(f"{group:<24} {parameter:<9} {cold:8.2f} {hot:8.2f} {hot - cold:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset drift of each mismatch group")
    parser.add_argument("--out", default="build/drift", help="folder for the decks and logs")
    parser.add_argument("--netlists", default="build", help="folder of the cells' netlists")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", nargs="*", default=None, help="groups to run (the nominal case always runs)")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out).resolve()
    try:
        if not os.environ.get("PDK_ROOT"):
            raise MeasurementError("PDK_ROOT is not set")
        sigmas = kit_sigmas()
        plain = out / "netlists"
        plain.mkdir(parents=True, exist_ok=True)
        netlists = {}
        for cell in CELLS:
            source = Path(arguments.netlists) / f"{cell}.spice"
            if not source.is_file():
                raise MeasurementError(f"{source}: no such file (make netlists)")
            text = plain_netlist(source.read_text())
            (plain / f"{cell}.spice").write_text(text + "\n")
            netlists[cell] = read_cell(text)
        plan = cases(netlists, sigmas)
        if arguments.only is not None:
            plan = [case for case in plan if case[0] == "nominal" or case[0] in arguments.only]
        folders = [out / f"case{index:02d}" for index in range(len(plan))]
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            offsets = list(pool.map(lambda pair: run_case(pair[0], deck(pair[1][3], plain)), zip(folders, plan)))
    except MeasurementError as error:
        print(f"drift not measured: {error}", file=sys.stderr)
        return 1
    results = [(group, parameter, sigma, values) for (group, parameter, sigma, _), values in zip(plan, offsets)]
    text = render(results)
    (out / "drift.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
