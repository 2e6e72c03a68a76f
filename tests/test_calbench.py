"""Calibration logic bench runner"""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import calbench  # noqa: E402

BENCH_OUTPUT = """cal_ctrl_bench: case code_sweep: 6431 checks, 3 failed, FAIL
cal_ctrl_bench: FAIL noisy_comparator at 25.0 ns: 90 of 2000 searches end off the noise-free code, more than 80
cal_ctrl_bench: 216388 checks in 92635 clock periods
failures = 12
cal_ctrl_bench.sv:151: $finish called at 2315853550 (1ps)
"""


class ResultLine(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(calbench.result_line(BENCH_OUTPUT, "failures"), 12)

    def test_reads_the_named_line_only(self):
        text = "reset_unknown_outputs = 5\nfailures = 0\n"
        self.assertEqual(calbench.result_line(text, "reset_unknown_outputs"), 5)
        self.assertEqual(calbench.result_line(text, "failures"), 0)

    def test_missing_line_fails(self):
        cut = BENCH_OUTPUT.replace("failures = 12\n", "")
        with self.assertRaisesRegex(calbench.BenchError, "no line 'failures = N'"):
            calbench.result_line(cut, "failures")

    def test_garbled_values_fail(self):
        for value in ["12x", "-1", "1.5", "", "twelve", "nan"]:
            with self.subTest(value=value):
                with self.assertRaisesRegex(calbench.BenchError, "cannot read"):
                    calbench.result_line(f"failures = {value}\n", "failures")

    def test_repeated_line_fails(self):
        with self.assertRaisesRegex(calbench.BenchError, "2 lines"):
            calbench.result_line("failures = 0\nfailures = 3\n", "failures")


class Runner(unittest.TestCase):
    def bench(self, folder, body):
        source = Path(folder) / "probe.sv"
        source.write_text(f"module probe;\n    initial begin\n{body}\n    end\nendmodule\n")
        return calbench.compile_bench(folder, "probe", [source])

    def test_bench_result_is_read(self):
        with tempfile.TemporaryDirectory() as folder:
            compiled = self.bench(folder, '        $display("failures = 7");\n        $finish;')
            text, cpu = calbench.run_bench(folder, compiled, [])
            self.assertEqual(calbench.result_line(text, "failures"), 7)
            self.assertGreaterEqual(cpu, 0.0)
            self.assertTrue((Path(folder) / "probe.log").is_file())

    def test_fatal_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            compiled = self.bench(folder, '        $fatal(1, "stopped");')
            with self.assertRaisesRegex(calbench.BenchError, "exited with status"):
                calbench.run_bench(folder, compiled, [])

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(calbench.BenchError, "iverilog failed"):
                self.bench(folder, "        this is not verilog;")


if __name__ == "__main__":
    unittest.main()
