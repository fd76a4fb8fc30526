"""Known-answer tests of the run times read from signoff's run folders."""

import os
import tempfile
import unittest
from pathlib import Path

from tools.run_times import RunTimeError, bench_times, run_seconds, table


def write(folder, name, when):
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (when, when))


class RunTimes(unittest.TestCase):
    def setUp(self):
        self.top = tempfile.TemporaryDirectory()
        self.run = Path(self.top.name) / "mirrortrim"

    def tearDown(self):
        self.top.cleanup()

    def deck_run(self, bench, point, start, seconds):
        folder = self.run / "spec" / bench / point
        write(folder, "cells.spice", start - 1)
        write(folder, "run.log.cmd", start)
        write(folder, "run.log", start + seconds)
        write(folder, "post.log.cmd", start + seconds)
        write(folder, "post.log", start + seconds + 10)

    def test_run_from_first_command_to_last_file(self):
        self.deck_run("link", "tt", 1000, 300)
        self.assertAlmostEqual(run_seconds(self.run / "spec" / "link" / "tt"), 310)

    def test_longer_bench_first_in_both_orders(self):
        self.deck_run("link", "tt", 1000, 600)
        self.deck_run("swing", "tt", 1000, 120)
        self.deck_run("swing", "fast_cold", 2000, 180)
        rows = table([("mirrortrim", self.run)]).splitlines()
        self.assertIn("| mirrortrim | link | 1 | 10.2 | 10.2 |", rows[2])
        self.assertIn("| mirrortrim | swing | 2 | 5.3 | 3.2 |", rows[3])
        self.assertEqual(bench_times(self.run)["swing"], [190, 130])

        other = Path(self.top.name) / "other"
        self.run = other
        self.deck_run("link", "tt", 1000, 60)
        self.deck_run("swing", "tt", 1000, 600)
        rows = table([("other", other)]).splitlines()
        self.assertIn("| other | swing |", rows[2])
        self.assertIn("| other | link |", rows[3])

    def test_run_that_never_started_fails(self):
        write(self.run / "spec" / "link" / "tt", "cells.spice", 1000)
        with self.assertRaises(RunTimeError):
            bench_times(self.run)

    def test_missing_run_fails(self):
        with self.assertRaises(RunTimeError):
            bench_times(self.run)


if __name__ == "__main__":
    unittest.main()
