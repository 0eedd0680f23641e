# ==============================================================================
# test_ramp.py - committed ramp input matches its generator
# ==============================================================================
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class RampInputTest(unittest.TestCase):

    def test_committed_file_is_generator_output(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "ramp64.inc"
            subprocess.run([sys.executable, str(ROOT / "benches" / "gen_ramp.py"), "--out", str(out)],
                           check=True, cwd=ROOT)
            self.assertEqual(out.read_text(), (ROOT / "benches" / "ramp64.inc").read_text())

    def test_ends_of_full_scale(self):
        text = (ROOT / "benches" / "ramp64.inc").read_text().splitlines()
        levels = [float(line.split()[2]) for line in text if line.startswith("+ ") and len(line.split()) == 3]
        self.assertAlmostEqual(min(levels), 0.35, places=6)
        self.assertAlmostEqual(max(levels), 0.85, places=6)


if __name__ == "__main__":
    unittest.main()
