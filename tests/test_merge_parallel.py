"""Tests of the merge of identical parallel MOS fingers in an extracted netlist."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_parallel_block.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line[:1] == "X"}


class MergeTests(unittest.TestCase):

    def merged(self, text=None):
        return merge_parallel.merge(CASE.read_text() if text is None else text, "case")

    def test_fingers_and_groups(self):
        _, fingers, groups = self.merged()
        self.assertEqual(fingers, 6)
        self.assertEqual(groups, 3)

    def test_swapped_drain_and_source_merge(self):
        # X0, X1 and X7 are one finger three times, X1 with drain and source swapped
        text, _, _ = self.merged()
        self.assertIn("m=3", devices(text)["X0"])
        self.assertNotIn("X1", devices(text))
        self.assertNotIn("X7", devices(text))

    def test_swap_moves_the_areas(self):
        # X3 is X2 with drain and source swapped, so its larger area moves to the same side
        text, _, _ = self.merged()
        line = devices(text)["X2"]
        self.assertIn("m=2", line)
        self.assertIn("ad=1.7p", line)
        self.assertIn("as=0.95p", line)
        self.assertNotIn("X3", devices(text))

    def test_other_devices_and_parasitics_kept(self):
        text, _, _ = self.merged()
        found = devices(text)
        self.assertNotIn("m=", found["X4"])
        self.assertIn("cap_cmim l=14u w=14u", found["X5"])
        self.assertIn("rhigh", found["X6"])
        self.assertIn("Cw0 in out 7.6937e-16", text)

    def test_existing_m_adds(self):
        text = CASE.read_text().replace("w=4u l=0.13u pre_layout=0\n", "w=4u l=0.13u pre_layout=0 m=2\n")
        text = text.replace("X5 in out", "X8 out in vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p "
                            "ps=4.38u w=4u l=0.13u pre_layout=0\nX5 in out")
        merged, _, _ = self.merged(text)
        self.assertIn("m=3", devices(merged)["X4"])

    def test_different_sizes_stay_apart(self):
        text = CASE.read_text().replace("X7 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u",
                                        "X7 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=2.5u")
        merged, _, groups = self.merged(text)
        self.assertEqual(groups, 4)
        self.assertIn("m=2", devices(merged)["X0"])

    def test_no_mos_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            self.merged(".subckt b a c\nX2 a c cap_cmim l=14u w=14u\n.ends\n")

    def test_garbled_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            self.merged("X0 a b c d sg13_lv_nmos w=1u l=1u\n")
        with self.assertRaises(merge_parallel.NetlistError):
            self.merged(".subckt b a\nX0 a b c sg13_lv_nmos w=1u\n.ends\n")
        with self.assertRaises(merge_parallel.NetlistError):
            self.merged(".subckt b a\nX0 a b c d sg13_lv_nmos w=1u m=two\n.ends\n")


class CommandTests(unittest.TestCase):

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(merge_parallel.main([str(Path(folder) / "none.spice"),
                                                  str(Path(folder) / "out.spice")]), 1)
            self.assertFalse((Path(folder) / "out.spice").exists())

    def test_writes_output(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "out.spice"
            self.assertEqual(merge_parallel.main([str(CASE), str(out)]), 0)
            self.assertEqual(out.read_text().count("sg13_lv_nmos"), 2)


if __name__ == "__main__":
    unittest.main()
