"""Known-answer tests of the chain model bench and of the model itself."""

import math
import shutil
import tempfile
import unittest
from pathlib import Path

from mtmeas import chain_model, fit, model, model_sweep
from mtmeas.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


class CarrierRun(unittest.TestCase):
    """A carrier record built from a known detector, known edges and a known swing."""

    K2, PSAT, RISE, FALL, SWING, SLEW = 19000.0, 0.0125, 90e-12, 110e-12, 0.4, 0.45e9

    def table(self, sign=1.0):
        levels = {name: fit.detector_mv(fit.dbm_to_mw(-25.0 + step), self.K2, self.PSAT) / 1e3
                  for name, step in model.STEPS_DB.items()}
        changes = [(model.ON_NS, levels["nominal"], self.RISE), (model.OFF_NS, 0.0, self.FALL),
                   (model.WEAK_NS, levels["weak"], self.RISE), (model.STRONG_NS, levels["strong"], self.RISE)]
        starts, value = [], 0.0
        for (at, level, tau), (next_at, _, _) in zip(changes, changes[1:] + [(model.END_NS, 0.0, 1.0)]):
            starts.append(value)
            value = level + (value - level) * math.exp(-(next_at - at) * 1e-9 / tau)
        times, baseband, differential, envelope = [], [], [], []
        for index in range(int(model.STOP_NS * 1000) + 1):
            t = index * 1e-12
            value = 0.0
            for (at, level, tau), start in zip(changes, starts):
                if t >= at * 1e-9:
                    value = level + (start - level) * math.exp(-(t - at * 1e-9) / tau)
            if t >= model.END_NS * 1e-9:
                # the -20 dBm burst ends in a slew of SLEW V/s
                value = max(levels["strong"] - self.SLEW * (t - model.END_NS * 1e-9), 0.0)
            ripple = 0.2 * value * math.sin(2 * math.pi * 60e9 * t)
            times.append(t)
            baseband.append(sign * (value + ripple))
            on = model.ON_NS * 1e-9 <= t < model.OFF_NS * 1e-9
            differential.append(0.008 + (self.SWING if on else 0.0))
            envelope.append(1.0 if on or model.WEAK_NS * 1e-9 <= t < model.END_NS * 1e-9 else 0.0)
        return {"time": times, "differential": differential, "baseband": baseband, "v(envelope)": envelope}

    def test_known_detector_edges_and_swing_come_back(self):
        result = model.carrier_fits(self.table(), -25.0)
        self.assertAlmostEqual(result["k2"] / self.K2, 1.0, places=2)
        self.assertAlmostEqual(result["psat"] / self.PSAT, 1.0, places=2)
        self.assertAlmostEqual(result["rise_ps"] / 90.0, 1.0, delta=0.05)
        self.assertAlmostEqual(result["fall_ps"] / 110.0, 1.0, delta=0.05)
        self.assertAlmostEqual(result["swing_mv"], 400.0, delta=2.0)
        self.assertAlmostEqual(result["slew_mv_ps"], 0.45, delta=0.01)

    def test_envelope_of_the_wrong_sign_fails(self):
        with self.assertRaises(MeasurementError):
            model.carrier_fits(self.table(sign=-1.0), -25.0)

    def test_long_step_with_the_carrier_on_fails(self):
        table = self.table()
        keep = [index for index, t in enumerate(table["time"]) if not 3.0e-9 < t < 3.002e-9]
        with self.assertRaises(MeasurementError):
            model.carrier_fits({name: [values[i] for i in keep] for name, values in table.items()}, -25.0)


class JoinedRecord(unittest.TestCase):
    """The burst and steps decks make up one record in the original timeline."""

    def split(self, table):
        join, shift = model.JOIN_NS * 1e-9, model.STEPS_SHIFT_NS * 1e-9
        burst = [index for index, t in enumerate(table["time"]) if t <= join]
        steps = [index for index, t in enumerate(table["time"]) if t >= join - 0.5e-9]
        burst_table = {name: [values[i] for i in burst] for name, values in table.items()}
        steps_table = {name: [values[i] for i in steps] for name, values in table.items()}
        steps_table["time"] = [t - shift for t in steps_table["time"]]
        return burst_table, steps_table

    def test_split_record_comes_back_whole(self):
        whole = CarrierRun().table()
        record = model.joined(*self.split(whole))
        self.assertEqual(len(record["time"]), len(whole["time"]))
        for name in whole:
            for got, want in zip(record[name], whole[name]):
                self.assertAlmostEqual(got, want, places=15)
        result = model.carrier_fits(record, -25.0)
        self.assertAlmostEqual(result["k2"] / CarrierRun.K2, 1.0, places=2)
        self.assertAlmostEqual(result["slew_mv_ps"], 0.45, delta=0.01)

    def test_steps_deck_leads_in_as_the_burst_deck(self):
        (burst, burst_stop), (steps, steps_stop) = model.split_envelope()
        self.assertEqual(burst[-1], (model.JOIN_NS, 0))
        self.assertAlmostEqual(burst_stop, 5.92)
        self.assertAlmostEqual(steps_stop, 3.6)
        first_rise = next(t for t, v in steps if v > 0)
        self.assertAlmostEqual(first_rise, model.ON_NS + model.EDGE_NS / 2)
        self.assertEqual(max(v for _, v in steps), max(v for _, v in model.envelope_points()))

    def test_steps_left_in_their_own_time_fail(self):
        burst, steps = self.split(CarrierRun().table())
        steps["time"] = [t + model.STEPS_SHIFT_NS * 1e-9 for t in steps["time"]]
        with self.assertRaises(MeasurementError):
            model.carrier_fits(model.joined(burst, steps), -25.0)

    def test_missing_column_fails(self):
        burst, steps = self.split(CarrierRun().table())
        del steps["baseband"]
        with self.assertRaises(MeasurementError):
            model.joined(burst, steps)


class StaticRun(unittest.TestCase):
    """DC sweeps, an .ac and the code points of a chain with known stages."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, gain1=3.0):
        def stage1(x):
            return fit.tanh_stage(x, gain1, 650.0, 2.0)

        def stage2(x):
            return fit.tanh_stage(x, 3.6, 850.0, 0.5, "input")

        frequencies = [1e6 * 10 ** (index / 40) for index in range(174)]
        rows = []
        for f in frequencies:
            baseband = 1 / math.sqrt(1 + (f / 2e9) ** 2)
            first = baseband * 3.0 / math.sqrt(1 + (f / 1.1e9) ** 2)
            rows.append((f, baseband, first, first * 3.6 / math.sqrt(1 + (f / 2.3e9) ** 2)))
        write_table(self.folder / "response.txt", ["frequency", "baseband", "stage1", "stage2"], rows)

        rows = []
        for index in range(121):
            x = -300.0 + 5.0 * index
            rows.append((-x / 1e3, x / 1e3, stage1(x) / 1e3, stage2(stage1(x)) / 1e3))
        write_table(self.folder / "stage1_sweep.txt", ["v-sweep", "baseband", "stage1", "differential"], rows)

        rows = []
        for index in range(301):
            x = -280.0 + 560.0 * index / 300
            out = stage2(x)
            rows.append(((index - 150) * 1e-6, x / 1e3, out / 1e3, 1.2 if out > -1.5 else 0.0))
        write_table(self.folder / "stage2_sweep.txt", ["i-sweep", "stage1", "differential", "v(data)"], rows)

        rows = []
        for index in range(101):
            x = -10.0 + 0.2 * index
            out = stage2(x)
            rows.append(((index - 50) * 2e-7, x / 1e3, out / 1e3, 1.2 if out > -1.5 else 0.0))
        write_table(self.folder / "trip_sweep.txt", ["i-sweep", "stage1", "differential", "v(data)"], rows)

        mid = 2.0 + 4.6 / 2
        log = {"mid_stage1": mid, "mid_out": stage2(mid), "mid_baseband": 0.0,
               "code0_stage1": mid - 32 * 4.6, "code63_stage1": mid + 31 * 4.6, "round32_stage1": mid - 2.3}
        # ratio trim with a gain of 0.9 on VT ln((48 + code) / 73), at 85 C
        thermal = 0.0861733 * (85 + 273.15)
        log["ratio0_baseband"] = thermal * 0.9 * math.log(48 / 73)
        log["ratio63_baseband"] = thermal * 0.9 * math.log(111 / 73)
        return "".join(f"{name} = {value / 1e3:.7e}\n" for name, value in log.items())

    def test_known_chain_comes_back(self):
        log = self.write()
        result = model.static_fits(self.folder, log, 1.2, top_envelope_mv=180.0, temperature_c=85.0)
        self.assertAlmostEqual(result["ratio_gain"], 0.9, places=5)
        gain1, limit1, offset1, _ = result["stage1"]
        gain2, limit2, offset2, _ = result["stage2"]
        self.assertAlmostEqual(gain1, 3.0, places=2)
        self.assertAlmostEqual(limit1, 650.0, delta=2.0)
        self.assertAlmostEqual(gain2, 3.6, places=2)
        self.assertAlmostEqual(limit2, 850.0, delta=3.0)
        self.assertAlmostEqual(result["stage1_pole"], 1100.0, delta=15.0)
        self.assertAlmostEqual(result["stage2_pole"], 2300.0, delta=30.0)
        self.assertAlmostEqual(result["step_mv"], 4.6, places=6)
        self.assertAlmostEqual(result["round_mv"], -2.3, places=6)
        # tanh1(0) is zero, so the offset is the fitted 2 mV plus stage 2's 0.5 mV
        self.assertAlmostEqual(result["chain_offset_mv"], 2.5, places=2)
        self.assertAlmostEqual(result["trip_mv"], -1.5, delta=0.5)

    def test_inverting_stage_is_refused(self):
        log = self.write(gain1=-3.0)
        static = model.static_fits(self.folder, log, 1.2, top_envelope_mv=180.0, temperature_c=85.0)
        carrier = {"k2": 19000.0, "psat": 0.0125, "rise_ps": 90.0, "fall_ps": 100.0, "slew_mv_ps": 0.45}
        with self.assertRaises(MeasurementError):
            model.parameters(carrier, static, {"delay_ps": 250.0, "double_integral": 2.4e6}, 32)

    def test_parameters_carry_the_ratio_trim(self):
        static = model.static_fits(self.folder, self.write(), 1.2, top_envelope_mv=180.0, temperature_c=85.0)
        carrier = {"k2": 19000.0, "psat": 0.0125, "rise_ps": 90.0, "fall_ps": 100.0, "slew_mv_ps": 0.45}
        values = model.parameters(carrier, static, {"delay_ps": 250.0, "double_integral": 2.4e6}, 25)
        self.assertEqual(values["TEMPERATURE_C"], 85.0)
        self.assertEqual(values["RATIO_NEUTRAL_CODE"], 25)
        self.assertEqual(values["RATIO_BASE_UNITS"], 48)
        self.assertAlmostEqual(values["RATIO_GAIN"], 0.9, places=5)

    def test_ratio_trim_that_does_nothing_fails(self):
        log = self.write()
        flat = "".join(line if not line.startswith("ratio") else line.split("=")[0] + "= 0.0\n"
                       for line in log.splitlines(keepends=True))
        with self.assertRaises(MeasurementError):
            model.static_fits(self.folder, flat, 1.2, top_envelope_mv=180.0, temperature_c=85.0)

    def test_missing_ratio_point_fails(self):
        log = self.write().replace("ratio63_baseband", "ratio62_baseband")
        with self.assertRaises(MeasurementError):
            model.static_fits(self.folder, log, 1.2, top_envelope_mv=180.0, temperature_c=85.0)

    def test_missing_printed_value_fails(self):
        log = self.write()
        with self.assertRaises(MeasurementError):
            model.static_fits(self.folder, log.replace("code63_stage1", "code62_stage1"), 1.2, top_envelope_mv=180.0,
                              temperature_c=85.0)

    def test_missing_sweep_fails(self):
        log = self.write()
        (self.folder / "stage2_sweep.txt").unlink()
        with self.assertRaises(MeasurementError):
            model.static_fits(self.folder, log, 1.2, top_envelope_mv=180.0, temperature_c=85.0)


class SlicerRun(unittest.TestCase):
    def test_known_delay_law_comes_back(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        _, events, stop = model.slicer_steps()
        flips = [(crossing + (250.0 + 2200.0 / math.sqrt(overdrive)) / 1e3, rising)
                 for crossing, overdrive, rising in events]
        rows, state = [], 0.0
        for index in range(int(stop * 100) + 1):
            t = index * 0.01
            for when, rising in flips:
                if t >= when:
                    state = 1.2 if rising else 0.0
            rows.append((t * 1e-9, 0.0, state))
        write_table(folder / "slicer_steps.txt", ["time", "input", "v(data)"], rows)
        result = model.slicer_fits(folder, events, 1.2)
        self.assertAlmostEqual(result["delay_ps"], 250.0, delta=10.0)
        self.assertAlmostEqual(result["double_integral"] / (2200.0 ** 2 / 2), 1.0, delta=0.02)


class ModelOutput(unittest.TestCase):
    def test_clean_pattern_has_no_errors(self):
        results = chain_model.parse((CASES / "model_output.txt").read_text())
        self.assertEqual(chain_model.pattern_errors(results["patterns"][-25.0]), 0)

    def test_flipped_bit_is_one_error(self):
        results = chain_model.parse((CASES / "model_output.txt").read_text())
        self.assertEqual(chain_model.pattern_errors(results["patterns"][-30.0]), 1)

    def test_calibration_record_is_read(self):
        results = chain_model.parse((CASES / "model_output.txt").read_text())
        record = results["calibrations"][0]
        self.assertEqual(record["code"], 29.0)
        self.assertEqual(record["ratio"], 35.0)
        self.assertEqual(record["tie"], 0.0)
        self.assertEqual(record["amp_offset_mv"], -12.5)
        self.assertEqual(record["junction_offset_ln"], 0.03125)

    def test_hold_record_takes_its_own_offsets(self):
        results = chain_model.parse((CASES / "model_output.txt").read_text())
        self.assertEqual(len(results["holds"]), 1)
        record = results["holds"][0]
        self.assertEqual((record["code"], record["ratio"], record["vin_mv"]), (30.0, 40.0, 1.2))
        self.assertEqual((record["amp_offset_mv"], record["junction_offset_ln"]), (3.0, -0.1))

    def test_offset_line_without_the_junction_fails(self):
        text = (CASES / "model_output.txt").read_text().replace("offset 3.0000 -0.100000", "offset 3.0000")
        with self.assertRaises(MeasurementError):
            chain_model.parse(text)

    def test_garbled_output_fails(self):
        with self.assertRaises(MeasurementError):
            chain_model.parse((CASES / "model_output_garbled.txt").read_text())

    def test_unfinished_pattern_fails(self):
        text = (CASES / "model_output.txt").read_text()
        with self.assertRaises(MeasurementError):
            chain_model.parse(text[:text.index("pattern_end")])

    def test_parameters_round_trip_and_missing_one_fails(self):
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        values = chain_model.read_parameters(CASES / "model_params.svh")
        chain_model.write_parameters(folder / "copy.svh", values, "copy for a test")
        self.assertEqual(chain_model.read_parameters(folder / "copy.svh"), values)
        text = (CASES / "model_params.svh").read_text()
        (folder / "short.svh").write_text(text.replace("localparam real SLICER_TRIP_MV", "// SLICER_TRIP_MV"))
        with self.assertRaises(MeasurementError):
            chain_model.read_parameters(folder / "short.svh")
        with self.assertRaises(MeasurementError):
            chain_model.read_parameters(folder / "absent.svh")


@unittest.skipIf(shutil.which("verilator") is None, "verilator is not installed")
class ChainModel(unittest.TestCase):
    """The model itself: its burst against its own equations, and a clean pattern."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.binary = chain_model.build(cls.folder, CASES / "model_params.svh")
        cls.values = chain_model.read_parameters(CASES / "model_params.svh")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def expected_swing(self, pin_dbm):
        values = self.values
        envelope = fit.detector_mv(fit.dbm_to_mw(pin_dbm), values["DETECTOR_K2_MV_PER_MW"], values["DETECTOR_PSAT_MW"])
        quiet = values["CHAIN_OFFSET_MV"] + values["DAC_STEP_MV"] * 0.5
        loud = quiet + fit.tanh_stage(envelope, values["STAGE1_GAIN"], values["STAGE1_LIMIT_MV"])
        return (fit.tanh_stage(loud, values["STAGE2_GAIN"], values["STAGE2_LIMIT_MV"])
                - fit.tanh_stage(quiet, values["STAGE2_GAIN"], values["STAGE2_LIMIT_MV"]))

    def test_burst_raises_the_slicer_input_by_the_equations(self):
        text = chain_model.run(self.binary, {"swing_only": 1, "swing_dbm": -25.0}, self.folder / "swing.log")
        times, values = chain_model.parse(text)["swings"][-25.0]
        swing = chain_model.swing_mv(times, values)
        self.assertGreater(swing, 0)
        self.assertAlmostEqual(swing / self.expected_swing(-25.0), 1.0, delta=0.01)

    def test_pattern_at_minus_25_dbm_is_clean_and_weak_carrier_is_not(self):
        text = chain_model.run(self.binary, {"level": 3, "pin_first": -45, "pin_last": -25},
                               self.folder / "pattern.log")
        results = chain_model.parse(text)
        self.assertEqual(results["calibrations"][0]["done"], 1.0)
        self.assertEqual(chain_model.pattern_errors(results["patterns"][-25.0]), 0)
        self.assertGreater(chain_model.pattern_errors(results["patterns"][-45.0]), 0)

    def held_mv(self, amp_mv, junction_ln, ratio):
        values = self.values
        thermal = fit.thermal_voltage_mv(values["TEMPERATURE_C"])
        base, neutral = values["RATIO_BASE_UNITS"], values["RATIO_NEUTRAL_CODE"]
        detector = thermal * (junction_ln + values["RATIO_GAIN"] * math.log((base + ratio) / (base + neutral)))
        stage1 = (fit.tanh_stage(detector, values["STAGE1_GAIN"], values["STAGE1_LIMIT_MV"])
                  + values["CHAIN_OFFSET_MV"] + values["DAC_STEP_MV"] * 0.5 + amp_mv)
        return fit.tanh_stage(stage1, values["STAGE2_GAIN"], values["STAGE2_LIMIT_MV"])

    def test_junction_and_ratio_add_as_vt_ln_and_the_amplifier_flat(self):
        plan = self.folder / "hold.plan"
        points = [(0.0, 0.0, 32), (0.0, 0.1, 32), (0.0, 0.0, 44), (0.0, -0.1, 24), (6.0, 0.0, 32)]
        plan.write_text("".join(f"1 {amp} {junction} 32 {ratio}\n" for amp, junction, ratio in points))
        holds = chain_model.parse(chain_model.run(self.binary, {"plan": plan}, self.folder / "hold.log"))["holds"]
        self.assertEqual(len(holds), len(points))
        for (amp, junction, ratio), record in zip(points, holds):
            self.assertEqual((record["code"], record["ratio"]), (32.0, ratio))
            self.assertAlmostEqual(record["vin_mv"], self.held_mv(amp, junction, ratio), delta=0.05)
        # 0.1 ln at 27 C is 2.59 mV at the detector, about 28 mV at the slicer
        self.assertGreater(holds[1]["vin_mv"] - holds[0]["vin_mv"], 20.0)

    def test_both_searches_leave_half_a_ratio_step(self):
        plan = self.folder / "calibrate.plan"
        plan.write_text("0 9.0 0.0 0 0\n0 -20.0 0.15 0 0\n")
        records = chain_model.parse(chain_model.run(self.binary, {"plan": plan, "level": 0},
                                                    self.folder / "calibrate.log"))["calibrations"]
        self.assertEqual(len(records), 2)
        values = self.values
        for record in records:
            self.assertEqual((record["done"], record["tie"], record["round"], record["ratio_round"]), (1, 0, 0, 0))
            ratio = record["ratio"]
            self.assertTrue(0 < ratio < 63)
            amp, junction = record["amp_offset_mv"], record["junction_offset_ln"]
            step = (self.held_mv(amp - values["DAC_STEP_MV"] * 0.5 + values["DAC_STEP_MV"] * (record["code"] - 31.5),
                                 junction, ratio + 0.5)
                    - self.held_mv(amp - values["DAC_STEP_MV"] * 0.5 + values["DAC_STEP_MV"] * (record["code"] - 31.5),
                                   junction, ratio - 0.5))
            residual = record["vin_mv"] - values["SLICER_TRIP_MV"]
            self.assertLessEqual(abs(residual), 0.5 * step * 1.01, f"residual {residual:.2f} mV, step {step:.2f} mV")


class Reach(unittest.TestCase):
    def test_reach_follows_the_dac_through_stage_2(self):
        values = {"CHAIN_OFFSET_MV": 0.0, "DAC_STEP_MV": 4.0, "STAGE2_GAIN": 3.0, "STAGE2_LIMIT_MV": 600.0}
        low, high = model_sweep.slicer_reach_mv(values)
        self.assertAlmostEqual(high, 600.0 * math.tanh(3.0 * 126.0 / 600.0))
        self.assertAlmostEqual(low, -high)
        values["CHAIN_OFFSET_MV"] = 20.0
        low, high = model_sweep.slicer_reach_mv(values)
        self.assertGreater(high, -low)


class CalibrationSweep(unittest.TestCase):
    VALUES = {"CHAIN_OFFSET_MV": 2.0, "DAC_STEP_MV": 4.0, "RATIO_GAIN": 0.9, "RATIO_BASE_UNITS": 48,
              "RATIO_NEUTRAL_CODE": 25}

    def test_grid_runs_a_fifth_past_both_reaches_against_them(self):
        amps, junctions = model_sweep.offset_grid(self.VALUES)
        self.assertEqual((len(amps), len(junctions)), (model_sweep.AMP_STEPS, model_sweep.JUNCTION_STEPS))
        # code 63 meets -126 mV of amplifier offset less the chain's own
        self.assertAlmostEqual(amps[0], -1.2 * 126.0 - 2.0)
        self.assertAlmostEqual(amps[-1], 1.2 * 126.0 - 2.0)
        # ratio 63 meets -0.9 ln(111 / 73) of junction offset, ratio 0 meets -0.9 ln(48 / 73)
        self.assertAlmostEqual(junctions[0], -1.2 * 0.9 * math.log(111 / 73))
        self.assertAlmostEqual(junctions[-1], -1.2 * 0.9 * math.log(48 / 73))
        self.assertEqual(amps, sorted(amps))
        self.assertEqual(junctions, sorted(junctions))

    def test_rows_become_csv_lines_and_a_missing_column_fails(self):
        row = {"trim_corner": "slow_cold", "hold_corner": "slow_hot", "amp_offset_mv": -3.456,
               "junction_offset_ln": 0.12345, "done": 1, "code": 30, "ratio": 21, "residual_mv": 1.234,
               "residual_other_end_mv": -5.678, "in_range": 1}
        lines = model_sweep.calibration_lines([row])
        self.assertEqual(lines[0].split(","), list(model_sweep.CALIBRATION_COLUMNS))
        self.assertEqual(lines[1], "slow_cold,slow_hot,-3.46,0.1235,1,30,21,1.23,-5.68,1")
        del row["ratio"]
        with self.assertRaises(KeyError):
            model_sweep.calibration_lines([row])

    def test_plan_lines_keep_whole_codes(self):
        self.assertEqual(model_sweep.plan_text([(1, -3.5, 0.25, 30, 21)]), "1 -3.500000 0.250000 30 21\n")


if __name__ == "__main__":
    unittest.main()
