"""Builds and runs the chain model's testbench, and reads what it prints."""

import re
import shutil
import subprocess
from pathlib import Path

from .ber import bit_errors
from .prbs import prbs7
from .swing import swing
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "mt_chain.sv", ROOT / "rtl" / "mt_cal.sv", ROOT / "model" / "mt_chain_bench.sv"]
PARAMETERS = (
    "DETECTOR_K2_MV_PER_MW", "DETECTOR_PSAT_MW", "DETECTOR_RISE_PS", "DETECTOR_FALL_PS", "DETECTOR_SLEW_MV_PS",
    "STAGE1_GAIN", "STAGE1_LIMIT_MV", "STAGE1_POLE_MHZ",
    "STAGE2_GAIN", "STAGE2_LIMIT_MV", "STAGE2_POLE_MHZ",
    "CHAIN_OFFSET_MV", "DAC_STEP_MV", "DAC_ROUND_MV",
    "SLICER_TRIP_MV", "SLICER_DELAY_PS", "SLICER_DOUBLE_INTEGRAL_MV_PS2",
    "TEMPERATURE_C", "RATIO_GAIN", "RATIO_BASE_UNITS", "RATIO_NEUTRAL_CODE",
)
# The testbench's burst: on at 3 ns, off at 8 ns, 13 ns long, as in the swing testbench
BURST_ON_NS, BURST_OFF_NS, BURST_END_NS = 3.0, 8.0, 13.0
PATTERN_BITS = 32


def default_level():
    """The threshold strap of the link testbench, which is the chip's default."""
    text = (ROOT / "benches" / "link.sp").read_text()
    found = re.search(r"^\.param\s+level_strap\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise MeasurementError("benches/link.sp sets no level_strap")
    return int(found.group(1))


def write_parameters(path, values, first_line):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    lines = [f"// {first_line}"]
    lines += [f"localparam real {name} = {values[name]:.6g};" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        found = re.match(r"\s*localparam\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*;", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return values


def build(folder, parameters):
    """Verilate the testbench with the given parameter file; the path of the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if shutil.which("verilator") is None:
        raise MeasurementError("verilator is not on the path")
    if Path(parameters).resolve() != (folder / "mt_chain_params.svh").resolve():
        shutil.copyfile(parameters, folder / "mt_chain_params.svh")
    command = ["verilator", "--binary", "--timing", "-Wno-ZERODLY", "-Wno-fatal", "-I" + str(folder),
               "--top-module", "mt_chain_bench", "--Mdir", str(folder / "obj_dir"), "-o", "mt_chain_bench"]
    command += [str(source) for source in SOURCES]
    log = folder / "verilator.log"
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    binary = folder / "obj_dir" / "mt_chain_bench"
    if result.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"verilator failed (exit {result.returncode}); see {log}")
    return binary


def run(binary, arguments, log):
    result = subprocess.run([str(binary)] + [f"+{name}={value}" for name, value in arguments.items()],
                            capture_output=True, text=True, timeout=600)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"the model's testbench exited with {result.returncode}; see {log}")
    if "finished" not in result.stdout.split():
        raise MeasurementError(f"the model's testbench did not finish; see {log}")
    return result.stdout


def parse(text):
    """{"swings": {dBm: (times, mV)}, "patterns": {dBm: record}, "calibrations": [record], "holds": [record]}.

    Calibration and hold records carry the offsets printed before them, amp_offset_mv
    and junction_offset_ln."""
    swings, patterns, calibrations, holds = {}, {}, [], []
    current_swing, current_pattern, offset = None, None, {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "sample" and current_swing is not None:
                current_swing[0].append(float(words[1]))
                current_swing[1].append(float(words[2]))
            elif words[0] == "swing":
                current_swing = ([], [])
                swings[float(words[1])] = current_swing
            elif words[0] == "swing_end":
                current_swing = None
            elif words[0] == "pattern":
                current_pattern = {"start": float(words[3]), "bit": float(words[5]), "initial": int(words[7]),
                                   "edges": []}
                patterns[float(words[1])] = current_pattern
            elif words[0] == "edge" and current_pattern is not None:
                current_pattern["edges"].append((float(words[1]), int(words[2])))
            elif words[0] == "pattern_end" and current_pattern is not None:
                current_pattern["end"] = float(words[1])
                current_pattern = None
            elif words[0] == "offset":
                if len(words) != 3:
                    raise ValueError
                offset = {"amp_offset_mv": float(words[1]), "junction_offset_ln": float(words[2])}
            elif words[0] in ("calibrated", "held"):
                record = dict(offset)
                for word in words[1:]:
                    name, value = word.split("=")
                    record[name] = float(value)
                (calibrations if words[0] == "calibrated" else holds).append(record)
        except (IndexError, ValueError):
            raise MeasurementError(f"model output line {number} not understood: {line!r}") from None
    for level, pattern in patterns.items():
        if "end" not in pattern:
            raise MeasurementError(f"the pattern at {level} dBm has no end")
    return {"swings": swings, "patterns": patterns, "calibrations": calibrations, "holds": holds}


def swing_mv(times, values):
    """Swing of one burst, with the windows of the swing testbench's post step."""
    if not times or times[-1] < BURST_END_NS - 0.01:
        raise MeasurementError("the burst record is cut short")
    return swing(times, values, (0.5, BURST_ON_NS), (BURST_ON_NS + 2, BURST_OFF_NS),
                 (BURST_OFF_NS + 2, min(BURST_END_NS, times[-1])))


def pattern_errors(pattern, bits=PATTERN_BITS):
    """Bit errors of one pattern's data edges against PRBS7, with the link's latency search."""
    times, values = [pattern["start"]], [pattern["initial"]]
    for time, value in pattern["edges"]:
        times += [time, time + 1e-6]
        values += [values[-1], value]
    times.append(pattern["end"])
    values.append(values[-1])
    errors, _ = bit_errors(times, values, prbs7(bits), pattern["start"], pattern["bit"], 0.5)
    return errors
