"""Tests of the tank oscillation point and band figures."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import tank  # noqa: E402
from test_measure import write_wrdata  # noqa: E402

L_TANK = 5e-9
R_TANK = 7.2
C_GATE = 1.0e-12
R_ACTIVE = 20.0


def series_tank(c_tune, frequency=None, r_tank=R_TANK, r_active=R_ACTIVE):
    # Active side is a negative resistance in series with C_gate, tank is L, R and C_T
    if frequency is None:
        frequency = np.linspace(1.8e9, 3.8e9, 401)
    w = 2 * np.pi * frequency
    za = -r_active - 1j / (w * C_GATE)
    zt = r_tank + 1j * (w * L_TANK - 1 / (w * c_tune))
    return frequency, za, zt


def resonance(c_tune):
    c_loop = C_GATE * c_tune / (C_GATE + c_tune)
    return 1 / (2 * np.pi * np.sqrt(L_TANK * c_loop))


class OscillationPointTests(unittest.TestCase):

    def test_series_resonance(self):
        point = tank.oscillation_point(*series_tank(2.0e-12))
        self.assertAlmostEqual(point["f_hz"] / resonance(2.0e-12), 1.0, delta=2e-4)
        self.assertAlmostEqual(point["ratio"], R_ACTIVE / R_TANK, delta=1e-6)
        self.assertAlmostEqual(point["re_tank_ohm"], R_TANK, delta=1e-9)

    def test_reactance_slope(self):
        # d/df of (wL - 1/(wC_T)) is 2 pi (L + 1/(w^2 C_T)), per GHz
        c_tune = 2.0e-12
        point = tank.oscillation_point(*series_tank(c_tune))
        w = 2 * np.pi * point["f_hz"]
        expected = 2 * np.pi * (L_TANK + 1 / (w ** 2 * c_tune)) * 1e9
        self.assertAlmostEqual(point["slope_ohm_per_ghz"] / expected, 1.0, delta=1e-3)
        self.assertGreater(point["slope_ohm_per_ghz"], 0)

    def test_falling_reactance_is_not_a_point(self):
        frequency, za, zt = series_tank(2.0e-12)
        with self.assertRaises(tank.TankError):
            tank.oscillation_point(frequency, -za.conjugate(), -zt.conjugate())

    def test_no_crossing_in_sweep(self):
        with self.assertRaises(tank.TankError):
            tank.oscillation_point(*series_tank(2.0e-12, np.linspace(1e9, 1.5e9, 51)))

    def test_gain_is_not_loss(self):
        with self.assertRaises(tank.TankError):
            tank.oscillation_point(*series_tank(2.0e-12, r_tank=-1.0))


class BandTests(unittest.TestCase):

    def test_margin_limited_by_top(self):
        margin = tank.cover_margin_mhz([2.90e9, 2.80e9, 2.75e9, 2.65e9, 2.50e9])
        self.assertAlmostEqual(margin, 50.0, delta=1e-6)

    def test_margin_limited_by_bottom(self):
        margin = tank.cover_margin_mhz([3.00e9, 2.80e9, 2.75e9, 2.65e9, 2.58e9])
        self.assertAlmostEqual(margin, 20.0, delta=1e-6)

    def test_band_missed_is_negative(self):
        margin = tank.cover_margin_mhz([2.80e9, 2.75e9, 2.70e9, 2.65e9, 2.50e9])
        self.assertAlmostEqual(margin, -50.0, delta=1e-6)

    def test_rising_step_is_negative(self):
        margin = tank.cover_margin_mhz([3.00e9, 2.80e9, 2.85e9, 2.65e9, 2.50e9])
        self.assertLess(margin, 0)

    def test_covering_code_in_both_orders(self):
        ranges = {0: [3.1e9, 3.0e9, 2.9e9, 2.8e9, 2.7e9],
                  1: [2.95e9, 2.85e9, 2.75e9, 2.65e9, 2.55e9],
                  2: [2.88e9, 2.8e9, 2.7e9, 2.6e9, 2.5e9]}
        for order in (sorted(ranges), sorted(ranges, reverse=True)):
            code, margin = tank.covering_code({key: ranges[key] for key in order})
            self.assertEqual(code, 1)
            self.assertAlmostEqual(margin, 50.0, delta=1e-6)

    def test_overlap_smallest_in_both_orders(self):
        ranges = {0: [3.2e9, 3.0e9], 1: [3.1e9, 2.8e9], 2: [2.9e9, 2.6e9]}
        # 3.1/3.0 = 1.0333 and 2.9/2.8 = 1.0357
        self.assertAlmostEqual(tank.band_overlap_ratio(ranges), 3.1 / 3.0, delta=1e-9)
        swapped = {0: [3.2e9, 2.8e9], 1: [3.1e9, 2.8e9], 2: [2.9e9, 2.6e9]}
        self.assertAlmostEqual(tank.band_overlap_ratio(swapped), 2.9 / 2.8, delta=1e-9)

    def test_worst_in_both_orders(self):
        points = {(0, 0.1): {"ratio": 3.0}, (1, 0.1): {"ratio": 2.0}, (2, 0.1): {"ratio": 4.0}}
        self.assertEqual(tank.worst(points, "ratio"), (2.0, (1, 0.1)))
        reversed_points = dict(reversed(list(points.items())))
        self.assertEqual(tank.worst(reversed_points, "ratio"), (2.0, (1, 0.1)))


class SweepFileTests(unittest.TestCase):

    def write_sweeps(self, folder, skip=None):
        for code in range(4):
            for volts in tank.VTUNE_STEPS:
                if (code, volts) == skip:
                    continue
                frequency, za, zt = series_tank(1.5e-12 + 0.3e-12 * code + 0.5e-12 * volts)
                path = Path(folder) / f"zin_b{code >> 1}{code & 1}_v{volts}.txt"
                write_wrdata(path, {"frequency": frequency, "za_re": za.real, "za_im": za.imag,
                                    "zt_re": zt.real, "zt_im": zt.imag})

    def test_reads_every_code(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_sweeps(folder)
            points = tank.load_all(folder)
        self.assertEqual(len(points), 20)
        expected = resonance(1.5e-12 + 0.3e-12 * 2 + 0.5e-12 * 0.6)
        self.assertAlmostEqual(points[(2, 0.6)]["f_hz"] / expected, 1.0, delta=2e-4)

    def test_missing_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_sweeps(folder, skip=(3, 0.85))
            with self.assertRaises(tank.TankError):
                tank.load_all(folder)

    def test_garbled_sweep_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_sweeps(folder)
            path = Path(folder) / "zin_b01_v0.35.txt"
            lines = path.read_text().splitlines()
            lines[40] = "1.9e9 garbled"
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(tank.TankError):
                tank.load_all(folder)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            frequency, za, zt = series_tank(2e-12)
            path = Path(folder) / "zin_b00_v0.1.txt"
            write_wrdata(path, {"frequency": frequency, "za_re": za.real, "za_im": za.imag,
                                "zt_re": zt.real})
            with self.assertRaises(tank.TankError):
                tank.load_sweep(path)


if __name__ == "__main__":
    unittest.main()


class PortCapacitanceTests(unittest.TestCase):

    def test_gate_capacitance_is_a_shunt(self):
        # A pure negative resistance in series with C_gate, loaded by C_x to ground, by hand
        frequency, za, zt = series_tank(2.0e-12)
        loaded, _ = tank.with_port_capacitance(frequency, za, zt, gate_f=0.2e-12)
        w = 2 * np.pi * frequency
        expected = 1 / (1 / za + 1j * w * 0.2e-12)
        self.assertTrue(np.allclose(loaded, expected))

    def test_tune_capacitance_adds_to_c_tune(self):
        # The tank side is L, R and C_T, so 0.5 pF at ind_tune is a C_T of 2.5 pF
        frequency, za, zt = series_tank(2.0e-12)
        _, loaded = tank.with_port_capacitance(frequency, za, zt, tune_f=0.5e-12)
        _, _, expected = series_tank(2.5e-12)
        self.assertTrue(np.allclose(loaded, expected))

    def test_gate_budget_by_hand(self):
        # A fixed R_a in series with C_g, shunted by C_x, keeps R_a / ((1 + C_x/C_g)^2 + (w C_x R_a)^2)
        # as its real part, so a ratio of 2.6 leaves a little less than C_g (sqrt(2.6 / 2) - 1)
        sweeps = [series_tank(2.0e-12, r_active=2.6 * R_TANK)]
        budget = tank.port_budget_f(sweeps, "gate")
        bound = C_GATE * (np.sqrt(2.6 / 2.0) - 1)
        self.assertLess(budget, bound)
        self.assertGreater(budget, 0.97 * bound)
        ratio = tank.worst_ratio(sweeps, gate_f=budget)
        self.assertAlmostEqual(ratio, 2.0, delta=0.01)

    def test_budget_is_zero_below_the_limit(self):
        sweeps = [series_tank(2.0e-12, r_active=1.9 * R_TANK)]
        self.assertEqual(tank.port_budget_f(sweeps, "gate"), 0.0)

    def test_worst_sweep_sets_the_budget_in_both_orders(self):
        strong = series_tank(2.0e-12, r_active=3.0 * R_TANK)
        weak = series_tank(2.0e-12, r_active=2.3 * R_TANK)
        first = tank.port_budget_f([strong, weak], "gate")
        second = tank.port_budget_f([weak, strong], "gate")
        self.assertEqual(first, second)
        self.assertAlmostEqual(first, tank.port_budget_f([weak], "gate"), delta=1e-18)
        self.assertLess(first, tank.port_budget_f([strong], "gate"))

    def test_tune_budget_capped_where_negres_grows(self):
        # Capacitance at ind_tune lowers the frequency, so R_a / loss only grows
        sweeps = [series_tank(2.0e-12, r_active=2.2 * R_TANK)]
        self.assertEqual(tank.port_budget_f(sweeps, "tune"), tank.BUDGET_LARGEST_F)

    def test_unknown_port_fails(self):
        with self.assertRaises(tank.TankError):
            tank.port_budget_f([series_tank(2.0e-12)], "drain")
