"""Known-answer tests of the chain model's fits."""

import math
import unittest

from mtmeas import fit
from mtmeas.waveform import MeasurementError

LEVELS_DBM = (-30.0, -25.0, -20.0)


class Detector(unittest.TestCase):
    def test_square_law_with_compression_comes_back(self):
        powers = [fit.dbm_to_mw(level) for level in LEVELS_DBM]
        envelopes = [fit.detector_mv(power, 19000.0, 0.0125) for power in powers]
        k2, psat = fit.detector(powers, envelopes)
        self.assertAlmostEqual(k2 / 19000.0, 1.0, places=4)
        self.assertAlmostEqual(psat / 0.0125, 1.0, places=4)

    def test_order_of_levels_does_not_matter(self):
        powers = [fit.dbm_to_mw(level) for level in reversed(LEVELS_DBM)]
        envelopes = [fit.detector_mv(power, 10300.0, 0.0234) for power in powers]
        k2, psat = fit.detector(powers, envelopes)
        self.assertAlmostEqual(k2 / 10300.0, 1.0, places=4)
        self.assertAlmostEqual(psat / 0.0234, 1.0, places=4)

    def test_dbm_to_mw(self):
        self.assertAlmostEqual(fit.dbm_to_mw(-25.0), 3.1623e-3, places=7)

    def test_envelope_of_the_wrong_sign_fails(self):
        powers = [fit.dbm_to_mw(level) for level in LEVELS_DBM]
        envelopes = [-fit.detector_mv(power, 19000.0, 0.0125) for power in powers]
        with self.assertRaises(MeasurementError):
            fit.detector(powers, envelopes)

    def test_no_compression_fails(self):
        powers = [fit.dbm_to_mw(level) for level in LEVELS_DBM]
        with self.assertRaises(MeasurementError):
            fit.detector(powers, [19000.0 * power * (1 + 50 * power) for power in powers])

    def test_two_levels_or_garbled_fail(self):
        with self.assertRaises(MeasurementError):
            fit.detector([0.001, 0.003], [18.0, 47.0])
        with self.assertRaises(MeasurementError):
            fit.detector([0.001, 0.003, 0.01], [18.0, float("nan"), 107.0])
        with self.assertRaises(MeasurementError):
            fit.detector([0.001, 0.003, 0.01], [18.0, 47.0])


class Limiter(unittest.TestCase):
    def sweep(self, gain, limit, offset, where, low=-300.0, high=300.0):
        inputs = [low + (high - low) * index / 120 for index in range(121)]
        return inputs, [fit.tanh_stage(x, gain, limit, offset, where) for x in inputs]

    def test_output_offset_curve_comes_back(self):
        inputs, outputs = self.sweep(3.0, 600.0, 5.0, "output")
        gain, limit, offset, rms = fit.limiter(inputs, outputs, "output")
        self.assertAlmostEqual(gain, 3.0, places=3)
        self.assertAlmostEqual(limit, 600.0, places=1)
        self.assertAlmostEqual(offset, 5.0, places=2)
        self.assertLess(rms, 0.01)

    def test_input_offset_curve_comes_back(self):
        inputs, outputs = self.sweep(3.6, 850.0, -4.0, "input", -150.0, 500.0)
        gain, limit, offset, _ = fit.limiter(inputs, outputs, "input")
        self.assertAlmostEqual(gain, 3.6, places=3)
        self.assertAlmostEqual(limit, 850.0, places=0)
        self.assertAlmostEqual(offset, -4.0, places=2)

    def test_inverting_stage_shows_a_negative_gain(self):
        inputs, outputs = self.sweep(-3.0, 600.0, 0.0, "output")
        gain, limit, _, _ = fit.limiter(inputs, outputs, "output")
        self.assertAlmostEqual(gain, -3.0, places=3)
        self.assertAlmostEqual(limit, 600.0, places=1)

    def test_flat_or_short_or_garbled_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            fit.limiter([float(x) for x in range(20)], [1.0] * 20)
        with self.assertRaises(MeasurementError):
            fit.limiter([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
        with self.assertRaises(MeasurementError):
            fit.limiter([float(x) for x in range(20)], [float(x) for x in range(19)])
        with self.assertRaises(ValueError):
            fit.limiter([float(x) for x in range(20)], [float(x) for x in range(20)], "middle")


class Poles(unittest.TestCase):
    def test_single_pole_comes_back(self):
        frequencies = [1e6 * 10 ** (index / 40) for index in range(170)]
        magnitudes = [3.0 / math.sqrt(1 + (f / 1.2e9) ** 2) for f in frequencies]
        self.assertAlmostEqual(fit.corner_frequency(frequencies, magnitudes) / 1.2e9, 1.0, places=3)

    def test_response_that_never_falls_fails(self):
        frequencies = [1e6 * 10 ** (index / 40) for index in range(40)]
        with self.assertRaises(MeasurementError):
            fit.corner_frequency(frequencies, [3.0] * 40)

    def test_falling_frequencies_fail(self):
        with self.assertRaises(MeasurementError):
            fit.corner_frequency([3e9, 2e9, 1e9], [1.0, 0.5, 0.2])


class Edges(unittest.TestCase):
    def edge(self, tau, before, after, start=1e-9):
        times = [index * 1e-12 for index in range(3000)]
        values = [before if t < start else after + (before - after) * math.exp(-(t - start) / tau) for t in times]
        return times, values

    def test_rising_edge_gives_its_time_constant(self):
        times, values = self.edge(90e-12, 0.0, 0.047)
        self.assertAlmostEqual(fit.edge_time_constant(times, values, 0.9e-9, 0.0, 0.047) / 90e-12, 1.0, places=2)

    def test_falling_edge_gives_its_time_constant(self):
        times, values = self.edge(180e-12, 0.047, 0.0)
        self.assertAlmostEqual(fit.edge_time_constant(times, values, 0.9e-9, 0.047, 0.0) / 180e-12, 1.0, places=2)

    def test_swapped_edge_fails(self):
        times, values = self.edge(90e-12, 0.047, 0.0)
        with self.assertRaises(MeasurementError):
            fit.edge_time_constant(times, values, 0.9e-9, 0.0, 0.047)

    def test_carrier_ripple_averages_out(self):
        period = 1 / 60e9
        times = [index * 1e-12 for index in range(400)]
        values = [0.05 + 0.01 * math.sin(2 * math.pi * t / period) for t in times]
        kept_times, kept = fit.period_average(times, values, period)
        self.assertGreater(len(kept_times), 300)
        self.assertLess(max(abs(v - 0.05) for v in kept), 2e-4)


class Slew(unittest.TestCase):
    def ramp(self, rate):
        times = [index * 1e-12 for index in range(600)]
        values = [min(0.1, max(0.0, 0.1 - rate * (t - 100e-12))) if t >= 100e-12 else 0.1 for t in times]
        return times, values

    def test_steepest_fall_comes_back(self):
        times, values = self.ramp(0.45e9)
        self.assertAlmostEqual(fit.fall_slew(times, values, 50e-12, 10e-12) / 0.45e9, 1.0, places=3)

    def test_steeper_of_two_falls_in_both_orders(self):
        times = [index * 1e-12 for index in range(800)]

        def two_falls(first, second):
            values, level = [], 0.2
            for t, t_next in zip(times, times[1:] + [times[-1] + 1e-12]):
                values.append(level)
                rate = first if 100e-12 <= t < 200e-12 else second if 400e-12 <= t < 500e-12 else 0.0
                level -= rate * (t_next - t)
            return values

        self.assertAlmostEqual(fit.fall_slew(times, two_falls(0.3e9, 0.5e9), 50e-12, 10e-12) / 0.5e9, 1.0, places=3)
        self.assertAlmostEqual(fit.fall_slew(times, two_falls(0.5e9, 0.3e9), 50e-12, 10e-12) / 0.5e9, 1.0, places=3)

    def test_rising_record_fails(self):
        times, values = self.ramp(0.45e9)
        with self.assertRaises(MeasurementError):
            fit.fall_slew(times, [-v for v in values], 50e-12, 10e-12)


class Slicer(unittest.TestCase):
    def test_fixed_delay_and_slope_come_back(self):
        overdrives = [4.0, 10.0, 25.0, 100.0, 25.0, 4.0]
        delays = [250.0 + 2200.0 / math.sqrt(od) for od in overdrives]
        fixed, slope = fit.slicer_delay(overdrives, delays)
        self.assertAlmostEqual(fixed, 250.0, places=6)
        self.assertAlmostEqual(slope, 2200.0, places=6)

    def test_delay_that_grows_with_overdrive_fails(self):
        with self.assertRaises(MeasurementError):
            fit.slicer_delay([4.0, 10.0, 25.0], [500.0, 700.0, 900.0])

    def test_data_ahead_of_its_input_fails(self):
        with self.assertRaises(MeasurementError):
            fit.slicer_delay([4.0, 10.0, 25.0], [500.0, -10.0, 300.0])


class Figures(unittest.TestCase):
    def test_swing_error_in_both_orders(self):
        self.assertAlmostEqual(fit.swing_error_pct(495.0, 450.0), 10.0)
        self.assertAlmostEqual(fit.swing_error_pct(405.0, 450.0), 10.0)
        self.assertAlmostEqual(fit.swing_error_pct(450.0, 405.0), 11.111, places=3)

    def test_swing_against_the_wrong_sign_fails(self):
        with self.assertRaises(MeasurementError):
            fit.swing_error_pct(450.0, -450.0)
        with self.assertRaises(MeasurementError):
            fit.swing_error_pct(float("nan"), 450.0)

    def test_sensitivity_is_the_bottom_of_the_clean_run_to_the_top(self):
        errors = {level: 0 for level in range(-35, -14)}
        errors.update({-35: 13, -34: 4, -33: 1})
        self.assertEqual(fit.sensitivity(errors, top_dbm=-15), -32)
        # a clean level below a loss does not count
        errors[-30] = 2
        self.assertEqual(fit.sensitivity(dict(reversed(list(errors.items()))), top_dbm=-15), -29)

    def test_loss_at_the_top_gives_none(self):
        errors = {level: 0 for level in range(-35, -14)}
        errors[-15] = 1
        self.assertIsNone(fit.sensitivity(errors, top_dbm=-15))

    def test_cut_short_or_garbled_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            fit.sensitivity({level: 0 for level in range(-35, -16)}, top_dbm=-15)
        with self.assertRaises(MeasurementError):
            fit.sensitivity({-16: 0, -15: "x"}, top_dbm=-15)
        with self.assertRaises(MeasurementError):
            fit.sensitivity({})


class RatioGain(unittest.TestCase):
    # VT at 0 C is 23.54 mV; the replica runs at 48 + code units
    def test_known_gain_comes_back_at_its_temperature(self):
        thermal = fit.thermal_voltage_mv(0.0)
        self.assertAlmostEqual(thermal, 23.538, places=2)
        volts = [0.8 * thermal * math.log(48 / 73), 0.8 * thermal * math.log(111 / 73)]
        self.assertAlmostEqual(fit.ratio_gain([0, 63], volts, 0.0, 48), 0.8, places=9)

    def test_ln_of_units_and_not_a_line_in_the_code(self):
        # three codes on the ln law give the gain exactly; a line through the ends would not
        codes = [0, 25, 63]
        volts = [0.8 * 25.0 * math.log((48 + code) / 73) for code in codes]
        thermal_at = 25.0 / fit.BOLTZMANN_MV_PER_K - 273.15
        self.assertAlmostEqual(fit.ratio_gain(codes, volts, thermal_at, 48), 0.8, places=9)
        self.assertNotAlmostEqual(fit.ratio_gain(codes, volts, thermal_at, 24), 0.8, places=2)

    def test_same_volts_hot_are_a_smaller_gain(self):
        volts = [-10.0, 10.0]
        cold = fit.ratio_gain([0, 63], volts, 0.0, 48)
        hot = fit.ratio_gain([0, 63], volts, 85.0, 48)
        self.assertAlmostEqual(cold / hot, (85 + 273.15) / 273.15, places=9)

    def test_order_of_codes_does_not_matter(self):
        self.assertAlmostEqual(fit.ratio_gain([63, 0], [19.0, 0.0], 27.0, 48),
                               fit.ratio_gain([0, 63], [0.0, 19.0], 27.0, 48))

    def test_falling_or_flat_baseband_fails(self):
        with self.assertRaises(MeasurementError):
            fit.ratio_gain([0, 63], [19.0, 0.0], 27.0, 48)
        with self.assertRaises(MeasurementError):
            fit.ratio_gain([0, 63], [4.0, 4.0], 27.0, 48)

    def test_one_code_or_garbled_input_fails(self):
        for codes, values, temperature, base in (([32, 32], [0.0, 1.0], 27.0, 48), ([0], [0.0], 27.0, 48),
                                                 ([0, 63], [0.0, float("nan")], 27.0, 48),
                                                 ([0, 63], [0.0, 19.0], -300.0, 48),
                                                 ([0, 63], [0.0, "19"], 27.0, 48), ([0, 63], [0.0, 19.0], 27.0, 0),
                                                 ([0, 63], [0.0, 19.0], 27.0, float("nan"))):
            with self.assertRaises(MeasurementError):
                fit.ratio_gain(codes, values, temperature, base)


if __name__ == "__main__":
    unittest.main()
