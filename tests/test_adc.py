"""Converter measurement code"""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from measure import adc, spice_data  # noqa: E402
import converter_post  # noqa: E402

SAMPLES, CYCLES = 64, 13
N = np.arange(SAMPLES)
ANGLE = 2 * math.pi * CYCLES * N / SAMPLES


class Spectrum(unittest.TestCase):
    def test_harmonic_sets_sndr(self):
        codes = 100 * np.sin(ANGLE) + 1 * np.sin(3 * ANGLE) + 128
        self.assertAlmostEqual(adc.sndr_db(codes, CYCLES), 40.0, places=6)

    def test_half_rate_tone_counts_once(self):
        # a tone of amplitude C at fs/2 has power C**2, a sine of amplitude A has A**2 / 2
        codes = 100 * np.sin(ANGLE) + 1 * (-1.0) ** N
        expected = 10 * math.log10(1 / (100 ** 2 / 2))
        self.assertAlmostEqual(adc.spur_dbc(codes, CYCLES, SAMPLES // 2), expected, places=6)
        self.assertAlmostEqual(adc.sndr_db(codes, CYCLES), -expected, places=6)

    def test_sndr_agrees_with_fit_residual(self):
        codes = adc.ideal_codes(0.53 * np.sin(ANGLE + 0.7))
        amplitude, phase, offset = adc.sine_fit(codes, CYCLES)
        residual = codes - (amplitude * np.sin(ANGLE + phase) + offset)
        direct = 10 * math.log10(amplitude ** 2 / 2 / np.mean(residual ** 2))
        self.assertAlmostEqual(adc.sndr_db(codes, CYCLES), direct, places=6)

    def test_sfdr_picks_largest_spur_in_either_order(self):
        for first, second in ((0.5, 2.0), (2.0, 0.5)):
            codes = 100 * np.sin(ANGLE) + first * np.sin(2 * ANGLE) + second * np.sin(3 * ANGLE)
            self.assertAlmostEqual(adc.sfdr_db(codes, CYCLES), 20 * math.log10(100 / 2.0), places=6)

    def test_incoherent_record_fails(self):
        with self.assertRaises(ValueError):
            adc.sndr_db(np.sin(ANGLE), 16)

    def test_garbled_record_fails(self):
        codes = 100 * np.sin(ANGLE)
        codes[5] = np.nan
        with self.assertRaises(ValueError):
            adc.sndr_db(codes, CYCLES)


class Fit(unittest.TestCase):
    def test_phase_and_sign(self):
        amplitude, phase, offset = adc.sine_fit(100 * np.sin(ANGLE + 0.3) + 128, CYCLES)
        self.assertAlmostEqual(amplitude, 100, places=6)
        self.assertAlmostEqual(phase, 0.3, places=6)
        self.assertAlmostEqual(offset, 128, places=6)
        self.assertAlmostEqual(adc.sine_fit(100 * np.sin(ANGLE - 0.3), CYCLES)[1], -0.3, places=6)

    def test_ideal_quantizer_range(self):
        # -1 dBFS, 13 cycles in 64 samples: 47.9 to 51.3 dB depending on the phase
        amplitude = 0.6 * 10 ** (-1 / 20)
        values = [adc.ideal_sndr_db(amplitude, phase, SAMPLES, CYCLES) for phase in np.linspace(0, 2 * math.pi, 200)]
        self.assertGreater(min(values), 47.5)
        self.assertLess(max(values), 51.7)
        self.assertAlmostEqual(np.mean(values), 49.0, delta=0.8)

    def test_ideal_transitions(self):
        lsb = adc.LSB
        np.testing.assert_array_equal(adc.ideal_codes([-1e-9, 1e-9, lsb * 1.5, -0.7, 0.7]), [127, 128, 129, 0, 255])


class Decode(unittest.TestCase):
    @staticmethod
    def bits(ones, width):
        return [1] * ones + [0] * (width - ones)

    def test_overlap_correction(self):
        coarse = [self.bits(8, 15), self.bits(0, 15), self.bits(15, 15), self.bits(3, 15)]
        fine = [self.bits(17, 33), self.bits(4, 33), self.bits(33, 33), self.bits(9, 33)]
        # fine comparator 0 is the flag, so 17 ones give f = 16
        np.testing.assert_array_equal(adc.output_codes(coarse, fine), [128, 0, 255, 40])

    def test_wrong_widths_fail(self):
        with self.assertRaises(ValueError):
            adc.output_codes([self.bits(3, 14)], [self.bits(9, 33)])
        with self.assertRaises(ValueError):
            adc.output_codes([self.bits(3, 15)], [self.bits(9, 32)])

    def test_select_errors(self):
        one, two, none = [0, 1, 0, 0], [0, 1, 1, 0], [0, 0, 0, 0]
        self.assertEqual(adc.select_errors([True, False], [one, none]), 0)
        self.assertEqual(adc.select_errors([True, False], [two, one]), 2)
        self.assertEqual(adc.select_errors([False, True], [one, none]), 2)
        with self.assertRaises(ValueError):
            adc.select_errors([True], [one, none])

    def test_bubbles(self):
        self.assertEqual(adc.bubbles([[1, 1, 0, 0], [1, 0, 1, 0], [0, 0, 0, 0]]), 1)

    def test_threshold_and_garbage(self):
        np.testing.assert_array_equal(adc.thermometer([[1.7, 0.1, 0.95]], 0.9), [[1, 0, 1]])
        with self.assertRaises(ValueError):
            adc.thermometer([[1.7, np.nan]], 0.9)


class PostScript(unittest.TestCase):
    """A record written as the deck writes it, with known codes, read back by the post script."""

    period, first_rise, first, vdd = 25e-9, 0.55e-9, 4, 1.8
    doubled = -1

    def write(self, folder, codes, drop=None):
        samples = len(codes)
        log = [f"bench_period = {self.period}", f"bench_first_rise = {self.first_rise}", f"bench_first_period = {self.first}",
               f"bench_samples = {samples}", f"bench_cycles = {CYCLES}", "bench_amplitude = 0.53", f"bench_vdd = {self.vdd}"]
        (folder / "run.log").write_text("\n".join(line for line in log if not (drop and line.startswith(drop))) + "\n")
        names = ["chan"] + [f"coarse{k}" for k in range(15)] + [f"fine_a{j}" for j in range(33)] + [f"fine_b{j}" for j in range(33)]
        periods = self.first + samples + 4
        time = np.arange(0, periods * self.period, self.period / 4) + self.first_rise
        data = {name: np.zeros_like(time) for name in names}
        for index, code in enumerate(codes):
            period = self.first + index
            segment = min(15, max(0, (code + 8) // 16))
            fine = code - 16 * segment + 16
            channel = "b" if index % 2 else "a"
            quarter = lambda offset: slice(int(round((period + offset) * 4)), int(round((period + offset) * 4)) + 4)
            data["chan"][quarter(0)] = self.vdd * (channel == "b")
            for k in range(segment):
                data[f"coarse{k}"][quarter(1)] = self.vdd
            for j in range(fine + 1):
                data[f"fine_{channel}{j}"][quarter(2)] = self.vdd
        rows = np.column_stack([time] + [data[name] for name in names])
        header = "time " + " ".join(names)
        np.savetxt(folder / "converter.dat", rows, header=header, comments="")

        # bank A on while B samples, each bank selecting segment 8 while on
        bank_names = ["xdut.a_ref", "xdut.b_ref"] + [f"xdut.xfine_{c}.sel{k}" for c in "ab" for k in range(16)]
        banks = {name: np.zeros_like(time) for name in bank_names}
        for index in range(samples):
            quarter = slice(int(round((self.first + index) * 4)), int(round((self.first + index) * 4)) + 4)
            on = "a" if index % 2 else "b"
            banks[f"xdut.{on}_ref"][quarter] = self.vdd
            banks[f"xdut.xfine_{on}.sel{8 + (index == self.doubled)}"][quarter] = self.vdd
            if index == self.doubled:
                banks[f"xdut.xfine_{on}.sel8"][quarter] = self.vdd
        rows = np.column_stack([time] + [banks[name] for name in bank_names])
        np.savetxt(folder / "banks.dat", rows, header="time " + " ".join(bank_names), comments="")

    def test_known_codes_come_back(self):
        codes = adc.ideal_codes(0.53 * np.sin(ANGLE + 0.4)).astype(int)
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, codes)
            found, coarse, fine, channel, _ = converter_post.read_codes(folder)
        np.testing.assert_array_equal(found, codes)
        np.testing.assert_array_equal(channel, N % 2 == 1)

    def test_bank_selection(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, np.full(SAMPLES, 128))
            given = converter_post.read_codes(folder)[4]
            self.assertEqual(converter_post.bank_errors(folder, given), 0)
            self.doubled = 5
            self.write(folder, np.full(SAMPLES, 128))
            self.assertEqual(converter_post.bank_errors(folder, given), 1)

    def test_missing_parameter_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, np.full(SAMPLES, 128), drop="bench_cycles")
            with self.assertRaisesRegex(ValueError, "bench_cycles"):
                converter_post.read_codes(folder)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, np.full(SAMPLES, 128))
            text = (folder / "converter.dat").read_text().replace("fine_b7", "fine_bx", 1)
            (folder / "converter.dat").write_text(text)
            with self.assertRaisesRegex(ValueError, "fine_b7"):
                converter_post.read_codes(folder)

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, np.full(SAMPLES, 128))
            lines = (folder / "converter.dat").read_text().splitlines()
            lines[10] = lines[10].replace(" ", " x", 1)
            (folder / "converter.dat").write_text("\n".join(lines) + "\n")
            with self.assertRaisesRegex(ValueError, "not numbers"):
                converter_post.read_codes(folder)


class Sampling(unittest.TestCase):
    def test_outside_record_fails(self):
        with self.assertRaises(ValueError):
            spice_data.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


if __name__ == "__main__":
    unittest.main()
