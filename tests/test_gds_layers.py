"""Tests of the poly resistor layer fix."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import gds_layers  # noqa: E402

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def resistor_cell(layout, name, body=True):
    # Body 0.5 x 10 um with a poly head at each end, as Magic writes them
    cell = layout.create_cell(name)
    if body:
        cell.shapes(layout.layer(128, 0)).insert(box(-0.25, -5, 0.25, 5))
        cell.shapes(layout.layer(28, 0)).insert(box(-0.45, -5, 0.45, 5))
    cell.shapes(layout.layer(5, 0)).insert(box(-0.25, 5, 0.25, 5.43))
    cell.shapes(layout.layer(5, 0)).insert(box(-0.25, -5.43, 0.25, -5))
    return cell


def write_case(folder, cells):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for offset, (name, body) in enumerate(cells):
        cell = resistor_cell(layout, name, body)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(offset * 5000, 0)))
    # A poly line outside any resistor cell, which must stay as it is
    top.shapes(layout.layer(5, 0)).insert(box(20, 0, 21, 3))
    path = Path(folder) / "case.gds"
    layout.write(str(path))
    return path


def layer_bbox(path, cell, layer):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(layout.cell(cell).shapes(index))
    if region.is_empty():
        return None
    return region.bbox(), region.area()


def run(argv):
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        status = gds_layers.main(argv)
    return status, out.getvalue()


class ResistorLayers(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_rhigh_gets_nsd_and_extblock_over_its_poly(self):
        path = write_case(self.folder.name, [("rhigh_AB12CD", True)])
        status, text = run([str(path)])
        self.assertEqual(status, 0, text)
        self.assertEqual(layer_bbox(path, "rhigh_AB12CD", (7, 0))[0], box(-0.43, -5.61, 0.43, 5.61))
        self.assertEqual(layer_bbox(path, "rhigh_AB12CD", (111, 0))[0], box(-0.45, -5.61, 0.45, 5.61))

    def test_rppd_gets_extblock_only(self):
        path = write_case(self.folder.name, [("rppd_AB12CD", True)])
        status, text = run([str(path)])
        self.assertEqual(status, 0, text)
        self.assertIsNone(layer_bbox(path, "rppd_AB12CD", (7, 0)))
        self.assertEqual(layer_bbox(path, "rppd_AB12CD", (111, 0))[0], box(-0.45, -5.61, 0.45, 5.61))

    def test_other_cells_are_left_alone(self):
        path = write_case(self.folder.name, [("rhigh_AB12CD", True), ("rppd_EF34GH", True)])
        status, text = run([str(path)])
        self.assertEqual(status, 0, text)
        self.assertIn("2 resistor cells fixed", text)
        self.assertIsNone(layer_bbox(path, "top", (7, 0)))
        self.assertIsNone(layer_bbox(path, "top", (111, 0)))

    def test_second_run_adds_nothing(self):
        path = write_case(self.folder.name, [("rhigh_AB12CD", True)])
        run([str(path)])
        first = layer_bbox(path, "rhigh_AB12CD", (7, 0))
        status, text = run([str(path)])
        self.assertEqual(status, 0, text)
        self.assertEqual(layer_bbox(path, "rhigh_AB12CD", (7, 0)), first)

    def test_resistor_cell_without_body_fails(self):
        path = write_case(self.folder.name, [("rhigh_AB12CD", False)])
        status, text = run([str(path)])
        self.assertEqual(status, 1)
        self.assertIn("no PolyRes", text)

    def test_missing_file_fails(self):
        status, text = run([str(Path(self.folder.name) / "absent.gds")])
        self.assertEqual(status, 1)
        self.assertIn("unreadable", text)

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(b"not a stream file\n" * 8)
        status, text = run([str(path)])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
