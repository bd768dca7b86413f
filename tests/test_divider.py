"""Tests of the divider and self-bias measurements."""

import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import divider  # noqa: E402
from measure import MeasureError, NotSettled  # noqa: E402

F_IN = 3.3e9
VDD = 1.08


def time_grid(stop, step, seed=3):
    # Jitter the step, because the simulator's steps are never uniform
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step)))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square(t, frequency, phase=0.0, high=VDD):
    return np.where(np.sin(2 * np.pi * frequency * t + phase) > 0, high, 0.0)


def divided_run(ratio, stop=30e-9):
    t = time_grid(stop, 2e-12)
    source = 0.45 + 0.15 * np.sin(2 * np.pi * F_IN * t)
    divided = square(t, F_IN / ratio, 0.4)
    supply = np.full_like(t, VDD)
    return t, source, divided, supply


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_cli(argv):
    output = io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        code = divider.main(argv)
    return code, output.getvalue()


def figures(text):
    result = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        result[name] = float(value)
    return result


class DivideRatioTest(unittest.TestCase):

    def test_divide_by_eight(self):
        t, source, divided, supply = divided_run(8)
        ratio = divider.divide_ratio(t, source, divided, supply, 10e-9)
        self.assertAlmostEqual(ratio, 8.0, delta=0.005)

    def test_divide_by_four_and_sixteen_are_told_apart(self):
        for expected in (4, 16):
            with self.subTest(ratio=expected):
                t, source, divided, supply = divided_run(expected, stop=40e-9)
                ratio = divider.divide_ratio(t, source, divided, supply, 10e-9)
                self.assertAlmostEqual(ratio, expected, delta=0.01)

    def test_skipped_pulse_is_not_settled(self):
        t, source, divided, supply = divided_run(8)
        period = 8 / F_IN
        divided[(t > 20e-9) & (t < 20e-9 + period)] = 0.0
        with self.assertRaises(NotSettled):
            divider.divide_ratio(t, source, divided, supply, 10e-9)

    def test_flat_output_gives_no_ratio(self):
        t, source, _, supply = divided_run(8)
        with self.assertRaises(MeasureError):
            divider.divide_ratio(t, source, np.zeros_like(t), supply, 10e-9)


class DeadInputTest(unittest.TestCase):

    def setUp(self):
        self.t = time_grid(300e-9, 50e-12)
        self.supply = np.full_like(self.t, VDD)

    def test_counts_only_edges_after_the_start(self):
        divided = np.zeros_like(self.t)
        for start in (20e-9, 100e-9, 150e-9, 200e-9):
            divided[(self.t > start) & (self.t < start + 5e-9)] = VDD
        edges, _ = divider.dead_figures(self.t, np.zeros_like(self.t), divided, self.supply)
        self.assertEqual(edges, 3)

    def test_distance_from_either_rail(self):
        cases = ((0.04, 40.0), (VDD - 0.07, 70.0), (VDD / 2, VDD / 2 * 1e3))
        for level, expected_mv in cases:
            with self.subTest(level=level):
                clock = np.full_like(self.t, level)
                _, offset = divider.dead_figures(self.t, clock, np.zeros_like(self.t),
                                                 self.supply)
                self.assertAlmostEqual(offset * 1e3, expected_mv, places=6)

    def test_only_the_last_window_counts(self):
        clock = np.where(self.t < 150e-9, VDD / 2, 0.01)
        _, offset = divider.dead_figures(self.t, clock, np.zeros_like(self.t), self.supply)
        self.assertAlmostEqual(offset * 1e3, 10.0, places=6)

    def test_short_run_fails(self):
        short = self.t < 120e-9
        with self.assertRaises(MeasureError):
            divider.dead_figures(self.t[short], np.zeros(short.sum()), np.zeros(short.sum()),
                                 self.supply[short])

    def test_front_end_distance_from_either_rail(self):
        cases = ((VDD - 0.104, 104.0), (0.02, 20.0), (VDD / 2, VDD / 2 * 1e3))
        for level, expected_mv in cases:
            with self.subTest(level=level):
                front = np.where(self.t < 150e-9, 0.0, level)
                distance = divider.rest_distance(self.t, front, self.supply)
                self.assertAlmostEqual(distance * 1e3, expected_mv, places=6)

    def test_worst_of_both_runs_in_either_order(self):
        quiet = {"time": self.t, "clk_out": np.full_like(self.t, 0.01),
                 "div8": np.zeros_like(self.t), "supply": self.supply,
                 "front": np.full_like(self.t, VDD - 0.25)}
        busy_div = square(self.t, 100e6)
        busy = {"time": self.t, "clk_out": np.full_like(self.t, VDD - 0.06),
                "div8": busy_div, "supply": self.supply,
                "front": np.full_like(self.t, VDD - 0.1)}
        expected_edges = int(np.count_nonzero(
            divider.rising_crossings(self.t, busy_div, VDD / 2, 0.2 * VDD) >= 50e-9))
        with tempfile.TemporaryDirectory() as folder:
            write_columns(Path(folder) / "quiet.txt", quiet)
            write_columns(Path(folder) / "busy.txt", busy)
            for order in (["quiet.txt", "busy.txt"], ["busy.txt", "quiet.txt"]):
                with self.subTest(order=order):
                    code, text = run_cli(["--dir", folder, "dead", *order])
                    self.assertEqual(code, 0)
                    values = figures(text)
                    self.assertEqual(values["div8_edges"], expected_edges)
                    self.assertGreater(expected_edges, 20)
                    self.assertAlmostEqual(values["clk_rest_offset_mv"], 60.0, places=3)
                    self.assertAlmostEqual(values["front_rest_offset_mv"], 250.0, places=3)

    def test_missing_front_column_fails(self):
        run = {"time": self.t, "clk_out": np.zeros_like(self.t),
               "div8": np.zeros_like(self.t), "supply": self.supply}
        with tempfile.TemporaryDirectory() as folder:
            write_columns(Path(folder) / "dead_low.txt", run)
            write_columns(Path(folder) / "dead_high.txt", run)
            code, text = run_cli(["--dir", folder, "dead"])
            self.assertNotEqual(code, 0)
            self.assertEqual(text, "")


class SelfBiasTest(unittest.TestCase):

    def test_exponential_settling(self):
        t = time_grid(150e-9, 20e-12)
        tau, final, t_start = 4e-9, 0.6, 1e-9
        bias = np.where(t > t_start, final * (1 - np.exp(-(t - t_start) / tau)), 0.0)
        expected = tau * math.log(final / divider.SETTLE_BAND_V)
        self.assertAlmostEqual(divider.settle_time(t, bias, t_start) * 1e9, expected * 1e9,
                               delta=0.05)

    def test_overshoot_from_above_counts(self):
        t = time_grid(150e-9, 20e-12)
        bias = 0.6 + 0.2 * np.exp(-t / 5e-9)
        expected = 5e-9 * math.log(0.2 / divider.SETTLE_BAND_V)
        self.assertAlmostEqual(divider.settle_time(t, bias, 0.0) * 1e9, expected * 1e9,
                               delta=0.05)

    def test_drifting_bias_is_not_settled(self):
        t = time_grid(150e-9, 20e-12)
        bias = 0.6 * (1 - np.exp(-t / 100e-9))
        with self.assertRaises(NotSettled):
            divider.settle_time(t, bias, 0.0)

    @staticmethod
    def two_pole_loop(gain, first_pole, second_pole):
        frequency = np.logspace(6, 11, 401)
        response = gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))
        return frequency, 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))

    def analytic_margin(self, gain, first_pole, second_pole):
        crossing = [f for f in np.logspace(6, 11, 200001)
                    if gain / abs((1 + 1j * f / first_pole) * (1 + 1j * f / second_pole)) <= 1][0]
        return 180 - math.degrees(math.atan(crossing / first_pole)
                                  + math.atan(crossing / second_pole))

    def test_two_pole_margin(self):
        cases = ((20, 10e6, 2e9), (20, 10e6, 250e6))
        for case in cases:
            with self.subTest(case=case):
                margins = divider.phase_margins(*self.two_pole_loop(*case))
                self.assertEqual(margins.size, 1)
                self.assertAlmostEqual(margins[0], self.analytic_margin(*case), delta=0.5)

    def test_wrapped_phase_is_referred_to_zero(self):
        frequency, gain, phase = self.two_pole_loop(20, 10e6, 250e6)
        margin = divider.phase_margins(frequency, gain, phase - 360)[0]
        self.assertAlmostEqual(margin, self.analytic_margin(20, 10e6, 250e6), delta=0.5)

    def test_no_crossing_fails(self):
        frequency, gain, phase = self.two_pole_loop(0.5, 10e6, 2e9)
        with self.assertRaises(MeasureError):
            divider.phase_margins(frequency, gain, phase)
        frequency = np.logspace(6, 8, 50)
        with self.assertRaises(NotSettled):
            divider.phase_margins(frequency, np.full(50, 20.0), np.zeros(50))

    def test_worst_of_both_loops_in_either_order(self):
        t = time_grid(150e-9, 50e-12)
        fast = np.where(t > 1e-9, 0.6 * (1 - np.exp(-(t - 1e-9) / 2e-9)), 0.0)
        slow = np.where(t > 1e-9, 0.6 * (1 - np.exp(-(t - 1e-9) / 6e-9)), 0.0)
        frequency, gain_good, phase_good = self.two_pole_loop(20, 10e6, 2e9)
        _, gain_poor, phase_poor = self.two_pole_loop(20, 10e6, 250e6)
        poor_margin = self.analytic_margin(20, 10e6, 250e6)
        slow_ns = 6 * math.log(0.6 / divider.SETTLE_BAND_V)
        with tempfile.TemporaryDirectory() as folder:
            write_columns(Path(folder) / "settle.txt",
                          {"time": t, "input": fast, "coupled": slow})
            write_columns(Path(folder) / "loop.txt",
                          {"frequency": frequency, "gain_input": gain_good,
                           "phase_input": phase_good, "gain_offset": gain_poor,
                           "phase_offset": phase_poor})
            for bias, loops in ((["input", "coupled"], ["input", "offset"]),
                                (["coupled", "input"], ["offset", "input"])):
                with self.subTest(bias=bias):
                    code, text = run_cli(["--dir", folder, "selfbias", "--bias", *bias,
                                          "--loops", *loops])
                    self.assertEqual(code, 0)
                    values = figures(text)
                    self.assertAlmostEqual(values["settle_ns"], slow_ns, delta=0.05)
                    self.assertAlmostEqual(values["phase_margin_deg"], poor_margin, delta=0.5)


class BadInputTest(unittest.TestCase):

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for argv in (["speed"], ["dead"], ["selfbias"]):
                with self.subTest(argv=argv):
                    code, text = run_cli(["--dir", folder, *argv])
                    self.assertNotEqual(code, 0)
                    self.assertEqual(text, "")

    def test_garbled_file_fails(self):
        code, text = run_cli(["--dir", str(CASES), "speed", "divider_garbled.txt"])
        self.assertNotEqual(code, 0)
        self.assertEqual(text, "")

    def test_missing_column_fails(self):
        t, source, divided, supply = divided_run(8)
        with tempfile.TemporaryDirectory() as folder:
            write_columns(Path(folder) / "speed.txt", {"time": t, "drive": source,
                                                       "supply": supply})
            code, text = run_cli(["--dir", folder, "speed"])
            self.assertNotEqual(code, 0)
            self.assertEqual(text, "")


if __name__ == "__main__":
    unittest.main()
