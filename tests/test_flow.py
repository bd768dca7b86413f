"""Tests of the flow bench's report parsing."""

import json
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402

ROUTE_METRICS = {"detailedroute__route__drc_errors__iter:0": 95,
                 "detailedroute__route__drc_errors__iter:3": 0,
                 "detailedroute__route__drc_errors": 3}


class FigureTests(unittest.TestCase):

    def test_known_report(self):
        figures = flow.parse_figures((CASES / "flow_figures.txt").read_text())
        self.assertEqual(figures["cells"], 318)
        self.assertAlmostEqual(figures["core_area_um2"], 12154.7)
        summary = flow.summarise(dict(figures, antenna_nets=2), 3)
        self.assertEqual(summary["route_violations"], 5)
        self.assertAlmostEqual(summary["setup_slack_ns"], 0.2314)
        self.assertAlmostEqual(summary["hold_slack_ns"], 0.1142)

    def test_truncated_report_fails(self):
        text = (CASES / "flow_figures_garbled.txt").read_text()
        with self.assertRaisesRegex(flow.FlowError, "setup_slack_fast_ns"):
            flow.parse_figures(text)

    def test_bad_values_fail(self):
        text = (CASES / "flow_figures.txt").read_text()
        for bad in ("0.2314 ns", "nan", "1e+30"):
            with self.subTest(value=bad), self.assertRaises(flow.FlowError):
                flow.parse_figures(text.replace("= 0.2314", f"= {bad}"))
        with self.assertRaisesRegex(flow.FlowError, "twice"):
            flow.parse_figures(text + "cells = 1\n")


class RouteTests(unittest.TestCase):

    def test_final_count(self):
        self.assertEqual(flow.route_drc_count(json.dumps(ROUTE_METRICS)), 3)

    def test_missing_count_fails(self):
        metrics = dict(ROUTE_METRICS)
        del metrics["detailedroute__route__drc_errors"]
        for text in (json.dumps(metrics), "{\"detailedroute__route", ""):
            with self.subTest(text=text[:20]), self.assertRaises(flow.FlowError):
                flow.route_drc_count(text)


if __name__ == "__main__":
    unittest.main()
