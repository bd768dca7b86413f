#!/usr/bin/env python3
"""Tests of the macro netlist cut after the divider's front end."""
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import front_netlist  # noqa: E402

MACRO = """* macro
.subckt dubhe_tank vdd vddd vss en buf clk_out div8
Xbuffer vdd buf vss buffer
Xdivider buf en clk_out div8 vddd vss divider
Cw_buf buf vss 15f
.ends dubhe_tank

.subckt inductor a b
L1 a b 5n
.ends inductor
"""

DIVIDER = """* divider
.subckt divider_stage input output vddd vss
XRF output input vss rhigh w=0.5u l=18u ; feedback
XMN output input vss vss sg13_lv_nmos w=2u l=0.13u
.ends divider_stage

.subckt divider buf_out en clk_out div8 vddd vss
XCC buf_out input cap_cmim w=8u l=8u ; coupling
Xinput input amplified vddd vss divider_stage
Xboost amplified boosted vddd vss divider_stage
XCC2 boosted coupled cap_cmim w=6u l=6u
Xoffset coupled shifted vddd vss divider_stage
Xrestore shifted restored vddd vss divider_stage
Xsharpen restored sharpened vddd vss divider_stage
XMN9 clk_out sharpened vss vss sg13_lv_nmos w=6u l=0.13u
.ends divider
"""


class FrontNetlistTests(unittest.TestCase):

    def test_the_macro_keeps_every_line_but_the_divider(self):
        text = front_netlist.front_macro(MACRO, DIVIDER)
        self.assertIn(".subckt dubhe_tank_front vdd vddd vss en buf clk_out div8", text)
        self.assertIn("Xdivider buf en clk_out div8 vddd vss divider_front\n", text)
        self.assertIn(".ends dubhe_tank_front\n\n.subckt inductor", text)
        self.assertIn("Cw_buf buf vss 15f", text)
        self.assertNotIn(".subckt dubhe_tank ", text)

    def test_the_front_end_is_flat_and_stops_at_the_sharpening_inverter(self):
        text = front_netlist.front_macro(MACRO, DIVIDER)
        body = text.split(".subckt divider_front buf_out en clk_out div8 vddd vss\n")[1]
        devices = [line for line in body.splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 2 + 2 * 5)
        self.assertIn("Xinput_XRF amplified input vss rhigh w=0.5u l=18u", devices)
        self.assertIn("Xsharpen_XMN sharpened restored vss vss sg13_lv_nmos w=2u l=0.13u", devices)
        self.assertNotIn("XMN9", body)
        self.assertNotIn(";", body)

    def test_the_real_netlists(self):
        text = front_netlist.front_macro((ROOT / "netlist" / "dubhe_tank.spice").read_text(),
                                         (ROOT / "cells" / "divider.spice").read_text())
        body = text.split(".subckt divider_front")[1]
        devices = [line.split()[0] for line in body.splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 15)
        self.assertEqual(len(set(devices)), 15)
        self.assertEqual(text.count("divider_front"), 3)

    def test_a_missing_front_stage_fails(self):
        with self.assertRaises(front_netlist.NetlistError):
            front_netlist.front_macro(MACRO, DIVIDER.replace("Xoffset", "Xother"))

    def test_a_macro_without_its_divider_fails(self):
        with self.assertRaises(front_netlist.NetlistError):
            front_netlist.front_macro(MACRO.replace(" divider\n", " counter\n"), DIVIDER)

    def test_a_stage_with_too_few_nets_fails(self):
        with self.assertRaises(front_netlist.NetlistError):
            front_netlist.front_macro(MACRO, DIVIDER.replace("Xboost amplified boosted vddd vss",
                                                             "Xboost amplified boosted vss"))

    def test_an_unclosed_subcircuit_fails(self):
        with self.assertRaises(front_netlist.NetlistError):
            front_netlist.front_macro(MACRO, DIVIDER.replace(".ends divider\n", ""))

    def test_a_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "front.spice"
            self.assertEqual(front_netlist.main([str(Path(folder) / "none.spice"),
                                                 str(ROOT / "cells" / "divider.spice"), str(output)]), 1)
            self.assertFalse(output.exists())


if __name__ == "__main__":
    unittest.main()
