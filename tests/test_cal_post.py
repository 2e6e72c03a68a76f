"""Calibration bench post script"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cal_post  # noqa: E402


def level(step):
    return (step + 0.5) / 128


def values(**changes):
    given = {"level_a_before": level(70), "level_b_before": level(60), "level_a_after": level(66),
             "level_b_after": level(64), "probe_done_before": 1.0, "probe_done_after": 1.0, "calibrated": 1.8}
    given |= {f"code_a{bit}": 1.8 * (bit in (0, 3)) for bit in range(5)}
    given |= {f"code_b{bit}": 1.8 * (bit == 4) for bit in range(5)}
    return given | changes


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


if __name__ == "__main__":
    unittest.main()
