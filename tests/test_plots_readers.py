"""Known-answer tests of the readers behind the datasheet plots."""

import math
import shutil
import tempfile
import unittest
from pathlib import Path

from mtmeas.prbs import prbs7
from mtmeas.waveform import MeasurementError
from tools.plots import readers

CASES = Path(__file__).resolve().parent / "cases"
BIT = 1 / 622e6


def nrz(sent, start, delay, amplitude, points_per_bit=40):
    """Raised-cosine NRZ whose bit k is centred at start + delay + (k + 0.5) BIT."""
    times, values = [], []
    levels = [amplitude if bit else -amplitude for bit in sent]
    total = (len(sent) + 10) * points_per_bit
    for step in range(total + 1):
        t = step * BIT / points_per_bit
        position = (t - start - delay) / BIT - 0.5
        k = math.floor(position)
        share = position - k
        now = levels[min(max(k, 0), len(sent) - 1)]
        after = levels[min(max(k + 1, 0), len(sent) - 1)]
        times.append(t)
        values.append(now + (after - now) * (1 - math.cos(math.pi * share)) / 2)
    return times, values


class Eye(unittest.TestCase):
    sent = prbs7(32)
    start = 2 * BIT

    def test_opening_and_delay_of_a_known_eye(self):
        times, values = nrz(self.sent, self.start, 0.75 * BIT, 0.1)
        delay, height = readers.eye_opening(times, values, self.start, BIT, self.sent)
        self.assertAlmostEqual(delay / BIT, 0.75, delta=1 / 32)
        self.assertAlmostEqual(height, 0.2, delta=0.002)

    def test_flat_topped_eye_is_sampled_in_its_middle(self):
        times, values = nrz(self.sent, self.start, 0.75 * BIT, 0.1)
        limited = [max(-0.06, min(0.06, v)) for v in values]
        delay, height = readers.eye_opening(times, limited, self.start, BIT, self.sent)
        self.assertAlmostEqual(delay / BIT, 0.75, delta=1 / 32)
        self.assertAlmostEqual(height, 0.12, delta=0.001)

    def test_half_amplitude_halves_the_opening(self):
        times, values = nrz(self.sent, self.start, 0.75 * BIT, 0.05)
        _, height = readers.eye_opening(times, values, self.start, BIT, self.sent)
        self.assertAlmostEqual(height, 0.1, delta=0.001)

    def test_inverted_eye_is_negative(self):
        times, values = nrz(self.sent, self.start, 0.75 * BIT, 0.1)
        _, height = readers.eye_opening(times, [-v for v in values], self.start, BIT, self.sent)
        self.assertLess(height, -0.1)

    def test_centring_moves_to_the_crossings(self):
        times, values = nrz(self.sent, self.start, 0.75 * BIT, 0.1)
        delay = readers.centre_on_crossings(times, values, self.start, BIT, self.sent, 0.6 * BIT)
        self.assertAlmostEqual(delay / BIT, 0.75, delta=0.01)
        delay = readers.centre_on_crossings(times, values, self.start, BIT, self.sent, 0.9 * BIT)
        self.assertAlmostEqual(delay / BIT, 0.75, delta=0.01)

    def test_pattern_without_zeros_fails(self):
        with self.assertRaises(MeasurementError):
            readers.eye_opening([0, 1e-6], [0, 0], 0, BIT, [1, 1, 1])

    def test_fold_gives_one_trace_a_bit(self):
        times, values = nrz(self.sent, self.start, 0.75 * BIT, 0.1)
        instants = [self.start + 0.75 * BIT + (k + 0.5) * BIT for k in range(1, 31)]
        traces = readers.fold(times, values, instants, BIT)
        self.assertEqual(len(traces), 30)
        for (phase, trace), bit in zip(traces, self.sent[1:31]):
            self.assertEqual((phase[0], phase[-1]), (-1.0, 1.0))
            centre = min(range(len(phase)), key=lambda i: abs(phase[i]))
            self.assertAlmostEqual(trace[centre], 0.1 if bit else -0.1, delta=0.005)


class LinkTable(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, swapped=False):
        sent = prbs7(32)
        start = 3 * BIT
        times, values = nrz(sent, start, 0.6 * BIT, 0.08)
        path = self.folder / "link_data.txt"
        names = ["time", "v(data)", "v(envelope)", "v(done)", readers.SLICER_P, readers.SLICER_N]
        lines = [" ".join(names)]
        for t, v in zip(times, values):
            envelope = 1.0 if t >= start else 0.0
            p, n = 0.6 + v / 2, 0.6 - v / 2
            if swapped:
                p, n = n, p
            lines.append(f"{t:.9e} 0 {envelope} 1.2 {p:.6f} {n:.6f}")
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_slicer_input_is_out_p_less_out_n(self):
        *_, height = readers.link_eye(self.write(), 622)
        self.assertAlmostEqual(height, 0.16, delta=0.003)

    def test_swapped_outputs_close_the_eye(self):
        *_, height = readers.link_eye(self.write(swapped=True), 622)
        self.assertLess(height, -0.1)

    def test_table_without_slicer_columns_fails(self):
        path = self.write()
        text = path.read_text().replace(readers.SLICER_N, "v(other)")
        path.write_text(text)
        with self.assertRaises(MeasurementError):
            readers.link_eye(path, 622)


class RunFolders(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for name in ("slow_hot_pin_dbm_-25.0_rate_mbps_622.0", "slow_hot_pin_dbm_-15.0_rate_mbps_622.0",
                     "tt_wcs_low_cold", "slow_cold"):
            run = self.folder / "spec" / "link" / name
            run.mkdir(parents=True)
            (run / "link_data.txt").write_text("time\n")

    def test_picks_the_run_with_the_values_asked(self):
        path = readers.run_file(self.folder, "link", "slow_hot", "link_data.txt", {"pin_dbm": -25, "rate_mbps": 622})
        self.assertEqual(path.parent.name, "slow_hot_pin_dbm_-25.0_rate_mbps_622.0")

    def test_plain_corner_folder(self):
        path = readers.run_file(self.folder, "link", "slow_cold", "link_data.txt")
        self.assertEqual(path.parent.name, "slow_cold")

    def test_two_runs_that_match_fail(self):
        with self.assertRaises(MeasurementError):
            readers.run_file(self.folder, "link", "slow_hot", "link_data.txt", {"rate_mbps": 622})

    def test_corner_is_no_prefix_of_another(self):
        with self.assertRaises(MeasurementError):
            readers.run_file(self.folder, "link", "tt", "link_data.txt")

    def test_missing_bench_fails(self):
        with self.assertRaises(MeasurementError):
            readers.run_file(self.folder, "bandwidth", "tt", "bandwidth_data.txt")


class Bandwidth(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, lines):
        path = self.folder / "bandwidth_data.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_one_pole_corner(self):
        frequencies = [10 ** (6 + k / 40) for k in range(4 * 40 + 1)]
        lines = [f" {f:.10e}  {10 / math.hypot(1, f / 700e6):.10e} " for f in frequencies]
        frequency, gain = readers.ac_table(self.write(lines))
        self.assertAlmostEqual(readers.corner_frequency(frequency, gain) / 700e6, 1, delta=0.01)

    def test_flat_response_fails(self):
        with self.assertRaises(MeasurementError):
            readers.corner_frequency([1e6, 1e9], [10.0, 9.0])

    def test_three_columns_fail(self):
        with self.assertRaises(MeasurementError):
            readers.ac_table(self.write(["1e6 10 0", "2e6 9 0"]))

    def test_falling_frequency_fails(self):
        with self.assertRaises(MeasurementError):
            readers.ac_table(self.write(["2e6 10", "1e6 9"]))

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            readers.ac_table(self.folder / "none.txt")


class DetectorSweep(unittest.TestCase):
    def test_current_for_a_pole(self):
        table = readers.detector_sweep(CASES / "plots_detector_bias.txt")
        self.assertEqual(table["ibias_ua"], [10, 20, 40, 80])
        self.assertAlmostEqual(readers.current_for_pole(table, 1.5), 30.0)
        self.assertAlmostEqual(readers.current_for_pole(table, 3.0), 60.0)

    def test_pole_out_of_sweep_fails(self):
        table = readers.detector_sweep(CASES / "plots_detector_bias.txt")
        with self.assertRaises(MeasurementError):
            readers.current_for_pole(table, 5.0)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            readers.detector_sweep(CASES / "plots_detector_bias_garbled.txt")

    def test_missing_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            readers.detector_sweep(CASES / "plots_detector_bias_missing.txt")

    def test_pole_not_found_fails(self):
        with self.assertRaises(MeasurementError):
            readers.detector_sweep(CASES / "plots_detector_bias_no_pole.txt")


class Sensitivity(unittest.TestCase):
    def test_error_free_floor_of_each_corner(self):
        records = readers.sensitivity_table(CASES / "plots_sensitivity.csv")
        self.assertEqual(readers.error_free_floor(records, "tt", 3), -30)
        self.assertEqual(readers.error_free_floor(records, "slow_hot", 3), -25)
        self.assertEqual(readers.error_free_floor(records, "tt", 2), -30)

    def test_worst_corner_in_both_orders(self):
        records = readers.sensitivity_table(CASES / "plots_sensitivity.csv")
        self.assertEqual(readers.worst_floor(records, 3), ("slow_hot", -25))
        self.assertEqual(readers.worst_floor(list(reversed(records)), 3), ("slow_hot", -25))

    def test_errors_at_the_main_point_give_no_floor_and_the_worst_corner(self):
        records = readers.sensitivity_table(CASES / "plots_sensitivity.csv")
        for record in records:
            if record["corner"] == "tt" and record["level"] == 3 and record["pin_dbm"] == -25:
                record["bit_errors"] = 2
        self.assertIsNone(readers.error_free_floor(records, "tt", 3))
        self.assertEqual(readers.worst_floor(records, 3), ("tt", None))
        self.assertEqual(readers.worst_floor(list(reversed(records)), 3), ("tt", None))

    def test_generated_line_is_read_as_the_origin(self):
        self.assertEqual(readers.origin(CASES / "plots_sensitivity.csv"),
                         "Generated by make sensitivity (test case); do not edit.")

    def test_sweep_short_of_the_main_point_fails(self):
        records = [r for r in readers.sensitivity_table(CASES / "plots_sensitivity.csv") if r["pin_dbm"] < -25]
        with self.assertRaises(MeasurementError):
            readers.error_free_floor(records, "tt", 3)

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasurementError):
            readers.sensitivity_table(CASES / "plots_sensitivity_garbled.csv")

    def test_wrong_columns_fail(self):
        with self.assertRaises(MeasurementError):
            readers.sensitivity_table(CASES / "plots_calibration.csv")

    def test_missing_table_fails(self):
        with self.assertRaises(MeasurementError):
            readers.sensitivity_table(CASES / "plots_sensitivity_missing.csv")


class Calibration(unittest.TestCase):
    def test_worst_residual_at_the_other_end_in_both_orders(self):
        records = readers.calibration_table(CASES / "plots_calibration.csv")
        worst = ("slow_cold", "slow_hot", 0.0, -0.2, -9.5)
        self.assertEqual(readers.worst_residual(records), worst)
        self.assertEqual(readers.worst_residual(list(reversed(records))), worst)

    def test_worst_residual_at_its_own_end_in_both_orders(self):
        records = readers.calibration_table(CASES / "plots_calibration.csv")
        worst = ("slow_hot", "slow_cold", -110.0, -0.1, -4.5)
        self.assertEqual(readers.worst_residual(records, "residual_mv"), worst)
        self.assertEqual(readers.worst_residual(list(reversed(records)), "residual_mv"), worst)

    def test_unknown_residual_column_fails(self):
        records = readers.calibration_table(CASES / "plots_calibration.csv")
        with self.assertRaises(MeasurementError):
            readers.worst_residual(records, "residual")

    def test_out_of_range_case_is_read_but_not_judged(self):
        records = readers.calibration_table(CASES / "plots_calibration.csv")
        self.assertEqual([r["in_range"] for r in records].count(False), 1)
        self.assertEqual(records[2]["code"], 0)
        self.assertEqual(records[3]["ratio"], 5)

    def test_garbled_flag_fails(self):
        with self.assertRaises(MeasurementError):
            readers.calibration_table(CASES / "plots_calibration_garbled.csv")

    def test_one_search_table_fails(self):
        with self.assertRaises(MeasurementError):
            readers.calibration_table(CASES / "plots_sensitivity.csv")

    def test_missing_table_fails(self):
        with self.assertRaises(MeasurementError):
            readers.calibration_table(CASES / "plots_calibration_missing.csv")


if __name__ == "__main__":
    unittest.main()
