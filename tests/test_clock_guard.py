# ==============================================================================
# test_clock_guard.py - time-step and strobe-order guard
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests import pipeline_model as model

ROOT = Path(__file__).resolve().parent.parent
GUARD = ROOT / "post" / "clock_guard.py"
VDDD = 1.2
PERIOD = 50e-9
CROSSINGS = [5e-9 + PERIOD / 2 * index for index in range(12)]
NAMES = ["time", "v(clk)", "v(sh1)", "v(stb1)", "v(sh2)", "v(stb2)"]

sys.path.insert(0, str(ROOT / "post"))
import clock_guard  # noqa: E402


def waves(lags=None, skip=(), swap=None):
    """clk and both polarities' lines on a grid that resolves every edge.

    lags maps a rising-edge index to the stb2 lag, skip leaves stb1 out
    after those falling edges, and swap puts stb2 ahead of sh2 by that
    many seconds after rising edge 2."""
    rising, falling = CROSSINGS[0::2], CROSSINGS[1::2]
    clk = model.clock_wave(CROSSINGS, VDDD)
    sh2, stb2 = model.line_pair(rising, VDDD, lag=lags or {})
    if swap is not None:
        sh2, stb2 = model.line_pair(rising, VDDD, lag={2: -swap})
    sh1, stb1 = model.line_pair(falling, VDDD)
    if skip:
        _, stb1 = model.line_pair(falling, VDDD, skip=skip)
    lines = [clk, sh1, stb1, sh2, stb2]
    end = CROSSINGS[-1] + 10e-9
    grid = {0.0, end} | {t for wave in lines for t, _ in wave if t <= end} | model.fine_grid(CROSSINGS)
    grid |= set(np.arange(0.0, end, 1e-9))
    grid = np.unique(np.round(sorted(t for t in grid if t <= end), 13))
    columns = [grid] + [np.interp(grid, *zip(*wave)) for wave in lines]
    return {name: column for name, column in zip(NAMES, columns)}


def plant_step(table, start, length):
    """One time step from start to start + length, with no point inside it."""
    time = table["time"]
    keep = (time < start - 1e-15) | (time > start + length + 1e-15)
    ends = np.array([start, start + length])
    merged = np.concatenate([time[keep], ends])
    order = np.argsort(merged)
    return {name: np.concatenate([column[keep], np.interp(ends, time, column)])[order]
            for name, column in table.items()}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswer(unittest.TestCase):

    def test_clean_run(self):
        step, lag = clock_guard.check(waves(), VDDD)
        self.assertAlmostEqual(step, model.FINE_STEP, delta=1e-13)
        self.assertAlmostEqual(lag, model.STROBE_LAG, delta=1e-12)

    def test_step_inside_the_window(self):
        edge = CROSSINGS[5]
        table = plant_step(waves(), edge + 1.0e-9, 0.15e-9)
        step, _ = clock_guard.check(table, VDDD)
        self.assertAlmostEqual(step, 0.15e-9, delta=1e-13)

    def test_worst_step_in_both_orders(self):
        for first, second in [(0.12e-9, 0.17e-9), (0.17e-9, 0.12e-9)]:
            with self.subTest(first=first):
                table = waves()
                table = plant_step(table, CROSSINGS[3] + 0.5e-9, first)
                table = plant_step(table, CROSSINGS[8] + 0.5e-9, second)
                step, _ = clock_guard.check(table, VDDD)
                self.assertAlmostEqual(step, 0.17e-9, delta=1e-13)

    def test_worst_lag_in_both_orders(self):
        for lags in [{1: 0.3e-9, 3: 0.18e-9}, {1: 0.18e-9, 3: 0.3e-9}]:
            with self.subTest(lags=lags):
                _, lag = clock_guard.check(waves(lags=lags), VDDD)
                self.assertAlmostEqual(lag, 0.18e-9, delta=1e-12)

    def test_long_step_after_the_window(self):
        edge = CROSSINGS[4]
        table = plant_step(waves(), edge + 2.55e-9, 0.35e-9)
        step, _ = clock_guard.check(table, VDDD)
        self.assertAlmostEqual(step, model.FINE_STEP, delta=1e-13)


# ------------------------------------------------------------------------------
# Refused runs
# ------------------------------------------------------------------------------

class Refused(unittest.TestCase):

    def assertRefused(self, table, message):
        with self.assertRaises(clock_guard.GuardError) as caught:
            clock_guard.check(table, VDDD)
        self.assertIn(message, str(caught.exception))

    def test_step_over_the_limit(self):
        edge = CROSSINGS[6]
        self.assertRefused(plant_step(waves(), edge + 0.3e-9, 0.25e-9), "a time step of 0.250 ns")

    def test_step_late_in_the_window(self):
        edge = CROSSINGS[7]
        self.assertRefused(plant_step(waves(), edge + 2.4e-9, 0.3e-9), "a time step of 0.300 ns")

    def test_step_over_the_edge(self):
        edge = CROSSINGS[2]
        self.assertRefused(plant_step(waves(), edge - 0.2e-9, 0.4e-9), "a time step of 0.400 ns")

    def test_strobe_ahead_of_its_short(self):
        self.assertRefused(waves(swap=0.43e-9), "stb2 rises 0.430 ns before sh2")

    def test_missing_strobe(self):
        self.assertRefused(waves(skip=(3,)), "sh1 rises 1 and stb1 0 times")

    def test_lines_that_never_fire(self):
        table = waves()
        table["v(sh1)"] = np.zeros_like(table["time"])
        table["v(stb1)"] = np.zeros_like(table["time"])
        self.assertRefused(table, "do not fire after every other clk edge")


# ------------------------------------------------------------------------------
# Post step of the plain decks
# ------------------------------------------------------------------------------

class PostStep(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory(prefix="roan_guard_")
        self.addCleanup(self.directory.cleanup)
        self.folder = Path(self.directory.name)

    def write(self, name, table):
        model.write_wrdata(self.folder / name, list(table), list(table.values()))

    def run_guard(self, *names, vddd=str(VDDD)):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), SIGNOFF_VDDD=vddd)
        return subprocess.run([sys.executable, str(GUARD), *names], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def test_worst_of_two_files(self):
        edge = CROSSINGS[5]
        self.write("fast.dat", waves(lags={2: 0.25e-9}))
        self.write("slow.dat", plant_step(waves(), edge + 1.0e-9, 0.18e-9))
        done = self.run_guard("fast.dat", "slow.dat")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.split("\n"), ["edge_step_max_ns = 0.1800", "strobe_lag_min_ns = 0.2000", ""])

    def test_one_bad_file_fails_the_run(self):
        edge = CROSSINGS[5]
        self.write("fast.dat", waves())
        self.write("slow.dat", plant_step(waves(), edge + 1.0e-9, 0.4e-9))
        done = self.run_guard("fast.dat", "slow.dat")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("a time step of 0.400 ns", done.stderr)

    def test_missing_file(self):
        self.write("fast.dat", waves())
        done = self.run_guard("fast.dat", "slow.dat")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("slow.dat is missing", done.stderr)

    def test_missing_vector(self):
        table = waves()
        table["v(stb9)"] = table.pop("v(stb2)")
        self.write("fast.dat", table)
        done = self.run_guard("fast.dat")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("lacks the vectors v(stb2)", done.stderr)

    def test_garbled_file(self):
        self.write("fast.dat", waves())
        lines = (self.folder / "fast.dat").read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        (self.folder / "fast.dat").write_text("\n".join(lines) + "\n")
        done = self.run_guard("fast.dat")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("garbled", done.stderr)

    def test_no_file_named(self):
        done = self.run_guard()
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no data files named", done.stderr)

    def test_supply_not_set(self):
        self.write("fast.dat", waves())
        done = self.run_guard("fast.dat", vddd="")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("SIGNOFF_VDDD must be set", done.stderr)


if __name__ == "__main__":
    unittest.main()
