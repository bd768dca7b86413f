"""Tests of the RF-mode copy of an extracted netlist."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import rf_extract  # noqa: E402

CASE = ROOT / "tests" / "cases" / "rf_extract_block.spice"


class ConvertTests(unittest.TestCase):

    def converted(self, text=None):
        return rf_extract.convert(CASE.read_text() if text is None else text, "case")

    def test_every_mos_and_nothing_else(self):
        text, count = self.converted()
        self.assertEqual(count, 2)
        lines = {line.split()[0]: line for line in text.splitlines() if line[:1] == "X"}
        self.assertTrue(lines["X0"].endswith("rfmode=1"))
        self.assertTrue(lines["X1"].endswith("rfmode=1"))
        self.assertNotIn("rfmode", lines["X2"])
        self.assertNotIn("rfmode", lines["X3"])

    def test_continuation_joined(self):
        text, _ = self.converted()
        pmos = [line for line in text.splitlines() if line.startswith("X1 ")][0]
        self.assertIn("l=0.13u", pmos)
        self.assertFalse(any(line.startswith("+") for line in text.splitlines()))

    def test_parasitics_kept(self):
        text, _ = self.converted()
        self.assertIn("Cw0 in out 7.6937e-16", text)

    def test_no_mos_fails(self):
        text = ".subckt b a c\nX2 a c cap_cmim l=14u w=14u\n.ends\n"
        with self.assertRaises(rf_extract.NetlistError):
            self.converted(text)

    def test_rfmode_from_signoff_kept(self):
        text, _ = self.converted()
        again, count = self.converted(text)
        self.assertEqual(count, 2)
        self.assertEqual(again.count("rfmode=1"), 2)
        self.assertNotIn("rfmode=1 rfmode=1", again)

    def test_other_rfmode_fails(self):
        text = CASE.read_text().replace("w=5u l=0.5u pre_layout=0", "w=5u l=0.5u pre_layout=0 rfmode=0")
        with self.assertRaises(rf_extract.NetlistError):
            self.converted(text)
        text = CASE.read_text().replace("w=5u l=0.5u pre_layout=0", "w=5u l=0.5u pre_layout=0 rfmode=1 rfmode=0")
        with self.assertRaises(rf_extract.NetlistError):
            self.converted(text)

    def test_quasi_static_layout_estimate_fails(self):
        text = CASE.read_text().replace(" pre_layout=0\nX1", "\nX1")
        with self.assertRaises(rf_extract.NetlistError):
            self.converted(text)

    def test_garbled_fails(self):
        with self.assertRaises(rf_extract.NetlistError):
            self.converted("X0 a b c d sg13_lv_nmos w=1u l=1u pre_layout=0\n")
        with self.assertRaises(rf_extract.NetlistError):
            self.converted("+ w=1u\n.subckt b a\n.ends\n")


class CommandTests(unittest.TestCase):

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(rf_extract.main([str(Path(folder) / "none.spice"),
                                              str(Path(folder) / "out.spice")]), 1)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_writes_output(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.spice"
            self.assertEqual(rf_extract.main([str(CASE), str(out)]), 0)
            self.assertEqual(out.read_text().count("rfmode=1"), 2)


if __name__ == "__main__":
    unittest.main()
