"""Tests of the latch-up and wide-metal space checks."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import layout_rules  # noqa: E402

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


class Case:
    """A one-cell GDS built from boxes, in um."""

    def __init__(self, folder):
        self.folder = folder
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("top")

    def add(self, layer, *coordinates):
        self.top.shapes(self.layout.layer(*layer)).insert(box(*coordinates))
        return self

    def n_plus(self, x1, y1, x2, y2):
        return self.add(layout_rules.ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.add(layout_rules.ACTIV, x1, y1, x2, y2)
        self.add(layout_rules.PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
        return self.add(layout_rules.CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)

    def metal(self, name, x1, y1, x2, y2):
        return self.add(layout_rules.METALS[name], x1, y1, x2, y2)

    def write(self):
        path = Path(self.folder) / "case.gds"
        self.layout.write(str(path))
        return str(path)


def run(path):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        status = layout_rules.main([path])
    return status, out.getvalue()


def rule_line(text, rule):
    for line in text.splitlines():
        if line.split()[:1] == [rule]:
            return line
    raise AssertionError(f"no {rule} line in:\n{text}")


class Checks(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def case(self):
        return Case(self.folder.name)

    def test_known_pass(self):
        case = self.case().n_plus(0, 0, 1, 1).tie(2, 0, 2.4, 1).metal("M1", 0, 3, 0.5, 5).metal("M1", 0.8, 3, 1.0, 5)
        status, text = run(case.write())
        self.assertEqual(status, 0, text)
        self.assertIn("farthest N+ point 2.000 um", rule_line(text, "LU.b"))
        self.assertIn("smallest space 0.300 um", rule_line(text, "M1.e"))

    # Latch-up: the far corner of a 1 um N+ square lies 1 um beyond the tie's near edge
    def test_latchup_just_under(self):
        case = self.case().n_plus(0, 0, 1, 1).tie(19.99, 0, 20.5, 1)
        status, text = run(case.write())
        self.assertEqual(status, 0, text)
        self.assertIn("0 violations, farthest N+ point 19.990 um", rule_line(text, "LU.b"))

    def test_latchup_just_over(self):
        case = self.case().n_plus(0, 0, 1, 1).tie(20.01, 0, 20.5, 1)
        status, text = run(case.write())
        self.assertEqual(status, 1, text)
        self.assertIn("1 violations, farthest N+ point 20.010 um", rule_line(text, "LU.b"))

    def test_latchup_tie_in_a_well_does_not_count(self):
        case = self.case().n_plus(0, 0, 1, 1).tie(2, 0, 2.4, 1).add(layout_rules.NWELL, 1.5, -1, 3, 2)
        status, text = run(case.write())
        self.assertEqual(status, 1, text)
        self.assertIn("no substrate tie", rule_line(text, "LU.b"))

    def test_latchup_n_plus_in_a_well_needs_no_tie(self):
        case = self.case().n_plus(0, 0, 1, 1).add(layout_rules.NWELL, -1, -1, 2, 2)
        status, text = run(case.write())
        self.assertEqual(status, 0, text)

    def test_latchup_worst_in_both_orders(self):
        for first, second in ((5, 15), (15, 5)):
            with self.subTest(first=first):
                case = self.case().tie(-0.25, 0, 0.25, 1)
                case.n_plus(-first - 1, 0, -first, 1).n_plus(second, 0, second + 1, 1)
                status, text = run(case.write())
                self.assertEqual(status, 0, text)
                self.assertIn("farthest N+ point 15.750 um", rule_line(text, "LU.b"))

    def test_latchup_tie_without_contact_does_not_count(self):
        case = self.case().n_plus(0, 0, 1, 1)
        case.add(layout_rules.ACTIV, 2, 0, 2.4, 1).add(layout_rules.PSD, 1.9, -0.1, 2.5, 1.1)
        status, text = run(case.write())
        self.assertEqual(status, 1, text)

    # Wide-metal space: a wide line beside a narrow one, each limit just under and just over
    def wide_case(self, layer, width, space, run_length):
        return self.case().metal(layer, 0, 0, width, run_length).metal(layer, width + space, 0, width + space + 0.3, run_length)

    def test_metal1_space(self):
        for width, space, run_length, expected in (
                (0.31, 0.215, 2, 1), (0.31, 0.225, 2, 0), (0.30, 0.215, 2, 0), (0.31, 0.215, 0.99, 0),
                (0.31, 0.215, 1.01, 1)):
            with self.subTest(width=width, space=space, run=run_length):
                status, text = run(self.wide_case("M1", width, space, run_length).write())
                self.assertEqual(status, expected, text)
                self.assertEqual("0 violations" not in rule_line(text, "M1.e"), bool(expected), text)

    def test_metal2_to_metal5_space(self):
        for layer in ("M2", "M3", "M4", "M5"):
            for width, space, expected in ((0.40, 0.235, 1), (0.40, 0.245, 0), (0.39, 0.235, 0)):
                with self.subTest(layer=layer, width=width, space=space):
                    status, text = run(self.wide_case(layer, width, space, 2).write())
                    self.assertEqual(status, expected, text)
                    self.assertEqual("0 violations" not in rule_line(text, f"{layer}.e"), bool(expected), text)

    def test_wide_and_long_space(self):
        for width, space, run_length, expected in (
                (10.01, 0.59, 10.01, 1), (10.01, 0.61, 10.01, 0), (10.0, 0.59, 10.01, 0), (10.01, 0.59, 9.99, 0)):
            with self.subTest(width=width, space=space, run=run_length):
                status, text = run(self.wide_case("M3", width, space, run_length).write())
                self.assertEqual(status, expected, text)
                self.assertEqual("0 violations" not in rule_line(text, "M3.f"), bool(expected), text)

    def test_top_metal2_space(self):
        for width, space, run_length, expected in (
                (5.01, 4.99, 50.01, 1), (5.01, 5.01, 50.01, 0), (5.0, 4.99, 50.01, 0), (5.01, 4.99, 49.99, 0)):
            with self.subTest(width=width, space=space, run=run_length):
                status, text = run(self.wide_case("TM2", width, space, run_length).write())
                self.assertEqual(status, expected, text)
                self.assertEqual("0 violations" not in rule_line(text, "TM2.bR"), bool(expected), text)

    def test_smallest_space_in_both_orders(self):
        for near, far in ((0.215, 0.23), (0.23, 0.215)):
            with self.subTest(near=near):
                case = self.case().metal("M2", 0, 0, 0.5, 3)
                case.metal("M2", -near - 0.3, 0, -near, 3).metal("M2", 0.5 + far, 0, 0.8 + far, 3)
                status, text = run(case.write())
                self.assertEqual(status, 1, text)
                self.assertIn("smallest space 0.215 um", rule_line(text, "M2.e"))

    def test_missing_file_fails(self):
        status, text = run(str(Path(self.folder.name) / "absent.gds"))
        self.assertEqual(status, 2)
        self.assertIn("unreadable", text)

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02" + b"garbage" * 20)
        status, text = run(str(path))
        self.assertEqual(status, 2, text)


if __name__ == "__main__":
    unittest.main()
