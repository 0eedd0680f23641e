# ==============================================================================
# test_converter_post.py - known answers and failures of the converter post
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests import pipeline_model as model

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "post" / "converter.py"
LSB = model.LSB
WARMUP = 6
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def centred_ramp():
    """64 levels at code centres, so the ideal error is exactly zero."""
    codes = [round(sample * 1023 / 63) for sample in range(64)]
    return [(code - 511.5) * LSB for code in codes], codes


def run_post(folder, post=POST, **environment):
    settings = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2",
                "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": ""}
    settings.update(environment)
    variables = {name: value for name, value in (os.environ | settings).items() if value is not None}
    return subprocess.run([sys.executable, str(post)], cwd=ROOT, env=variables, capture_output=True, text=True)


def figures(output):
    return {match[1]: float(match[2]) for match in map(FIGURE.match, output.splitlines()) if match}


class Case:
    """A run folder with converter.dat and converter.cfg from the ideal pipeline."""

    def __init__(self, vin, shown=None, warmup=WARMUP, vddd=1.2, period=model.PERIOD, samples=64):
        self.directory = tempfile.TemporaryDirectory(prefix="roan_post_")
        self.folder = Path(self.directory.name)
        self.vddd = vddd
        self.names, self.columns = model.converter_waves(vin, warmup, vddd=vddd, shown=shown, period=period)
        self.write()
        (self.folder / "converter.cfg").write_text(f"warmup = {warmup}\nsamples = {samples}\n")

    def write(self):
        model.write_wrdata(self.folder / "converter.dat", self.names, self.columns)

    def run(self, **environment):
        return run_post(self.folder, SIGNOFF_VDDD=str(self.vddd), **environment)

    def close(self):
        self.directory.cleanup()


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

class KnownAnswer(unittest.TestCase):

    def measure(self, vin, shown=None, **options):
        case = Case(vin, shown, **options)
        self.addCleanup(case.close)
        done = case.run()
        self.assertEqual(done.returncode, 0, done.stderr)
        record = (case.folder / "codes.txt").read_text()
        return figures(done.stdout), done.stdout, record

    def recorded_codes(self, record):
        rows = [line.split() for line in record.splitlines() if not line.startswith("#")]
        return [int(row[2]) for row in rows]

    def test_code_centres_give_zero_error(self):
        vin, codes = centred_ramp()
        values, output, record = self.measure(vin)
        self.assertEqual(self.recorded_codes(record), codes)
        self.assertAlmostEqual(values["max_error_lsb"], 0.0, delta=2e-4)
        self.assertAlmostEqual(values["error_low_lsb"], 0.0, delta=2e-4)
        self.assertAlmostEqual(values["error_high_lsb"], 0.0, delta=2e-4)
        self.assertEqual(values["codes_valid"], 64)
        self.assertIn(record.strip(), output)

    def test_record_is_not_read_as_figures(self):
        vin, _ = centred_ramp()
        values, _, _ = self.measure(vin)
        self.assertEqual(set(values), {"max_error_lsb", "error_low_lsb", "error_high_lsb", "codes_valid",
                                       "edge_step_max_ns", "strobe_lag_min_ns"})

    def test_uneven_ramp(self):
        vin = list(np.linspace(-0.4997, 0.4991, 64))
        values, _, record = self.measure(vin)
        error = [model.ideal_code(level) - (level / LSB + 511.5) for level in vin]
        self.assertEqual(self.recorded_codes(record), [model.ideal_code(level) for level in vin])
        self.assertAlmostEqual(values["max_error_lsb"], max(map(abs, error)), delta=2e-4)
        self.assertAlmostEqual(values["error_low_lsb"], abs(error[0]), delta=2e-4)
        self.assertAlmostEqual(values["error_high_lsb"], abs(error[-1]), delta=2e-4)

    def test_40_msps_and_low_supply(self):
        vin, codes = centred_ramp()
        values, _, record = self.measure(vin, period=25e-9, vddd=1.14, warmup=3)
        self.assertEqual(self.recorded_codes(record), codes)
        self.assertAlmostEqual(values["max_error_lsb"], 0.0, delta=2e-4)

    def planted(self, errors):
        """Ramp whose vsp - vsn differs from the converted level by the given LSB."""
        vin, _ = centred_ramp()
        shown = [level - errors.get(sample, 0.0) * LSB for sample, level in enumerate(vin)]
        return self.measure(vin, shown)[0]

    def test_worst_error_in_both_orders(self):
        for errors, worst in [({10: 2.0, 50: -3.0}, 3.0), ({10: -3.0, 50: 2.0}, 3.0),
                              ({10: 1.75, 50: 0.5}, 1.75), ({10: 0.5, 50: -1.75}, 1.75)]:
            with self.subTest(errors=errors):
                self.assertAlmostEqual(self.planted(errors)["max_error_lsb"], worst, delta=2e-4)

    def test_ends_of_the_ramp(self):
        for errors, low, high in [({0: -1.25, 30: 0.75, 63: 0.5}, 1.25, 0.5),
                                  ({0: 0.5, 30: -0.75, 63: -1.25}, 0.5, 1.25)]:
            with self.subTest(errors=errors):
                values = self.planted(errors)
                self.assertAlmostEqual(values["max_error_lsb"], 1.25, delta=2e-4)
                self.assertAlmostEqual(values["error_low_lsb"], low, delta=2e-4)
                self.assertAlmostEqual(values["error_high_lsb"], high, delta=2e-4)

    def test_file_written_by_ngspice(self):
        vin, codes = centred_ramp()
        case = Case(vin)
        self.addCleanup(case.close)
        (case.folder / "converter.dat").unlink()
        deck = case.folder / "waves.sp"
        model.write_pwl_deck(deck, case.names, case.columns)
        spice = subprocess.run(["ngspice", "-b", str(deck)], cwd=case.folder, capture_output=True, text=True)
        self.assertEqual(spice.returncode, 0, spice.stdout + spice.stderr)
        done = case.run()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures(done.stdout)["max_error_lsb"], 0.0, delta=2e-4)
        self.assertEqual(self.recorded_codes((case.folder / "codes.txt").read_text()), codes)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

STUB_VALID_LOW = """module roan_correct (input logic clk, input logic rst_n, input logic [17:0] raw,
                    output logic [9:0] code, output logic valid);
    assign code = 10'd512;
    assign valid = 1'b0;
endmodule
"""

STUB_UNKNOWN = """module roan_correct (input logic clk, input logic rst_n, input logic [17:0] raw,
                    output logic [9:0] code, output logic valid);
    assign code = 10'bx;
    assign valid = 1'b1;
endmodule
"""

STUB_BROKEN = """module roan_correct (input logic clk, input logic rst_n, input logic [17:0] raw,
                    output logic [9:0] code, output logic valid)
endmodule
"""


class Failures(unittest.TestCase):

    def setUp(self):
        vin, _ = centred_ramp()
        self.case = Case(vin)
        self.addCleanup(self.case.close)
        self.data = self.case.folder / "converter.dat"

    def assertFails(self, done, message):
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertEqual(figures(done.stdout), {}, done.stdout)
        self.assertIn(message, done.stderr)

    def test_reference_case_passes(self):
        self.assertEqual(self.case.run().returncode, 0)

    def test_missing_data(self):
        self.data.unlink()
        self.assertFails(self.case.run(), "converter.dat is missing")

    def test_missing_config(self):
        (self.case.folder / "converter.cfg").unlink()
        self.assertFails(self.case.run(), "converter.cfg is missing")

    def test_wrong_sample_count(self):
        (self.case.folder / "converter.cfg").write_text(f"warmup = {WARMUP}\nsamples = 32\n")
        self.assertFails(self.case.run(), "64 samples")

    def test_missing_vector(self):
        lines = self.data.read_text().splitlines()
        lines[0] = lines[0].replace("v(raw5)", "v(raw55)")
        self.data.write_text("\n".join(lines) + "\n")
        self.assertFails(self.case.run(), "lacks the vectors v(raw5)")

    def test_garbled_line(self):
        lines = self.data.read_text().splitlines()
        fields = lines[300].split()
        fields[7] = "1.2.0e-01"
        lines[300] = "  ".join(fields)
        self.data.write_text("\n".join(lines) + "\n")
        self.assertFails(self.case.run(), "garbled")

    def test_truncated_in_a_line(self):
        text = self.data.read_text()
        self.data.write_text(text[:text.rfind("\n", 0, len(text) * 2 // 3) + 40])
        self.assertFails(self.case.run(), "garbled")

    def cut(self, falling_edges):
        """Keeps the rows before the given number of clk falling edges."""
        lines = self.data.read_text().splitlines()
        kept = [line for line in lines[1:] if float(line.split()[0]) < falling_edges * model.PERIOD]
        self.data.write_text("\n".join([lines[0]] + kept) + "\n")

    def test_truncated_at_a_line(self):
        self.cut(WARMUP + 67)
        self.assertFails(self.case.run(), "the run ends before the code of the last sample")

    def test_short_run(self):
        self.cut(WARMUP + 40)
        self.assertFails(self.case.run(), "falling edges")

    def test_missing_clk_edge(self):
        time, clk = self.case.columns[0], self.case.columns[1]
        fall = (WARMUP + 30 + 1) * model.PERIOD
        rise = fall + (1 - model.HIGH_TIME) * model.PERIOD
        clk[(time > fall - 1e-9) & (time < rise + 1e-9)] = self.case.vddd
        self.case.write()
        self.assertFails(self.case.run(), "an edge is missing")

    def drop_rows(self, start, stop):
        time = self.case.columns[0]
        keep = (time <= start) | (time >= stop)
        self.case.columns = [column[keep] for column in self.case.columns]
        self.case.write()

    def test_step_over_a_clk_edge(self):
        fall = (WARMUP + 30 + 1) * model.PERIOD
        self.drop_rows(fall + 0.5e-9, fall + 0.8e-9)
        self.assertFails(self.case.run(), "does not resolve the clock: a time step of 0.300 ns")

    def test_strobe_ahead_of_its_short(self):
        names = self.case.names
        time = self.case.columns[0]
        short, strobe = names.index("v(xadc.sh1)"), names.index("v(xadc.stb1)")
        fall = (WARMUP + 30 + 1) * model.PERIOD
        window = (time > fall) & (time < fall + 5e-9)
        self.case.columns[strobe] = np.where(window, np.interp(time + 0.6e-9, time, self.case.columns[strobe]),
                                             self.case.columns[strobe])
        self.case.write()
        self.assertFails(self.case.run(), "stb1 rises 0.400 ns before sh1")

    def test_raw_bit_between_levels(self):
        # H of stage 2 of sample 20 is taken on the falling edge after the sample's own
        column = self.case.names.index("v(raw3)")
        time, raw3 = self.case.columns[0], self.case.columns[column].copy()
        fall = (WARMUP + 20 + 2) * model.PERIOD
        for fraction in (0.3, 0.5, 0.7):
            with self.subTest(fraction=fraction):
                self.case.columns[column] = np.where((time > fall - 5e-9) & (time < fall + 5e-9),
                                                    fraction * self.case.vddd, raw3)
                self.case.write()
                self.assertFails(self.case.run(), "the code of sample 20 is unknown")

    def test_vddd_not_set(self):
        self.assertFails(run_post(self.case.folder, SIGNOFF_VDDD=None), "SIGNOFF_VDDD is not set")

    def stub_run(self, rtl):
        tree = self.case.folder / "tree"
        (tree / "post").mkdir(parents=True)
        (tree / "rtl").mkdir()
        for name in ("converter.py", "clock_guard.py", "roan_correct_replay.sv"):
            shutil.copy(ROOT / "post" / name, tree / "post" / name)
        (tree / "rtl" / "roan_correct.sv").write_text(rtl)
        return run_post(self.case.folder, post=tree / "post" / "converter.py")

    def test_valid_low(self):
        self.assertFails(self.stub_run(STUB_VALID_LOW), "valid is 0 at sample 0")

    def test_unknown_code(self):
        self.assertFails(self.stub_run(STUB_UNKNOWN), "the code of sample 0 is unknown")

    def test_icarus_failure(self):
        self.assertFails(self.stub_run(STUB_BROKEN), "iverilog failed")


if __name__ == "__main__":
    unittest.main()
