"""Tests of the model bench's fits and of the model against its equations."""

import io
import json
import math
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
import model  # noqa: E402
import model_records  # noqa: E402
from test_measure import T_EN, logistic_envelope, time_grid, tone  # noqa: E402

TRUE_TANK = {"C_GATE_F": 1.3e-12, "C_GATE_UNIT_F": 22e-15, "C_TUNE_UNIT_F": 55e-15,
             "C_VAR_LOW_F": 1.0e-12, "C_VAR_HIGH_F": 2.4e-12, "V_VAR_MID_V": 0.8,
             "V_VAR_WIDTH_V": 0.35}
STEPS = (0.1, 0.35, 0.6, 0.85, 1.1)


def synthetic_points(params, codes):
    return [{"code": code, "vtune": volts, "f_hz": float(model.tank_freq_hz(params, code, volts))}
            for code in codes for volts in STEPS]


class EnvelopeTests(unittest.TestCase):

    def oscillation(self, tau):
        t = time_grid(stop=80e-9, step=6e-12)
        return measure.measure_oscillation(t, tone(t, logistic_envelope(t, 0.5, tau=tau)), T_EN)

    def test_growth_and_settling_of_a_logistic(self):
        # A logistic grows as exp(t / tau) and nears its top as exp(-2 t / tau); between 70 and
        # 95 % of the top it is not yet there, and reads 1.27 ns against 1 ns for tau 2 ns
        growth, settle = measure.envelope_time_constants(self.oscillation(2e-9))
        self.assertAlmostEqual(growth / 2e-9, 1.0, delta=0.2)
        self.assertAlmostEqual(settle / 1.27e-9, 1.0, delta=0.15)

    def test_slower_growth_reads_slower(self):
        fast = measure.envelope_time_constants(self.oscillation(1.5e-9))[0]
        slow = measure.envelope_time_constants(self.oscillation(3e-9))[0]
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.3)

    def test_too_few_cycles_fail(self):
        oscillation = self.oscillation(2e-9)
        with self.assertRaises(measure.MeasureError):
            measure.envelope_time_constants(oscillation, low=0.30, high=0.31)


class TankFitTests(unittest.TestCase):

    def test_equation_by_hand(self):
        # Code 0 at the varactor's midpoint: 1.7 pF through 15 pF against 1.3 pF
        path = 15e-12 * 1.7e-12 / 16.7e-12
        loop = 1.3e-12 * path / (1.3e-12 + path)
        expected = 1 / (2 * math.pi * math.sqrt(5e-9 * loop))
        self.assertAlmostEqual(model.tank_freq_hz(TRUE_TANK, 0, 0.8) / expected, 1.0, places=9)

    def test_frequency_falls_with_code_and_vtune(self):
        self.assertLess(model.tank_freq_hz(TRUE_TANK, 1, 0.6), model.tank_freq_hz(TRUE_TANK, 0, 0.6))
        self.assertLess(model.tank_freq_hz(TRUE_TANK, 0, 1.1), model.tank_freq_hz(TRUE_TANK, 0, 0.1))

    def test_fit_predicts_a_held_out_code(self):
        params, error = model.fit_tank(synthetic_points(TRUE_TANK, (0, 2, 3)))
        self.assertLess(error, 1e-4)
        for volts in STEPS:
            predicted = model.tank_freq_hz(params, 1, volts)
            self.assertAlmostEqual(predicted / model.tank_freq_hz(TRUE_TANK, 1, volts), 1.0, delta=2e-4)

    def test_swapped_bank_bit_misfits(self):
        # Code 1 and code 2 swapped, as a bank unit wired to the wrong bit would give
        points = synthetic_points(TRUE_TANK, (0, 1, 2, 3))
        for point in points:
            point["code"] = {1: 2, 2: 1}.get(point["code"], point["code"])
        _, error = model.fit_tank(points)
        self.assertGreater(error, 2e-3)

    def test_too_few_points_fail(self):
        with self.assertRaises(model.ModelError):
            model.fit_tank(synthetic_points(TRUE_TANK, (0,))[:4])

    def test_line_fit(self):
        x = np.array([0.1, 0.35, 0.6, 0.85, 1.1]) - 0.6
        level, slope = model.fit_line(x, 40.0 - 2.0 * x)
        self.assertAlmostEqual(level, 40.0)
        self.assertAlmostEqual(slope, -2.0)

    def test_large_signal_points_scale_every_code(self):
        # AC 3000 MHz everywhere; the training code runs 2 % low at 0.1 V and 4 % low elsewhere
        ac = [{"code": code, "vtune": volts, "f_hz": 3e9} for code in range(4) for volts in STEPS]
        training = [{"code": 2, "vtune": volts, "f_hz": 3e9 * (0.98 if volts == 0.1 else 0.96)}
                    for volts in STEPS]
        points = model.large_signal_points(ac, training)
        self.assertEqual(len(points), 20)
        for point in points:
            expected = 2.94e9 if point["vtune"] == 0.1 else 2.88e9
            self.assertAlmostEqual(point["f_hz"] / expected, 1.0, places=9)

    def test_fit_on_shifted_ac_predicts_a_held_out_code(self):
        # The true tank 3.5 % below an AC tank 3.5 % above it, with the shift read from code 0
        ac = [dict(point, f_hz=point["f_hz"] / 0.965) for point in synthetic_points(TRUE_TANK, range(4))]
        training = [point for point in synthetic_points(TRUE_TANK, (0,))]
        params, _ = model.fit_tank(model.large_signal_points(ac, training))
        for volts in STEPS:
            predicted = model.tank_freq_hz(params, 2, volts)
            self.assertAlmostEqual(predicted / model.tank_freq_hz(TRUE_TANK, 2, volts), 1.0, delta=2e-4)

    def test_amplitude_of_one_code_has_no_code_term(self):
        points = [{"code": 1, "vtune": volts, "gate_vpp_mv": 1300 + 200 * (volts - 0.6)} for volts in STEPS]
        amplitude = model.fit_amplitude(points)
        self.assertAlmostEqual(amplitude["AMP_VPP_V"], 1.3)
        self.assertAlmostEqual(amplitude["AMP_SLOPE_V_PER_V"], 0.2)
        self.assertEqual(amplitude["AMP_CODE_V"], 0.0)

    def test_amplitude_code_term_and_its_sign(self):
        points = [{"code": code, "vtune": volts, "gate_vpp_mv": 1300 - 10 * code}
                  for code in (0, 2) for volts in STEPS]
        self.assertAlmostEqual(model.fit_amplitude(points)["AMP_CODE_V"], -0.010)

    def test_poles_by_tuning_end(self):
        poles = model.fit_poles([6e6, 4e6, 5e6, 3e6])
        self.assertAlmostEqual(poles["POLE_LOW_HZ"], 5.5e6)
        self.assertAlmostEqual(poles["POLE_HIGH_HZ"], 3.5e6)


class ParseTests(unittest.TestCase):

    def test_poles_from_deck_output(self):
        output = "".join(f"band bits 0 0\nvtune_bw_mhz = {value}\n" for value in (5.6, 4.0, 6.1, 4.2))
        self.assertEqual(model.vtune_poles_hz(output), [5.6e6, 4.0e6, 6.1e6, 4.2e6])

    def test_missing_pole_fails(self):
        with self.assertRaises(model.ModelError):
            model.vtune_poles_hz("vtune_bw_mhz = 5.6\nvtune_bw_mhz = 4.0\n")

    def test_garbled_pole_fails(self):
        output = "vtune_bw_mhz = 5.6\nvtune_bw_mhz = 4.0\nvtune_bw_mhz = 6.1\nvtune_bw_mhz = nan?\n"
        with self.assertRaises(model.ModelError):
            model.vtune_poles_hz(output)


@unittest.skipIf(shutil.which("iverilog") is None, "iverilog is not installed")
class SystemVerilogTests(unittest.TestCase):

    def test_model_follows_its_equation(self):
        params = dict(TRUE_TANK, L_H=5e-9, C_BLOCK_F=15e-12)
        with tempfile.TemporaryDirectory() as folder:
            figures = model.run_model(params, [(0, 0.1), (3, 1.1)], Path(folder))
        for (code, volts), values in figures.items():
            expected = model.tank_freq_hz(TRUE_TANK, code, volts)
            self.assertAlmostEqual(values["f_hz"] / expected, 1.0, delta=2e-4)
            self.assertAlmostEqual(values["div8_hz"] * 8 / values["f_hz"], 1.0, delta=1e-3)

    def test_stored_typical_record(self):
        record = json.loads((CASES / "model_runs_tt.json").read_text())
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(output):
            model.judge(record, Path(folder))
        figures = dict(line.split(" = ") for line in output.getvalue().splitlines())
        self.assertEqual(figures["cover_code"], "1")
        self.assertLess(float(figures["freq_error_pct"]), 0.3)
        self.assertAlmostEqual(float(figures["startup_ns"]), 36.8, delta=1.0)

    def test_record_without_a_training_code_fails(self):
        record = json.loads((CASES / "model_runs_tt.json").read_text())
        record["points"] = [point for point in record["points"] if point["code"] != 0]
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(io.StringIO()):
            with self.assertRaises(model.ModelError):
                model.judge(record, Path(folder))

    def test_record_without_the_ac_fails(self):
        record = json.loads((CASES / "model_runs_tt.json").read_text())
        del record["ac_points"]
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(io.StringIO()):
            with self.assertRaises(KeyError):
                model.judge(record, Path(folder))


def record_text(codes=(0, 1, 2, 3), kvco=-300e6):
    lines = []
    for code in codes:
        for step in range(5):
            volts = 0.1 + 0.25 * step
            frequency = 2.9e9 - 40e6 * code + kvco * (volts - 0.1)
            lines.append(f"record code={code} vtune={volts:.4f} f_hz={frequency:.6e} "
                         f"vpp_v=1.30000 startup_ns=41.000")
    return "\n".join(lines) + "\n"


class RecordTests(unittest.TestCase):

    def test_straight_curve_has_one_kvco(self):
        _, kvco = model_records.kvco_mhz_per_v([0.1, 0.6, 1.1], [2.9e9, 2.75e9, 2.6e9])
        np.testing.assert_allclose(kvco, [-300.0, -300.0])

    def test_summary_of_known_records(self):
        lines = model_records.summary(model_records.parse_records(record_text()))
        self.assertEqual(len(lines), 4)
        self.assertIn("code 1: 2.8600 to 2.5600 GHz, Kvco -300 to -300 MHz/V", lines[1])

    def test_bent_curve_reads_its_steepest_step(self):
        records = model_records.parse_records(record_text())
        records[0][-1] = (1.1, records[0][-2][1] - 150e6, 1.3, 41.0)
        self.assertIn("Kvco -300 to -600 MHz/V (steepest over flattest 2.00)",
                      model_records.summary(records)[0])

    def test_missing_code_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_records(record_text(codes=(0, 1, 3)))

    def test_garbled_record_fails(self):
        with self.assertRaises(model_records.RecordError):
            model_records.parse_records(record_text().replace("f_hz=2.9", "f_hz=x2.9", 1))

    def test_out_of_order_fails(self):
        lines = record_text().splitlines()
        lines[0], lines[1] = lines[1], lines[0]
        with self.assertRaises(model_records.RecordError):
            model_records.parse_records("\n".join(lines))


if __name__ == "__main__":
    unittest.main()
