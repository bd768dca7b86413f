"""Tests of the supply current, pushing and tune figures."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import supply  # noqa: E402
import tune  # noqa: E402
from test_measure import logistic_envelope, time_grid, write_wrdata  # noqa: E402

T_EN = supply.T_ENABLE
F_LOW = 2.75e9


def running(t, frequency=F_LOW, final=0.3, dc=0.6):
    envelope = logistic_envelope(t, final, t_en=T_EN)
    return dc + envelope * np.sin(2 * np.pi * frequency * t)


def current_run(idd_settled_ma=4.8):
    # Bias current before en, the tails after it, with ripple at the oscillator frequency
    t = time_grid(stop=60e-9)
    gate = running(t)
    idd = np.where(t < T_EN, 0.2e-3, idd_settled_ma * 1e-3) + 0.3e-3 * np.sin(2 * np.pi * F_LOW * t)
    return {"time": t, "gate": gate, "idd": idd}


class CurrentTests(unittest.TestCase):

    def test_settled_mean(self):
        self.assertAlmostEqual(supply.settled_current_ma(current_run(4.8)), 4.8, delta=0.02)

    def test_no_oscillation_fails(self):
        data = current_run()
        data["gate"] = np.full_like(data["time"], 0.6)
        with self.assertRaises(measure.MeasureError):
            supply.settled_current_ma(data)

    def test_missing_column_fails(self):
        data = current_run()
        del data["idd"]
        with self.assertRaises(measure.MeasureError):
            supply.settled_current_ma(data)


class PushTests(unittest.TestCase):

    def push_run(self, corner_hz, moved_hz):
        t = time_grid(stop=60e-9)
        return {"time": t, "corner": running(t, corner_hz), "moved": running(t, moved_hz)}

    def test_known_pushing(self):
        # 1.5 MHz over 50 mV is 30 MHz/V
        value = supply.pushing_mhz_per_v(self.push_run(F_LOW, F_LOW + 1.5e6))
        self.assertAlmostEqual(value, 30.0, delta=1.0)

    def test_size_in_both_directions(self):
        up = supply.pushing_mhz_per_v(self.push_run(F_LOW, F_LOW + 3e6))
        down = supply.pushing_mhz_per_v(self.push_run(F_LOW + 3e6, F_LOW))
        self.assertAlmostEqual(up, 60.0, delta=1.0)
        self.assertAlmostEqual(down, 60.0, delta=1.0)

    def test_dead_side_fails(self):
        data = self.push_run(F_LOW, F_LOW)
        data["moved"] = np.full_like(data["time"], 0.6)
        with self.assertRaises(measure.MeasureError):
            supply.pushing_mhz_per_v(data)


class CommandTests(unittest.TestCase):

    def test_current_command(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(Path(folder) / "current.txt", current_run(5.5))
            self.assertEqual(supply.main(["current", folder]), 0)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(supply.main(["push", folder]), 1)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "current.txt"
            write_wrdata(path, current_run())
            path.write_text(path.read_text().replace("e-", "x-", 5))
            self.assertEqual(supply.main(["current", folder]), 1)


class TuneFigureTests(unittest.TestCase):

    def tune_run(self, vddd=1.2):
        t = time_grid(stop=60e-9)
        phase = 2 * np.pi * F_LOW * t
        envelope = logistic_envelope(t, 0.33, t_en=tune.T_ENABLE)
        gate = 0.6 + envelope * np.sin(phase)
        buf_out = 0.45 + 1.5 * envelope * np.sin(phase - 0.7)
        divided = np.where(np.sin(phase / 8) > 0, vddd, 0.0)
        divided = np.where(t > tune.T_ENABLE + 3e-9, divided, 0.0)
        return {"time": t, "gate": gate, "buf_out": buf_out, "divided": divided}

    def test_known_figures(self):
        figures = tune.run_figures(self.tune_run(), 1.2)
        self.assertAlmostEqual(figures["f_mhz"], F_LOW / 1e6, delta=0.5)
        self.assertAlmostEqual(figures["buf_vpp_mv"], 990.0, delta=10.0)
        self.assertAlmostEqual(figures["div_ratio"], 8.0, delta=0.01)
        self.assertGreater(figures["startup_ns"], 0)

    def test_divide_by_four_reads_four(self):
        data = self.tune_run()
        phase = 2 * np.pi * F_LOW * data["time"]
        data["divided"] = np.where(np.sin(phase / 4) > 0, 1.2, 0.0)
        self.assertAlmostEqual(tune.run_figures(data, 1.2)["div_ratio"], 4.0, delta=0.01)

    def test_dead_run_has_no_figures(self):
        data = self.tune_run()
        data["gate"] = np.full_like(data["time"], 0.6)
        self.assertEqual(tune.run_figures(data, 1.2), {})

    def test_missing_divider_leaves_ratio_out(self):
        data = self.tune_run()
        data["divided"] = np.full_like(data["time"], 0.6)
        figures = tune.run_figures(data, 1.2)
        self.assertIn("buf_vpp_mv", figures)
        self.assertNotIn("div_ratio", figures)


class BestCodeTests(unittest.TestCase):

    def test_margin_is_the_worse_end(self):
        # top 2.90 GHz is 50 MHz over, bottom 2.58 GHz only 20 MHz under
        code, margin = tune.best_code({0: (2.90e9, 2.58e9)})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(margin, 20.0, places=6)

    def test_best_code_in_both_orders(self):
        wide = (2.88e9, 2.55e9)
        narrow = (2.86e9, 2.59e9)
        code, margin = tune.best_code({0: wide, 1: narrow})
        self.assertEqual(code, 0)
        self.assertAlmostEqual(margin, 30.0, places=6)
        self.assertEqual(tune.best_code({0: narrow, 1: wide})[0], 1)

    def test_swapped_ends_give_a_negative_margin(self):
        code, margin = tune.best_code({2: (2.55e9, 2.88e9)})
        self.assertLess(margin, -250.0)

    def test_unsettled_code_is_skipped(self):
        self.assertEqual(tune.best_code({0: None, 3: (2.86e9, 2.59e9)})[0], 3)

    def test_no_settled_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            tune.best_code({0: None, 1: None})


if __name__ == "__main__":
    unittest.main()
