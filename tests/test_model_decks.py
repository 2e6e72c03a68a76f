"""The model bench's decks taken from the project's benches"""

import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Loaded by its path, since the folder model/ holds the model itself
_SPEC = importlib.util.spec_from_file_location("model_bench_command", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model)

DECK = """* a bench deck
.include ../netlist/fine_unit.spice
.include ../netlist/interp_core.spice
xcore a b interp_core
.end
"""


class FromBench(unittest.TestCase):
    def deck(self, netlist_text):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "bench.sp"
            bench.write_text(DECK)
            netlist = Path(folder) / "cells.spice"
            netlist.write_text(netlist_text)
            return model.from_bench(bench, netlist)

    def test_level_held_by_the_netlist_is_left_out(self):
        lines = self.deck("* extracted\n.SUBCKT interp_core a b\n.ends\n")
        self.assertEqual(lines[:3], ["* a bench deck", ".include HEADER", ".include NETLIST"])
        self.assertIn(".include ROOT/netlist/fine_unit.spice", lines)
        self.assertFalse(any("interp_core.spice" in line for line in lines))
        self.assertEqual(lines[-2:], ["xcore a b interp_core", ".end"])

    def test_level_not_in_the_netlist_comes_from_the_repository(self):
        lines = self.deck(".subckt preamp a b\n.ends\n")
        self.assertIn(".include ROOT/netlist/interp_core.spice", lines)
        self.assertIn(".include ROOT/netlist/fine_unit.spice", lines)

    def test_core_deck_is_the_core_bench(self):
        self.assertEqual(model.BENCH_DECKS["core"], ROOT / "benches" / "core.sp")
        self.assertFalse((model.DECKS / "core.sp").exists())


if __name__ == "__main__":
    unittest.main()
