"""Trim history bench decks and comparison"""

import importlib.util
import struct
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

_SPEC = importlib.util.spec_from_file_location("trim_history", ROOT / "scripts" / "trim_history.py")
trim_history = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(trim_history)

DECK = "\n".join(
    [".model cal_rtl d_cosim simulation=\"ivlng\" sim_args=[\"./cosim1\"]"]
    + [f"avolt_ta{bit}_r real_ta{bit}_r ta{bit}_r to_supply" for bit in range(5)]
    + [".options klu bypass=1", ".save chan fine_a16", ".control", "run", "rusage all", "quit", ".endc"]
)


def raw_file(folder, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path = Path(folder) / "test.raw"
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


class DeckTest(unittest.TestCase):
    def test_search_drives_each_bit(self):
        deck = trim_history.build_deck(DECK, trim_history.SCHEDULES["search"], "/x/cal_bench.vvp", "s.raw")
        sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vbench_ta")}
        self.assertEqual(len(sources), 5)
        # code 16 then 8: bit 4 falls at rise 30, bit 3 rises there
        self.assertTrue(sources["vbench_ta4"].startswith("vbench_ta4 ta4_r 0 pwl(0 {vdd} {first_rise+30*period"))
        self.assertTrue(sources["vbench_ta3"].startswith("vbench_ta3 ta3_r 0 pwl(0 0 {first_rise+30*period"))
        self.assertIn("+0.2n} 0)", sources["vbench_ta4"])
        # bit 0 rises at rise 57 only
        self.assertIn("57*period", sources["vbench_ta0"])
        self.assertNotIn("48*period", sources["vbench_ta0"])
        self.assertIn("avolt_ta0_r real_ta0_r ta0_logic to_supply", deck)
        self.assertIn('sim_args=["/x/cal_bench.vvp"]', deck)
        self.assertIn("write s.raw", deck)

    def test_direct_changes_once(self):
        deck = trim_history.build_deck(DECK, trim_history.SCHEDULES["direct"], "/x/v", "d.raw", options="reltol=1e-4")
        self.assertEqual(deck.count("57*period+20p}"), 5)
        self.assertNotIn("30*period", deck)
        self.assertIn(".options klu bypass=1 reltol=1e-4", deck)

    def test_unknown_deck_fails(self):
        with self.assertRaises(ValueError):
            trim_history.build_deck(DECK.replace("avolt_ta2_r", "avolt_other"), [(0, 16)], "/x/v", "r.raw")
        with self.assertRaises(ValueError):
            trim_history.build_deck(DECK, [(0, 16), (30, 40)], "/x/v", "r.raw")


class RawTest(unittest.TestCase):
    def test_known_values(self):
        with tempfile.TemporaryDirectory() as folder:
            path = raw_file(folder, ["time", "v(a_samp)", "v(xpath_a.g2p)"],
                            [(0.0, 1.8, 0.9), (1e-9, 0.0, 0.8), (2e-9, 1.8, 0.7)])
            data = trim_history.read_raw(path)
        self.assertEqual(sorted(data), ["a_samp", "time", "xpath_a.g2p"])
        self.assertAlmostEqual(trim_history.spice_data.sample(data["time"], data["xpath_a.g2p"], [0.5e-9])[0], 0.85)
        falls = trim_history.crossings(data["time"], data["a_samp"], 0.9, rising=False)
        rises = trim_history.crossings(data["time"], data["a_samp"], 0.9, rising=True)
        self.assertEqual(len(falls), 1)
        self.assertAlmostEqual(falls[0], 0.5e-9)
        self.assertAlmostEqual(rises[0], 1.5e-9)

    def test_cut_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = raw_file(folder, ["time", "v(a)"], [(0.0, 1.0)], points=3)
            with self.assertRaises(ValueError):
                trim_history.read_raw(path)

    def test_no_binary_section_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "text.raw"
            path.write_text("Title: test\nNo. Variables: 1\n")
            with self.assertRaises(ValueError):
                trim_history.read_raw(path)

    def test_time_outside_fails(self):
        with self.assertRaises(ValueError):
            trim_history.spice_data.sample([0.0, 1.0], [0.0, 1.0], [2.0])


if __name__ == "__main__":
    unittest.main()
