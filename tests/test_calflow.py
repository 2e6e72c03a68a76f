"""Calibration logic flow script"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import calflow  # noqa: E402


def measured(name):
    return calflow.parse_measure((CASES / f"calflow_measure_{name}.txt").read_text())


class Measurement(unittest.TestCase):
    def test_known_run(self):
        found = measured("known")
        self.assertEqual(found["setup_slack", "slow"], 4.8304)
        self.assertEqual(found["hold_slack", "fast"], 0.2613)
        self.assertEqual(found["cells"], 165)
        self.assertEqual(calflow.results(found), {"setup_slack_ns": 4.8304, "hold_slack_ns": 0.2613, "violations": 0})

    def test_worst_corner_in_either_order(self):
        # the slow corner is worst for setup in the known run and the fast one here, and the other way for hold
        figures = calflow.results(measured("swapped"))
        self.assertEqual(figures["setup_slack_ns"], -1.25)
        self.assertEqual(figures["hold_slack_ns"], -0.045)

    def test_violations_add_markers_and_antennas(self):
        self.assertEqual(calflow.results(measured("swapped"))["violations"], 5)

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "printed no hold_slack fast, drc_markers, antenna_violations"):
            measured("missing")

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "not a number"):
            measured("garbled")

    def test_cut_line_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "unparsed line"):
            measured("cut")

    def test_repeated_line_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "drc_markers twice"):
            measured("repeated")

    def test_empty_output_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "printed no setup_slack slow"):
            calflow.parse_measure("")

    def test_untimed_corner_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "no timed path for the hold slack at the slow corner"):
            calflow.results(measured("untimed"))

    def test_missing_parasitics_fail(self):
        with self.assertRaisesRegex(calflow.FlowError, "172 driven nets have no parasitics"):
            calflow.results(measured("unannotated"))

    def test_unconstrained_points_fail(self):
        with self.assertRaisesRegex(calflow.FlowError, "check_setup"):
            calflow.results(measured("unconstrained"))


class Derate(unittest.TestCase):
    def test_committed_constraints_derate(self):
        calflow.check_derate(ROOT / "flow" / "cal_ctrl" / "constraint.sdc")

    def test_missing_derate_fails(self):
        with self.assertRaisesRegex(calflow.FlowError, "-late 1.05 -net_delay"):
            calflow.check_derate(CASES / "calflow_no_late_net_derate.sdc")


if __name__ == "__main__":
    unittest.main()
