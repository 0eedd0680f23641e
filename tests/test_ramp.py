# ==============================================================================
# test_ramp.py - committed ramp and clock match their generator
# ==============================================================================
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def sources(text):
    """Corner lists of each PWL source, by name."""
    corners, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("V") and "PWL(" in line:
            name = fields[0]
            corners[name] = []
        elif line.startswith("+ ") and len(fields) == 3 and name:
            time = float(fields[1].rstrip("n")) * 1e-9
            corners[name].append((time, fields[2]))
    return corners


class RampInputTest(unittest.TestCase):

    def setUp(self):
        self.corners = sources((CASES / "ramp64.inc").read_text())

    def test_committed_file_is_generator_output(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "ramp64.inc"
            subprocess.run([sys.executable, str(CASES / "gen_ramp.py"), "--out", str(out)], check=True, cwd=ROOT)
            self.assertEqual(out.read_text(), (CASES / "ramp64.inc").read_text())

    def test_ends_of_full_scale(self):
        levels = [float(value) for name in ("VSP", "VSN") for _, value in self.corners[name]]
        self.assertAlmostEqual(min(levels), 0.35, places=6)
        self.assertAlmostEqual(max(levels), 0.85, places=6)

    def test_clock_lists_every_corner(self):
        clock = self.corners["VCLK"]
        times = [time for time, _ in clock]
        self.assertEqual(times, sorted(times))
        rises = [times[i] for i in range(1, len(clock) - 1) if clock[i][1] == "0" and clock[i + 1][1] == "{vddd}"]
        falls = [times[i] for i in range(1, len(clock) - 1) if clock[i][1] == "{vddd}" and clock[i + 1][1] == "0"]
        self.assertEqual(len(rises), 72)
        self.assertEqual(len(falls), 72)
        for index, (rise, fall) in enumerate(zip(rises, falls)):
            self.assertAlmostEqual(rise, 5e-9 + 50e-9 * index, delta=1e-15)
            self.assertAlmostEqual(fall - rise, 25e-9, delta=1e-15)
        self.assertTrue(all(abs(b - a - 0.1e-9) < 1e-15 for (a, v), (b, w) in zip(clock, clock[1:]) if v != w))

    def test_steps_while_the_input_switches_are_open(self):
        steps = [time for time, _ in self.corners["VSP"][1::2]]
        for step in steps:
            phase = (step + 0.5e-9 - 5e-9) % 50e-9
            self.assertAlmostEqual(min(phase, 50e-9 - phase), 5e-9, delta=1e-15)


if __name__ == "__main__":
    unittest.main()
