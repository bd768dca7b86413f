"""Tests of the shared runs of tools/spice_run.py: which decks count as the same, and when a
finished run is taken."""
import os
import sys
import tempfile
import threading
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import spice_run  # noqa: E402

DECK = """tran_c1_v0.6 of tune_tran
* tt
.lib models.lib mos_tt
.temp 27
* The cells of bench tune
.subckt cell a b
R1 a b 1k
.ends
.param vt=0.6
.tran 8p 100n
"""
INIT = "set num_threads=1\n"


class DeckKeyTests(unittest.TestCase):

    def test_title_and_comments_do_not_count(self):
        other = DECK.replace("tran_c1_v0.6 of tune_tran", "tran_c1_v0.6 of something else")
        other = other.replace("* The cells of bench tune", "* The cells of bench model")
        other = other.replace(".temp 27", "\n.temp 27")
        self.assertEqual(spice_run.deck_key(DECK, INIT), spice_run.deck_key(other, INIT))

    def test_a_value_counts(self):
        self.assertNotEqual(spice_run.deck_key(DECK, INIT),
                            spice_run.deck_key(DECK.replace("vt=0.6", "vt=0.35"), INIT))

    def test_the_corner_counts(self):
        self.assertNotEqual(spice_run.deck_key(DECK, INIT),
                            spice_run.deck_key(DECK.replace("mos_tt", "mos_ff"), INIT))

    def test_the_spiceinit_counts(self):
        self.assertNotEqual(spice_run.deck_key(DECK, INIT),
                            spice_run.deck_key(DECK, "set num_threads=2\n"))


class SharedRootTests(unittest.TestCase):

    def test_spec_corner_folder(self):
        root = spice_run.shared_root(Path("/b/signoff/x/spec/tune/tt"))
        self.assertEqual(root, Path("/b/signoff/x/spec") / spice_run.SHARED_FOLDER)

    def test_fault_runs_keep_their_own(self):
        root = spice_run.shared_root(Path("/b/signoff/x/faults/f/run/spec/model/ss_hot"))
        self.assertEqual(root, Path("/b/signoff/x/faults/f/run/spec") / spice_run.SHARED_FOLDER)

    def test_other_folders_share_nothing(self):
        self.assertIsNone(spice_run.shared_root(Path("/tmp/scratch/tt")))
        self.assertIsNone(spice_run.shared_root(Path("/b/signoff/x/spec/tune")))


class SharedRunTests(unittest.TestCase):
    """Two benches of one signoff run; ngspice is replaced by a script that counts its runs."""

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        base = Path(self.scratch.name)
        self.spec = base / "spec"
        self.calls = base / "calls.txt"
        tools = base / "bin"
        tools.mkdir()
        fake = tools / "ngspice"
        fake.write_text("#!/bin/sh\n"
                        f"echo run >> {self.calls}\n"
                        "grep '^.param' run.sp > tran.txt\n"
                        "echo 'fake ngspice done'\n")
        fake.chmod(0o755)
        header = base / "header.spice"
        header.write_text("* tt\n.lib models.lib mos_tt\n")
        self.cells = {}
        for bench in ("tune", "model"):
            cells = base / f"cells_{bench}.spice"
            cells.write_text(f"* The cells of bench {bench}\n.subckt cell a b\nR1 a b 1k\n.ends\n")
            self.cells[bench] = cells
        template = base / "deck.sp"
        template.write_text("deck template\n.param vt=0.6\n.tran 8p 100n\n")
        self.template = template
        self.env = {"PATH": f"{tools}:{os.environ['PATH']}", "SIGNOFF_HEADER": str(header),
                    "PDK_ROOT": str(base)}
        self.top = base / "top.spice"
        self.top.write_text("* top\n")

    def tearDown(self):
        self.scratch.cleanup()

    def run_in(self, bench, volts, shared=True, template=None):
        env = dict(self.env, SIGNOFF_DIR=str(self.spec / bench / "tt"),
                   SIGNOFF_NETLIST=str(self.cells[bench]))
        with mock.patch.dict(os.environ, env), \
                mock.patch.object(spice_run, "ROOT", Path("/")), \
                mock.patch.object(spice_run, "TOP_NETLIST", self.top):
            return spice_run.run(str(template or self.template), {"vt": volts},
                                 f"tran_v{volts}", shared=shared)

    def published(self):
        """Finished runs offered to other benches; the lock files start with a dot."""
        return [entry for entry in (self.spec / spice_run.SHARED_FOLDER).iterdir()
                if not entry.name.startswith(".")]

    def runs(self):
        return len(self.calls.read_text().splitlines()) if self.calls.exists() else 0

    def test_second_bench_takes_the_first_run(self):
        first, output = self.run_in("tune", 0.6)
        second, taken = self.run_in("model", 0.6)
        self.assertEqual(self.runs(), 1)
        self.assertEqual(taken, output)
        self.assertEqual((second / "tran.txt").read_text(), (first / "tran.txt").read_text())
        self.assertIn("The cells of bench model", (second / "run.sp").read_text())

    def test_other_values_run_again(self):
        self.run_in("tune", 0.6)
        second, _ = self.run_in("model", 0.35)
        self.assertEqual(self.runs(), 2)
        self.assertIn("vt=0.35", (second / "tran.txt").read_text())

    def test_unshared_runs_always_simulate(self):
        self.run_in("tune", 0.6, shared=False)
        self.run_in("model", 0.6, shared=False)
        self.assertEqual(self.runs(), 2)
        self.assertFalse((self.spec / spice_run.SHARED_FOLDER).exists())

    def test_an_unfinished_entry_is_not_taken(self):
        self.run_in("tune", 0.6)
        entries = self.published()
        self.assertEqual(len(entries), 1)
        (entries[0] / spice_run.DONE_MARK).unlink()
        self.run_in("model", 0.6)
        self.assertEqual(self.runs(), 2)

    def test_a_failed_run_is_not_offered(self):
        failing = Path(self.scratch.name) / "failing.sp"
        failing.write_text("deck template\n.param vt=0.6\n.tran 8p 100n\n")
        with mock.patch.object(spice_run, "ERROR_MARKS", ("fake ngspice done",)):
            with self.assertRaises(spice_run.SimulationError):
                self.run_in("tune", 0.6, template=failing)
        self.assertEqual(self.published(), [])
        self.run_in("model", 0.6, template=failing)
        self.assertEqual(self.runs(), 2)

    def test_a_bench_waits_for_a_run_in_progress(self):
        fake = Path(self.scratch.name) / "bin" / "ngspice"
        fake.write_text(fake.read_text().replace("echo run", "sleep 1\necho run"))
        results = {}
        threads = [threading.Thread(target=lambda bench: results.update({bench: self.run_in(bench, 0.6)}),
                                    args=(bench,)) for bench in ("tune", "model")]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        self.assertEqual(self.runs(), 1)
        self.assertEqual(results["tune"][1], results["model"][1])

    def test_cpu_time_stays_with_the_run_that_simulated(self):
        first, _ = self.run_in("tune", 0.6)
        second, _ = self.run_in("model", 0.6)
        self.assertGreaterEqual(float((first / spice_run.CPU_FILE).read_text()), 0.0)
        self.assertFalse((second / spice_run.CPU_FILE).exists())

    def test_a_template_of_the_front_cut_takes_its_netlist(self):
        front = Path(self.scratch.name) / "front.spice"
        front.write_text("* front cut\n")
        template = Path(self.scratch.name) / "front_deck.sp"
        template.write_text("front deck\n.include $ROOT/build/netlist/dubhe_tank_front.spice\n"
                            ".param vt=0.6\n.tran 8p 100n\n")
        with mock.patch.object(spice_run, "FRONT_NETLIST", front):
            folder, _ = self.run_in("tune", 0.6, template=template)
        deck = (folder / "run.sp").read_text()
        self.assertIn("* front cut", deck)
        self.assertNotIn("* top", deck)
        self.assertNotIn(".include", deck)

    def test_a_template_with_both_netlists_fails(self):
        template = Path(self.scratch.name) / "both_deck.sp"
        template.write_text("both deck\n.include $ROOT/netlist/dubhe_tank.spice\n"
                            ".include $ROOT/build/netlist/dubhe_tank_front.spice\n.tran 8p 100n\n")
        with self.assertRaises(spice_run.SimulationError):
            self.run_in("tune", 0.6, template=template)
        self.assertEqual(self.runs(), 0)

    def test_a_hanging_run_times_out(self):
        fake = Path(self.scratch.name) / "bin" / "ngspice"
        fake.write_text("#!/bin/sh\nsleep 5\n")
        env = dict(self.env, SIGNOFF_DIR=str(self.spec / "tune" / "tt"),
                   SIGNOFF_NETLIST=str(self.cells["tune"]))
        with mock.patch.dict(os.environ, env), \
                mock.patch.object(spice_run, "ROOT", Path("/")), \
                mock.patch.object(spice_run, "TOP_NETLIST", self.top):
            with self.assertRaises(spice_run.SimulationError):
                spice_run.run(str(self.template), {"vt": 0.6}, "tran_v0.6", timeout_s=1)


if __name__ == "__main__":
    unittest.main()
