"""Calibration bench post script"""

import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal_post  # noqa: E402


def level(step):
    return (step + 0.5) / 128


def values(**changes):
    given = {"level_a_before": level(70), "level_b_before": level(60), "level_a_after": level(66),
             "level_b_after": level(64), "probe_done_before": 1.0, "probe_restarted": 0.0, "probe_done_after": 1.0,
             "calibrated": 1.8}
    given |= {f"code_a{bit}": 1.8 * (bit in (0, 3)) for bit in range(5)}
    given |= {f"code_b{bit}": 1.8 * (bit == 4) for bit in range(5)}
    given |= {f"first_code_{channel}{bit}": 1.8 * (bit == 4) for channel in "ab" for bit in range(5)}
    return given | changes


def result(before_a, trim_a, after_a, before_b, trim_b, after_b):
    return {"offset_a_before_lsb": before_a, "trim_a": trim_a, "offset_a_after_lsb": after_a,
            "offset_b_before_lsb": before_b, "trim_b": trim_b, "offset_b_after_lsb": after_b}


RUSAGE = """Total iterations = 97552
Transient iterations = 97552
Transient timepoints = 20504
Accepted timepoints = 15901
Rejected timepoints = 4603
Total analysis time (seconds) = 662.14
"""


class Offsets(unittest.TestCase):
    def test_known_levels(self):
        found = cal_post.offsets(values(), 1.8)
        # a step is 4 LSB / 128; step 64 has its middle 1/64 LSB above zero
        self.assertAlmostEqual(found["offset_a_before_lsb"], 6.5 / 32, places=9)
        self.assertAlmostEqual(found["offset_b_before_lsb"], -3.5 / 32, places=9)
        self.assertAlmostEqual(found["mismatch_before_lsb"], 10 / 32, places=9)
        self.assertAlmostEqual(found["mismatch_after_lsb"], 2 / 32, places=9)
        self.assertEqual(found["trim_a"], 9)
        self.assertEqual(found["trim_b"], 16)

    def test_mismatch_is_the_same_in_either_order(self):
        swapped = values(level_a_after=level(64), level_b_after=level(66))
        self.assertAlmostEqual(cal_post.offsets(swapped, 1.8)["mismatch_after_lsb"], 2 / 32, places=9)

    def test_unfinished_search_fails(self):
        with self.assertRaisesRegex(ValueError, "not finished"):
            cal_post.offsets(values(probe_done_after=0.0), 1.8)

    def test_missing_calibration_fails(self):
        with self.assertRaisesRegex(ValueError, "cal_done"):
            cal_post.offsets(values(calibrated=0.0), 1.8)

    def test_saturated_probe_fails(self):
        with self.assertRaisesRegex(ValueError, "end of the probe"):
            cal_post.offsets(values(level_b_after=level(127)), 1.8)

    def test_garbled_level_fails(self):
        with self.assertRaisesRegex(ValueError, "not a level"):
            cal_post.offsets(values(level_a_after=0.5), 1.8)

    def test_probe_that_did_not_restart_fails(self):
        with self.assertRaisesRegex(ValueError, "did not restart"):
            cal_post.offsets(values(probe_restarted=1.0), 1.8)

    def test_first_reading_off_midscale_fails(self):
        with self.assertRaisesRegex(ValueError, "not 16"):
            cal_post.offsets(values(first_code_b0=1.8), 1.8)


class Disagreement(unittest.TestCase):
    def test_known_offsets(self):
        # A: 0.297 at code 16 moved to code 14 predicts -0.181; B: 0.047 to code 15 predicts -0.192
        found = result(0.297, 14, -0.141, 0.047, 15, -0.172)
        self.assertAlmostEqual(cal_post.disagreement(found, 0.239), 0.040, places=9)

    def test_either_channel_and_either_side_of_midscale(self):
        low = result(0.297, 14, -0.141, 0.047, 15, -0.172)
        swapped = result(0.047, 15, -0.172, 0.297, 14, -0.141)
        self.assertAlmostEqual(cal_post.disagreement(swapped, 0.239), cal_post.disagreement(low, 0.239), places=12)
        # -0.3 at code 16 moved up to code 18 predicts +0.178
        high = result(-0.3, 18, 0.1, 0.0, 16, 0.0)
        self.assertAlmostEqual(cal_post.disagreement(high, 0.239), 0.078, places=9)

    def test_agreeing_offsets_give_zero(self):
        found = result(0.5, 14, 0.5 - 2 * 0.239, -0.5, 18, -0.5 + 2 * 0.239)
        self.assertAlmostEqual(cal_post.disagreement(found, 0.239), 0.0, places=12)

    def test_stale_reading_shows(self):
        # an after reading equal to the before reading, at a code two steps away
        found = result(0.3, 14, 0.3, 0.0, 16, 0.0)
        self.assertGreater(cal_post.disagreement(found), cal_post.AGREEMENT_LSB)

    def test_code_out_of_range_fails(self):
        with self.assertRaisesRegex(ValueError, "not a code"):
            cal_post.disagreement(result(0.0, 32, 0.0, 0.0, 16, 0.0))
        with self.assertRaisesRegex(ValueError, "not a code"):
            cal_post.disagreement(result(0.0, 15.5, 0.0, 0.0, 16, 0.0))

    def test_offset_not_a_number_fails(self):
        with self.assertRaisesRegex(ValueError, "not a number"):
            cal_post.disagreement(result(float("nan"), 16, 0.0, 0.0, 16, 0.0))


def traced(amplitude, phase, cycles=9, frequency=8.125e6, points=20000):
    """Integrals of a sine of the given amplitude and phase times the sine and the cosine over whole cycles."""
    time = np.linspace(0, cycles / frequency, points)
    trace = amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return {"inner_i_integral": np.trapezoid(trace * np.sin(2 * np.pi * frequency * time), time),
            "inner_q_integral": np.trapezoid(trace * np.cos(2 * np.pi * frequency * time), time),
            "sine_window": cycles / frequency}


ISOLATION = {"pin_diff_max": 0.6, "inner_diff_max": 1.2 / 256 / 100, "inner_cm_max": 2e-4}


class Isolation(unittest.TestCase):
    def test_known_values(self):
        found = cal_post.isolation(ISOLATION | traced(2e-6, 0.0))
        self.assertAlmostEqual(found["pin_diff_max_v"], 0.6, places=12)
        self.assertAlmostEqual(found["inner_diff_max_lsb"], 0.01, places=12)
        self.assertAlmostEqual(found["inner_cm_max_mv"], 0.2, places=12)
        self.assertAlmostEqual(found["inner_sine_uv"], 2.0, places=4)

    def test_any_phase_gives_the_amplitude(self):
        for phase in (0.0, 1.0, np.pi / 2, 4.0):
            found = cal_post.isolation(ISOLATION | traced(5e-5, phase))
            self.assertAlmostEqual(found["inner_sine_uv"], 50.0, places=3)

    def test_no_window_fails(self):
        with self.assertRaisesRegex(ValueError, "not a length"):
            cal_post.isolation(ISOLATION | traced(0.0, 0.0) | {"sine_window": 0.0})


class Cost(unittest.TestCase):
    def test_known_log(self):
        found = cal_post.cost("Doing analysis\n" + RUSAGE)
        self.assertEqual(found, {"analysis_cpu_s": 662.14, "timepoints": 15901.0, "rejected_timepoints": 4603.0,
                                 "iterations": 97552.0})

    def test_lines_in_any_order(self):
        lines = RUSAGE.splitlines()
        self.assertEqual(cal_post.cost("\n".join(reversed(lines))), cal_post.cost(RUSAGE))

    def test_missing_line_fails(self):
        with self.assertRaisesRegex(ValueError, "Rejected timepoints"):
            cal_post.cost(RUSAGE.replace("Rejected", "Dropped"))

    def test_garbled_number_fails(self):
        with self.assertRaisesRegex(ValueError, "not a number"):
            cal_post.cost(RUSAGE.replace("662.14", "6x2"))


if __name__ == "__main__":
    unittest.main()
