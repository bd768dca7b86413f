"""Tests of the isolated-well size check."""

import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import well_box  # noqa: E402

DBU = 0.001


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def write_well(folder, width=20.0, height=8.0, ring=1.05, buried=True):
    # An nBuLay box with an n-well ring of the given width on its edge
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    if buried:
        top.shapes(layout.layer(*well_box.NBULAY)).insert(box(0, 0, width, height))
    nwell = layout.layer(*well_box.NWELL)
    for shape in (box(0, 0, ring, height), box(width - ring, 0, width, height),
                  box(0, 0, width, ring), box(0, height - ring, width, height)):
        top.shapes(nwell).insert(shape)
    path = Path(folder) / "well.gds"
    layout.write(str(path))
    return str(path)


def write_netlist(folder, text, name="net.spice"):
    path = Path(folder) / name
    path.write_text(text)
    return str(path)


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = well_box.main(list(args))
    return code, out.getvalue() + err.getvalue()


class WellBoxTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def test_known_box(self):
        gds = write_well(self.folder.name)
        self.assertEqual(well_box.drawn_box(gds), (20.0, 8.0, 1.05))

    def test_matching_netlist_passes(self):
        gds = write_well(self.folder.name)
        netlist = write_netlist(self.folder.name, "* well\nXwell a b 0 isolbox w=20u l=8u ; drawn\n")
        self.assertEqual(run(gds, netlist)[0], 0)

    def test_sizes_in_metres_pass(self):
        gds = write_well(self.folder.name)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox l=8e-6 w=20e-6\n")
        self.assertEqual(run(gds, netlist)[0], 0)

    def test_doubled_width_fails(self):
        gds = write_well(self.folder.name)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=40u l=8u\n")
        code, text = run(gds, netlist)
        self.assertEqual(code, 1)
        self.assertIn("differs", text)

    def test_swapped_sizes_fail(self):
        gds = write_well(self.folder.name)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=8u l=20u\n")
        self.assertEqual(run(gds, netlist)[0], 1)

    def test_one_of_two_netlists_differs(self):
        gds = write_well(self.folder.name)
        good = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=20u l=8u\n", "good.spice")
        bad = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=20u l=9u\n", "bad.spice")
        self.assertEqual(run(gds, good, bad)[0], 1)
        self.assertEqual(run(gds, bad, good)[0], 1)

    def test_narrow_ring_fails(self):
        gds = write_well(self.folder.name, ring=0.62)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=20u l=8u\n")
        code, text = run(gds, netlist)
        self.assertEqual(code, 1)
        self.assertIn("model assumes", text)

    def test_missing_nbulay_fails(self):
        gds = write_well(self.folder.name, buried=False)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=20u l=8u\n")
        self.assertEqual(run(gds, netlist)[0], 2)

    def test_netlist_without_isolbox_fails(self):
        gds = write_well(self.folder.name)
        netlist = write_netlist(self.folder.name, "* isolbox only named in a comment\nR1 a b 1k\n")
        self.assertEqual(run(gds, netlist)[0], 2)

    def test_garbled_size_fails(self):
        gds = write_well(self.folder.name)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=twenty l=8u\n")
        self.assertEqual(run(gds, netlist)[0], 2)

    def test_missing_files_fail(self):
        gds = write_well(self.folder.name)
        self.assertEqual(run(gds, str(Path(self.folder.name) / "none.spice"))[0], 2)
        netlist = write_netlist(self.folder.name, "Xwell a b 0 isolbox w=20u l=8u\n")
        self.assertEqual(run(str(Path(self.folder.name) / "none.gds"), netlist)[0], 2)


if __name__ == "__main__":
    unittest.main()
