"""The demo's figures, read from one link run's own logs."""

import contextlib
import io
import shutil
import tempfile
import unittest
from pathlib import Path

from tools.demo_figures import figures, main

CASES = Path(__file__).resolve().parent / "cases" / "demo_link"
ARGS = ["--bench", "link", "--corner", "tt", "--at", "pin_dbm=-25", "--at", "rate_mbps=622"]


class DemoFigures(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.TemporaryDirectory()
        self.run = Path(self.top.name) / "demo"
        shutil.copytree(CASES, self.run / "spec" / "link" / "tt_pin_dbm_-25.0_rate_mbps_622.0")

    def tearDown(self):
        self.top.cleanup()

    def test_figures_of_the_deck_and_its_post_step(self):
        found = figures(self.run / "spec" / "link" / "tt_pin_dbm_-25.0_rate_mbps_622.0")
        self.assertEqual(found["bit_errors"], 0)
        self.assertAlmostEqual(found["power_mw"], 2.112453)
        self.assertAlmostEqual(found["latency_ns"], 0.853)

    def test_prints_only_the_figures_asked_for(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = main(["--run", str(self.run), *ARGS, "--figures", "bit_errors", "power_mw"])
        self.assertEqual(status, 0)
        lines = printed.getvalue().splitlines()
        self.assertEqual(lines[1:], ["  bit_errors = 0", "  power_mw = 2.11245"])

    def test_missing_figure_fails(self):
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(main(["--run", str(self.run), *ARGS, "--figures", "eye_height_mv"]), 1)

    def test_run_at_another_level_is_not_taken(self):
        with contextlib.redirect_stderr(io.StringIO()):
            status = main(["--run", str(self.run), "--bench", "link", "--corner", "tt", "--at", "pin_dbm=-15",
                           "--at", "rate_mbps=622", "--figures", "bit_errors"])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
