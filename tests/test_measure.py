"""Known-answer tests of the measurement code."""

import unittest
from pathlib import Path

from mtmeas.ber import bit_errors, first_rise, largest_step
from mtmeas.offset import decision_offset, trip_point
from mtmeas.prbs import prbs7
from mtmeas.span import span
from mtmeas.swing import swing
from mtmeas.trim import HeldLinesError, check_lines, code_on_lines, held_codes, neutral_ratio, offset_of
from mtmeas.waveform import MeasurementError, mean_between, read_table

CASES = Path(__file__).parent / "cases"
BIT = 1 / 622e6
VDD = 1.2


def cmos_waveform(bits, start, bit_time, delay, edge=50e-12, high=VDD, points_per_bit=8):
    """A received data waveform: bits from start + delay, with linear edges."""
    times, volts = [0.0], [0.0]
    level = 0.0
    for index, bit in enumerate(bits + [0, 0, 0, 0, 0]):
        edge_start = start + delay + index * bit_time
        target = high if bit else 0.0
        if target != level:
            times += [edge_start, edge_start + edge]
            volts += [level, target]
            level = target
        for step in range(1, points_per_bit):
            times.append(edge_start + edge + step * (bit_time - 2 * edge) / points_per_bit)
            volts.append(level)
    return times, volts


class Prbs(unittest.TestCase):
    def test_period_and_balance(self):
        bits = prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)

    def test_seed_and_recurrence(self):
        bits = prbs7(40)
        self.assertEqual(bits[:7], [1] * 7)
        self.assertEqual(bits[7:13], [0] * 6)
        for n in range(7, 40):
            self.assertEqual(bits[n], bits[n - 7] ^ bits[n - 6])

    def test_zero_seed_refused(self):
        with self.assertRaises(ValueError):
            prbs7(8, seed=0)


class BitErrors(unittest.TestCase):
    sent = prbs7(32)

    def test_clean_link_with_latency(self):
        times, volts = cmos_waveform(self.sent, 10e-9, BIT, 0.37 * BIT)
        errors, latency = bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(latency / BIT, 0.37, delta=0.2)

    def test_long_latency(self):
        times, volts = cmos_waveform(self.sent, 10e-9, BIT, 1.8 * BIT)
        errors, latency = bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(latency / BIT, 1.8, delta=0.2)

    def test_flipped_bits_are_counted(self):
        received = list(self.sent)
        for index in (3, 11, 20):
            received[index] ^= 1
        times, volts = cmos_waveform(received, 10e-9, BIT, 0.5 * BIT)
        errors, _ = bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)
        self.assertEqual(errors, 3)

    def test_inverted_data_fails(self):
        times, volts = cmos_waveform([1 - bit for bit in self.sent], 10e-9, BIT, 0.5 * BIT)
        errors, _ = bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)
        self.assertGreaterEqual(errors, 8)

    def test_half_rate_fails(self):
        times, volts = cmos_waveform(self.sent, 10e-9, 2 * BIT, 0.5 * BIT)
        errors, _ = bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)
        self.assertGreaterEqual(errors, 5)

    def test_stuck_low_counts_every_one(self):
        times, volts = [0.0, 200e-9], [0.0, 0.0]
        errors, _ = bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)
        self.assertEqual(errors, sum(self.sent))

    def test_short_record_fails(self):
        times, volts = cmos_waveform(self.sent[:10], 10e-9, BIT, 0.5 * BIT)
        with self.assertRaises(MeasurementError):
            bit_errors(times, volts, self.sent, 10e-9, BIT, VDD / 2)


class LinkTiming(unittest.TestCase):
    def test_pattern_start_from_envelope(self):
        self.assertAlmostEqual(first_rise([0.0, 1e-9, 1.1e-9, 2e-9], [0.0, 0.0, 1.0, 1.0], 0.5), 1.05e-9)

    def test_envelope_that_never_rises_fails(self):
        with self.assertRaises(MeasurementError):
            first_rise([0.0, 1e-9], [0.0, 0.2], 0.5)

    def test_largest_step_while_carrier_on(self):
        times = [0.0, 5e-10, 1e-9, 1.001e-9, 1.003e-9, 1.004e-9, 2e-9]
        envelope = [0.0, 0.0, 1.0, 1.0, 1.0, 1.0, 0.0]
        self.assertAlmostEqual(largest_step(times, envelope), 2e-12)

    def test_largest_step_in_either_order(self):
        envelope = [1.0] * 4
        self.assertAlmostEqual(largest_step([0.0, 3e-12, 4e-12, 5e-12], envelope), 3e-12)
        self.assertAlmostEqual(largest_step([0.0, 1e-12, 2e-12, 5e-12], envelope), 3e-12)

    def test_carrier_never_on_fails(self):
        with self.assertRaises(MeasurementError):
            largest_step([0.0, 1e-9], [0.0, 0.0])


class Tables(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            read_table(CASES / "no_such_table.txt")

    def test_garbled_files_fail(self):
        for name in ("garbled_table.txt", "word_table.txt", "headless_table.txt"):
            with self.subTest(name=name), self.assertRaises(MeasurementError):
                read_table(CASES / name)

    def test_mean_of_ramp(self):
        self.assertAlmostEqual(mean_between([0.0, 1.0], [0.0, 2.0], 0.25, 0.75), 1.0)


class Offsets(unittest.TestCase):
    currents = [i * 1e-6 for i in range(-20, 21)]
    differential = [0.004 + 1000 * i for i in currents]

    def data(self, flip_at, rising=True):
        return [(VDD if (i > flip_at) == rising else 0.0) for i in self.currents]

    def test_trip_on_rising_and_falling_data(self):
        for rising in (True, False):
            with self.subTest(rising=rising):
                trip = trip_point(self.currents, self.differential, self.data(5.5e-6, rising), VDD / 2)
                self.assertAlmostEqual(trip, 0.004 + 1000 * 5.5e-6, delta=1e-4)

    def test_offset_sign(self):
        self.assertAlmostEqual(decision_offset(0.010, 0.004), 0.006)
        self.assertAlmostEqual(decision_offset(0.004, 0.010), -0.006)

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasurementError):
            trip_point(self.currents, self.differential, [0.0] * len(self.currents), VDD / 2)

    def test_two_crossings_fail(self):
        data = self.data(5.5e-6)
        data[2] = VDD
        with self.assertRaises(MeasurementError):
            trip_point(self.currents, self.differential, data, VDD / 2)

    def test_length_mismatch_fails(self):
        with self.assertRaises(MeasurementError):
            trip_point(self.currents, self.differential[:-1], self.data(0.0), VDD / 2)


class TrimSweep(unittest.TestCase):
    def test_offset_from_sweep_file(self):
        # differential = 4 mV + 2.5 mV/uA, data flips between +0.6 and +0.7 uA, so
        # the slicer trips near 5.6 mV and the code sits about 1.6 mV toward data = 0;
        # the sweep step of 0.1 uA leaves 0.13 mV of doubt
        self.assertAlmostEqual(offset_of(CASES, "trim_sweep", 1.08), -0.0016, delta=1.5e-4)

    def test_sweep_without_zero_fails(self):
        with self.assertRaises(MeasurementError):
            offset_of(CASES, "trim_sweep_no_zero", 1.08)

    def test_missing_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            offset_of(CASES, "no_such_sweep", 1.08)


class TrimCodeLines(unittest.TestCase):
    def test_codes_read_bit_by_bit(self):
        # code0 to code5 low, low, high, high, low, high is 4 + 8 + 32 = 44, and
        # ratio0 to ratio5 high, low, high, high, low, low is 1 + 4 + 8 = 13; the
        # reversed bit order would read 13 and 44, and a line 2 mV off its rail
        # still counts
        held = code_on_lines(CASES, "trim_lines_44_13", 1.08)
        self.assertEqual((held["code"], held["ratio"]), (44, 13))
        self.assertEqual((held["round"], held["ratio_round"], held["tie"]), (0, 0, 0))
        check_lines(CASES, "trim_lines_44_13", 1.08, 44, 13)

    def test_swapped_codes_fail(self):
        with self.assertRaises(MeasurementError):
            check_lines(CASES, "trim_lines_44_13", 1.08, 13, 44)
        with self.assertRaises(MeasurementError):
            check_lines(CASES, "trim_lines_44_13", 1.08, 44, 32)

    def test_tie_left_high_fails(self):
        # a wrong line is not retried on another sweep grid, so it has its own error
        self.assertEqual(code_on_lines(CASES, "trim_lines_tie", 1.08)["tie"], 1)
        with self.assertRaises(HeldLinesError):
            check_lines(CASES, "trim_lines_tie", 1.08, 44, 13)

    def test_half_step_left_on_fails(self):
        for name, line in (("trim_lines_44_round", "round"), ("trim_lines_ratio_round", "ratio_round")):
            self.assertEqual(code_on_lines(CASES, name, 1.08)[line], 1)
            with self.assertRaises(MeasurementError):
                check_lines(CASES, name, 1.08, 44, 13)

    def test_line_off_its_rail_fails(self):
        # ratio3 at half the supply at zero current: no single code was held
        with self.assertRaises(MeasurementError):
            code_on_lines(CASES, "trim_lines_midrail", 1.08)

    def test_sweep_without_ratio_and_tie_lines_fails(self):
        with self.assertRaises(MeasurementError):
            code_on_lines(CASES, "trim_lines_code_only", 1.08)
        with self.assertRaises(MeasurementError):
            code_on_lines(CASES, "trim_sweep", 1.08)

    def test_missing_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            code_on_lines(CASES, "no_such_sweep", 1.08)


class TrimCalibration(unittest.TestCase):
    def test_held_codes_at_done(self):
        # the same bit patterns as the sweep case: code 44 and ratio 13
        self.assertEqual(held_codes(CASES / "trim_calibration.txt", 1.08), (44, 13))

    def test_tie_or_half_step_after_done_fails(self):
        for name in ("trim_calibration_tie", "trim_calibration_ratio_round", "trim_calibration_no_done"):
            with self.assertRaises(MeasurementError):
                held_codes(CASES / f"{name}.txt", 1.08)

    def test_missing_calibration_fails(self):
        with self.assertRaises(MeasurementError):
            held_codes(CASES / "no_such_calibration.txt", 1.08)


class NeutralRatio(unittest.TestCase):
    def test_default_read_from_static_code(self):
        self.assertEqual(neutral_ratio(CASES / "static_code_ratio_27.spice"), 27)

    def test_no_default_or_no_file_fails(self):
        with self.assertRaises(MeasurementError):
            neutral_ratio(CASES / "trim_sweep.txt")
        with self.assertRaises(MeasurementError):
            neutral_ratio(CASES / "no_such_file.spice")


class Swing(unittest.TestCase):
    times = [0.0, 1e-9, 1.08e-9, 3e-9, 3.08e-9, 5e-9]

    def test_positive_and_negative(self):
        for height in (0.120, -0.120):
            with self.subTest(height=height):
                volts = [-0.05, -0.05, -0.05 + height, -0.05 + height, -0.05, -0.05]
                measured = swing(self.times, volts, (0.1e-9, 0.9e-9), (1.5e-9, 2.9e-9), (3.5e-9, 4.9e-9))
                self.assertAlmostEqual(measured, height, delta=1e-6)

    def test_missing_window_fails(self):
        with self.assertRaises(MeasurementError):
            swing(self.times, [0.0] * 6, (0.1e-9, 0.9e-9), None, (3.5e-9, 4.9e-9))

    def test_window_outside_record_fails(self):
        with self.assertRaises(MeasurementError):
            swing(self.times, [0.0] * 6, (0.1e-9, 0.9e-9), (1.5e-9, 2.9e-9), (3.5e-9, 9e-9))


class Span(unittest.TestCase):
    def test_smaller_side_in_both_orders(self):
        self.assertAlmostEqual(span({0: -0.320, 32: 0.0, 63: 0.410}), 0.320)
        self.assertAlmostEqual(span({0: -0.410, 32: 0.0, 63: 0.320}), 0.320)

    def test_backwards_dac_is_negative(self):
        self.assertLess(span({0: 0.350, 32: 0.0, 63: -0.350}), 0)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasurementError):
            span({0: -0.3, 63: 0.3})


if __name__ == "__main__":
    unittest.main()
