#!/usr/bin/env python3
"""Real-number model runner"""

import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, blocks, linearity  # noqa: E402

USAGE = "usage: run_model.py PARAMS_FILE RUN_FOLDER [--seeds N]"

# Sources in compile order: the package first, the calibration logic as it is
SOURCES = ["model/model_parameters.sv", "model/channel_toggle.sv", "model/track_hold.sv", "model/trim_array.sv",
           "model/reference_bank.sv", "model/coarse_flash.sv", "model/fine_channel.sv",
           "model/overlap_correction.sv", "model/needle_interp_model.sv", "model/model_bench.sv", "rtl/cal_ctrl.sv"]
BENCH = "model_bench.vvp"

SEEDS = 20
LONG_SAMPLES = 4096
SINE_CYCLES = 819
NYQUIST_CYCLES = 2047
SHORT_SAMPLES, SHORT_CYCLES = 64, 13
PER_CODE = 32
RAMP_SAMPLES = 258 * PER_CODE
MID_CODE = 16
TRIM_CODES = 32
PERIOD_NS = 25.0

# The specification's limit on the half-rate spur, for the count of seeds that miss it
SPUR_LIMIT_DBC = -55.0

POSITIVE = ["lsb_mv", "core_gain", "coarse_gain"]
NOT_NEGATIVE = ["comparator_offset_sigma_mv", "comparator_noise_uv", "sampling_noise_uv"]

CALIBRATION_COLUMNS = ["seed", "trim_a", "trim_b", "before_a_lsb", "before_b_lsb", "residual_a_lsb",
                       "residual_b_lsb", "gain_error_a", "gain_error_b", "skew_a_ps", "skew_b_ps"]
SEED_COLUMNS = ["seed", "cal_trim_a", "cal_trim_b", "cal_before_a_lsb", "cal_before_b_lsb", "cal_residual_a_lsb",
                "cal_residual_b_lsb", "gain_error_a", "gain_error_b", "skew_a_ps", "skew_b_ps", "half_rate_spur_dbc",
                "image_tone_dbc", "sndr_db", "dnl_max_lsb", "inl_max_lsb", "missing_codes", "sfdr_nyquist_dbc"]


class ModelError(Exception):
    pass


def progress(text):
    print(f"run_model: {text}", file=sys.stderr, flush=True)


def read_parameters(path):
    """Every parameter of the model once, as a plain number, inside the range that the model can use."""
    try:
        found = blocks.read_params(path)
    except ValueError as error:
        raise ModelError(str(error)) from None
    for name in POSITIVE:
        if found[name] <= 0:
            raise ModelError(f"{path}: {name} = {found[name]} must be positive")
    for name in NOT_NEGATIVE:
        if found[name] < 0:
            raise ModelError(f"{path}: {name} = {found[name]} must not be negative")
    if not 0.01 < found["sample_delay_ns"] < PERIOD_NS - 2:
        raise ModelError(f"{path}: sample_delay_ns = {found['sample_delay_ns']} lies outside the model's period")
    return found


def compile_model(folder):
    """Compile the model and its bench into the run folder."""
    command = ["iverilog", "-g2012", "-s", "model_bench", "-o", str(folder / BENCH)] + [str(ROOT / name)
                                                                                        for name in SOURCES]
    progress("compile " + " ".join(command))
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not on the path") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        progress(result.stderr.strip())


def run_bench(folder, parameter_file, seeds, trim_a=MID_CODE, trim_b=MID_CODE, first_seed=1):
    """Run the compiled bench in the run folder and return its CPU seconds; every line it prints goes to stderr."""
    command = ["vvp", "-n", BENCH, f"+params={Path(parameter_file).resolve()}", f"+seeds={seeds}",
               f"+sine_cycles={SINE_CYCLES}", f"+nyquist_cycles={NYQUIST_CYCLES}", f"+per_code={PER_CODE}",
               f"+trim_a={trim_a}", f"+trim_b={trim_b}", f"+first_seed={first_seed}"]
    progress(f"run {' '.join(command)} in {folder}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines = []
    try:
        with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True) as process:
            for line in process.stdout:
                lines.append(line.rstrip())
                print(line.rstrip(), file=sys.stderr, flush=True)
            status = process.wait()
    except FileNotFoundError:
        raise ModelError("vvp is not on the path") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        raise ModelError(f"vvp exited with status {status}")
    if not any(line.startswith("model_bench: done") for line in lines):
        raise ModelError("the bench did not reach its end")
    return cpu


def read_record(path, samples):
    """Codes and channels (1 for channel B) of a record; channel A must take the even samples."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != ["code", "chan"]:
        raise ModelError(f"{path} does not begin with the header 'code chan'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 2 or not all(word.isdigit() for word in words):
            raise ModelError(f"{path}, line {number}: not a code and a channel: {line!r}")
        rows.append([int(word) for word in words])
    if len(rows) != samples:
        raise ModelError(f"{path} holds {len(rows)} samples, not {samples}")
    data = np.array(rows, dtype=int)
    codes, channels = data[:, 0], data[:, 1]
    if codes.max() > adc.CODES - 1:
        raise ModelError(f"{path} holds a code above {adc.CODES - 1}")
    if np.any(channels != np.arange(samples) % 2):
        raise ModelError(f"{path}: the channels do not alternate with channel A on the even samples")
    return codes, channels


def read_calibration(path, seeds, first_seed=1):
    """Trim codes and midscale offsets of each seed, in seed order."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != CALIBRATION_COLUMNS:
        raise ModelError(f"{path} does not begin with the header '{' '.join(CALIBRATION_COLUMNS)}'")
    table = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}, line {number}: not numbers: {line!r}") from None
        if len(values) != len(CALIBRATION_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}, line {number}: expected {len(CALIBRATION_COLUMNS)} numbers: {line!r}")
        row = dict(zip(CALIBRATION_COLUMNS, values))
        for name in ("seed", "trim_a", "trim_b"):
            row[name] = int(row[name])
        if not (0 <= row["trim_a"] < TRIM_CODES and 0 <= row["trim_b"] < TRIM_CODES):
            raise ModelError(f"{path}, line {number}: a trim code outside 0 to {TRIM_CODES - 1}")
        table.append(row)
    if [row["seed"] for row in table] != list(range(first_seed, first_seed + seeds)):
        raise ModelError(f"{path} does not hold seeds {first_seed} to {first_seed + seeds - 1} in order")
    return table


def seed_figures(folder, calibration):
    """Figures of one seed from its calibration row and its three records."""
    seed = calibration["seed"]
    sine, _ = read_record(folder / f"sine_seed{seed:02d}.txt", LONG_SAMPLES)
    nyquist, _ = read_record(folder / f"nyquist_seed{seed:02d}.txt", LONG_SAMPLES)
    ramp, _ = read_record(folder / f"ramp_seed{seed:02d}.txt", RAMP_SAMPLES)
    found = {"seed": seed, "cal_trim_a": calibration["trim_a"], "cal_trim_b": calibration["trim_b"]}
    for channel in "ab":
        found[f"cal_before_{channel}_lsb"] = calibration[f"before_{channel}_lsb"]
        found[f"cal_residual_{channel}_lsb"] = calibration[f"residual_{channel}_lsb"]
        found[f"gain_error_{channel}"] = calibration[f"gain_error_{channel}"]
        found[f"skew_{channel}_ps"] = calibration[f"skew_{channel}_ps"]
    found["half_rate_spur_dbc"] = adc.spur_dbc(sine, SINE_CYCLES, LONG_SAMPLES // 2)
    found["image_tone_dbc"] = adc.spur_dbc(sine, SINE_CYCLES, LONG_SAMPLES // 2 - SINE_CYCLES)
    found["sndr_db"] = adc.sndr_db(sine, SINE_CYCLES)
    found |= linearity.figures(ramp)
    found["sfdr_nyquist_dbc"] = adc.sfdr_db(nyquist, NYQUIST_CYCLES)
    return found


def worst(table, name, highest):
    """The row of the seed with the highest (or lowest) value of a figure; the first of equal ones."""
    if not table:
        raise ModelError("no seeds to pick from")
    values = [row[name] for row in table]
    if any(math.isnan(value) for value in values):
        raise ModelError(f"a seed's {name} is not a number")
    index = int(np.argmax(values) if highest else np.argmin(values))
    return table[index]


def summary(table):
    """Figures over the seeds, worst first."""
    spur = worst(table, "half_rate_spur_dbc", highest=True)
    differential = worst(table, "dnl_max_lsb", highest=True)
    image = worst(table, "image_tone_dbc", highest=True)
    return {"half_rate_spur_dbc": spur["half_rate_spur_dbc"],
            "dnl_max_lsb": differential["dnl_max_lsb"],
            "missing_codes": worst(table, "missing_codes", highest=True)["missing_codes"],
            "sfdr_nyquist_dbc": worst(table, "sfdr_nyquist_dbc", highest=False)["sfdr_nyquist_dbc"],
            "half_rate_spur_seed": spur["seed"],
            "half_rate_spur_misses": sum(row["half_rate_spur_dbc"] > SPUR_LIMIT_DBC for row in table),
            "half_rate_spur_trim_a": spur["cal_trim_a"],
            "half_rate_spur_trim_b": spur["cal_trim_b"],
            "dnl_seed": differential["seed"],
            "image_tone_dbc": image["image_tone_dbc"],
            "image_tone_seed": image["seed"],
            "inl_max_lsb": worst(table, "inl_max_lsb", highest=True)["inl_max_lsb"]}


def write_seeds(path, table):
    lines = [" ".join(SEED_COLUMNS)]
    for row in table:
        lines.append(" ".join(f"{row[name]:.4f}" if isinstance(row[name], float) else str(row[name])
                              for name in SEED_COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def arguments(argv):
    """Parameter file, run folder and number of seeds from the command line."""
    words = list(argv)
    seeds = SEEDS
    if "--seeds" in words:
        index = words.index("--seeds")
        try:
            seeds = int(words[index + 1])
        except (IndexError, ValueError):
            raise ModelError(USAGE) from None
        if seeds < 1:
            raise ModelError("--seeds needs at least one seed")
        del words[index:index + 2]
    if len(words) != 2:
        raise ModelError(USAGE)
    return Path(words[0]), Path(words[1]), seeds


def main(argv):
    parameter_file, folder, seeds = arguments(argv)
    read_parameters(parameter_file)
    progress(f"parameters of {parameter_file} checked")
    if seeds != SEEDS:
        progress(f"{seeds} seeds instead of {SEEDS}: the figures are not those of the specification's rows")
    folder.mkdir(parents=True, exist_ok=True)

    # Compile and run
    compile_model(folder)
    started = time.time()
    cpu = run_bench(folder, parameter_file, seeds)
    progress(f"model run took {cpu:.1f} CPU s ({time.time() - started:.1f} s of wall time)")

    # Measure every seed
    table = [seed_figures(folder, row) for row in read_calibration(folder / "calibration.txt", seeds)]
    write_seeds(folder / "seeds.txt", table)
    progress(f"per-seed figures in {folder / 'seeds.txt'}")
    figures = summary(table)

    # Measure the records without mismatch at the middle trim codes
    short, _ = read_record(folder / "short_nominal.txt", SHORT_SAMPLES)
    sine, _ = read_record(folder / "sine_nominal.txt", LONG_SAMPLES)
    figures["sndr_64_db"] = adc.sndr_db(short, SHORT_CYCLES)
    figures["sndr_4096_db"] = adc.sndr_db(sine, SINE_CYCLES)

    order = ["half_rate_spur_dbc", "dnl_max_lsb", "missing_codes", "sfdr_nyquist_dbc", "sndr_64_db",
             "half_rate_spur_seed", "half_rate_spur_misses", "half_rate_spur_trim_a", "half_rate_spur_trim_b",
             "dnl_seed", "inl_max_lsb", "sndr_4096_db", "image_tone_dbc", "image_tone_seed"]
    for name in order:
        value = figures[name]
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, ValueError) as error:
        raise SystemExit(f"run_model: {error}")
