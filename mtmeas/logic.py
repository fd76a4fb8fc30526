"""Runners of mt_cal's Icarus reset test, its Verilator bench and the bench's mutants."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import usage
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mt_cal.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "mt_cal_reset.sv"
BENCH_DIR = ROOT / "tests" / "logic"
BENCH_TOP = "mt_cal_bench"
MODEL = ROOT / "model" / "mt_chain.sv"
MODEL_PARAMS = ROOT / "model" / "params"
MUTANTS = BENCH_DIR / "mutants"
KNOWN_MISSES = MUTANTS / "missed.txt"
RUN_TIMEOUT_S = 600
# signoff's bench of each part
BENCH_NAMES = {"reset": "reset", "bench": "logic", "mutants": "mutants"}

STANDARD_CELLS = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"))
CELL_LIBERTY = STANDARD_CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [STANDARD_CELLS / "verilog" / name for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$")


def read_figure(text, name):
    """The integer printed once in text as 'name = N'."""
    values = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise MeasurementError(f"no '{name} = ...' line in the output")
    if len(values) > 1:
        raise MeasurementError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise MeasurementError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, cwd, log_path, what):
    """Runs command, keeps its output in log_path, and raises when it fails."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        raise MeasurementError(f"{what}: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise MeasurementError(f"{what} timed out after {RUN_TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    Path(log_path).write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise MeasurementError(f"{what} failed (exit {result.returncode}), see {log_path}\n{tail}")
    return result.stdout


def out_dir(requested, name):
    folder = Path(requested or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


# Icarus reset test, on the RTL and on a gate netlist where no if or case hides an x

def synthesize(folder, rtl):
    for needed in (CELL_LIBERTY, *CELL_MODELS):
        if not needed.is_file():
            raise MeasurementError(f"missing standard-cell view {needed}")
    netlist = folder / "mt_cal_gates.v"
    script = folder / "synth.ys"
    script.write_text(f"""read_slang {rtl} --top mt_cal
synth -top mt_cal -flatten
dfflibmap -liberty {CELL_LIBERTY}
abc -liberty {CELL_LIBERTY}
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
write_verilog -noattr {netlist}
""")
    run(["yosys", "-q", "-s", str(script)], folder, folder / "yosys.log", "yosys")
    if not netlist.is_file():
        raise MeasurementError(f"yosys wrote no {netlist}")
    return netlist


def reset_run(folder, name, sources, warnings):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *warnings, "-o", str(image), *map(str, sources), str(RESET_TEST)],
        folder, folder / f"iverilog_{name}.log", f"iverilog ({name})")
    output = run(["vvp", "-n", str(image)], folder, folder / f"reset_{name}.log", f"reset test ({name})")
    return {figure: read_figure(output, figure) for figure in ("unknown_outputs", "wrong_reset_values")}


def reset_test(folder, rtl=RTL):
    rtl_figures = reset_run(folder, "rtl", [rtl], ["-Wall"])
    gate_figures = reset_run(folder, "gates", [synthesize(folder, rtl), *CELL_MODELS], [])
    figures = {}
    for figure in ("unknown_outputs", "wrong_reset_values"):
        figures[figure] = rtl_figures[figure] + gate_figures[figure]
        figures[f"{figure}_rtl"] = rtl_figures[figure]
        figures[f"{figure}_gates"] = gate_figures[figure]
    return figures


# Verilator bench

def model_params(corner):
    params = MODEL_PARAMS / f"{corner}.svh"
    if not params.is_file():
        raise MeasurementError(f"no model parameters for corner {corner} ({params})")
    return params


def build_bench(folder, rtl=RTL, model=MODEL, params=None):
    """Verilates the bench around rtl and the model into folder, and returns the binary."""
    for source in (rtl, model, params):
        if not Path(source).is_file():
            raise MeasurementError(f"missing bench source {source}")
    include = folder / "include"
    include.mkdir(exist_ok=True)
    shutil.copyfile(params, include / "mt_chain_params.svh")
    sources = sorted(BENCH_DIR.glob("*.sv"))
    if not sources:
        raise MeasurementError(f"no bench sources in {BENCH_DIR}")
    objects = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal",
               "--top-module", BENCH_TOP, "-Mdir", str(objects), f"-I{include}",
               str(rtl), str(model), *map(str, sources)]
    run(command, folder, folder / "verilator.log", "verilator build")
    binary = objects / f"V{BENCH_TOP}"
    if not binary.is_file():
        raise MeasurementError(f"verilator built no {binary}")
    return binary


def bench(folder, rtl=RTL, model=MODEL, params=None):
    binary = build_bench(folder, rtl, model, params)
    output = run([str(binary)], folder, folder / "bench.log", "logic bench")
    return {name: read_figure(output, name) for name in ("failures", "checks", "out_of_range")}


# Mutants of mt_cal against the bench

def known_misses():
    if not KNOWN_MISSES.is_file():
        return {}
    misses = {}
    for line in KNOWN_MISSES.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            misses[name] = reason.strip()
    return misses


def mutants(folder, model=MODEL, params=None):
    patches = sorted(MUTANTS.glob("*.patch"))
    if not patches:
        raise MeasurementError(f"no mutants in {MUTANTS}")
    listed = known_misses()
    caught, missed = [], []
    for patch in patches:
        copy = folder / patch.stem
        shutil.rmtree(copy, ignore_errors=True)
        (copy / "rtl").mkdir(parents=True)
        shutil.copyfile(RTL, copy / "rtl" / "mt_cal.sv")
        run(["patch", "-p1", "--batch", "-i", str(patch)], copy, copy / "patch.log", f"patch {patch.name}")
        figures = bench(copy, copy / "rtl" / "mt_cal.sv", model, params)
        verdict = "caught" if figures["failures"] > 0 else "missed"
        print(f"{patch.stem}: failures = {figures['failures']} ({verdict})")
        (caught if figures["failures"] > 0 else missed).append(patch.stem)
    unlisted = [name for name in missed if name not in listed]
    for name in missed:
        if name in listed:
            print(f"known miss {name}: {listed[name]}")
    print(f"mutants caught = {len(caught)} of {len(patches)}")
    if unlisted:
        raise MeasurementError("missed and not listed in " + str(KNOWN_MISSES.relative_to(ROOT)) + ": " + ", ".join(unlisted))
    stale = [name for name in listed if name in caught]
    if stale:
        raise MeasurementError("listed as missed but caught: " + ", ".join(stale))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["reset", "bench", "mutants"])
    parser.add_argument("--out", help="working folder (default $SIGNOFF_DIR, else build/logic_PART)")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="corner of the model's parameters")
    args = parser.parse_args(argv)
    folder = out_dir(args.out, f"logic_{args.part}")
    started = time.time()
    try:
        if args.part == "reset":
            figures = reset_test(folder, Path(args.rtl).resolve())
        elif args.part == "bench":
            figures = bench(folder, Path(args.rtl).resolve(), Path(args.model).resolve(), model_params(args.corner))
        else:
            mutants(folder, Path(args.model).resolve(), model_params(args.corner))
            return 0
    except MeasurementError as error:
        what = "failed" if args.part == "mutants" else "not measured"
        print(f"{args.part} {what}: {error}", file=sys.stderr)
        usage.report(BENCH_NAMES[args.part], started, "Icarus, Yosys and Verilator")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    usage.report(BENCH_NAMES[args.part], started, "Icarus, Yosys and Verilator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
