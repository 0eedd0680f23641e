# ==============================================================================
# test_roan_correct.py - Icarus tests of the correction logic
# ==============================================================================

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests import pipeline_model as model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "roan_correct.sv", ROOT / "tests" / "roan_correct_tb.sv"]

LSB = model.LSB


def known_answer_inputs():
    """Both ends of full scale, overrange, stage thresholds and random levels."""
    ends = [-0.5, -0.5 + LSB / 8, 0.5 - LSB / 8, 0.5, -0.6, 0.6, -1.0, 1.0]
    middle = [LSB / 8, -LSB / 8, LSB * 1.125, -LSB * 1.125]
    thresholds = [sign * (model.VR / 4 + delta) for sign in (1, -1) for delta in (LSB / 8, -LSB / 8)]
    levels = np.random.default_rng(20).uniform(-0.55, 0.55, 240)
    return ends + middle + thresholds + list(levels) + ends[::-1]


class IdealModel(unittest.TestCase):

    def test_model_matches_ideal_codes(self):
        for vin in np.random.default_rng(7).uniform(-0.6, 0.6, 5000):
            self.assertEqual(model.corrected(model.decide(vin)), model.ideal_code(vin), vin)

    def test_full_scale_ends(self):
        self.assertEqual(model.ideal_code(-0.5), 0)
        self.assertEqual(model.ideal_code(0.5 - LSB / 8), 1023)
        self.assertEqual(model.ideal_code(LSB / 8), 512)
        self.assertEqual(model.ideal_code(-LSB / 8), 511)


class CorrectionLogic(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="roan_correct_")
        folder = Path(cls.folder.name)
        cls.inputs = known_answer_inputs()
        vectors = folder / "vectors.txt"
        vectors.write_text("".join(
            "".join(str(bit) for bit in reversed(model.decide(vin))) + f" {model.ideal_code(vin)}\n"
            for vin in cls.inputs))

        program = folder / "tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in SOURCES],
                       check=True, capture_output=True, text=True)
        done = subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors}"],
                              capture_output=True, text=True, cwd=folder)
        cls.output = done.stdout + done.stderr
        cls.returncode = done.returncode

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def find(self, pattern):
        match = re.search(pattern, self.output)
        self.assertIsNotNone(match, f"no '{pattern}' in\n{self.output}")
        return [int(group) for group in match.groups()]

    def test_runs(self):
        self.assertEqual(self.returncode, 0, self.output)

    def test_known_answer(self):
        checked, mismatches = self.find(r"codes checked (\d+), mismatches (\d+)")
        self.assertEqual(checked, len(self.inputs))
        self.assertEqual(mismatches, 0, self.output)

    def test_inputs_reach_both_overrange_codes(self):
        codes = [model.ideal_code(vin) for vin in self.inputs]
        self.assertGreaterEqual(codes.count(0), 3)
        self.assertGreaterEqual(codes.count(1023), 3)

    def test_no_unknown_output_after_reset(self):
        self.assertEqual(self.find(r"unknown outputs (\d+)"), [0], self.output)

    def test_valid_after_256_cycles(self):
        self.assertEqual(self.find(r"valid rose on rising edges (-?\d+) and (-?\d+)"), [256, 256], self.output)


if __name__ == "__main__":
    unittest.main()
