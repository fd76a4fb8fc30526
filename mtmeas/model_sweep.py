"""Sensitivity and calibration sweeps of the chain model with the committed parameters."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

from . import chain_model, fit
from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")
LEVELS = (0, 1, 2, 3)
PIN_FIRST, PIN_LAST = -35, -15
# Trimmed at one end of 0 to 85 C and held at the other, both ways
TRIM_PAIRS = (("slow_cold", "slow_hot"), ("slow_hot", "slow_cold"))
AMP_STEPS = 13
JUNCTION_STEPS = 13
# The sweep runs a fifth past each end of both searches' reach, so the ends show as out of range
OFFSET_MARGIN = 1.2


def revision():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return result.stdout.strip() or "unknown"


def parameter_file(corner):
    path = ROOT / "model" / "params" / f"{corner}.svh"
    chain_model.read_parameters(path)
    return path


def slicer_reach_mv(values):
    """Slicer-input differential at codes 0 and 63 with the rounding unit off, no carrier."""
    def at(code):
        stage1 = values["CHAIN_OFFSET_MV"] + values["DAC_STEP_MV"] * (code - 31.5)
        return fit.tanh_stage(stage1, values["STAGE2_GAIN"], values["STAGE2_LIMIT_MV"])
    return at(0), at(63)


def offset_grid(values):
    """(amplifier offsets in mV at stage 1's output, junction offsets in ln) across both searches' reach.

    A positive offset is met by a lower code or ratio, so each sweep runs from minus
    the top of the reach to minus its bottom."""
    amp_reach = values["DAC_STEP_MV"] * 31.5
    base, neutral = values["RATIO_BASE_UNITS"], values["RATIO_NEUTRAL_CODE"]
    low = [values["RATIO_GAIN"] * math.log((base + code) / (base + neutral)) for code in (0, 63)]
    amps = [-OFFSET_MARGIN * amp_reach - values["CHAIN_OFFSET_MV"]
            + 2 * OFFSET_MARGIN * amp_reach * index / (AMP_STEPS - 1) for index in range(AMP_STEPS)]
    junctions = [-OFFSET_MARGIN * low[1] + OFFSET_MARGIN * (low[1] - low[0]) * index / (JUNCTION_STEPS - 1)
                 for index in range(JUNCTION_STEPS)]
    return amps, junctions


def plan_text(lines):
    return "".join(" ".join(f"{value:.6f}" if isinstance(value, float) else str(value) for value in line) + "\n"
                   for line in lines)


def sensitivity(build_folder):
    rows = []
    for corner in CORNERS:
        binary = chain_model.build(build_folder / corner, parameter_file(corner))
        for level in LEVELS:
            text = chain_model.run(binary, {"level": level, "pin_first": PIN_FIRST, "pin_last": PIN_LAST},
                                   build_folder / corner / f"level{level}.log")
            results = chain_model.parse(text)
            if not results["calibrations"] or results["calibrations"][0].get("done") != 1:
                raise MeasurementError(f"no done from the calibration at {corner}, level {level}")
            for pin in range(PIN_FIRST, PIN_LAST + 1):
                if float(pin) not in results["patterns"] or float(pin) not in results["swings"]:
                    raise MeasurementError(f"no pattern or burst at {pin} dBm ({corner}, level {level})")
                errors = chain_model.pattern_errors(results["patterns"][float(pin)])
                swing = chain_model.swing_mv(*results["swings"][float(pin)])
                rows.append((corner, level, pin, errors, swing))
            print(f"{corner} level {level}: "
                  f"error-free from {fit.sensitivity({r[2]: r[3] for r in rows if r[:2] == (corner, level)}, PIN_LAST)}"
                  " dBm up")
    return rows


def calibration(build_folder):
    """Rows of trim corner, hold corner, offsets, codes and the residual at both ends."""
    rows = []
    for trim_corner, hold_corner in TRIM_PAIRS:
        folder = build_folder / f"{trim_corner}_to_{hold_corner}"
        trim_path, hold_path = parameter_file(trim_corner), parameter_file(hold_corner)
        trim_values, hold_values = chain_model.read_parameters(trim_path), chain_model.read_parameters(hold_path)
        amps, junctions = offset_grid(trim_values)
        points = [(amp, junction) for amp in amps for junction in junctions]

        binary = chain_model.build(folder / "trim", trim_path)
        (folder / "trim.plan").write_text(plan_text([(0, amp, junction, 0, 0) for amp, junction in points]))
        text = chain_model.run(binary, {"plan": folder / "trim.plan", "level": 0}, folder / "trim.log")
        records = chain_model.parse(text)["calibrations"]
        if len(records) != len(points):
            raise MeasurementError(f"{len(records)} calibrations at {trim_corner}, not {len(points)}")

        binary = chain_model.build(folder / "hold", hold_path)
        (folder / "hold.plan").write_text(plan_text([(1, amp, junction, int(r["code"]), int(r["ratio"]))
                                                     for (amp, junction), r in zip(points, records)]))
        text = chain_model.run(binary, {"plan": folder / "hold.plan"}, folder / "hold.log")
        holds = chain_model.parse(text)["holds"]
        if len(holds) != len(points):
            raise MeasurementError(f"{len(holds)} held codes at {hold_corner}, not {len(points)}")

        for (amp, junction), record, held in zip(points, records, holds):
            if (held["code"], held["ratio"]) != (record["code"], record["ratio"]):
                raise MeasurementError(f"{hold_corner} held code {held['code']:.0f} ratio {held['ratio']:.0f}, "
                                       f"not the {record['code']:.0f} and {record['ratio']:.0f} trimmed at {trim_corner}")
            code, ratio = int(record["code"]), int(record["ratio"])
            rows.append({
                "trim_corner": trim_corner, "hold_corner": hold_corner, "amp_offset_mv": amp,
                "junction_offset_ln": junction, "done": int(record["done"]), "code": code, "ratio": ratio,
                "residual_mv": record["vin_mv"] - trim_values["SLICER_TRIP_MV"],
                "residual_other_end_mv": held["vin_mv"] - hold_values["SLICER_TRIP_MV"],
                "in_range": int(0 < code < 63 and 0 < ratio < 63),
            })
        inside = [row for row in rows if row["trim_corner"] == trim_corner and row["in_range"] and row["done"]]
        worst = max((abs(row["residual_other_end_mv"]) for row in inside), default=float("nan"))
        print(f"trimmed at {trim_corner}, held at {hold_corner}: {len(inside)} of {len(points)} in range, "
              f"worst residual there {worst:.2f} mV")
    return rows


CALIBRATION_COLUMNS = ("trim_corner", "hold_corner", "amp_offset_mv", "junction_offset_ln", "done", "code", "ratio",
                       "residual_mv", "residual_other_end_mv", "in_range")


def calibration_lines(rows):
    formats = {"amp_offset_mv": "{:.2f}", "junction_offset_ln": "{:.4f}", "residual_mv": "{:.2f}",
               "residual_other_end_mv": "{:.2f}"}
    lines = [",".join(CALIBRATION_COLUMNS)]
    for row in rows:
        lines.append(",".join(formats.get(name, "{}").format(row[name]) for name in CALIBRATION_COLUMNS))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweeps of the chain model")
    parser.add_argument("sweep", choices=("sensitivity", "calibration"))
    parser.add_argument("--out", type=Path, required=True, help="CSV file to write")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "model_sweep")
    arguments = parser.parse_args(argv)
    made = (f"# Generated by make {arguments.sweep} (python3 -m mtmeas.model_sweep {arguments.sweep}) "
            f"from model/params/*.svh at commit {revision()}; do not edit.")
    try:
        if arguments.sweep == "sensitivity":
            rows = sensitivity(arguments.build / "sensitivity")
            lines = [made, "corner,level,pin_dbm,bit_errors,swing_mv"]
            lines += [f"{c},{level},{pin},{errors},{swing:.2f}" for c, level, pin, errors, swing in rows]
        else:
            lines = [made] + calibration_lines(calibration(arguments.build / "calibration"))
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{arguments.sweep} sweep failed: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
