"""Known-answer tests of the CPU times read from signoff's run folders."""

import contextlib
import io
import shutil
import subprocess
import tempfile
import time
import unittest
from pathlib import Path

from mtmeas import usage
from tools.run_times import RunTimeError, bench_times, run_seconds, table

CASES = Path(__file__).resolve().parent / "cases" / "run_times"


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.TemporaryDirectory()
        self.run = Path(self.top.name) / "mirrortrim"

    def tearDown(self):
        self.top.cleanup()

    def point(self, bench, point, case, log):
        folder = self.run / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("* cells\n")
        if case:
            shutil.copyfile(CASES / case, folder / log)
        return folder

    def test_deck_run_reads_the_ngspice_total(self):
        folder = self.point("link", "tt_pin_dbm_-15_rate_mbps_622", "link_run.log", "run.log")
        self.assertAlmostEqual(run_seconds(folder), 412.53, places=3)

    def test_command_run_reads_its_own_total(self):
        folder = self.point("trim", "slow_cold_sample_1", "trim_command.log", "command.log")
        self.assertAlmostEqual(run_seconds(folder), 58.4, places=3)

    def test_command_line_that_the_benches_print_is_read(self):
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            usage.report("trim", time.time())
        folder = self.point("trim", "slow_hot_sample_1", None, "command.log")
        (folder / "command.log").write_text("residual_mv = 1.0\n" + printed.getvalue())
        self.assertAlmostEqual(run_seconds(folder), round(usage.cpu_seconds(), 1), delta=1.0)

    def test_table_most_cpu_first(self):
        self.point("link", "tt", "link_run.log", "run.log")
        self.point("link", "slow_cold", "link_run.log", "run.log")
        self.point("trim", "slow_cold_sample_1", "trim_command.log", "command.log")
        self.assertEqual(bench_times(self.run)["link"], [412.53, 412.53])
        rows = table([("mirrortrim", self.run)]).splitlines()
        self.assertEqual(rows[2], "| mirrortrim | link | 2 | 13.8 | 6.9 |")
        self.assertEqual(rows[3], "| mirrortrim | trim | 1 | 1.0 | 1.0 |")
        self.assertEqual(rows[4], "| all | | 3 | 14.7 | |")

    def test_run_without_a_log_fails(self):
        self.point("link", "tt", None, "run.log")
        with self.assertRaises(RunTimeError):
            bench_times(self.run)

    def test_garbled_total_fails(self):
        folder = self.point("link", "tt", "link_run_garbled.log", "run.log")
        with self.assertRaises(RunTimeError):
            run_seconds(folder)

    def test_log_cut_before_its_total_fails(self):
        folder = self.point("link", "tt", "link_run_cut.log", "run.log")
        with self.assertRaisesRegex(RunTimeError, "no CPU time"):
            run_seconds(folder)

    def test_missing_run_fails(self):
        with self.assertRaises(RunTimeError):
            bench_times(self.run)


if __name__ == "__main__":
    unittest.main()


class CpuSeconds(unittest.TestCase):
    """tools/cpu_seconds.sh, run from a deck's shell line as the benches do."""

    ROOT = Path(__file__).resolve().parent.parent

    def test_outside_ngspice_fails(self):
        result = subprocess.run(["sh", str(self.ROOT / "tools" / "cpu_seconds.sh")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertNotIn("Total CPU time", result.stdout)

    def test_a_busy_deck_reports_its_own_cpu_time(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "busy.sp"
            deck.write_text("busy\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 400n\n"
                            f"shell sh {self.ROOT / 'tools' / 'cpu_seconds.sh'}\n.endc\n.end\n")
            started = time.time()
            result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
            wall = time.time() - started
            (Path(folder) / "run.log").write_text(result.stdout)
            seconds = run_seconds(folder)
        self.assertGreater(seconds, 0.3)
        self.assertLess(seconds, wall + 0.05)
