"""Common-mode settling measurement of the preamp bench"""

import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "preamp.sp"
CASE = ROOT / "tests" / "cases" / "preamp_cm_ringing.sp"
FIGURES = ("cm_step_mv", "cm_settle_ns", "cm_overshoot_pct", "cm_overshoots", "cm_decay_ratio")


def bench_lines():
    text = BENCH.read_text()
    start = text.index("* common-mode levels before")
    end = text.index("\n", text.index("print cm_step_mv")) + 1
    return text[start:end]


def measure(**params):
    deck = CASE.read_text().replace("* measurement lines of the bench\n", bench_lines())
    for name, value in params.items():
        deck, count = re.subn(rf"\b{name}=[^ \n]+", f"{name}={value}", deck, count=1)
        if count != 1:
            raise KeyError(name)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "case.sp"
        path.write_text(deck)
        run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                             timeout=120)
    output = run.stdout + run.stderr
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = (\S+)$", output, re.MULTILINE)
        if found:
            figures[name] = float(found.group(1))
    return figures, output


def expected(rate, freq):
    # error -exp(-rate t) cos(2 pi freq t): extrema a half period apart shrink by exp(-rate / (2 freq))
    omega = 2 * math.pi * freq
    first = (math.pi - math.atan(rate / omega)) / omega
    overshoot = math.exp(-rate * first) * math.cos(math.atan(rate / omega))
    ratio = math.exp(-rate / (2 * freq))
    swings = 0
    while overshoot * ratio ** swings > 0.01:
        swings += 1
    time = np.arange(0, 19.9e-9, 1e-13)
    outside = np.exp(-rate * time) * np.abs(np.cos(omega * time)) > 0.01
    settle = time[outside][-1] * 1e9
    return settle, 100 * overshoot, swings, ratio


class CommonModeSettling(unittest.TestCase):
    def check(self, figures, settle, overshoot, swings, ratio):
        self.assertAlmostEqual(figures["cm_step_mv"], 14.0, places=3)
        self.assertAlmostEqual(figures["cm_settle_ns"], settle, delta=0.015)
        self.assertAlmostEqual(figures["cm_overshoot_pct"], overshoot, delta=0.05)
        self.assertEqual(figures["cm_overshoots"], swings)
        self.assertAlmostEqual(figures["cm_decay_ratio"], ratio, delta=0.002)

    def test_known_ringing(self):
        print("preamp cm: known ringing")
        figures, _ = measure(on_rate="1e9", on_freq="300e6", off_rate="1e9", off_freq="300e6")
        settle, overshoot, swings, ratio = expected(1e9, 300e6)
        self.assertAlmostEqual(overshoot, 21.61, places=2)
        self.assertEqual(swings, 2)
        self.check(figures, settle, overshoot, swings, ratio)

    def test_worse_edge_in_either_order(self):
        print("preamp cm: worse edge first, then second")
        slow, fast = ("0.6e9", "250e6"), ("1.8e9", "250e6")
        worse = expected(0.6e9, 250e6)
        self.assertGreater(worse[0], expected(1.8e9, 250e6)[0])
        for on, off in ((slow, fast), (fast, slow)):
            figures, _ = measure(on_rate=on[0], on_freq=on[1], off_rate=off[0], off_freq=off[1])
            self.check(figures, *worse)

    def test_no_ringing(self):
        print("preamp cm: monotonic settling")
        figures, _ = measure(on_rate="1e9", on_freq="1", off_rate="1e9", off_freq="1")
        self.check(figures, math.log(100), 0.0, 0, 0.0)

    def test_step_swapped_in_sign(self):
        print("preamp cm: falling first edge")
        figures, _ = measure(step="-0.014")
        self.assertAlmostEqual(figures["cm_step_mv"], -14.0, places=3)
        self.assertAlmostEqual(figures["cm_overshoot_pct"], expected(1e9, 300e6)[1], delta=0.05)

    def test_missing_step_fails(self):
        print("preamp cm: no step")
        figures, output = measure(step="0")
        self.assertNotIn("cm_settle_ns", figures)
        self.assertIn("Error", output)


if __name__ == "__main__":
    unittest.main()
