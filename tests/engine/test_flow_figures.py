# ==============================================================================
# test_flow_figures.py   Tests of the flow figure reader
# ==============================================================================

import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "flow"))

import figures  # noqa: E402

REPORT = "Corner: slow\n  0.56 slack (MET)\nCorner: fast\n  0.12 slack (MET)\n"


def make_run(folder, route=None, final=None, report=REPORT):
    logs, reports = Path(folder) / "logs" / figures.RUN, Path(folder) / "reports" / figures.RUN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if route is not None:
        (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    if final is not None:
        (logs / "6_report.json").write_text(final if isinstance(final, str) else json.dumps(final))
    if report is not None:
        (reports / "6_finish.rpt").write_text(report)


ROUTE = {"detailedroute__route__drc_errors__iter:0": 99, "detailedroute__route__drc_errors": 3}
FINAL = {"finish__timing__setup__ws": -0.25, "finish__timing__hold__ws": 0.125}


class Figures(unittest.TestCase):

    def run_with(self, **files):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder, **files)
            return figures.figures(folder)

    def test_known_values(self):
        found = self.run_with(route=ROUTE, final=FINAL)
        self.assertEqual(found, {"route_violations": 3, "setup_slack_ns": -0.25, "hold_slack_ns": 0.125})

    def test_setup_and_hold_not_swapped(self):
        found = self.run_with(route=ROUTE, final={"finish__timing__setup__ws": 0.125, "finish__timing__hold__ws": -0.25})
        self.assertEqual((found["setup_slack_ns"], found["hold_slack_ns"]), (0.125, -0.25))

    def test_missing_route_report(self):
        with self.assertRaises(figures.FlowError):
            self.run_with(final=FINAL)

    def test_garbled_metrics(self):
        with self.assertRaises(figures.FlowError):
            self.run_with(route=ROUTE, final='{"finish__timing__setup__ws": 0.5,')

    def test_value_not_a_number(self):
        with self.assertRaises(figures.FlowError):
            self.run_with(route=ROUTE, final={"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1})

    def test_one_corner_only(self):
        with self.assertRaises(figures.FlowError):
            self.run_with(route=ROUTE, final=FINAL, report="Corner: slow\n  0.56 slack (MET)\n")

    def test_missing_timing_report(self):
        with self.assertRaises(figures.FlowError):
            self.run_with(route=ROUTE, final=FINAL, report=None)


if __name__ == "__main__":
    unittest.main()
