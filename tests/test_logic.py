"""Known-answer tests of the figure reader of the logic runners."""

import shutil
import tempfile
import unittest
from pathlib import Path

from mtmeas.logic import build_bench, read_figure, reset_test
from mtmeas.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


class ReadFigure(unittest.TestCase):
    def test_bench_figures(self):
        text = case("logic_bench.log")
        self.assertEqual(read_figure(text, "failures"), 12)
        self.assertEqual(read_figure(text, "checks"), 6187)
        self.assertEqual(read_figure(text, "out_of_range"), 9)

    def test_reset_figures(self):
        text = case("logic_reset.log")
        self.assertEqual(read_figure(text, "unknown_outputs"), 7)
        self.assertEqual(read_figure(text, "wrong_reset_values"), 0)

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasurementError):
            read_figure(case("logic_no_figure.log"), "failures")

    def test_garbled_figure_fails(self):
        with self.assertRaises(MeasurementError):
            read_figure(case("logic_garbled.log"), "failures")

    def test_repeated_figure_fails(self):
        with self.assertRaises(MeasurementError):
            read_figure(case("logic_twice.log"), "failures")

    def test_name_is_whole(self):
        with self.assertRaises(MeasurementError):
            read_figure("wrong_failures = 0\n", "failures")


class Runners(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_reset_compile_error_fails(self):
        with self.assertRaises(MeasurementError):
            reset_test(self.folder, CASES / "logic_broken_rtl.sv")

    def test_bench_missing_model_fails(self):
        with self.assertRaises(MeasurementError):
            build_bench(self.folder, model=CASES / "logic_no_such_model.sv", params=CASES / "logic_no_such_params.svh")


if __name__ == "__main__":
    unittest.main()
