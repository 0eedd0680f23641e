# ==============================================================================
# test_merge_fingers.py - known answers and failures of the finger merge
# ==============================================================================

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

HEAD = ".subckt cell a b c vss\n"
TAIL = ".ends cell\n"


def finger(name, drain, gate, source, ad="0.38p", as_="0.68p", w="2u", l="0.13u",
           model="sg13_lv_nmos"):
    return (f"{name} {drain} {gate} {source} vss {model} ad={ad} pd=2.38u as={as_} ps=4.68u "
            f"w={w} l={l} pre_layout=0\n")


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def field(words, key):
    return [w.split("=", 1)[1] for w in words if w.startswith(key + "=")][0]


class Merge(unittest.TestCase):
    def test_two_fingers_become_one_device(self):
        out = merge_fingers.merge([HEAD, finger("X1", "a", "b", "c"), finger("X2", "a", "b", "c"), TAIL])
        found = devices(out)
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0][1:6], ["a", "b", "c", "vss", "sg13_lv_nmos"])
        self.assertEqual(field(found[0], "w"), "4u")
        self.assertEqual(field(found[0], "ng"), "2")
        self.assertEqual(field(found[0], "ad"), "0.76p")
        self.assertEqual(field(found[0], "as"), "1.36p")
        self.assertEqual(field(found[0], "pre_layout"), "0")
        self.assertEqual(out[0], HEAD)
        self.assertEqual(out[-1], TAIL)

    def test_swapped_ends_keep_their_areas(self):
        # the second finger has its drain on c; its areas follow its ends
        out = merge_fingers.merge([finger("X1", "a", "b", "c", ad="1p", as_="3p"),
                                   finger("X2", "c", "b", "a", ad="5p", as_="7p")])
        found = devices(out)
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0][1:4], ["a", "b", "c"])
        self.assertEqual(field(found[0], "ad"), "8p")
        self.assertEqual(field(found[0], "as"), "8p")
        out = merge_fingers.merge([finger("X1", "c", "b", "a", ad="1p", as_="3p"),
                                   finger("X2", "a", "b", "c", ad="5p", as_="7p")])
        found = devices(out)
        self.assertEqual(found[0][1:4], ["a", "b", "c"])
        self.assertEqual(field(found[0], "ad"), "8p")
        self.assertEqual(field(found[0], "as"), "8p")

    def test_unlike_fingers_stay_apart(self):
        lines = [finger("X1", "a", "b", "c"), finger("X2", "a", "b", "c", l="0.5u"),
                 finger("X3", "a", "c", "b"), finger("X4", "a", "b", "c", w="4u"),
                 finger("X5", "a", "b", "c", model="sg13_lv_pmos")]
        self.assertEqual(len(devices(merge_fingers.merge(lines))), 5)

    def test_capacitors_and_text_pass_unchanged(self):
        lines = [HEAD, "X9 a b cap_cmim l=9.08u w=9.08u\n", "Cw0 a b 1.5e-16\n", TAIL]
        self.assertEqual(merge_fingers.merge(lines), lines)

    def test_garbled_device_fails(self):
        with self.assertRaises(ValueError):
            merge_fingers.merge(["X1 a b c vss sg13_lv_nmos ad=0.38p pd=2.38u w=2u l=0.13u\n"])
        with self.assertRaises(ValueError):
            merge_fingers.merge([finger("X1", "a", "b", "c", w="2x")])
        with self.assertRaises(ValueError):
            merge_fingers.merge(["X1 a b c vss sg13_lv_nmos w=4u l=1u ng=2 ad=1p as=1p pd=1u ps=1u\n"])

    def test_missing_or_empty_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.spice"
            empty.write_text("* nothing\n")
            for source in (empty, Path(folder) / "missing.spice"):
                run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(Path(folder) / "out")],
                                     capture_output=True, text=True)
                self.assertNotEqual(run.returncode, 0, source)


if __name__ == "__main__":
    unittest.main()
