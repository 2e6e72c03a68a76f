"""Datasheet collector"""

import importlib.util
import math
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


class Values(unittest.TestCase):

    def test_reads_every_row(self):
        rows = datasheet.read_values(CASES / "values_good.csv")
        self.assertEqual(len(rows), 5)
        self.assertEqual(rows[4][:3], ("comparator_offset", "ss_hot, sigma of 5 samples", 0.0663))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_values(CASES / "values_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_values(CASES / "no_such_values.csv")

    def test_wrong_header_fails(self):
        with self.assertRaises(ValueError):
            datasheet.read_values(CASES / "array_log.txt")


class YieldSummary(unittest.TestCase):

    def test_reads_commit_and_rows(self):
        commit, started, rows = datasheet.read_yield(CASES / "spur_yield_summary.md")
        self.assertEqual((commit, started), ("abc1234", "2026-01-01 10:00 UTC"))
        self.assertEqual(len(rows), 3)
        self.assertTrue(rows[2].startswith("| tt | 1000 | 1 |"))

    def test_other_file_fails(self):
        for name in ("corners_summary.md", "no_such_summary.md"):
            with self.assertRaises(ValueError, msg=name):
                datasheet.read_yield(CASES / name)


class Places(unittest.TestCase):

    def test_corner_of_each_form(self):
        self.assertEqual(datasheet.corner_of("tt"), "tt")
        self.assertEqual(datasheet.corner_of("tt sample 3"), "tt")
        self.assertEqual(datasheet.corner_of("ss_hot, sigma of 5 samples"), "ss_hot")
        self.assertEqual(datasheet.corner_of("ff_cold"), "ff_cold")

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            datasheet.corner_of("nokit_hot")

    def test_seed_count(self):
        self.assertEqual(datasheet.seed_count(["tt sample 1", "tt sample 2", "tt sample 3"]), 3)
        self.assertEqual(datasheet.seed_count(["ss_hot, sigma of 5 samples"]), 5)
        self.assertEqual(datasheet.seed_count(["tt"]), 0)


class Worst(unittest.TestCase):

    def test_largest_under_a_maximum_in_both_orders(self):
        self.assertEqual(datasheet.worst([0.1, 0.3], {"max": 0.35}), 0.3)
        self.assertEqual(datasheet.worst([0.3, 0.1], {"max": 0.35}), 0.3)

    def test_smallest_above_a_minimum_in_both_orders(self):
        self.assertEqual(datasheet.worst([47.9, 48.5], {"min": 42}), 47.9)
        self.assertEqual(datasheet.worst([48.5, 47.9], {"min": 42}), 47.9)

    def test_largest_magnitude_without_a_limit(self):
        self.assertEqual(datasheet.worst([-0.5, 0.2], {}), -0.5)
        self.assertEqual(datasheet.worst([0.2, -0.5], {}), -0.5)


class CornersSummary(unittest.TestCase):

    def test_reads_both_parts_and_every_seed(self):
        summary = datasheet.read_corners_summary(CASES / "corners_summary.md")
        self.assertEqual(summary["commit"], "1234abc")
        self.assertEqual(len(summary["parts"]["converter"]), 3)
        self.assertEqual([row[2] for row in summary["parts"]["cal"]], [0.0312, 0.0938])
        self.assertEqual([seed for seed, _ in summary["seeds"]], ["1", "2"])

    def test_runs_without_calibration_fail(self):
        text = (CASES / "corners_summary.md").read_text()
        cut = CASES.parent / "corners_cut.tmp.md"
        cut.write_text(text[:text.find("## Calibration")])
        try:
            self.assertEqual(set(datasheet.read_corners_summary(cut)["parts"]), {"converter"})
            with self.assertRaises(ValueError):
                datasheet.read_corners([cut])
        finally:
            cut.unlink()

    def test_later_summary_replaces_its_part(self):
        found = datasheet.read_corners([CASES / "corners_summary.md", CASES / "corners_cal_only.md"])
        self.assertEqual(found["converter"]["commit"], "1234abc")
        self.assertEqual(found["cal"]["commit"], "5678def")
        self.assertEqual(len(found["cal"]["seeds"]), 2)
        found = datasheet.read_corners([CASES / "corners_cal_only.md", CASES / "corners_summary.md"])
        self.assertEqual(found["cal"]["commit"], "1234abc")


class CalibrationSeed(unittest.TestCase):

    def test_figures_of_a_passing_seed(self):
        seed = datasheet.calibration_seed("5", "cal_post: seed 5, trim codes A 16 and B 15, offsets before -0.0781 "
                                          "and +0.1094 LSB, after -0.0781 and -0.1094 LSB; trim_disagreement_lsb = 0.0202")
        self.assertEqual((seed["trim_a"], seed["trim_b"]), (16, 15))
        self.assertEqual(seed["mismatch"], "0.0313")
        self.assertEqual(seed["check"], "0.0202")
        self.assertFalse(seed["failed"])

    def test_seed_that_failed_its_check(self):
        seed = datasheet.calibration_seed("16", "cal_post: seed 16, trim codes A 15 and B 15, offsets before +0.1406 "
                                          "and +0.0781 LSB, after -0.2344 and -0.1406 LSB;cal_post: the offsets before "
                                          "and after calibration disagree by 0.136 LSB; trim_disagreement_lsb = 0.1360")
        self.assertTrue(seed["failed"])
        self.assertEqual(seed["mismatch"], "0.0938")
        self.assertEqual(seed["check"], "0.1360, fails")

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            datasheet.calibration_seed("3", "cal_post: seed 3, trim codes A and B")


class SourceTag(unittest.TestCase):

    def tag(self, run, bench="converter", netlist="schematic"):
        return datasheet.source_tag(CASES / "source_tag" / run, bench, netlist)

    def test_core_alone_extracted(self):
        self.assertEqual(self.tag("core"), "schematic + extracted core")

    def test_a_block_extracted_at_one_corner_beside_the_core_fails(self):
        self.assertEqual(datasheet.extracted_cells(CASES / "source_tag" / "blocks", "converter"),
                         {"interp_core", "comparator"})
        with self.assertRaises(ValueError):
            self.tag("blocks")

    def test_nothing_extracted(self):
        self.assertEqual(self.tag("schematic"), "schematic")
        self.assertEqual(self.tag("core", bench="no_such_bench"), "schematic")

    def test_a_block_extracted_without_the_core_fails(self):
        with self.assertRaises(ValueError):
            self.tag("no_core")

    def test_model_logic_and_own_extraction(self):
        self.assertEqual(self.tag("core", bench="model"), "model")
        self.assertEqual(self.tag("core", bench="calbench"), "logic")
        self.assertEqual(self.tag("core", netlist="layout"), "extracted")


class Statuses(unittest.TestCase):

    def test_rows_and_stretch_notes(self):
        report = {"checks": {"spec": {"items": [
            {"name": "dnl", "status": "pass"},
            {"name": "comparator_offset", "status": "fail", "pending": "0.066 against 0.058"}],
            "notes": ["stretch row sfdr_nyquist, missed on the schematic: 55.264 dBc (at least 60) at tt"]}}}
        found = datasheet.statuses_of(report)
        self.assertEqual(found["dnl"], "met")
        self.assertEqual(found["comparator_offset"], "missed, open item")
        self.assertEqual(found["sfdr_nyquist"], "missed (stretch)")


class Spectrum(unittest.TestCase):

    def test_full_scale_sine_reads_zero_dbfs(self):
        n = np.arange(4096)
        codes = 127.5 + 127.0 * np.sin(2 * math.pi * 401 * n / 4096)
        frequency, level, cycles = datasheet.spectrum_db(codes)
        self.assertEqual(cycles, 401)
        self.assertAlmostEqual(level[401], 20 * math.log10(127 / 128), places=3)
        self.assertAlmostEqual(frequency[401], 401 / 4096)


if __name__ == "__main__":
    unittest.main()
