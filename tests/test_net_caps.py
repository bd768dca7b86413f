"""Tests of the wiring capacitance summary of an extracted netlist."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import net_caps  # noqa: E402

CASE = ROOT / "tests" / "cases" / "net_caps_block.spice"


class CouplingTests(unittest.TestCase):

    def test_pairs_summed_in_both_orders(self):
        pairs = net_caps.couplings(CASE.read_text())
        self.assertAlmostEqual(pairs[("drain", "vss")], 3.0)
        self.assertAlmostEqual(pairs[("drain", "tank")], 1.25)
        self.assertAlmostEqual(pairs[("tank", "vss")], 0.4)
        self.assertAlmostEqual(pairs[("drain", "net_1_2_3")], 0.03)

    def test_self_capacitance_ignored(self):
        pairs = net_caps.couplings(CASE.read_text())
        self.assertNotIn(("gate", "gate"), pairs)

    def test_net_totals_and_order(self):
        pairs = net_caps.couplings(CASE.read_text())
        drain = net_caps.of_net(pairs, "drain", [(r"net_.*", "links")])
        self.assertEqual(list(drain), ["vss", "tank", "links"])
        self.assertAlmostEqual(drain["links"], 0.05)
        tank = net_caps.of_net(pairs, "tank", [])
        self.assertAlmostEqual(tank["drain"], 1.25)
        self.assertAlmostEqual(tank["vss"], 0.4)

    def test_prefixes(self):
        self.assertAlmostEqual(net_caps.farads("2f"), 2e-15)
        self.assertAlmostEqual(net_caps.farads("2fF"), 2e-15)
        self.assertAlmostEqual(net_caps.farads("3p"), 3e-12)
        self.assertAlmostEqual(net_caps.farads("4a"), 4e-18)
        self.assertAlmostEqual(net_caps.farads("5e-15"), 5e-15)

    def test_garbled_value_fails(self):
        for value in ("1x", "ff", "1..2f", "2meg"):
            with self.assertRaises(net_caps.NetlistError):
                net_caps.farads(value)
        with self.assertRaises(net_caps.NetlistError):
            net_caps.couplings("C0 a b\n")

    def test_no_capacitors_fails(self):
        with self.assertRaises(net_caps.NetlistError):
            net_caps.couplings(".subckt a b\nX0 a b cap_cmim l=2u w=2u\n.ends\n")


class CommandTests(unittest.TestCase):

    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            code = net_caps.main(argv)
        return code, out.getvalue(), err.getvalue()

    def test_prints_each_net(self):
        code, out, _ = self.run_main([str(CASE), "tank", "drain"])
        self.assertEqual(code, 0)
        self.assertIn("tank: 1.650 fF in all; drain 1.250, vss 0.400", out)
        self.assertIn("drain: 4.300 fF in all; vss 3.000", out)

    def test_unknown_net_fails(self):
        code, _, err = self.run_main([str(CASE), "nothing"])
        self.assertEqual(code, 1)
        self.assertIn("nothing", err)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, _, _ = self.run_main([str(Path(folder) / "none.spice"), "tank"])
            self.assertEqual(code, 1)

    def test_bad_group_fails(self):
        code, _, _ = self.run_main([str(CASE), "tank", "--group", "net_.*"])
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
