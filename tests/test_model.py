"""Real-number model and its runner"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from measure import adc  # noqa: E402
import run_model  # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
RUNNER = ROOT / "model" / "run_model.py"
AMPLITUDE_LSB = 0.6 * 10 ** (-1 / 20) / adc.LSB


def edited(folder, changes=None, drop=None, extra=None):
    """A copy of the nominal parameter file with some values changed, one line left out or one added."""
    changes = changes or {}
    lines = []
    for line in NOMINAL.read_text().splitlines():
        name = line.split("=")[0].strip()
        if name == drop:
            continue
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    if extra:
        lines.append(extra)
    path = Path(folder) / "model_params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(text):
    """The 'name = value' lines that the runner prints."""
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


class ParameterFile(unittest.TestCase):
    def test_nominal_file_reads(self):
        found = run_model.read_parameters(NOMINAL)
        self.assertEqual(len(found), 91)
        self.assertEqual(found["core_gain"], 14)
        self.assertAlmostEqual(found["trim_shift_17"] - found["trim_shift_16"], 0.239)

    def test_missing_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(run_model.ModelError, "zc_error_7"):
                run_model.read_parameters(edited(folder, drop="zc_error_7"))

    def test_repeated_name_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(run_model.ModelError, "twice"):
                run_model.read_parameters(edited(folder, extra="core_gain = 15"))

    def test_garbled_values_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for value in ("fourteen", "1_4", "nan", "14 mV", ""):
                with self.assertRaises(run_model.ModelError, msg=value):
                    run_model.read_parameters(edited(folder, changes={"core_gain": value}))
            with self.assertRaisesRegex(run_model.ModelError, "not 'name = value'"):
                run_model.read_parameters(edited(folder, extra="core_gain 14"))
            with self.assertRaisesRegex(run_model.ModelError, "unknown"):
                run_model.read_parameters(edited(folder, extra="core_gian = 14"))
            with self.assertRaisesRegex(run_model.ModelError, "positive"):
                run_model.read_parameters(edited(folder, changes={"coarse_gain": "-2"}))

    def test_missing_file_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.read_parameters(ROOT / "tests" / "cases" / "no_such_file.txt")


class Records(unittest.TestCase):
    def write(self, folder, rows, header="code chan"):
        path = Path(folder) / "record.txt"
        path.write_text("\n".join([header] + [f"{code} {channel}" for code, channel in rows]) + "\n")
        return path

    def test_record_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            codes, channels = run_model.read_record(self.write(folder, [(10, 0), (250, 1), (0, 0)]), 3)
        self.assertEqual(codes.tolist(), [10, 250, 0])
        self.assertEqual(channels.tolist(), [0, 1, 0])

    def test_bad_records_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for rows, samples, header in (([(10, 0), (11, 1)], 3, "code chan"),
                                          ([(10, 1), (11, 0)], 2, "code chan"),
                                          ([(10, 0), ("x", 1)], 2, "code chan"),
                                          ([(10, 0), (256, 1)], 2, "code chan"),
                                          ([(10, 0), (11, 1)], 2, "chan code")):
                with self.assertRaises(run_model.ModelError, msg=str(rows)):
                    run_model.read_record(self.write(folder, rows, header), samples)


class Worst(unittest.TestCase):
    @staticmethod
    def row(seed, spur, dnl, sfdr, missing=0):
        return {"seed": seed, "cal_trim_a": seed, "cal_trim_b": seed + 1, "half_rate_spur_dbc": spur,
                "dnl_max_lsb": dnl, "inl_max_lsb": dnl / 2, "missing_codes": missing, "sfdr_nyquist_dbc": sfdr,
                "image_tone_dbc": spur - 10 * seed}

    def test_worst_seed_in_either_order(self):
        first, second = self.row(1, -60.0, 0.45, 58.0, 1), self.row(2, -54.0, 0.30, 66.0)
        for table in ([first, second], [second, first]):
            found = run_model.summary(table)
            self.assertEqual(found["half_rate_spur_dbc"], -54.0)
            self.assertEqual(found["half_rate_spur_seed"], 2)
            self.assertEqual((found["half_rate_spur_trim_a"], found["half_rate_spur_trim_b"]), (2, 3))
            self.assertEqual(found["half_rate_spur_misses"], 1)
            self.assertEqual(found["dnl_max_lsb"], 0.45)
            self.assertEqual(found["dnl_seed"], 1)
            self.assertEqual(found["inl_max_lsb"], 0.225)
            self.assertEqual(found["missing_codes"], 1)
            self.assertEqual(found["sfdr_nyquist_dbc"], 58.0)
            self.assertEqual((found["image_tone_dbc"], found["image_tone_seed"]), (-70.0, 1))

    def test_garbled_seed_fails(self):
        with self.assertRaises(run_model.ModelError):
            run_model.summary([self.row(1, math.nan, 0.3, 60.0), self.row(2, -60.0, 0.3, 60.0)])
        with self.assertRaises(run_model.ModelError):
            run_model.summary([])


class HalfRateSpur(unittest.TestCase):
    """Two channels whose transitions differ by a known amount, without mismatch, against the arithmetic
    of the half-rate spur: a difference d gives a tone of amplitude d / 2 at fs/2."""

    difference = 0.287

    def test_known_channel_difference(self):
        expected = 20 * math.log10(self.difference / (AMPLITUDE_LSB * math.sqrt(2)))
        self.assertAlmostEqual(expected, -55.0, delta=0.05)
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            shifts = {f"trim_shift_{code}": f"{(code - 16) * self.difference:.5f}" for code in range(32)}
            parameters = edited(folder, changes=shifts)
            run_model.compile_model(folder)
            for trim_a, trim_b in ((16, 17), (17, 16)):
                run_model.run_bench(folder, parameters, 0, trim_a, trim_b)
                codes, channels = run_model.read_record(folder / "sine_nominal.txt", run_model.LONG_SAMPLES)
                spur = adc.spur_dbc(codes, run_model.SINE_CYCLES, run_model.LONG_SAMPLES // 2)
                self.assertAlmostEqual(spur, expected, delta=0.5)

                # the channel with the higher code reads lower by the difference
                higher = channels == (1 if trim_b > trim_a else 0)
                fit = adc.sine_fit(codes, run_model.SINE_CYCLES)
                angle = 2 * math.pi * run_model.SINE_CYCLES * np.arange(len(codes)) / len(codes)
                residual = codes - fit[0] * np.sin(angle + fit[1])
                self.assertAlmostEqual(residual[~higher].mean() - residual[higher].mean(), self.difference,
                                       delta=0.03)


class ImageTone(unittest.TestCase):
    """Channel gain and skew drawn large, against the arithmetic of the interleaving image: gain errors g and
    skews t of the two channels give a tone at fs/2 - fin of |(g_a - g_b) / 2 + j pi fin (t_a - t_b)| against
    the signal."""

    def test_drawn_mismatch_gives_its_image(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            parameters = edited(folder, changes={"channel_skew_sigma_ps": "30", "channel_gain_sigma": "0.002"})
            run_model.compile_model(folder)
            run_model.run_bench(folder, parameters, 2)
            table = run_model.read_calibration(folder / "calibration.txt", 2)
            frequency = run_model.SINE_CYCLES / (run_model.LONG_SAMPLES * run_model.PERIOD_NS * 1e-9)
            for row in table:
                figures = run_model.seed_figures(folder, row)
                self.assertNotEqual(row["skew_a_ps"], row["skew_b_ps"])
                ratio = abs((row["gain_error_a"] - row["gain_error_b"]) / 2
                            + 1j * math.pi * frequency * (row["skew_a_ps"] - row["skew_b_ps"]) * 1e-12)
                self.assertGreater(20 * math.log10(ratio), -66, "the drawn mismatch is too small to test")
                self.assertAlmostEqual(figures["image_tone_dbc"], 20 * math.log10(ratio), delta=1.0)


class Runner(unittest.TestCase):
    """The whole runner on the nominal parameter file, once."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        print("test_model: whole model run on the nominal parameters, about half a CPU minute", file=sys.stderr)
        cls.result = subprocess.run([sys.executable, str(RUNNER), str(NOMINAL), cls.folder.name],
                                    capture_output=True, text=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_runs_and_prints_every_figure(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr[-3000:])
        found = figures(self.result.stdout)
        names = ["half_rate_spur_dbc", "dnl_max_lsb", "missing_codes", "sfdr_nyquist_dbc", "sndr_64_db",
                 "half_rate_spur_seed", "half_rate_spur_misses", "half_rate_spur_trim_a", "half_rate_spur_trim_b",
                 "dnl_seed", "inl_max_lsb", "sndr_4096_db", "image_tone_dbc", "image_tone_seed"]
        self.assertEqual(list(found), names)
        self.assertTrue(all(math.isfinite(value) for value in found.values()))

        # nominal core: small DNL, no missing code, SNDR near the ideal quantizer's at the 64-sample phase
        self.assertLess(found["dnl_max_lsb"], 0.5)
        self.assertEqual(found["missing_codes"], 0)
        period = 25e-9
        instant = 4 * period + 0.55e-9 + 12.7e-9
        phase = 2 * math.pi * 13 / 64 * instant / period
        ideal = adc.ideal_sndr_db(0.6 * 10 ** (-1 / 20), phase, 64, 13)
        self.assertAlmostEqual(found["sndr_64_db"], ideal, delta=1.5)
        self.assertGreater(found["sndr_4096_db"], 45)
        self.assertLess(found["sndr_4096_db"], 50)

    def test_seed_table(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr[-3000:])
        lines = (Path(self.folder.name) / "seeds.txt").read_text().splitlines()
        self.assertEqual(lines[0].split(), run_model.SEED_COLUMNS)
        rows = [dict(zip(run_model.SEED_COLUMNS, map(float, line.split()))) for line in lines[1:]]
        self.assertEqual([row["seed"] for row in rows], list(range(1, 21)))
        shifts = run_model.read_parameters(NOMINAL)
        step = shifts["trim_shift_17"] - shifts["trim_shift_16"]
        for row in rows:
            for channel in "ab":
                # the residual is the transition at code 16 moved by the trim to the code found
                code = int(row[f"cal_trim_{channel}"])
                moved = row[f"cal_before_{channel}_lsb"] + shifts[f"trim_shift_{code}"] - shifts["trim_shift_16"]
                self.assertAlmostEqual(row[f"cal_residual_{channel}_lsb"], moved, delta=2e-4)

                # the search leaves each channel under midscale by at most one step, give or take its noise
                self.assertGreater(row[f"cal_residual_{channel}_lsb"], -step - 0.15)
                self.assertLess(row[f"cal_residual_{channel}_lsb"], 0.15)
        found = figures(self.result.stdout)
        spurs = [row["half_rate_spur_dbc"] for row in rows]
        self.assertAlmostEqual(found["half_rate_spur_dbc"], max(spurs), delta=1e-3)
        self.assertEqual(found["half_rate_spur_misses"], sum(spur > -55 for spur in spurs))


class RunnerFailures(unittest.TestCase):
    def test_interpolation_error_shows_in_dnl(self):
        # comparators 8 to 24 set the codes while the coarse flash is within its 8 LSB of overlap
        with tempfile.TemporaryDirectory() as folder:
            parameters = edited(folder, changes={"zc_error_13": "0.7"})
            result = subprocess.run([sys.executable, str(RUNNER), str(parameters), folder, "--seeds", "1"],
                                    capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr[-3000:])
        self.assertGreater(figures(result.stdout)["dnl_max_lsb"], 0.5)

    def test_missing_name_stops_the_run(self):
        with tempfile.TemporaryDirectory() as folder:
            parameters = edited(folder, drop="core_gain")
            result = subprocess.run([sys.executable, str(RUNNER), str(parameters), folder],
                                    capture_output=True, text=True)
            self.assertFalse((Path(folder) / run_model.BENCH).exists())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("core_gain", result.stderr)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
