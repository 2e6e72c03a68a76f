"""Calibration logic benches in Icarus: the self-checking bench around the model and the reset test"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_params_nominal.txt"

# Sources in compile order: the model's package first
MODEL_SOURCES = ["model/model_parameters.sv", "model/track_hold.sv", "model/trim_array.sv", "model/channel_toggle.sv",
                 "model/fine_channel.sv"]
BENCHES = [
    {"top": "cal_ctrl_bench", "sources": MODEL_SOURCES + ["rtl/cal_ctrl.sv", "benches/cal_ctrl_bench.sv"],
     "result": "failures", "arguments": [f"+params={PARAMETERS}"]},
    {"top": "cal_ctrl_reset", "sources": ["rtl/cal_ctrl.sv", "benches/cal_ctrl_reset.sv"],
     "result": "reset_unknown_outputs", "arguments": []},
]


class BenchError(Exception):
    pass


def progress(text):
    print(f"calbench: {text}", file=sys.stderr, flush=True)


def result_line(text, name):
    """The whole number of the one line 'name = N' in a bench's output."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$")
    values = [match[1].strip() for match in (pattern.match(line.strip()) for line in text.splitlines()) if match]
    if not values:
        raise BenchError(f"no line '{name} = N' in the output")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines '{name} = ...' in the output, not one")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"cannot read '{name} = {values[0]}' as a whole number")
    return int(values[0])


def compile_bench(folder, top, sources):
    """Compile a bench into the run folder and return the compiled file."""
    output = Path(folder) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(ROOT / source) for source in sources]
    progress("compile " + " ".join(command))
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on the path") from None
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top} with status {result.returncode}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        progress(result.stderr.strip())
    return output


def run_bench(folder, compiled, arguments):
    """Run a compiled bench in the run folder; return its output and CPU seconds, and keep its log there."""
    command = ["vvp", "-n", Path(compiled).name] + list(arguments)
    progress(f"run {' '.join(command)} in {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    try:
        with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True) as process:
            # Echo each line under the bench's name, so that only this script's own result lines stand bare
            label = f"{Path(compiled).stem}: "
            for line in process.stdout:
                line = line.rstrip("\n")
                lines.append(line)
                print(line if line.startswith(label) else label + line, file=sys.stderr, flush=True)
            status = process.wait()
    except FileNotFoundError:
        raise BenchError("vvp is not on the path") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = "\n".join(lines) + "\n"
    (Path(folder) / f"{Path(compiled).stem}.log").write_text(text)
    if status != 0:
        raise BenchError(f"vvp {Path(compiled).name} exited with status {status}")
    return text, cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "calbench")
    folder.mkdir(parents=True, exist_ok=True)

    # Compile both benches before running either
    compiled = [compile_bench(folder, bench["top"], bench["sources"]) for bench in BENCHES]

    # Run each bench and read its result line
    results = {}
    total = 0.0
    for bench, program in zip(BENCHES, compiled):
        text, cpu = run_bench(folder, program, bench["arguments"])
        total += cpu
        results[bench["result"]] = result_line(text, bench["result"])
        progress(f"{bench['top']}: {bench['result']} = {results[bench['result']]}, {cpu:.2f} CPU s")
    progress(f"bench_cpu_s = {total:.2f}")

    for bench in BENCHES:
        print(f"{bench['result']} = {results[bench['result']]}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        raise SystemExit(f"calbench: {error}")
