"""Supply-ramp calibration decks, post script and record"""

import importlib.util
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import supply_ramp_post  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("supply_ramp_cal", ROOT / "scripts" / "supply_ramp_cal.py")
supply_ramp_cal = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(supply_ramp_cal)

BENCH = (ROOT / "benches" / "cal.sp").read_text()


def level(step):
    return (step + 0.5) / 128


def values(**changes):
    given = {"level_a_before": level(70), "level_b_before": level(60), "level_a_after": level(62),
             "level_b_after": level(64), "probe_done_before": 1.0, "probe_restarted": 0.0, "probe_done_after": 1.0,
             "calibrated": 1.62, "pin_diff_max": 0.6, "inner_diff_max": 1e-4, "inner_cm_max": 5e-3,
             "inner_i_integral": 0.0, "inner_q_integral": 0.0, "sine_window": 9 / 8.125e6,
             "bias_release": 0.700, "bias_first": 0.7099, "bias_last": 0.710}
    # A at code 9, moved 7 steps down from 70 to 62 in probe steps of 1/32 LSB, and B at midscale
    given |= {f"code_a{bit}": 1.62 * (bit in (0, 3)) for bit in range(5)}
    given |= {f"code_b{bit}": 1.62 * (bit == 4) for bit in range(5)}
    given |= {f"first_code_{channel}{bit}": 1.62 * (bit == 4) for channel in "ab" for bit in range(5)}
    return given | changes


class Decks(unittest.TestCase):
    def test_both_decks_from_the_bench(self):
        for name, replacements in supply_ramp_cal.VARIANTS.items():
            deck = supply_ramp_cal.rewrite(BENCH, replacements)
            self.assertIn("vdd vdd 0 pwl(0 0 {ramp} {vdd})", deck.splitlines(), name)
            self.assertNotIn("vdd vdd 0 pwl(0 0 5n {vdd})", deck)
            self.assertIn(".meas tran bias_release find v(vbn) at={enable_start}", deck)
            # every other line of the bench is kept
            kept = [line for line in BENCH.splitlines() if not any(line in old.splitlines() for old in replacements)]
            self.assertTrue(set(kept) <= set(deck.splitlines()), name)

    def test_schedule(self):
        ramp = supply_ramp_cal.rewrite(BENCH, supply_ramp_cal.VARIANTS["ramp"])
        # the enable just after the clock edge at 1 us, the copy's reset 14 periods later
        self.assertIn("enable_start={first_rise+40*period+10n}", ramp)
        self.assertIn("cal_start={first_rise+54*period+10n} cal_end={first_rise+102*period}", ramp)
        settled = supply_ramp_cal.rewrite(BENCH, supply_ramp_cal.VARIANTS["settled"])
        # a restart at 141 periods puts the enable 19 periods on, 3.01 us after the ramp's end
        self.assertIn("restart=3525n", settled)
        self.assertIn("enable_start={first_rise+19*period+10n}", settled)
        self.assertIn("{period} 40)", settled)

    def test_missing_line_fails(self):
        changed = BENCH.replace("vdd vdd 0 pwl(0 0 5n {vdd})", "vdd vdd 0 pwl(0 0 10n {vdd})")
        with self.assertRaisesRegex(ValueError, "0 copies of the lines to replace"):
            supply_ramp_cal.rewrite(changed, supply_ramp_cal.VARIANTS["ramp"])

    def test_repeated_line_fails(self):
        changed = BENCH.replace("vdd vdd 0 pwl(0 0 5n {vdd})", "vdd vdd 0 pwl(0 0 5n {vdd})\nvdd vdd 0 pwl(0 0 5n {vdd})")
        with self.assertRaisesRegex(ValueError, "2 copies"):
            supply_ramp_cal.rewrite(changed, supply_ramp_cal.VARIANTS["settled"])

    def test_changed_line_relied_on_fails(self):
        changed = BENCH.replace(".tran 2n {tstop} uic", ".tran 1n {tstop} uic")
        with self.assertRaisesRegex(ValueError, "rely on"):
            supply_ramp_cal.rewrite(changed, supply_ramp_cal.VARIANTS["ramp"])


class Post(unittest.TestCase):
    def test_ramp_run_after_only(self):
        found = supply_ramp_post.figures(values(level_a_before=0.0, probe_done_before=0.0), 1.62, "ramp")
        self.assertEqual((found["trim_a"], found["trim_b"]), (9, 16))
        self.assertAlmostEqual(found["offset_a_after_lsb"], -1.5 / 32, places=9)
        self.assertAlmostEqual(found["offset_b_after_lsb"], 0.5 / 32, places=9)
        self.assertNotIn("offset_a_before_lsb", found)
        self.assertNotIn("trim_disagreement_lsb", found)
        # vbn 10 mV low at the enable and 0.1 mV low at the first vote
        self.assertAlmostEqual(found["bias_release_mv"], -10.0, places=6)
        self.assertAlmostEqual(found["bias_vote_mv"], -0.1, places=6)

    def test_settled_run_checks_both_readings(self):
        found = supply_ramp_post.figures(values(), 1.62, "settled")
        self.assertAlmostEqual(found["offset_a_before_lsb"], 6.5 / 32, places=9)
        # A: 6.5/32 at code 16 moved down 7 steps of 0.239 predicts -1.4665, against -1.5/32
        self.assertAlmostEqual(found["trim_disagreement_lsb"], abs(-1.5 / 32 - (6.5 / 32 - 7 * 0.239)), places=9)

    def test_unfinished_probe_fails(self):
        with self.assertRaisesRegex(ValueError, "not finished"):
            supply_ramp_post.figures(values(probe_done_after=0.0), 1.62, "ramp")
        with self.assertRaisesRegex(ValueError, "not finished"):
            supply_ramp_post.figures(values(probe_done_before=0.0), 1.62, "settled")

    def test_unknown_run_fails(self):
        with self.assertRaisesRegex(ValueError, "no run"):
            supply_ramp_post.figures(values(), 1.62, "ramped")


class Record(unittest.TestCase):
    def test_known_post_log(self):
        found = supply_ramp_cal.post_values(CASES / "supply_ramp_post.log")
        self.assertEqual((found["trim_a"], found["trim_b"]), (13, 18))
        self.assertAlmostEqual(found["offset_a_after_lsb"], -0.1406)
        self.assertAlmostEqual(found["bias_release_mv"], -4.25)
        self.assertAlmostEqual(found["analysis_cpu_s"], 414.2)

    def test_garbled_code_fails(self):
        with self.assertRaisesRegex(ValueError, "not a code"):
            supply_ramp_cal.post_values(CASES / "supply_ramp_post_garbled.log")

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(ValueError, "bias_vote_mv"):
            supply_ramp_cal.post_values(CASES / "supply_ramp_post_missing.log")
        with self.assertRaisesRegex(ValueError, "missing"):
            supply_ramp_cal.post_values(CASES / "no_such.log")

    def test_cpu_time(self):
        self.assertAlmostEqual(supply_ramp_cal.cpu_seconds(CASES / "supply_ramp_cpu.txt"), 1532.76, places=6)
        with self.assertRaisesRegex(ValueError, "user and system"):
            supply_ramp_cal.cpu_seconds(CASES / "supply_ramp_cpu_garbled.txt")

    def test_table_names_the_seeds_that_differ(self):
        run = supply_ramp_cal.post_values(CASES / "supply_ramp_post.log")
        found = {("ss_cold", 1, "ramp"): run, ("ss_cold", 1, "settled"): run,
                 ("ss_cold", 2, "ramp"): run, ("ss_cold", 2, "settled"): run | {"trim_b": 17}}
        rows, differ = supply_ramp_cal.table(found)
        self.assertEqual(differ, ["ss_cold seed 2"])
        self.assertIn("| ss_cold | 2 | settled | 13 | 17 | -0.1406 | +0.0156 | -4.25 | -0.031 | 6.9 |", rows)

    def test_offset_change_between_the_runs(self):
        run = supply_ramp_cal.post_values(CASES / "supply_ramp_post.log")
        found = {("ss_hot", 1, "ramp"): run, ("ss_hot", 1, "settled"): run | {"offset_b_after_lsb": -0.0156},
                 ("ss_hot", 2, "ramp"): run | {"offset_a_after_lsb": -0.1094}, ("ss_hot", 2, "settled"): run}
        self.assertAlmostEqual(supply_ramp_cal.offset_change(found), 0.0312, places=9)

    def test_margin_to_a_code_boundary(self):
        run = supply_ramp_cal.post_values(CASES / "supply_ramp_post.log")
        found = {("ss_cold", 1, "ramp"): run | {"offset_a_before_lsb": 0.0},
                 ("ss_cold", 1, "settled"): run | {"offset_a_before_lsb": 0.0469, "offset_b_before_lsb": 0.2188},
                 ("ss_cold", 2, "settled"): run | {"offset_a_before_lsb": -0.1094, "offset_b_before_lsb": 0.1406}}
        # B of seed 1 lies 0.0202 under the boundary at one step; the ramp run is not read
        self.assertAlmostEqual(supply_ramp_cal.boundary_margin(found, 0.239), 0.0202, places=9)

    def test_settled_run_needs_its_first_reading(self):
        with self.assertRaisesRegex(ValueError, "offset_a_before_lsb"):
            supply_ramp_cal.post_values(CASES / "supply_ramp_post.log", supply_ramp_cal.FIGURES + supply_ramp_cal.BEFORE)

    def test_table_without_a_pair_fails(self):
        run = supply_ramp_cal.post_values(CASES / "supply_ramp_post.log")
        with self.assertRaisesRegex(ValueError, "lacks one"):
            supply_ramp_cal.table({("ss_hot", 1, "ramp"): run})


if __name__ == "__main__":
    unittest.main()
