"""Ramp linearity measurement"""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import linearity  # noqa: E402

PER_CODE = 64


def ramp_codes(widths=None, start=-1.0, stop=257.0):
    """Codes of a ramp through a quantizer whose inner codes 1 to 254 have the given widths in LSB."""
    widths = np.ones(254) if widths is None else np.asarray(widths, dtype=float)
    transitions = 1.0 + np.concatenate([[0.0], np.cumsum(widths)])
    level = np.linspace(start, stop, int((stop - start) * PER_CODE), endpoint=False) + 0.5 / PER_CODE
    return np.searchsorted(transitions, level, side="right")


class Histogram(unittest.TestCase):
    def test_ideal_ramp(self):
        codes = ramp_codes()
        self.assertEqual(linearity.histogram(codes)[1:-1].tolist(), [PER_CODE] * 254)
        found = linearity.figures(codes)
        self.assertEqual(found, {"dnl_max_lsb": 0.0, "inl_max_lsb": 0.0, "missing_codes": 0})

    def test_end_codes_left_out(self):
        # a ramp that starts 20 LSB below the range piles hits on code 0
        codes = ramp_codes(start=-20.0)
        self.assertGreater(linearity.histogram(codes)[0], 20 * PER_CODE)
        self.assertEqual(linearity.figures(codes)["dnl_max_lsb"], 0.0)

    def test_moved_transition(self):
        # transition 100 half an LSB high: code 99 is 1.5 LSB wide and code 100 0.5 LSB
        widths = np.ones(254)
        widths[99 - 1], widths[100 - 1] = 1.5, 0.5
        codes = ramp_codes(widths)
        differential = linearity.dnl(codes)
        self.assertAlmostEqual(differential[99 - 1], 0.5, delta=0.02)
        self.assertAlmostEqual(differential[100 - 1], -0.5, delta=0.02)
        integral = linearity.inl(differential)
        self.assertAlmostEqual(integral[100 - 1], 0.5, delta=0.02)
        self.assertAlmostEqual(integral[99 - 1], 0.0, delta=0.02)
        self.assertAlmostEqual(integral[101 - 1], 0.0, delta=0.02)
        self.assertAlmostEqual(linearity.figures(codes)["inl_max_lsb"], 0.5, delta=0.02)

    def test_worst_dnl_in_either_order(self):
        for wide, narrow, expected in ((1.6, 0.2, 0.8), (1.8, 0.4, 0.8)):
            for first, second in ((wide, narrow), (narrow, wide)):
                widths = np.ones(254)
                widths[40 - 1], widths[200 - 1] = first, second
                widths[120 - 1] = 3.0 - first - second
                self.assertAlmostEqual(linearity.figures(ramp_codes(widths))["dnl_max_lsb"], expected, delta=0.02)

    def test_missing_code(self):
        widths = np.ones(254)
        widths[50 - 1], widths[51 - 1] = 0.0, 2.0
        codes = ramp_codes(widths)
        found = linearity.figures(codes)
        self.assertEqual(found["missing_codes"], 1)
        self.assertAlmostEqual(linearity.dnl(codes)[50 - 1], -1.0, delta=0.02)
        self.assertAlmostEqual(found["dnl_max_lsb"], 1.0, delta=0.02)

    def test_garbled_records_fail(self):
        codes = ramp_codes().astype(float)
        for bad in (np.nan, 12.5, 256, -1):
            garbled = codes.copy()
            garbled[100] = bad
            with self.assertRaises(ValueError):
                linearity.figures(garbled)
        with self.assertRaises(ValueError):
            linearity.figures([])
        with self.assertRaises(ValueError):
            linearity.figures(codes.reshape(2, -1))

    def test_short_ramp_fails(self):
        with self.assertRaises(ValueError):
            linearity.dnl(np.arange(256))


if __name__ == "__main__":
    unittest.main()
