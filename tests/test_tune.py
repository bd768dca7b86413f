"""Tests of the integration choice and the step check of tools/tune.py, and of the line edits of
tools/spice_run.py that carry them into a deck."""
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import measure  # noqa: E402
import spice_run  # noqa: E402
import tank  # noqa: E402
import tune  # noqa: E402

MHZ = 1e6


class IntegrationTests(unittest.TestCase):

    def test_the_deck_keeps_gear_without_a_step(self):
        self.assertIsNone(tune.integration_edits(None))

    def test_trap_and_its_step(self):
        edits = tune.integration_edits(3.0)
        self.assertEqual(edits[tune.DECK_METHOD], ".option method=trap reltol=1e-4 klu")
        self.assertEqual(edits[tune.DECK_TRAN], "tran 3p 100n 0 3p")
        self.assertEqual(tune.integration_edits(1.5)[tune.DECK_TRAN], "tran 1.5p 100n 0 1.5p")
        self.assertEqual(tune.integration_edits(6)[tune.DECK_TRAN], "tran 4p 100n 0 6p")

    def test_a_step_out_of_range_fails(self):
        for step in (0, -3, 16):
            with self.assertRaises(measure.MeasureError):
                tune.integration_edits(step)

    def test_the_deck_holds_both_lines(self):
        lines = [line.strip() for line in
                 (Path(__file__).resolve().parent.parent / "benches/tune_tran.sp").read_text().splitlines()]
        self.assertEqual(lines.count(tune.DECK_METHOD), 1)
        self.assertEqual(lines.count(tune.DECK_TRAN), 1)


class WholeDividerTests(unittest.TestCase):

    def test_the_deck_holds_the_lines_that_the_whole_run_replaces(self):
        lines = [line.strip() for line in
                 (Path(__file__).resolve().parent.parent / "benches/tune_tran.sp").read_text().splitlines()]
        for line in tune.WHOLE_EDITS:
            self.assertEqual(lines.count(line), 1)

    def test_the_ends_run_the_whole_divider_and_the_middle_the_cut(self):
        seen = {}

        def fake_run(template, params, name, shared=False, edits=None):
            seen[params["vt"]] = edits or {}
            raise spice_run.SimulationError("stopped after the deck was composed")

        with mock.patch.object(tune.spice_run, "run", fake_run):
            for volts in tank.VTUNE_STEPS:
                with self.assertRaises(spice_run.SimulationError):
                    tune.transient(1, volts, 1.2, step_ps=3.0)
        for volts in tank.VTUNE_STEPS:
            whole = volts in (0.1, 1.1)
            for line, replacement in tune.WHOLE_EDITS.items():
                self.assertEqual(seen[volts].get(line), replacement if whole else None)
            self.assertIn(tune.DECK_METHOD, seen[volts])


class EditLinesTests(unittest.TestCase):

    def test_a_line_is_replaced(self):
        body = ["R1 a b 1k", ".option method=gear", "tran 4p 100n 0 8p"]
        edited = spice_run.edit_lines(body, {".option method=gear": ".option method=trap"})
        self.assertEqual(edited, ["R1 a b 1k", ".option method=trap", "tran 4p 100n 0 8p"])
        self.assertEqual(body[1], ".option method=gear")

    def test_a_missing_line_fails(self):
        with self.assertRaises(spice_run.SimulationError):
            spice_run.edit_lines(["R1 a b 1k"], {"tran 4p 100n 0 8p": "tran 3p 100n 0 3p"})

    def test_a_twice_present_line_fails(self):
        with self.assertRaises(spice_run.SimulationError):
            spice_run.edit_lines(["tran 4p 100n", "tran 4p 100n"], {"tran 4p 100n": "tran 3p 100n"})

    def test_no_edits_change_nothing(self):
        self.assertEqual(spice_run.edit_lines(["a", "b"], None), ["a", "b"])


class StepCheckTests(unittest.TestCase):

    # Code frequencies in vtune order: the top 2890 MHz keeps 40 MHz, the bottom 2592 MHz 8 MHz
    BOTTOM_SETS = [2890 * MHZ, 2800 * MHZ, 2700 * MHZ, 2640 * MHZ, 2592 * MHZ]
    # The top 2856 MHz keeps 6 MHz, the bottom 2560 MHz 40 MHz
    TOP_SETS = [2856 * MHZ, 2800 * MHZ, 2700 * MHZ, 2640 * MHZ, 2560 * MHZ]

    def test_the_binding_end(self):
        self.assertEqual(tune.binding_end(self.BOTTOM_SETS), -1)
        self.assertEqual(tune.binding_end(self.TOP_SETS), 0)

    def test_bottom_end_shift_and_its_sign(self):
        # Halving the step raises the bottom by 0.4 MHz, which takes 0.4 MHz off the 8 MHz margin
        shift, ratio = tune.step_shift(self.BOTTOM_SETS, -1, 2592.4 * MHZ)
        self.assertAlmostEqual(shift, -0.4, places=6)
        self.assertAlmostEqual(ratio, 0.05, places=6)
        shift, ratio = tune.step_shift(self.BOTTOM_SETS, -1, 2591.2 * MHZ)
        self.assertAlmostEqual(shift, 0.8, places=6)
        self.assertAlmostEqual(ratio, 0.1, places=6)

    def test_top_end_shift_and_its_sign(self):
        # A higher top at half the step widens the 6 MHz margin
        shift, ratio = tune.step_shift(self.TOP_SETS, 0, 2856.6 * MHZ)
        self.assertAlmostEqual(shift, 0.6, places=6)
        self.assertAlmostEqual(ratio, 0.1, places=6)

    def test_a_shift_that_moves_the_binding_end(self):
        # The rerun bottom sits so high that it sets the margin at -2 MHz against 6 at the top
        shift, _ = tune.step_shift(self.TOP_SETS, -1, 2602 * MHZ)
        self.assertAlmostEqual(shift, -8.0, places=6)

    def test_a_zero_margin_fails(self):
        frequencies = [2850 * MHZ, 2800 * MHZ, 2700 * MHZ, 2650 * MHZ, 2590 * MHZ]
        self.assertAlmostEqual(tank.cover_margin_mhz(frequencies), 0.0)
        with self.assertRaises(measure.MeasureError):
            tune.step_shift(frequencies, 0, 2851 * MHZ)


def steps(top_mhz, bottom_mhz):
    """Frequencies in Hz at the five tuning steps, falling linearly from top to bottom."""
    return [(top_mhz + (bottom_mhz - top_mhz) * index / 4) * MHZ for index in range(5)]


# AC resonances: code 1 keeps 11.5 MHz at its top with the default shift, code 0 misses its
# bottom by 0.1 MHz, codes 2 and 3 miss their tops by 37 and 85.5 MHz
AC_RANGES = {code: steps(3000 - 50 * code, 2700 - 50 * code) for code in range(4)}


class FakeTransients:
    """Transient frequencies by point; a point missing from the table does not settle."""

    def __init__(self, table):
        self.table = table
        self.asked = []

    def __call__(self, points):
        self.asked.extend(points)
        return {point: ({"f_mhz": self.table[point[:2]] / MHZ} if point[:2] in self.table else {})
                for point in points}


def table_of(code, top_mhz, bottom_mhz):
    return {(code, volts): value for volts, value in zip(tank.VTUNE_STEPS, steps(top_mhz, bottom_mhz))}


class PredictionTests(unittest.TestCase):

    def test_shift_runs_linearly_between_the_ends(self):
        values = tune.shifted([1000.0] * 5, 0.97, 0.95)
        self.assertAlmostEqual(values[0], 970.0)
        self.assertAlmostEqual(values[2], 960.0)
        self.assertAlmostEqual(values[4], 950.0)

    def test_predicted_margins_by_hand(self):
        margins = tune.predicted_margins(AC_RANGES)
        self.assertAlmostEqual(margins[0], -0.1, places=6)
        self.assertAlmostEqual(margins[1], 11.5, places=6)
        self.assertAlmostEqual(margins[2], -37.0, places=6)

    def test_ranking_in_both_orders(self):
        self.assertEqual(tune.ranked({0: 1.0, 1: 5.0, 2: -3.0}), [1, 0, 2])
        self.assertEqual(tune.ranked({0: 5.0, 1: 1.0, 2: -3.0}), [0, 1, 2])
        self.assertEqual(tune.ranked({2: 4.0, 1: 4.0}), [1, 2])

    def test_measured_shift_of_each_end(self):
        top, bottom = tune.measured_shifts(AC_RANGES, 1, (2891.0 * MHZ, 2557.25 * MHZ))
        self.assertAlmostEqual(top, 0.98)
        self.assertAlmostEqual(bottom, 0.965)


class CoverRunTests(unittest.TestCase):

    def test_a_clear_first_code_runs_alone(self):
        runs = FakeTransients(table_of(1, 2861.5, 2551.95))
        code, results = tune.cover_runs(AC_RANGES, runs)
        self.assertEqual(code, 1)
        self.assertEqual(sorted(runs.asked), [(1, volts) for volts in tank.VTUNE_STEPS])
        self.assertEqual(len(results), 5)

    def test_a_close_code_that_covers_better_is_chosen(self):
        # Code 1 keeps 6 MHz at its top; with that shift code 0 is predicted at 7 MHz, runs at its
        # ends, keeps 10 MHz and then runs its middle steps
        table = {**table_of(1, 2856, 2545), **table_of(0, 2905, 2590)}
        runs = FakeTransients(table)
        code, _ = tune.cover_runs(AC_RANGES, runs)
        self.assertEqual(code, 0)
        self.assertEqual(len(runs.asked), 10)
        self.assertEqual(runs.asked[5:7], [(0, 0.1), (0, 1.1)])

    def test_a_close_code_that_covers_worse_runs_only_its_ends(self):
        table = {**table_of(1, 2856, 2545), **table_of(0, 2905, 2597)}
        runs = FakeTransients(table)
        code, _ = tune.cover_runs(AC_RANGES, runs)
        self.assertEqual(code, 1)
        self.assertEqual(len(runs.asked), 7)

    def test_a_first_code_that_does_not_settle_runs_every_code(self):
        table = {**table_of(0, 2905, 2590), **table_of(2, 2800, 2500), **table_of(3, 2750, 2450)}
        table.update({point: value for point, value in table_of(1, 2861.5, 2551.95).items()
                      if point[1] != 0.1})
        runs = FakeTransients(table)
        code, _ = tune.cover_runs(AC_RANGES, runs)
        self.assertEqual(code, 0)
        self.assertEqual({point for point in runs.asked if point[0] != 1},
                         {(other, volts) for other in (0, 2, 3) for volts in (0.1, 1.1)} |
                         {(0, volts) for volts in (0.35, 0.6, 0.85)})

    def test_ends_alone_run_only_ends(self):
        ends = (tank.VTUNE_STEPS[0], tank.VTUNE_STEPS[-1])
        runs = FakeTransients(table_of(1, 2861.5, 2551.95))
        code, results = tune.cover_runs(AC_RANGES, runs, steps=ends)
        self.assertEqual(code, 1)
        self.assertEqual(runs.asked, [(1, 0.1), (1, 1.1)])
        self.assertEqual(len(results), 2)

    def test_ends_alone_choose_a_better_code_without_its_middle(self):
        ends = (tank.VTUNE_STEPS[0], tank.VTUNE_STEPS[-1])
        table = {**table_of(1, 2856, 2545), **table_of(0, 2905, 2590)}
        runs = FakeTransients(table)
        code, _ = tune.cover_runs(AC_RANGES, runs, steps=ends)
        self.assertEqual(code, 0)
        self.assertEqual(runs.asked, [(1, 0.1), (1, 1.1), (0, 0.1), (0, 1.1)])

    def test_no_settled_code_fails(self):
        with self.assertRaises(measure.MeasureError):
            tune.cover_runs(AC_RANGES, FakeTransients({}))

    def test_the_halved_step_joins_the_first_runs_at_the_binding_end(self):
        # Code 1's top sets its predicted margin, so the top reruns at half the step
        runs = FakeTransients(table_of(1, 2861.5, 2551.95))
        tune.cover_runs(AC_RANGES, runs, halved_step_ps=1.5)
        self.assertEqual(runs.asked[:6], [(1, volts) for volts in tank.VTUNE_STEPS] + [(1, 0.1, 1.5)])


if __name__ == "__main__":
    unittest.main()
