import tempfile
import unittest
from pathlib import Path

from mtmeas import ngspice
from mtmeas.waveform import MeasurementError

DIVIDER = """divider
v1 top 0 1
r1 top middle 1k
r2 middle 0 3k
.control
op
print v(middle)
.endc
.end
"""


class Run(unittest.TestCase):
    def test_divider_runs_and_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            words = ngspice.run(Path(folder), "divider", DIVIDER)
            self.assertIn("7.5", words)
            self.assertTrue((Path(folder) / "divider.log").is_file())

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasurementError):
                ngspice.run(Path(folder), "broken", DIVIDER.replace("v1 top 0 1", ".include nofile.spice\nv1 top 0 1"))

    def test_aborted_analysis_in_the_log_fails(self):
        # an aborted analysis is read from the log as well as from the exit code
        deck = DIVIDER.replace("print v(middle)", "print v(middle)\necho tran simulation(s) aborted")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasurementError):
                ngspice.run(Path(folder), "aborted", deck)


if __name__ == "__main__":
    unittest.main()
