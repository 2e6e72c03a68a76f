"""Zero-crossing measurement of the core"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import interp  # noqa: E402

LEVELS = np.arange(34) - 0.5


class Crossings(unittest.TestCase):
    def test_linear_inputs_cross_at_their_thresholds(self):
        thresholds = np.arange(33) + np.linspace(-0.2, 0.3, 33)
        differences = 0.05 * (LEVELS[:, None] - thresholds[None, :])
        np.testing.assert_allclose(interp.zero_crossings(LEVELS, differences), thresholds, atol=1e-12)

    def test_worst_error_in_either_order(self):
        for crossings in ([0.1, 1.0, 2.3, 3.0], [0.0, 0.7, 2.1, 3.0]):
            error, index = interp.worst_error(crossings)
            self.assertAlmostEqual(error, 0.3)
            self.assertEqual(index, 2 if crossings[2] == 2.3 else 1)

    def test_falling_input_fails(self):
        with self.assertRaisesRegex(ValueError, "comparator 0"):
            interp.zero_crossings(LEVELS, -(LEVELS[:, None] - 5.0))

    def test_input_that_never_crosses_fails(self):
        with self.assertRaisesRegex(ValueError, "comparator 0"):
            interp.zero_crossings(LEVELS, np.ones((34, 1)))

    def test_slope_per_lsb(self):
        self.assertAlmostEqual(interp.slope(LEVELS, 0.07 * LEVELS, 16), 0.07)

    def test_shapes_and_garbage_fail(self):
        with self.assertRaises(ValueError):
            interp.zero_crossings(LEVELS, np.zeros((33, 2)))
        bad = 0.05 * (LEVELS[:, None] - 3.0)
        bad[4, 0] = np.nan
        with self.assertRaises(ValueError):
            interp.zero_crossings(LEVELS, bad)


if __name__ == "__main__":
    unittest.main()
