"""Block figures for the real-number model"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import blocks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 1.2 / 256


class Edges(unittest.TestCase):
    def test_rising_edges_only(self):
        time = np.arange(9) * 1e-9
        values = np.array([0, 0, 1.8, 1.8, 0, 0, 0.9, 1.8, 0])
        np.testing.assert_allclose(blocks.rising_edges(time, values, 0.9), [1.5e-9, 6e-9])

    def test_garbled_record_fails(self):
        with self.assertRaises(ValueError):
            blocks.rising_edges(np.arange(3), np.array([0, np.nan, 1]), 0.5)
        with self.assertRaises(ValueError):
            blocks.rising_edges(np.arange(3), np.arange(4), 0.5)


class Coarse(unittest.TestCase):
    def test_known_crossings_and_gain(self):
        # readings at -4 and +4 LSB of inputs that cross zero at the given distance from the threshold
        crossing = np.array([-1.2, -0.05, 0.8])
        gain = np.array([1.9, 2.0, 2.1])
        below = gain * LSB * (-4 - crossing)
        above = gain * LSB * (4 - crossing)
        found, slope = blocks.coarse_crossings(below, above, 4, LSB)
        np.testing.assert_allclose(found, crossing, atol=1e-12)
        np.testing.assert_allclose(slope, gain, rtol=1e-12)

    def test_swapped_readings_fail(self):
        below = 2 * LSB * np.array([-4.0, -3.0])
        above = 2 * LSB * np.array([4.0, 5.0])
        with self.assertRaisesRegex(ValueError, "rise"):
            blocks.coarse_crossings(above, below, 4, LSB)

    def test_crossing_outside_the_readings_fails(self):
        with self.assertRaisesRegex(ValueError, "cross"):
            blocks.coarse_crossings(2 * LSB * np.array([1.0]), 2 * LSB * np.array([9.0]), 4, LSB)

    def test_garbled_readings_fail(self):
        with self.assertRaises(ValueError):
            blocks.coarse_crossings([np.nan], [1.0], 4, LSB)
        with self.assertRaises(ValueError):
            blocks.coarse_crossings([-1.0, -1.0], [1.0], 4, LSB)


class TrimDirection(unittest.TestCase):
    def test_rising_shift_passes_and_falling_fails(self):
        shift = (np.arange(32) - 15.5) * 0.24
        blocks.check_trim_direction(shift)
        with self.assertRaisesRegex(ValueError, "higher input"):
            blocks.check_trim_direction(-shift)
        flat = shift.copy()
        flat[20] = flat[19]
        with self.assertRaisesRegex(ValueError, "higher input"):
            blocks.check_trim_direction(flat)
        with self.assertRaises(ValueError):
            blocks.check_trim_direction(shift[:31])


class Array(unittest.TestCase):
    def test_lines_in_any_order(self):
        trips, couplings, wrong = blocks.parse_array((CASES / "array_log.txt").read_text(), 3)
        np.testing.assert_allclose(trips, [3.0, -1.5, 0.25])
        np.testing.assert_allclose(couplings, [0.71, 0.70, 0.69])
        np.testing.assert_array_equal(wrong, [0, 0, 1])

    def test_missing_garbled_and_repeated_lines_fail(self):
        with self.assertRaisesRegex(ValueError, "3 of 4"):
            blocks.parse_array((CASES / "array_log.txt").read_text(), 4)
        with self.assertRaisesRegex(ValueError, "comparator 2"):
            blocks.parse_array((CASES / "array_log_garbled.txt").read_text(), 3)
        with self.assertRaisesRegex(ValueError, "twice"):
            blocks.parse_array((CASES / "array_log_repeated.txt").read_text(), 3)

    def test_offsets_at_the_pins(self):
        trips = np.array([3.0, -1.0, 1.0, 5.0])
        couplings = np.array([0.5, 0.5, 1.0, 0.4])
        # pins: 1.5, -0.5, 1.0, 2.0
        mean, sigma = blocks.offset_statistics(trips, couplings)
        self.assertAlmostEqual(mean, 1.0)
        self.assertAlmostEqual(sigma, math.sqrt((0.25 + 2.25 + 0 + 1) / 3))
        self.assertEqual((mean, sigma), blocks.offset_statistics(trips[::-1], couplings[::-1]))

    def test_bad_offsets_fail(self):
        with self.assertRaises(ValueError):
            blocks.offset_statistics([1.0], [0.7])
        with self.assertRaises(ValueError):
            blocks.offset_statistics([1.0, 2.0], [0.7, -0.7])
        with self.assertRaises(ValueError):
            blocks.offset_statistics([1.0, np.nan], [0.7, 0.7])


class Estimates(unittest.TestCase):
    def test_sampling_instant_on_a_ramp(self):
        # 27 mV/ns through zero at 13.65 ns, 1.62 mV held: 60 ps later
        self.assertAlmostEqual(blocks.sampling_instant(13.65e-9, 27e6, 1.62e-3), 13.71e-9, delta=1e-15)
        self.assertAlmostEqual(blocks.sampling_instant(13.65e-9, 27e6, -1.62e-3), 13.59e-9, delta=1e-15)
        with self.assertRaises(ValueError):
            blocks.sampling_instant(13.65e-9, -27e6, 1.62e-3)

    def test_kt_over_c(self):
        # 100 fF at 300 K: sqrt(2 kT/C) = 287.8 uV, and it scales with sqrt(T / C)
        self.assertAlmostEqual(blocks.kt_over_c_uv(100e-15, 26.85), 287.8, delta=0.1)
        self.assertAlmostEqual(blocks.kt_over_c_uv(400e-15, 26.85), 143.9, delta=0.1)
        with self.assertRaises(ValueError):
            blocks.kt_over_c_uv(0.0, 27)
        with self.assertRaises(ValueError):
            blocks.kt_over_c_uv(100e-15, -300)


class ChannelFronts(unittest.TestCase):
    def test_known_fronts(self):
        # gains 0.98 and 0.99, offsets 0.5 and -0.2 mV, instants 40 ps early and 60 ps late on 27 mV/ns
        gains, instants = blocks.channel_fronts(
            offset=[0.5e-3, -0.2e-3], ramp=[0.5e-3 - 0.98 * 27e6 * 40e-12, -0.2e-3 + 0.99 * 27e6 * 60e-12],
            plus=[0.5e-3 + 0.98 * 0.3, -0.2e-3 + 0.99 * 0.3], minus=[0.5e-3 - 0.98 * 0.3, -0.2e-3 - 0.99 * 0.3],
            rate=27e6, level=0.3)
        self.assertEqual(gains.round(6).tolist(), [0.98, 0.99])
        self.assertAlmostEqual(instants[0], -40e-12, delta=1e-16)
        self.assertAlmostEqual(instants[1], 60e-12, delta=1e-16)

    def test_sigmas_in_either_order(self):
        for order in (slice(None), slice(None, None, -1)):
            skew, gain = blocks.channel_mismatch(np.array([0.99, 1.01])[order], np.array([-1e-12, 1e-12])[order])
            self.assertAlmostEqual(skew, 2 ** 0.5, places=9)
            self.assertAlmostEqual(gain, 0.02 / 2 ** 0.5, places=9)

    def test_garbled_fronts_fail(self):
        good = dict(offset=[0, 0], ramp=[0, 0], plus=[0.3, 0.3], minus=[-0.3, -0.3], rate=27e6, level=0.3)
        for change in ({"plus": [0.3, np.nan]}, {"plus": [0.3]}, {"minus": [0.3, 0.3]}, {"rate": 0},
                       {"offset": [0], "ramp": [0], "plus": [0.3], "minus": [-0.3]}):
            with self.assertRaises(ValueError, msg=str(change)):
                blocks.channel_fronts(**(good | change))
        with self.assertRaises(ValueError):
            blocks.channel_mismatch([1.0], [0.0])


class ParameterFile(unittest.TestCase):
    def test_written_file_reads_back(self):
        values = {name: 0.001 * index - 0.05 for index, name in enumerate(blocks.NAMES)}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.txt"
            blocks.write_params(path, values, ["schematic"])
            found = blocks.read_params(path)
        self.assertEqual(list(found), blocks.NAMES)
        for name in blocks.NAMES:
            self.assertAlmostEqual(found[name], values[name], places=9)

    def test_case_with_comments_and_blank_lines(self):
        found = blocks.read_params(CASES / "model_params_good.txt")
        self.assertEqual(len(found), len(blocks.NAMES))
        self.assertAlmostEqual(found["temp_c"], 0.01)

    def test_incomplete_set_is_not_written(self):
        values = {name: 0.0 for name in blocks.NAMES[1:]}
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(ValueError, "lsb_mv"):
                blocks.write_params(Path(folder) / "p.txt", values)
            values["lsb_mv"] = math.nan
            with self.assertRaisesRegex(ValueError, "lsb_mv"):
                blocks.write_params(Path(folder) / "p.txt", values)

    def test_bad_files_fail(self):
        for case, message in (("model_params_repeated.txt", "twice"), ("model_params_missing.txt", "core_gain"),
                              ("model_params_nan.txt", "zc_error_1"), ("model_params_garbled.txt", "zc_error_5"),
                              ("no_such_file.txt", "missing")):
            with self.subTest(case=case), self.assertRaisesRegex(ValueError, message):
                blocks.read_params(CASES / case)


if __name__ == "__main__":
    unittest.main()
