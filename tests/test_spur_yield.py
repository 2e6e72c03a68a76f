"""Spur yield and its binomial interval"""

import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spur_yield  # noqa: E402


def row(seed, spur, dnl=0.2, image=-70.0):
    return {"seed": seed, "cal_trim_a": 14, "cal_trim_b": 15 + seed % 2, "half_rate_spur_dbc": spur,
            "dnl_max_lsb": dnl, "image_tone_dbc": image}


class Interval(unittest.TestCase):
    def test_no_hit(self):
        # with no hit the upper end solves (1 - p)^n = 0.025
        lower, upper = spur_yield.binomial_interval(0, 480)
        self.assertEqual(lower, 0.0)
        self.assertAlmostEqual(upper, 1 - 0.025 ** (1 / 480), places=9)

    def test_known_counts(self):
        # 5 of 10: 0.1871 to 0.8129; 1 of 500: 0.0051 % to 1.109 %
        lower, upper = spur_yield.binomial_interval(5, 10)
        self.assertAlmostEqual(lower, 0.1871, places=4)
        self.assertAlmostEqual(upper, 0.8129, places=4)
        lower, upper = spur_yield.binomial_interval(1, 500)
        self.assertAlmostEqual(lower, 1 - 0.975 ** (1 / 500), places=8)
        self.assertAlmostEqual(upper, 0.01109, places=5)

    def test_all_hits_mirror_no_hit(self):
        lower, upper = spur_yield.binomial_interval(480, 480)
        self.assertAlmostEqual(lower, 0.025 ** (1 / 480), places=9)
        self.assertEqual(upper, 1.0)

    def test_garbled_counts_fail(self):
        for count, total in ((3, 2), (-1, 10), (1.5, 10), (1, 0), ("1", 10), (True, 10)):
            with self.assertRaises(ValueError, msg=f"{count!r} of {total!r}"):
                spur_yield.binomial_interval(count, total)


class Summary(unittest.TestCase):
    def test_worst_seeds_in_either_order(self):
        rows = [row(1, -56.0, dnl=0.31, image=-72.0), row(2, -54.9, dnl=0.22, image=-68.5), row(3, -55.5)]
        for order in (rows, rows[::-1]):
            found = spur_yield.summarize(order)
            self.assertEqual((found["seeds"], found["above"]), (3, 1))
            self.assertAlmostEqual(found["share"], 1 / 3)
            self.assertEqual((found["worst_spur_dbc"], found["worst_spur_seed"]), (-54.9, 2))
            self.assertEqual(found["worst_spur_trim"], (14, 15))
            self.assertEqual((found["worst_dnl_lsb"], found["worst_dnl_seed"]), (0.31, 1))
            self.assertEqual((found["worst_image_dbc"], found["worst_image_seed"]), (-68.5, 2))
            self.assertEqual(found["interval"], spur_yield.binomial_interval(1, 3))

    def test_spur_at_the_limit_is_not_above(self):
        self.assertEqual(spur_yield.summarize([row(1, -55.0), row(2, -55.01)])["above"], 0)

    def test_empty_tone_bin_is_no_tone(self):
        found = spur_yield.summarize([row(1, -math.inf, image=-math.inf), row(2, -56.0)])
        self.assertEqual((found["worst_spur_dbc"], found["worst_spur_seed"], found["above"]), (-56.0, 2, 0))

    def test_garbled_rows_fail(self):
        for rows in ([], [row(1, math.nan)], [row(1, -56.0), row(1, -57.0)], [row(1, -56.0, dnl=math.inf)],
                     [row(1, math.inf)], [row(1, -56.0, image=math.nan)]):
            with self.assertRaises(ValueError, msg=str(rows)):
                spur_yield.summarize(rows)


if __name__ == "__main__":
    unittest.main()
