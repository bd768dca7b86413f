"""Tests of the counter testbench runner."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import logic  # noqa: E402

FINISH = "counter_bench.sv:555: $finish called at 42088200000 (1fs)\n"


def case_text(name):
    return (CASES / name).read_text()


class ParseFigureTest(unittest.TestCase):

    def test_known_answer_bench_log(self):
        self.assertEqual(logic.parse_figure(case_text("logic_bench.log"), "failures"), 0)

    def test_known_answer_reset_log(self):
        self.assertEqual(logic.parse_figure(case_text("logic_reset.log"), "unknown_outputs"), 0)

    def test_planted_fault_log_counts_several(self):
        text = case_text("logic_bench_window_short.log")
        self.assertEqual(logic.parse_figure(text, "failures"), 31)

    def test_counts_of_zero_and_several(self):
        for value in (0, 1, 7, 250):
            with self.subTest(value=value):
                text = f"PASS c_div8_absent: ok\nfailures = {value}\n"
                self.assertEqual(logic.parse_figure(text, "failures"), value)

    def test_fail_lines_are_not_the_figure(self):
        text = "    fail: count 100, 104.000 expected\nFAIL a_band_low: count 100\nfailures = 3\n"
        self.assertEqual(logic.parse_figure(text, "failures"), 3)

    def test_missing_line_fails(self):
        text = "".join(line for line in case_text("logic_bench.log").splitlines(keepends=True)
                       if not line.startswith("failures"))
        with self.assertRaises(logic.LogicError):
            logic.parse_figure(text, "failures")

    def test_garbled_line_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_figure(case_text("logic_bench_garbled.log"), "failures")

    def test_other_garbled_lines_fail(self):
        for line in ("failures = ", "failures = -1", "failures = 2.5", "failures=0", "failures = x"):
            with self.subTest(line=line):
                with self.assertRaises(logic.LogicError):
                    logic.parse_figure(f"{line}\n", "failures")

    def test_two_figure_lines_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_figure("failures = 0\nfailures = 0\n", "failures")

    def test_fail_case_with_zero_failures_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_figure("FAIL e_double_start: count 0\nfailures = 0\n", "failures")


class CheckRunTest(unittest.TestCase):

    def test_clean_run_passes(self):
        logic.check_run(case_text("logic_bench.log"), 0)

    def test_exit_code_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.check_run(case_text("logic_bench.log"), 1)

    def test_fatal_fails(self):
        text = "FATAL: reset_bench.sv:140: reset bench did not finish within 100 us\n" + FINISH
        with self.assertRaises(logic.LogicError):
            logic.check_run(text, 0)

    def test_run_without_finish_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.check_run("running c_div8_absent\nfailures = 0\n", 0)


class MainTest(unittest.TestCase):

    def run_main(self, argv, environment):
        output = io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=False), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = logic.main(argv)
        return code, output.getvalue()

    def test_missing_simulator_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, output = self.run_main(["bench", folder], {"PATH": folder})
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")

    def test_missing_folder_fails(self):
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_DIR", None)
            code, output = self.run_main(["reset"], {})
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
