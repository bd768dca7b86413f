"""Tests of the device voltage figures."""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import stress  # noqa: E402
from test_measure import figures, logistic_envelope, time_grid, write_wrdata  # noqa: E402

F0 = 2.75e9

# Each node as a DC level plus an amplitude of one shared sine
NODES = {
    "ind_gate": (0.9, 0.8),
    "xdut.xcore.drain": (1.2, 0.0),
    "xdut.core_source": (0.35, 0.1),
    "xdut.vtail": (0.6, 0.0),
    "vdd": (1.2, 0.0),
    "xdut.xbuffer.bg": (1.2, 0.9),
    "xdut.buf_out": (0.45, 0.7),
    "xdut.vbuf": (0.55, 0.0),
    "xdut.xbank.drain0": (1.33, 0.41),
    "xdut.xbank.drain1": (1.2, 0.3),
    "xdut.xbank.gdrain0": (0.5, 0.6),
    "xdut.xbank.gdrain1": (0.55, -0.4),
    "band0": (0.0, 0.0),
    "band1": (0.0, 0.0),
    "xdut.xvaractor.gates": (0.1, -1.2),
}

# Worked by hand from NODES, peaks of |DC + amplitude * sine|
EXPECTED = {
    ("m1", "vgs"): 1.25, ("m1", "vgd"): 1.1, ("m1", "vds"): 0.95,
    ("core_tail", "vgs"): 0.6, ("core_tail", "vgd"): 0.35, ("core_tail", "vds"): 0.45,
    ("follower", "vgs"): 0.95, ("follower", "vgd"): 0.9, ("follower", "vds"): 1.45,
    ("follower_tail", "vgs"): 0.55, ("follower_tail", "vgd"): 0.8,
    ("follower_tail", "vds"): 1.15,
    ("switch0", "vgs"): 0.0, ("switch0", "vgd"): 1.74, ("switch0", "vds"): 1.74,
    ("switch1", "vgs"): 0.0, ("switch1", "vgd"): 1.5, ("switch1", "vds"): 1.5,
    ("gate_switch0", "vgs"): 0.0, ("gate_switch0", "vgd"): 1.1, ("gate_switch0", "vds"): 1.1,
    ("gate_switch1", "vgs"): 0.0, ("gate_switch1", "vgd"): 0.95, ("gate_switch1", "vds"): 0.95,
    ("varactor", "vgs"): 1.3, ("varactor", "vgd"): 1.3, ("varactor", "vds"): 0.0,
}


def stress_run(nodes=NODES, spike=True, seed=1):
    # Every node follows the gate's start-up, with a spike during start-up that must not count
    t = time_grid(stop=60e-9, seed=seed)
    envelope = logistic_envelope(t, 1.0, t_en=stress.T_ENABLE)
    wave = envelope * np.sin(2 * np.pi * F0 * t)
    data = {"time": t}
    for node, (level, amplitude) in nodes.items():
        data[f"v({node})"] = level + amplitude * wave
    if spike:
        data["v(xdut.xbank.drain0)"] = np.where((t > 6e-9) & (t < 6.5e-9), 3.0,
                                                data["v(xdut.xbank.drain0)"])
    return data


def run_cli(folder, *names):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "stress.py"), "--dir",
                           str(folder), *names], capture_output=True, text=True, cwd=ROOT)


class PeakTests(unittest.TestCase):

    def test_known_peaks_after_start_up(self):
        peaks, _ = stress.run_peaks(stress_run(spike=True))
        self.assertEqual(set(peaks), set(EXPECTED))
        for key, value in EXPECTED.items():
            self.assertAlmostEqual(peaks[key], value, delta=0.005, msg=key)

    def test_unsettled_run_fails(self):
        data = stress_run()
        t = data["time"]
        data["v(ind_gate)"] = 0.9 + 0.8 * np.clip(t / 60e-9, 0, 1) * np.sin(2 * np.pi * F0 * t)
        with self.assertRaises(measure.NotSettled):
            stress.run_peaks(data)

    def test_missing_node_is_named(self):
        data = stress_run()
        del data["v(xdut.xbank.drain1)"]
        self.assertEqual(stress.missing_nodes(data), ["xdut.xbank.drain1"])
        with self.assertRaises(measure.MeasureError):
            stress.run_peaks(data)


class WorstTests(unittest.TestCase):

    def peaks(self, drain0_amplitude, gates_amplitude):
        nodes = dict(NODES)
        nodes["xdut.xbank.drain0"] = (1.33, drain0_amplitude)
        nodes["xdut.xvaractor.gates"] = (0.1, gates_amplitude)
        return stress.run_peaks(stress_run(nodes))[0]

    def test_worst_run_in_both_orders(self):
        high = self.peaks(0.41, -0.5)
        low = self.peaks(0.17, -1.2)
        for runs in ({"c0_v0.1": high, "c3_v1.1": low}, {"c3_v1.1": low, "c0_v0.1": high}):
            worst = stress.worst_peaks(runs)
            self.assertAlmostEqual(worst[("switch0", "vds")][0], 1.74, delta=0.005)
            self.assertEqual(worst[("switch0", "vds")][1], "c0_v0.1")
            self.assertAlmostEqual(worst[("varactor", "vgs")][0], 1.3, delta=0.005)
            self.assertEqual(worst[("varactor", "vgs")][1], "c3_v1.1")

    def test_worst_device_in_both_orders(self):
        # The switch is the largest with its swing, the varactor at 1.6 V without it
        devices = list(stress.DEVICES)
        for order in (devices, devices[::-1]):
            for drain0, expected in ((0.41, 1.74), (0.0, 1.6)):
                nodes = dict(NODES)
                nodes["xdut.xbank.drain0"] = (1.33, drain0)
                nodes["xdut.xvaractor.gates"] = (0.1, -1.5)
                peaks, _ = stress.run_peaks(stress_run(nodes), order)
                worst = stress.worst_peaks({"run": peaks}, order)
                values = figures("\n".join(stress.figure_lines(worst, order)))
                self.assertAlmostEqual(values["peak_v"], expected, delta=0.005)

    def test_no_runs_fails(self):
        with self.assertRaises(measure.MeasureError):
            stress.worst_peaks({})


class CommandTests(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def write_runs(self):
        for seed, name in enumerate(stress.RUNS, start=1):
            write_wrdata(self.folder / name, stress_run(seed=seed))

    def test_figures(self):
        self.write_runs()
        result = run_cli(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        for (name, quantity), value in EXPECTED.items():
            self.assertAlmostEqual(values[f"{quantity}_{name}"], value, delta=0.005)
        self.assertAlmostEqual(values["peak_v_m1"], 1.25, delta=0.005)
        self.assertAlmostEqual(values["peak_v_follower"], 1.45, delta=0.005)
        self.assertAlmostEqual(values["peak_v_varactor"], 1.3, delta=0.005)
        self.assertAlmostEqual(values["peak_v"], 1.74, delta=0.005)

    def test_missing_file_fails(self):
        self.write_runs()
        (self.folder / stress.RUNS[2]).unlink()
        result = run_cli(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        self.write_runs()
        path = self.folder / stress.RUNS[1]
        path.write_text(path.read_text().replace("e-", "x-", 3))
        result = run_cli(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_column_fails(self):
        self.write_runs()
        data = stress_run()
        del data["v(xdut.vbuf)"]
        write_wrdata(self.folder / stress.RUNS[0], data)
        result = run_cli(self.folder)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("no column for xdut.vbuf", result.stderr)


class TableTests(unittest.TestCase):

    def test_deck_saves_every_table_node(self):
        # Join the deck's continuation lines, then read its node list
        text = (ROOT / "benches" / "stress.sp").read_text()
        text = re.sub(r"\n\+", " ", text)
        match = re.search(r"^set nodes = \((.*)\)$", text, re.MULTILINE)
        self.assertIsNotNone(match, "benches/stress.sp has no 'set nodes = ( ... )' line")
        self.assertEqual(set(match.group(1).split()), stress.table_nodes())


if __name__ == "__main__":
    unittest.main()
