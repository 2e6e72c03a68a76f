"""Trim step and range measurement"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import trim  # noqa: E402

CODES = np.arange(32)


class Trim(unittest.TestCase):
    def test_known_step_and_attenuation(self):
        # preamp input = attenuation * (input - threshold), the threshold moving by 0.24 per code
        attenuation, step = 0.6, 0.24
        threshold = (CODES - 15.5) * step + 0.1
        shift, found = trim.shifts(attenuation * 2, -attenuation * 2, 2, -attenuation * threshold)
        self.assertAlmostEqual(found, attenuation)
        largest, reach = trim.figures(shift)
        self.assertAlmostEqual(largest, step)
        self.assertAlmostEqual(reach, 15.5 * step)

    def test_smaller_end_in_either_order(self):
        shift = (CODES - 15.5) * 0.24
        for ends in ((-3.6, 3.9), (-3.9, 3.6)):
            shifted = shift.copy()
            shifted[0], shifted[-1] = ends
            self.assertAlmostEqual(trim.figures(shifted)[1], 3.6)

    def test_largest_step_in_either_order(self):
        shift = (CODES - 15.5) * 0.24
        wide = shift.copy()
        wide[16:] += 0.05
        self.assertAlmostEqual(trim.figures(wide)[0], 0.29)
        self.assertAlmostEqual(trim.figures(-wide[::-1])[0], 0.29)

    def test_swapped_sign_fails(self):
        with self.assertRaisesRegex(ValueError, "falls"):
            trim.shifts(-1.0, 1.0, 2, np.zeros(32))

    def test_non_monotonic_fails(self):
        shift = (CODES - 15.5) * 0.24
        shift[10] = shift[12]
        with self.assertRaisesRegex(ValueError, "monotonic"):
            trim.figures(shift)

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            trim.shifts(1.0, -1.0, 2, np.zeros(31))


if __name__ == "__main__":
    unittest.main()
