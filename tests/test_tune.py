"""Tests of the integration choice and the step check of tools/tune.py, and of the line edits of
tools/spice_run.py that carry them into a deck."""
import sys
import unittest
from pathlib import Path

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


if __name__ == "__main__":
    unittest.main()
