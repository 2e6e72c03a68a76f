"""Model bench: block decks at the corner, parameter file, real-number model"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import blocks, interp, spice_data, trim  # noqa: E402

DECKS = ROOT / "benches" / "model"

# Decks taken whole from the project's benches, so that the model measures the circuit that those benches
# judge. The core bench's levels are all needed: every other level moved the crossings by up to 0.021 LSB,
# and pulse sources with longer steps by 0.017 LSB (schematic, ss_cold).
BENCH_DECKS = {"core": ROOT / "benches" / "core.sp"}
_REPOSITORY_LEVEL = re.compile(r"^\.include \.\./netlist/(\w+)\.spice\s*$")
_SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
RUNNER = ROOT / "model" / "run_model.py"

# Longest first, two at once
ORDER = ["core", "comparator_array", "channels", "coarse", "trim", "sampling", "noise"]
MISMATCH_DECKS = ["comparator_array", "channels"]
PARALLEL = 2
MISMATCH_OFF = ".param MC_MM_SWITCH=0"
_ERROR = re.compile(r"^\s*Error\b")
_ANALYSIS = re.compile(r"Total analysis time \(seconds\) = (\S+)")


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set; run through signoff sim or signoff run")
    return {name: os.environ[name] for name in names}


def mismatch_header(header, folder):
    """A copy of the corner header with mismatch switched on, for the comparator array alone."""
    text = Path(header).read_text()
    if text.count(MISMATCH_OFF + "\n") != 1:
        raise ValueError(f"{header} does not hold '{MISMATCH_OFF}' exactly once")
    copy = Path(folder) / "header_mismatch.spice"
    copy.write_text(text.replace(MISMATCH_OFF + "\n", ".param MC_MM_SWITCH=1\n"))
    return copy


def from_bench(path, netlist):
    """A bench deck with the header and the netlist first, as the sign-off runs place them, its levels of the
    repository's netlist included from the repository, and any level that the netlist holds left out (the
    netlist holds interp_core as extracted from its layout, which the schematic level would replace)."""
    held = {name.lower() for name in _SUBCIRCUIT.findall(Path(netlist).read_text(errors="replace"))}
    lines = path.read_text().splitlines()
    deck = [lines[0], ".include HEADER", ".include NETLIST"]
    for line in lines[1:]:
        match = _REPOSITORY_LEVEL.match(line)
        if match and match[1].lower() in held:
            continue
        deck.append(f".include ROOT/netlist/{match[1]}.spice" if match else line)
    return deck


def prepare(name, folder, places):
    """The deck with its include lines pointed at the header, the netlist and the repository."""
    if name in BENCH_DECKS:
        source = from_bench(BENCH_DECKS[name], places["NETLIST"])
    else:
        source = (DECKS / f"{name}.sp").read_text().splitlines()
    lines = []
    for line in source:
        if line.startswith(".include "):
            target = line.split(None, 1)[1].strip()
            if target in places:
                target = places[target]
            elif target.startswith("ROOT/"):
                target = ROOT / target[len("ROOT/"):]
            else:
                raise ValueError(f"{name}.sp includes {target}, which the command does not place")
            if not Path(target).exists():
                raise ValueError(f"{name}.sp: {target} is missing")
            line = f".include {target}"
        lines.append(line)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")

    # Start ngspice as the sign-off runs do, in the kit's compatibility mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")


def run_all(run, places):
    """Run every deck with ngspice, at most PARALLEL at once; returns each deck's CPU seconds and the analysis seconds that ngspice reports."""
    waiting, running, cost = list(ORDER), {}, {}
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name = waiting.pop(0)
            folder = run / name
            deck_places = dict(places)
            if name in MISMATCH_DECKS:
                deck_places["HEADER"] = places["HEADER_MISMATCH"]
            prepare(name, folder, deck_places)
            log = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[process.pid] = (name, process, log)
            progress(f"{name} started")
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, process, log = running.pop(pid)
        log.close()
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        text = (run / name / f"{name}.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if _ERROR.match(line)]
        analysis = _ANALYSIS.findall(text)
        if process.returncode != 0 or errors or not analysis:
            for other, other_process, other_log in running.values():
                other_process.kill()
                other_log.close()
            detail = errors[0] if errors else f"exit status {process.returncode}"
            raise RuntimeError(f"deck {name} failed ({detail}); see {run / name / (name + '.log')}")
        cost[name] = (cpu, float(analysis[-1]))
        progress(f"{name} done: {cpu:.1f} CPU s; ngspice reports {float(analysis[-1]):.1f} s of analysis")
    return cost


def core_figures(folder):
    given = spice_data.log_values(folder / "core.log", interp.BENCH_PARAMETERS)
    columns = spice_data.table(folder / "core.dat", interp.bench_columns())
    crossings, gain = interp.bench_crossings(given, columns)
    return crossings - np.arange(blocks.FINE_COMPARATORS), gain


def array_figures(folder):
    log = folder / "comparator_array.log"
    count = int(spice_data.log_values(log, ["bench_count"])["bench_count"])
    trips, couplings, wrong = blocks.parse_array(log.read_text(errors="replace"), count)
    outside = np.flatnonzero(wrong > 0)
    if len(outside):
        raise ValueError(f"comparators {', '.join(str(k + 1) for k in outside)} trip outside the search range")
    return count, *blocks.offset_statistics(trips, couplings)


def channel_figures(folder):
    log = folder / "channels.log"
    given = spice_data.log_values(log, ["bench_fronts", "bench_rate", "bench_level"])
    count = int(given["bench_fronts"])
    names = [f"front{c}_{edge}" for edge in ("offset", "ramp", "plus", "minus") for c in range(1, count + 1)]
    held = spice_data.log_values(log, names)
    offset, ramp, plus, minus = (np.array([held[f"front{c}_{edge}"] for c in range(1, count + 1)])
                                 for edge in ("offset", "ramp", "plus", "minus"))
    gains, instants = blocks.channel_fronts(offset, ramp, plus, minus, given["bench_rate"], given["bench_level"])
    return (count, *blocks.channel_mismatch(gains, instants))


def coarse_figures(folder, vdd):
    given = spice_data.log_values(folder / "coarse.log", ["bench_step", "bench_lsb", "bench_before"])
    names = [f"xunit{k}.c{side}" for k in range(blocks.COARSE_COMPARATORS) for side in "pn"]
    columns = spice_data.table(folder / "coarse.dat", ["time", "c_strobe"] + names)
    strobes = blocks.rising_edges(columns["time"], columns["c_strobe"], vdd / 2)
    if len(strobes) != 4:
        raise ValueError(f"expected 4 coarse strobes in the record, found {len(strobes)}")
    readings = []
    for strobe in strobes[2:]:
        instant = [strobe - given["bench_before"]]
        readings.append(np.array([spice_data.sample(columns["time"], columns[f"xunit{k}.cp"], instant)[0]
                                  - spice_data.sample(columns["time"], columns[f"xunit{k}.cn"], instant)[0]
                                  for k in range(blocks.COARSE_COMPARATORS)]))
    return blocks.coarse_crossings(readings[0], readings[1], given["bench_step"], given["bench_lsb"])


def trim_figures(folder):
    given = spice_data.log_values(folder / "trim.log", ["bench_period", "bench_tstart", "bench_read", "bench_delta",
                                                         "bench_conversions", "bench_lsb"])
    columns = spice_data.table(folder / "trim.dat", ["time", "gp", "gn"])
    shift, _ = trim.bench_shifts(given, columns)
    shift = shift / given["bench_lsb"]
    blocks.check_trim_direction(shift)
    return shift


def sampling_figure(folder):
    given = spice_data.log_values(folder / "sampling.log", ["bench_first_rise", "bench_center", "bench_rate",
                                                             "bench_span", "samp_off", "held"])
    instant = blocks.sampling_instant(given["bench_center"], given["bench_rate"], given["held"])
    if abs(instant - given["bench_center"]) > given["bench_span"] / 2:
        raise ValueError(f"the sampling instant {instant * 1e9:.3f} ns lies outside the ramp")
    return (instant - given["bench_first_rise"]) * 1e9


def noise_figures(folder, temp_c):
    given = spice_data.log_values(folder / "noise.log", ["comparator_noise_uv", "sampling_capacitance_ff"])
    return given["comparator_noise_uv"], blocks.kt_over_c_uv(given["sampling_capacitance_ff"] * 1e-15, temp_c)


def main():
    env = environment()
    run = Path(env["SIGNOFF_DIR"])
    temp_c, vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    progress(f"block decks at {env['SIGNOFF_CORNER']} in {run}")
    places = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
              "HEADER_MISMATCH": str(mismatch_header(env["SIGNOFF_HEADER"], run))}
    cost = run_all(run, places)

    # Extract the figures of every deck
    errors, gain = core_figures(run / "core")
    count, offset_mean, offset_sigma = array_figures(run / "comparator_array")
    fronts, skew_sigma, gain_sigma = channel_figures(run / "channels")
    coarse_errors, coarse_gains = coarse_figures(run / "coarse", vdd)
    shifts = trim_figures(run / "trim")
    delay = sampling_figure(run / "sampling")
    comparator_noise, sampling_noise = noise_figures(run / "noise", temp_c)
    values = {"lsb_mv": blocks.LSB_MV, "temp_c": temp_c, "core_gain": gain, "coarse_gain": float(coarse_gains.mean()),
              "comparator_offset_sigma_mv": offset_sigma, "comparator_offset_mean_mv": offset_mean,
              "comparator_noise_uv": comparator_noise, "sampling_noise_uv": sampling_noise,
              "sample_delay_ns": delay, "channel_skew_sigma_ps": skew_sigma, "channel_gain_sigma": gain_sigma}
    values.update({f"zc_error_{j}": errors[j] for j in range(blocks.FINE_COMPARATORS)})
    values.update({f"coarse_error_{k}": coarse_errors[k] for k in range(blocks.COARSE_COMPARATORS)})
    values.update({f"trim_shift_{k}": shifts[k] for k in range(blocks.TRIM_CODES)})

    # Write the parameter file
    params = run / "model_params.txt"
    blocks.write_params(params, values, [
        f"Transistor part of the model at {env['SIGNOFF_CORNER']}, written by benches/model.py from its block decks",
        "the drawn blocks (interp_core, trim_slice, trim_plates, comparator, bootstrap_switch) as the run "
        "simulated them, extracted where the configuration gives a layout; every other block schematic",
        f"comparator offset: {count} comparators, mismatch on, the header's fixed seed",
        f"channel gain and skew: {fronts} channel fronts, mismatch on, the header's fixed seed",
        "comparator_noise_uv and sampling_noise_uv are estimates (.noise and kT/C)",
    ])
    progress(f"core gain {gain:.3f}, largest zero-crossing error {np.max(np.abs(errors)):.4f} LSB (extracted)")
    progress(f"coarse gain {coarse_gains.mean():.3f} ({coarse_gains.min():.3f} to {coarse_gains.max():.3f}), "
             f"coarse errors {coarse_errors.min():.3f} to {coarse_errors.max():.3f} LSB")
    progress(f"comparator offset at the pins {offset_sigma:.3f} mV sigma, {offset_mean:.3f} mV mean, "
             f"{offset_sigma / (gain * blocks.LSB_MV):.4f} LSB sigma through the core gain")
    progress(f"channel fronts: sampling instant {skew_sigma:.2f} ps sigma, gain {gain_sigma:.2e} sigma")
    progress(f"trim shift {shifts[0]:.4f} to {shifts[-1]:.4f} LSB, sampling instant {delay:.4f} ns after the clock rise")
    progress(f"comparator noise {comparator_noise:.1f} uV, sampling noise {sampling_noise:.1f} uV (estimates)")
    for name in ORDER:
        progress(f"CPU of {name}: {cost[name][0]:.1f} s")
    total = sum(cpu for cpu, _ in cost.values())
    progress(f"parameters in {params}")
    print(f"transistor_cpu_s = {total:.1f}", flush=True)

    # Run the real-number model on them
    if not RUNNER.exists():
        raise RuntimeError(f"the real-number model {RUNNER.relative_to(ROOT)} is missing, so the model's figures "
                           f"are not measured; the transistor part wrote {params}")
    progress(f"running {RUNNER.relative_to(ROOT)}")
    result = subprocess.run([sys.executable, str(RUNNER), str(params), str(run)], cwd=ROOT,
                            stdout=subprocess.PIPE, text=True)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"the real-number model exited with status {result.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        raise SystemExit(f"model: {error}")
