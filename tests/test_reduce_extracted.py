"""Merging parallel devices of an extracted netlist"""

import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reduce_extracted", ROOT / "scripts" / "reduce_extracted.py")
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)

# Two fingers of one pair transistor, the second drawn the other way round, a third finger on another gate,
# two MIM units and a parallel pair of wiring capacitors given in both orders
CELL = """* cell, extracted by Magic
.subckt cell a b g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.3 ps=3.0 w=1 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.0 as=0.4 ps=4.0 w=1.5 l=0.5
X2 a h b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=1 l=0.5
X3 g a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
X4 g a sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C0 a g 1e-15
C1 g a 2e-15
C2 b vss 3e-16
.ends cell
"""


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


class Merge(unittest.TestCase):
    def test_known_cell(self):
        found = elements(reduce_extracted.reduce_netlist(CELL))
        self.assertEqual(sorted(found), ["C0", "C2", "X0", "X2", "X3"])
        merged = dict(word.split("=") for word in found["X0"][6:])
        self.assertEqual(found["X0"][1:6], ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"])
        self.assertEqual((merged["w"], merged["l"], merged["nf"]), ("2.5", "0.5", "2"))
        # the reversed finger's source area joins the drain side
        self.assertEqual((merged["ad"], merged["as"], merged["pd"], merged["ps"]), ("0.5", "0.5", "5", "5"))
        self.assertEqual(found["X3"][-1], "m=2")
        self.assertEqual(found["C0"][3], "3e-15")

    def test_order_of_the_lines_does_not_matter(self):
        lines = CELL.splitlines()
        body = lines[2:-1]
        swapped = "\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n"
        first, second = elements(reduce_extracted.reduce_netlist(CELL)), elements(reduce_extracted.reduce_netlist(swapped))
        self.assertEqual(len(first), len(second))
        widths = sorted(float(dict(word.split("=") for word in words[6:])["w"]) for words in second.values()
                        if words[0].startswith("X") and "fet" in words[5])
        self.assertEqual(widths, [1.0, 2.5])
        self.assertEqual(sorted(words[3] for words in second.values() if words[0].startswith("C")), ["3e-15", "3e-16"])

    def test_small_couplings_go_to_ground(self):
        # 1 fF and 2 fF between a and g are under 5 fF, so each net gets 3 fF to vss; b to vss stays
        found = reduce_extracted.reduce_netlist(CELL, ground="vss", below=5e-15)
        capacitors = sorted((tuple(sorted(words[1:3])), words[3]) for words in elements(found).values()
                            if words[0].startswith("C"))
        self.assertEqual(capacitors, [(("a", "vss"), "3e-15"), (("b", "vss"), "3e-16"), (("g", "vss"), "3e-15")])
        kept = reduce_extracted.reduce_netlist(CELL, ground="vss", below=2e-15)
        self.assertIn((("a", "g"), "3e-15"), sorted((tuple(sorted(words[1:3])), words[3])
                                                     for words in elements(kept).values() if words[0].startswith("C")))

    def test_garbled_netlists_fail(self):
        for broken in (CELL.replace(" w=1.5 l=0.5", " l=0.5"), CELL.replace("w=1 l=0.5\nX1", "w=one l=0.5\nX1"),
                       CELL.replace(".ends cell\n", ""), CELL.replace("C2 b vss 3e-16", "C2 b vss"),
                       "* no subcircuit\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"):
            with self.assertRaises(ValueError):
                reduce_extracted.reduce_netlist(broken)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "scripts" / "reduce_extracted.py"),
                                     str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
