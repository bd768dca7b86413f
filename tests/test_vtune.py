"""Tests of the vtune disturbance figures."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import vtune  # noqa: E402
from test_measure import figures, logistic_envelope, time_grid, write_wrdata  # noqa: E402

T_EN = vtune.T_ENABLE
F0 = 2.75e9
AMPLITUDE = 0.3

# Step schedule: away at 40 ns, back at 80 ns, held to 160 ns
STEP = [(0, 0.1), (40e-9, 0.1), (41e-9, 0.3), (80e-9, 0.3), (81e-9, 0.1), (160e-9, 0.1)]
RETURN_END = 81e-9


def schedule(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def run(t, tuning, frequency, envelope, dc=0.6):
    """Gate waveform from a frequency profile, so the phase stays continuous."""
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1])
                                                         * np.diff(t))))
    gate = dc + envelope * np.sin(phase)
    return {"time": t, "gate": gate, "tuning": tuning}


def step_run(offset=0.03, settle_at=118e-9, dip=None, dc_jump=0.15, stop=160e-9, seed=1):
    # The frequency sits off by offset after the return until settle_at, then exactly on
    t = time_grid(stop=stop, seed=seed)
    tuning = schedule(t, [point for point in STEP if point[0] <= stop] + [(stop, 0.1)])
    frequency = np.full_like(t, F0)
    frequency[(t > 41e-9) & (t < 80e-9)] = 2.70e9
    frequency[(t >= RETURN_END) & (t < settle_at)] = F0 * (1 + offset)
    envelope = logistic_envelope(t, AMPLITUDE, t_en=T_EN)
    if dip is not None:
        envelope = np.where((t > 50e-9) & (t < 60e-9), dip * AMPLITUDE, envelope)

    # Kick the DC at each edge and let it recover, as the tank node does
    dc = 0.6 + dc_jump * (np.exp(-np.clip(t - 40e-9, 0, None) / 20e-9) * (t >= 40e-9)
                          - np.exp(-np.clip(t - 80e-9, 0, None) / 20e-9) * (t >= 80e-9))
    return run(t, tuning, frequency, envelope, dc)


def lagged_ramp_run(tau=10e-9, kvco=-0.45e9):
    # Ramp 0.1 to 1.1 V in 100 ns and back, with the frequency lagging vtune by tau
    points = [(0, 0.1), (40e-9, 0.1), (140e-9, 1.1), (180e-9, 1.1), (280e-9, 0.1), (400e-9, 0.1)]
    t = time_grid(stop=400e-9)
    tuning = schedule(t, points)
    lagged = np.empty_like(tuning)
    lagged[0] = tuning[0]
    weights = 1 - np.exp(-np.diff(t) / tau)
    for index in range(1, t.size):
        lagged[index] = lagged[index - 1] + weights[index - 1] * (tuning[index] - lagged[index - 1])
    frequency = F0 + kvco * (lagged - 0.1)
    return run(t, tuning, frequency, logistic_envelope(t, AMPLITUDE, t_en=T_EN))


def run_cli(folder, *names):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "vtune.py"), "--dir", str(folder),
                           *names], capture_output=True, text=True, cwd=ROOT)


class ScheduleTests(unittest.TestCase):

    def test_holds_of_a_step_schedule(self):
        t = time_grid(stop=160e-9)
        found = vtune.holds(t, schedule(t, STEP))
        self.assertEqual(len(found), 3)
        expected = [(0, 40e-9, 0.1), (41e-9, 80e-9, 0.3), (81e-9, 160e-9, 0.1)]
        for hold, (start, stop, volts) in zip(found, expected):
            self.assertAlmostEqual(hold.start, start, delta=20e-12)
            self.assertAlmostEqual(hold.stop, stop, delta=20e-12)
            self.assertAlmostEqual(hold.volts, volts, places=6)

    def test_ramp_is_not_a_hold(self):
        t = time_grid(stop=100e-9)
        found = vtune.holds(t, schedule(t, [(0, 0.1), (20e-9, 0.1), (80e-9, 1.1), (100e-9, 1.1)]))
        self.assertEqual([round(hold.volts, 3) for hold in found], [0.1, 1.1])
        self.assertAlmostEqual(found[0].stop, 20e-9, delta=20e-12)
        self.assertAlmostEqual(found[1].start, 80e-9, delta=20e-12)

    def test_round_trips_pair_equal_holds(self):
        found = [vtune.Hold(0, 1, 0.1), vtune.Hold(2, 3, 0.3), vtune.Hold(4, 5, 0.1),
                 vtune.Hold(6, 7, 1.1), vtune.Hold(8, 9, 0.1)]
        trips = vtune.round_trips(found)
        self.assertEqual([(trip.start, trip.end) for trip in trips], [(1, 4), (5, 8)])

    def test_no_return_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "never returns"):
            vtune.round_trips([vtune.Hold(0, 1, 0.1), vtune.Hold(2, 3, 0.3)])

    def test_no_disturbance_fails(self):
        with self.assertRaises(measure.MeasureError):
            vtune.round_trips([vtune.Hold(0, 1, 0.1)])


class FigureTests(unittest.TestCase):

    def figures(self, data):
        results = vtune.file_figures(data, "low")
        self.assertEqual(len(results), 1)
        return results[0]

    def test_known_dip_and_recovery(self):
        result = self.figures(step_run(dip=0.4))
        self.assertAlmostEqual(result.f_static_hz / F0, 1.0, places=5)
        self.assertAlmostEqual(result.vpp_before, 2 * AMPLITUDE, delta=0.006)
        self.assertAlmostEqual(result.swing_ratio, 0.4, delta=0.01)
        self.assertAlmostEqual(result.smallest_at_s * 1e9, 55.0, delta=5.0)

        # The last cycle off by 3% ends within one period after 118 ns
        self.assertGreaterEqual(result.recovery_s * 1e9, 36.95)
        self.assertLessEqual(result.recovery_s * 1e9, 37.0 + 1e9 / F0 + 0.05)

    def test_offset_below_is_as_slow_as_above(self):
        above = self.figures(step_run(offset=0.03)).recovery_s
        below = self.figures(step_run(offset=-0.03)).recovery_s
        self.assertAlmostEqual(above * 1e9, 37.0, delta=0.5)
        self.assertAlmostEqual(below * 1e9, 37.0, delta=0.5)

    def test_band_is_one_percent(self):
        self.assertAlmostEqual(self.figures(step_run(offset=0.014)).recovery_s * 1e9, 37.0,
                               delta=0.5)
        self.assertEqual(self.figures(step_run(offset=0.007)).recovery_s, 0.0)

    def test_large_dc_shift_keeps_the_cycles(self):
        # The DC falls further than the amplitude after the return, so a fixed level loses cycles
        data = step_run()
        t = data["time"]
        after = np.clip(t - RETURN_END, 0, None)
        data["gate"] = data["gate"] - 0.5 * np.exp(-after / 200e-9) * (t >= RETURN_END)
        self.assertAlmostEqual(self.figures(data).recovery_s * 1e9, 37.0, delta=0.5)

    def test_unchanged_swing_reads_one(self):
        self.assertAlmostEqual(self.figures(step_run()).swing_ratio, 1.0, delta=0.01)

    def test_lagging_ramp(self):
        # 45 MHz of lag at the ramp's end falls to 1% of 2.75 GHz after 10 ns * ln(45 / 27.5)
        results = vtune.file_figures(lagged_ramp_run(), "ramp")
        self.assertEqual(len(results), 1)
        expected = 10.0 * np.log(45.0 / 27.5)
        self.assertAlmostEqual(results[0].recovery_s * 1e9, expected, delta=0.5)

    def test_never_settling_has_no_recovery(self):
        result = self.figures(step_run(settle_at=1.0))
        self.assertIsNone(result.recovery_s)
        self.assertIsNotNone(result.swing_ratio)

    def test_late_settling_is_not_shown_to_stay(self):
        # Settling 5 ns before the end leaves fewer than 32 cycles inside the band
        self.assertIsNone(self.figures(step_run(settle_at=155e-9)).recovery_s)

    def test_stopped_oscillator_has_no_figures(self):
        result = self.figures(step_run(dip=0.05))
        self.assertIsNone(result.swing_ratio)
        self.assertAlmostEqual(result.vpp_smallest, 0.1 * AMPLITUDE, delta=0.003)

    def test_dead_after_return_has_no_recovery(self):
        data = step_run()
        t = data["time"]
        data["gate"] = np.where(t > 100e-9, 0.6, data["gate"])
        result = self.figures(data)
        self.assertIsNone(result.recovery_s)
        self.assertIsNone(result.swing_ratio)

    def test_oscillator_dying_in_the_hold_has_no_recovery(self):
        # In the band from 90 ns, then the swing fades from 130 ns and the cycles stop
        data = step_run(settle_at=90e-9)
        t = data["time"]
        fade = np.exp(-np.clip(t - 130e-9, 0, None) / 3e-9)
        data["gate"] = 0.6 + (data["gate"] - 0.6) * fade
        self.assertIsNone(self.figures(data).recovery_s)

    def test_unsettled_before_gives_no_figures(self):
        # The envelope is still growing when vtune leaves, so there is no static value
        data = step_run()
        t = data["time"]
        slow = logistic_envelope(t, AMPLITUDE, tau=4e-9, t_en=T_EN)
        data["gate"] = 0.6 + slow * np.sin(2 * np.pi * F0 * t)
        result = self.figures(data)
        self.assertIsNone(result.swing_ratio)
        self.assertIsNone(result.recovery_s)


class WorstTests(unittest.TestCase):

    def results(self, ratios, recoveries):
        return [vtune.TripFigures(label, F0, 0.6, 0.6 * ratio, 0.0, ratio, recovery)
                for label, ratio, recovery in zip(("low", "high"), ratios, recoveries)]

    def test_worst_in_both_orders(self):
        for ratios, recoveries in (((0.4, 0.7), (37e-9, 12e-9)), ((0.7, 0.4), (12e-9, 37e-9))):
            lines, complete = vtune.worst_lines(self.results(ratios, recoveries))
            values = figures("\n".join(lines))
            self.assertTrue(complete)
            self.assertEqual(values["swing_ratio"], 0.4)
            self.assertEqual(values["recovery_ns"], 37.0)

    def test_one_missing_figure_hides_the_worst(self):
        lines, complete = vtune.worst_lines(self.results((0.4, 0.7), (37e-9, None)))
        values = figures("\n".join(lines))
        self.assertFalse(complete)
        self.assertNotIn("recovery_ns", values)
        self.assertEqual(values["recovery_ns_low"], 37.0)
        self.assertEqual(values["swing_ratio"], 0.4)


class CommandTests(unittest.TestCase):

    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def test_two_files_in_both_orders(self):
        write_wrdata(self.folder / "step_low.txt", step_run(dip=0.4))
        write_wrdata(self.folder / "step_high.txt", step_run(dip=0.7, settle_at=100e-9, seed=2))
        for order in (("step_low.txt", "step_high.txt"), ("step_high.txt", "step_low.txt")):
            result = run_cli(self.folder, *order)
            self.assertEqual(result.returncode, 0, result.stderr)
            values = figures(result.stdout)
            self.assertAlmostEqual(values["swing_ratio"], 0.4, delta=0.01)
            self.assertAlmostEqual(values["swing_ratio_high"], 0.7, delta=0.01)
            self.assertAlmostEqual(values["recovery_ns"], 37.0, delta=0.5)
            self.assertAlmostEqual(values["recovery_ns_high"], 19.0, delta=0.5)

    def test_single_file_prints_the_worst_only(self):
        write_wrdata(self.folder / "ramp.txt", step_run(dip=0.4))
        result = run_cli(self.folder, "ramp.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(figures(result.stdout)), ["swing_ratio", "recovery_ns"])

    def test_unsettled_run_leaves_its_figure_out(self):
        write_wrdata(self.folder / "ramp.txt", step_run(settle_at=1.0))
        result = run_cli(self.folder, "ramp.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(list(figures(result.stdout)), ["swing_ratio"])
        self.assertIn("no recovery time", result.stderr)

    def test_missing_file_fails(self):
        result = run_cli(self.folder, "ramp.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_file_fails(self):
        path = self.folder / "ramp.txt"
        write_wrdata(path, step_run())
        path.write_text(path.read_text().replace("e-", "x-", 3))
        result = run_cli(self.folder, "ramp.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_column_fails(self):
        data = step_run()
        del data["tuning"]
        write_wrdata(self.folder / "ramp.txt", data)
        result = run_cli(self.folder, "ramp.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
