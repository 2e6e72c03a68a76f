"""Make targets of the README on a clean tree"""

import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# What each step's recipe runs
STEPS = {
    "netlist": re.compile(r"^\s*xschem -n ", re.MULTILINE),
    "rtl": re.compile(r"^\s*iverilog ", re.MULTILINE),
    "layout": re.compile(r"magic -dnull -noconsole .*layout/(\$name|\w+)\.tcl"),
    "reduced": re.compile(r"scripts/reduce_extracted\.py"),
}

# Steps that a run of each target needs. Every bench of the macro simulates the interpolation core
# extracted, so a target that simulates the macro needs the layout; each such target also builds the
# reduced extractions of the trim array first; the calibration bench co-simulates the logic.
NEEDS = {
    "typical": {"netlist", "layout", "reduced"},
    "test": set(),
    "core": {"netlist", "layout"},
    "layout": {"netlist", "layout"},
    "reduced": {"netlist", "layout", "reduced"},
    "corners": {"netlist", "rtl", "layout", "reduced"},
    "crossed": {"netlist", "layout", "reduced"},
    "cal": {"netlist", "rtl", "layout", "reduced"},
    "model": {"netlist", "layout", "reduced"},
    "yield": {"netlist", "layout", "reduced"},
    "calbench": set(),
    "flow": set(),
    "signoff": {"netlist", "rtl", "layout", "reduced"},
    "datasheet": set(),
    "supply-ramp": {"netlist", "rtl", "layout", "reduced"},
    "trim-history": {"rtl"},
}


def readme_targets(text):
    """The make targets that the README's use section names, in order, without repeats."""
    match = re.search(r"^## Use\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("the README has no use section")
    found = re.findall(r"^    make ([\w-]+)\s*$|`make ([\w-]+)`", match.group(1), re.MULTILINE)
    targets = []
    for block, inline in found:
        name = block or inline
        if name not in targets:
            targets.append(name)
    if not targets:
        raise ValueError("the README's use section names no make target")
    return targets


def steps_run(dry_run):
    return {step for step, pattern in STEPS.items() if pattern.search(dry_run)}


class CleanTree(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # copy the files that git tracks or would track, so no build folder is left
        listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                                cwd=ROOT, capture_output=True, check=True).stdout.decode().split("\0")
        cls.folder = tempfile.TemporaryDirectory()
        cls.tree = Path(cls.folder.name)
        for name in filter(None, listed):
            source = ROOT / name
            if source.is_file():
                target = cls.tree / name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(source, target)
        if (cls.tree / "build").exists():
            raise RuntimeError("the copy holds a build folder")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def dry_run(self, target):
        result = subprocess.run(["make", "-n", target], cwd=self.tree, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, f"make -n {target}: {result.stderr}")
        return result.stdout

    def test_every_readme_target_builds_what_it_needs(self):
        targets = readme_targets((ROOT / "README.md").read_text())
        print(f"make targets of the README: {' '.join(targets)}")
        for target in targets:
            with self.subTest(target=target):
                self.assertIn(target, NEEDS, f"make {target} is in the README but not in this test's table")
                missing = NEEDS[target] - steps_run(self.dry_run(target))
                self.assertFalse(missing, f"make {target} on a clean tree does not build {', '.join(sorted(missing))}")

    def test_a_target_without_its_layout_is_caught(self):
        # the typical target as it stood before it depended on the drawn blocks
        makefile = self.tree / "Makefile"
        text = makefile.read_text()
        self.assertIn("\ntypical: netlist rtl reduced\n", text)
        patched = self.tree / "Makefile.nolayout"
        patched.write_text(text.replace("\ntypical: netlist rtl reduced\n", "\ntypical: netlist rtl\n"))
        result = subprocess.run(["make", "-n", "-f", patched.name, "typical"], cwd=self.tree, capture_output=True,
                                text=True, check=True)
        self.assertEqual(steps_run(result.stdout), {"netlist", "rtl"})


class Reading(unittest.TestCase):
    def test_targets_in_blocks_and_in_text(self):
        text = "# x\n\n## Use\n\nRun it:\n\n    make typical\n\nor `make cal`, then `make typical`.\n\n## Next\n    make no\n"
        self.assertEqual(readme_targets(text), ["typical", "cal"])

    def test_missing_section_fails(self):
        with self.assertRaises(ValueError):
            readme_targets("# x\n\n## Tools\n\n    make typical\n\n## Next\n")

    def test_section_without_targets_fails(self):
        with self.assertRaises(ValueError):
            readme_targets("# x\n\n## Use\n\nNothing to run.\n\n## Next\n")

    def test_steps_read_from_a_dry_run(self):
        dry_run = "xschem -n -s -q -x --tcl x -o build/netlist a.sch\niverilog -g2012 -o b c\necho done\n"
        self.assertEqual(steps_run(dry_run), {"netlist", "rtl"})


if __name__ == "__main__":
    unittest.main()
