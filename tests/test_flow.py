"""Known-answer tests of the flow report reader."""

import unittest
from pathlib import Path

from mtmeas.flow import figures, main
from mtmeas.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


class FlowFigures(unittest.TestCase):
    def test_known_report(self):
        result = figures(CASES / "flow_corners.rpt")
        self.assertEqual(result["route_violations"], 0)
        self.assertAlmostEqual(result["setup_slack_ns"], 14.3779, places=4)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.0943, places=4)

    def test_fast_corner_worse(self):
        result = figures(CASES / "flow_fast_worse.rpt")
        self.assertAlmostEqual(result["setup_slack_ns"], 6.25, places=4)
        self.assertAlmostEqual(result["hold_slack_ns"], -0.05, places=4)

    def test_slow_corner_worse(self):
        result = figures(CASES / "flow_slow_worse.rpt")
        self.assertAlmostEqual(result["setup_slack_ns"], -1.25, places=4)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.025, places=4)

    def test_route_counts_add(self):
        self.assertEqual(figures(CASES / "flow_slow_worse.rpt")["route_violations"], 4)

    def test_missing_section_fails(self):
        with self.assertRaises(MeasurementError):
            figures(CASES / "flow_no_fast_hold.rpt")

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasurementError):
            figures(CASES / "flow_garbled.rpt")

    def test_unconstrained_slack_fails(self):
        with self.assertRaises(MeasurementError):
            figures(CASES / "flow_unconstrained.rpt")

    def test_missing_report_fails(self):
        with self.assertRaises(MeasurementError):
            figures(CASES / "flow_no_such_report.rpt")

    def test_command_exits_nonzero_on_missing_report(self):
        self.assertNotEqual(main([str(CASES / "flow_no_such_report.rpt")]), 0)


if __name__ == "__main__":
    unittest.main()
