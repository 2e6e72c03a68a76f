#!/usr/bin/env python3
"""Datasheet"""

import argparse
import csv
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import adc, blocks, linearity, spice_data  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CORNER_WORDS = {
    "tt": "typical devices, 1.8 V, 27 C",
    "ss_cold": "slow devices, 1.62 V, -40 C, resistors and capacitors high",
    "ss_hot": "slow devices, 1.62 V, 85 C, resistors and capacitors high",
    "ff_cold": "fast devices, 1.98 V, -40 C, resistors and capacitors low",
    "ff_hot": "fast devices, 1.98 V, 85 C, resistors and capacitors low",
}
MODEL_BENCHES = {"model"}
DRAWN = {"interp_core": "Interpolation core", "trim_array": "Trim array", "comparator": "Comparator",
         "bootstrap_switch": "Bootstrapped sampling switch"}
LOGIC_BENCHES = {"calbench", "calflow"}


def progress(message):
    print(f"datasheet: {message}", flush=True)


# Inputs

def read_values(path):
    """Rows of a sign-off values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path} does not begin with the header of a values table")
        for line, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise ValueError(f"{path}:{line}: {len(fields)} fields, not 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise ValueError(f"{path}:{line}: '{fields[2]}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{line}: the value is not finite")
            rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    if not rows:
        raise ValueError(f"{path} holds no values")
    return rows


def corner_of(where):
    """Corner of a values.csv place such as 'tt', 'tt sample 3' or 'ss_hot, sigma of 5 samples'."""
    match = re.match(r"([a-z]+_?[a-z0-9]*)", where)
    if not match or match.group(1) not in CORNERS:
        raise ValueError(f"'{where}' names no corner")
    return match.group(1)


def seed_count(places):
    """Seeds behind the values at one corner: one place a seed ('tt sample 3'), or one statistic of N
    samples ('ss_hot, sigma of 5 samples'); 0 for a run without mismatch."""
    if len(places) > 1:
        return len(places)
    match = re.search(r"of (\d+) samples", places[0]) if places else None
    if match:
        return int(match.group(1))
    return 1 if places and "sample" in places[0] else 0


def worst(values, row):
    """Worst of several values against the row's limit: the largest under a maximum, the smallest above a
    minimum, the largest magnitude for a row with no limit."""
    if not values:
        raise ValueError("no values to choose from")
    if "max" in row:
        return max(values)
    if "min" in row:
        return min(values)
    return max(values, key=abs)


def read_spec_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += read_spec_rows(ROOT / data["include"])
    return rows + data.get("spec", [])


def read_corners_summary(path):
    """The parts of a make corners summary that it holds: {'converter': rows, 'cal': rows}, each seed's line,
    and the commit that it names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    text = path.read_text()
    commit = re.search(r"at commit (\w+), started ([^.]+)\.", text)
    if not commit:
        raise ValueError(f"{path} does not name its commit")
    parts = {}
    for title, key in (("## Converter", "converter"), ("## Calibration", "cal")):
        start = text.find(title)
        if start < 0:
            continue
        block = re.search(r"```csv\n(.*?)```", text[start:], re.DOTALL)
        if not block:
            raise ValueError(f"{path}: the part '{title}' has no values")
        rows = []
        reader = csv.reader(io.StringIO(block.group(1)))
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: the values of '{title}' have no header")
        for fields in reader:
            if len(fields) != 5:
                raise ValueError(f"{path}: a line of '{title}' has {len(fields)} fields")
            rows.append((fields[0], fields[1], float(fields[2]), fields[3], fields[4]))
        parts[key] = rows
    if not parts:
        raise ValueError(f"{path} holds no part of a make corners run")
    seeds = re.findall(r"^- tt_sample_(\d+): (.*)$", text, re.MULTILINE)
    if "cal" in parts and not seeds:
        raise ValueError(f"{path} lists no calibration seeds")
    return {"commit": commit.group(1), "started": commit.group(2), "parts": parts, "seeds": seeds, "file": path.name}


def read_corners(paths):
    """Each part of make corners from the last summary that holds it, with the run that made it."""
    found = {}
    for path in paths:
        summary = read_corners_summary(path)
        for key, rows in summary["parts"].items():
            found[key] = {"rows": rows, "commit": summary["commit"], "started": summary["started"],
                          "file": summary["file"], "seeds": summary["seeds"]}
    for key in ("converter", "cal"):
        if key not in found:
            raise ValueError(f"no summary holds the {key} part of make corners")
    return found


def calibration_seed(seed, text):
    """Trim codes, offsets after the search and their mismatch, and the trim-step check of one seed's line in
    a make corners summary."""
    found = {"seed": seed, "failed": "disagree by" in text or "no result" in text}
    figures = re.search(r"trim codes A (\d+) and B (\d+), offsets before ([-+][\d.]+) and ([-+][\d.]+) LSB, "
                        r"after ([-+][\d.]+) and ([-+][\d.]+) LSB", text)
    if figures:
        after_a, after_b = float(figures.group(5)), float(figures.group(6))
        found |= {"trim_a": int(figures.group(1)), "trim_b": int(figures.group(2)), "after_a": f"{after_a:+.4f}",
                  "after_b": f"{after_b:+.4f}", "mismatch": f"{abs(after_a - after_b):.4f}"}
    check = re.search(r"trim_disagreement_lsb = ([\d.]+)", text)
    if not check and not found["failed"]:
        raise ValueError(f"seed {seed} has neither figures nor a failure: {text}")
    found["check"] = (check.group(1) if check else "") + (", fails" if found["failed"] else "")
    return found


def read_stamp(folder):
    stamp = Path(folder) / "run.txt"
    if not stamp.is_file():
        raise ValueError(f"{stamp} is missing: run make signoff or .ci/run first, which write it")
    text = stamp.read_text().strip()
    if not text:
        raise ValueError(f"{stamp} is empty")
    return text


def read_codes(path):
    """Output codes of a record written by a bench, one a line, or the first column under a header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    codes = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "code":
            continue
        codes.append(float(fields[0]))
    if not codes:
        raise ValueError(f"{path} holds no codes")
    return np.array(codes)


# Sources of figures

def extracted_cells(run_folder, bench):
    """Cells that the bench simulated from their extraction, named by the headers of its netlists at every corner."""
    found = set()
    for path in sorted(Path(run_folder).glob(f"spec/{bench}/*/cells.spice")):
        found |= set(re.findall(r"^\* (\S+), extracted by Magic$", path.read_text(errors="replace"), re.MULTILINE))
    return found


def source_tag(run_folder, bench, netlist):
    """Model, logic, extracted, schematic, or schematic with the interpolation core extracted, from what the run
    simulated. The tags and the section Drawn blocks name the core alone extracted in the macro, so a bench that
    extracted any other cell stops the datasheet."""
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return "logic"
    if netlist == "layout":
        return "extracted"
    cells = extracted_cells(run_folder, bench)
    if not cells:
        return "schematic"
    if cells == {"interp_core"}:
        return "schematic + extracted core"
    raise ValueError(f"bench {bench} simulated {', '.join(sorted(cells))} extracted, but the datasheet's tags and "
                     "its section Drawn blocks name the interpolation core alone")


def read_yield(path):
    """The commit line and the table rows of a make yield summary."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    text = path.read_text()
    match = re.search(r"^Generated by make yield .* at commit (\S+), started ([^.]+)\.", text, re.MULTILINE)
    rows = [line for line in text.splitlines() if line.startswith("|")]
    if not match or len(rows) < 3:
        raise ValueError(f"{path} is not a make yield summary")
    return match.group(1), match.group(2), rows


def drawn_section(folder, pictures):
    """Area, checks and rows of each drawn block's own sign-off run."""
    parts = []
    for name, title in DRAWN.items():
        report = json.loads((folder / name / "report.json").read_text())
        values = read_values(folder / name / "spec/values.csv")
        cells = [key.split(".")[0] for key in report["figures"] if key.endswith(".area_um2")]
        areas = ", ".join(f"{cell} {format_value(report['figures'][cell + '.area_um2'])} um2" for cell in cells)
        checks = ", ".join(f"{check} {entry.get('status')}" for check, entry in report["checks"].items()
                           if entry.get("status") != "n/a")
        table = "\n".join(f"| {entry[0]} | {entry[1]} | {format_value(entry[2])} | {entry[3]} |" for entry in values)
        picture = "".join(f"\n![{cell}]({cell}_layout.png)\n" for cell in cells
                          if (pictures / f"{cell}_layout.png").is_file())
        parts.append(f"### {title}\n\nArea {areas}. Verdict of its own sign-off run: {report['verdict']} ({checks}). "
                     f"Its rows on the extracted netlist:\n\n| Row | Corner | Value | Unit |\n|---|---|---|---|\n{table}\n"
                     f"{picture}")
    return "\n".join(parts)


def signal_bin(codes):
    power = np.abs(np.fft.rfft(codes - codes.mean()))
    return int(np.argmax(power[1:]) + 1)


def spectrum_db(codes):
    """Bins in dB against full scale (a sine of 128 LSB amplitude) and their frequencies as a share of fs."""
    cycles = signal_bin(codes)
    power, _ = adc.spectrum(codes, cycles)
    full_scale = 128.0 ** 2 / 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
    return np.arange(len(power)) / len(codes), level, cycles


# Plots

def plots(run, out, corners_tt, figures):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out.mkdir(parents=True, exist_ok=True)
    spec = run / "spec"
    made = {}

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(out / name, dpi=90)
        plt.close(figure)
        made[name] = out / name
        progress(f"wrote {out / name}")

    # transistor and model spectra
    transistor = read_codes(spec / "converter/tt/codes.txt")
    seed = int(figures["half_rate_spur_seed"])
    model = read_codes(spec / f"model/tt/sine_seed{seed:02d}.txt")
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2))
    for axis, codes, title in ((axes[0], transistor, f"transistors, {len(transistor)} samples"),
                               (axes[1], model, f"model, seed {seed}, {len(model)} samples")):
        frequency, level, cycles = spectrum_db(codes)
        axis.plot(frequency[1:], level[1:], lw=0.8)
        axis.set_ylim(-120 if len(codes) > 1000 else -80, 5)
        axis.set_xlabel("frequency / fs")
        axis.set_ylabel("dBFS")
        axis.set_title(f"{title}, SNDR {adc.sndr_db(codes, cycles):.2f} dB", fontsize=9)
        axis.grid(alpha=0.3)
    save(figure, "spectra.png")

    # DNL and INL of the model ramp
    seed = int(figures["dnl_seed"])
    ramp = read_codes(spec / f"model/tt/ramp_seed{seed:02d}.txt")
    differential = linearity.dnl(ramp)
    integral = linearity.inl(differential)
    figure, axes = plt.subplots(2, 1, figsize=(7, 3.8), sharex=True)
    axes[0].plot(np.arange(1, 255), differential, lw=0.8)
    axes[0].set_ylabel("DNL (LSB)")
    axes[0].set_title(f"model ramp at tt, seed {seed}", fontsize=9)
    axes[1].plot(np.arange(1, 256), integral, lw=0.8)
    axes[1].set_ylabel("INL (LSB)")
    axes[1].set_xlabel("code")
    for axis in axes:
        axis.grid(alpha=0.3)
    save(figure, "dnl_inl.png")

    # trim transfer at every corner
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        shifts = [float(line) for line in (spec / f"trim/{corner}/shifts.txt").read_text().split()]
        if len(shifts) != 32:
            raise ValueError(f"the trim bench at {corner} gives {len(shifts)} shifts, not 32")
        axis.plot(range(32), shifts, marker=".", lw=0.8, label=corner)
    axis.set_xlabel("trim code")
    axis.set_ylabel("shift at the channel input (LSB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "trim_transfer.png")

    # SNDR over the corners against the ideal quantizer at each run's phase
    measured, ideal = [], []
    for corner in CORNERS:
        figures_here = spice_data.log_values(spec / f"converter/{corner}/post.log", ["sndr_db", "ideal_sndr_db"])
        measured.append(figures_here["sndr_db"])
        ideal.append(figures_here["ideal_sndr_db"])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    places = np.arange(len(CORNERS))
    axis.plot(places, ideal, "s", label="ideal quantizer at the same phase")
    axis.plot(places, measured, "o", label="transistors")
    axis.axhline(42, color="grey", ls="--", lw=0.8, label="limit at every corner")
    axis.set_xticks(places, CORNERS)
    axis.set_ylabel("SNDR (dB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "sndr_corners.png")
    return made


# Document

PINS = """| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V and ground |
| inp, inn | in | differential input, 1.2 Vpp full scale, common mode 0.9 V |
| vrefp, vrefn | in | ladder ends, 1.2375 V and 0.5625 V |
| vcm | in | 0.9 V, the reset level of every preamp and comparator input |
| clk | in | 40 MHz clock, 50 % duty cycle |
| rst_n | in | active-low reset of the channel toggle and the calibration logic |
| cal_short | in, from the logic | high: the pins are disconnected and the inner input lines held at vcm |
| trim_a[4:0], trim_b[4:0] | in, from the logic | trim codes of the fine channels, 16 at midscale |
| coarse[14:0] | out | coarse thermometer |
| fine_a[32:0], fine_b[32:0] | out | fine thermometers; comparator 0 is the under-range flag |
| chan | out | low while channel A samples |
| cal_done | out, from the logic | high once both channels are trimmed |
"""

USE = """## Use

The macro samples the input at each falling edge of clk, 12.7 to 13.2 ns after the rise over the
corners. The channels take alternate samples, and chan tells which one holds the sample in progress. A conversion's coarse bits are valid half a period after the rising edge
that follows its sample, and its fine bits half a period after the second rising edge. The output code is
D = 16 s - 16 + f, where s counts the coarse comparators that read high and f the comparators 1 to 32 of
the fine channel that took the sample.

The calibration logic (rtl/cal_ctrl.sv) sits beside the macro on the same clock. After rst_n is released
it holds cal_short high, waits 16 periods, and then decides the five trim bits of both channels from the
top, each by the majority of three reads of comparator 16 of its channel, nine periods a bit. cal_done
rises and cal_short falls 62 periods after the release (1.55 us at 40 MHz). Codes converted before that
are not valid.

Hold rst_n low for at least 100 ns and release it no earlier than 3 us after the supply is in range, so
that the bias has settled before the calibration starts. The references must settle with the supply, and
vcm must be at 0.9 V before the release, because the trim search reads the channels with their inputs held
at vcm.
"""


def format_value(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3g}" if magnitude < 10 else f"{value:.2f}"
    if magnitude >= 0.001:
        return f"{value:.3f}"
    return f"{value:.2e}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts) if parts else "no limit"
    return text + (" (stretch)" if row.get("stretch") else "")


def performance_table(spec_rows, values, statuses, tags):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row in spec_rows:
        name = row["name"]
        found = [entry for entry in values if entry[0] == name]
        cells = []
        for corner in CORNERS:
            here = [entry[2] for entry in found if corner_of(entry[1]) == corner]
            if not here:
                cells.append("")
                continue
            text = format_value(worst(here, row))
            places = [entry[1] for entry in found if corner_of(entry[1]) == corner]
            statistic = re.search(r", (\w+) of \d+ samples", places[0])
            seeds = seed_count(places)
            if statistic:
                text += f" ({statistic.group(1)} of {seeds} seeds)"
            elif seeds:
                text += f" ({seeds} seeds)"
            cells.append(text)
        unit = found[0][3] if found else row.get("unit", "")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {unit} | {tags.get(name, '')} | {statuses.get(name, 'not run')} |")
    return "\n".join(lines)


def statuses_of(report):
    """The sign-off's verdict on each row, stretch rows from its notes."""
    found = {}
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        if item.get("pending"):
            status += ", open item"
        found[item["name"]] = status
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed|measured)", note)
        if match:
            found[match.group(1)] = f"{match.group(2)} (stretch)"
    return found


def main():
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md from sign-off runs and the make corners summary")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the sign-off runs")
    parser.add_argument("--corners", nargs="+", default=["doc/corners.md"],
                        help="make corners summaries; a later one's parts replace an earlier one's")
    parser.add_argument("--yield-summary", default="doc/spur_yield.md", help="make yield summary")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args()

    folder = ROOT / arguments.signoff
    run = folder / "needle_interp"
    out = ROOT / arguments.out
    pictures = out.parent / "datasheet"

    stamp = read_stamp(folder)
    progress(f"sign-off runs: {stamp}")
    report = json.loads((run / "report.json").read_text())
    values = read_values(run / "spec/values.csv")
    spec_rows = read_spec_rows(ROOT / "signoff/needle_interp.toml")
    corners = read_corners([ROOT / path for path in arguments.corners])
    for key, part in corners.items():
        progress(f"make corners, {key} part: {part['file']}, commit {part['commit']}")

    # source of each row from the bench that printed it
    tags = {}
    for row in spec_rows:
        bench = row["figure"].split(".")[0]
        netlists = {entry[4] for entry in values if entry[0] == row["name"]}
        tags[row["name"]] = source_tag(run, bench, netlists.pop() if len(netlists) == 1 else "schematic")
    statuses = statuses_of(report)
    # the curves of the converter come from its bench at tt and at every corner
    converter_tag = source_tag(run, "converter", "schematic")

    figures = spice_data.log_values(run / "spec/model/tt/command.log", ["half_rate_spur_seed", "dnl_seed"])
    made = plots(run, pictures, "tt", figures)

    # noise estimates
    noise_rows = []
    for corner in CORNERS:
        parameters = blocks.read_params(run / f"spec/model/{corner}/model_params.txt")
        preamp = [entry[2] for entry in values if entry[0] == "preamp_noise" and corner_of(entry[1]) == corner]
        comparator = [entry[2] for entry in values if entry[0] == "comparator_noise" and corner_of(entry[1]) == corner]
        if len(preamp) != 1 or len(comparator) != 1:
            raise ValueError(f"the noise rows are missing at {corner}")
        referred = parameters["comparator_noise_uv"] / parameters["core_gain"]
        noise_rows.append(f"| {corner} | {parameters['sampling_noise_uv']:.0f} | {preamp[0]:.0f} | {comparator[0]:.0f} "
                          f"| {parameters['core_gain']:.2f} | {referred:.0f} |")

    # calibration on twenty seeds
    seeds = [calibration_seed(seed, text) for seed, text in sorted(corners["cal"]["seeds"], key=lambda item: int(item[0]))]
    seed_lines = "\n".join(
        f"| {seed['seed']} | {seed.get('trim_a', '')} | {seed.get('trim_b', '')} | {seed.get('after_a', '')} "
        f"| {seed.get('after_b', '')} | {seed.get('mismatch', '')} | {seed['check']} |" for seed in seeds)
    cal_mismatch = [float(seed["mismatch"]) for seed in seeds if "mismatch" in seed]
    failed_seeds = [seed["seed"] for seed in seeds if seed["failed"]]
    def corner_cells(row):
        entries = [entry for entry in corners["converter"]["rows"] if entry[0] == row]
        return " | ".join(next((format_value(entry[2]) for entry in entries if corner_of(entry[1]) == corner),
                               "no value") for corner in CORNERS)

    # spur yield and interleaving image
    yield_commit, yield_started, yield_rows = read_yield(ROOT / arguments.yield_summary)
    image_rows = []
    for corner in CORNERS:
        parameters = blocks.read_params(run / f"spec/model/{corner}/model_params.txt")
        image = spice_data.log_values(run / f"spec/model/{corner}/command.log", ["image_tone_dbc", "image_tone_seed"])
        image_rows.append(f"| {corner} | {parameters['channel_skew_sigma_ps']:.2f} | {parameters['channel_gain_sigma']:.2e} "
                          f"| {image['image_tone_dbc']:.1f} | {int(image['image_tone_seed'])} |")
    pending = [line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines() if line.strip()]

    text = f"""# needle-interp datasheet

Generated by `make datasheet` (scripts/datasheet.py); edit the generator, not this file. The figures come
from the sign-off runs of {stamp}. The converter at every corner comes from the `make corners` run of
commit {corners['converter']['commit']} ({corners['converter']['started']}, summary doc/{corners['converter']['file']}), and the
calibration on twenty seeds from that of commit {corners['cal']['commit']} ({corners['cal']['started']}, summary
doc/{corners['cal']['file']}). Each figure is tagged by what was simulated: model (the real-number model, with parameters
from block decks of the same run), schematic, schematic + extracted core (the interpolation core
extracted from its layout, the rest schematic), extracted, or logic (RTL bench and the routed logic).

needle-interp is an 8-bit, 40 MS/s two-step ADC macro on SKY130. A 4-bit coarse flash picks one of 16
reference windows and one of two interleaved fine channels resolves the input inside it by capacitive
interpolation (5 to 9 to 17 to 33 thresholds) under auto-zero. A start-up calibration trims both fine
channels to the same midscale transition, so that no spur sits at half the sample rate.

## Pins

{PINS}
{USE}
## Supply, reference and power

The macro runs from one 1.8 V supply (1.62 to 1.98 V). The ladder ends vrefp and vrefn set the 1.2 Vpp
differential full scale (LSB = 4.69 mV). Power at 40 MS/s with the ladder included is
{format_value(next(entry[2] for entry in values if entry[0] == 'power_typical'))} mW at tt
({tags['power_typical']}).

## Performance

| Corner | Conditions |
|---|---|
{chr(10).join(f'| {corner} | {words} |' for corner, words in CORNER_WORDS.items())}

A cell gives the worst value at its corner, and rows with seeds give the worst seed. Status is the
sign-off's verdict on the row, and an open item is listed with its reason in signoff/pending.

{performance_table(spec_rows, values, statuses, tags)}

### Converter at every corner, make corners run of commit {corners['converter']['commit']}

The whole converter (schematic + extracted core at that commit) on the 64-sample sine at 8.125 MHz, -1 dBFS. The
specification sets the power at tt alone.

| Figure | {' | '.join(CORNERS)} |
|---|{'---|' * len(CORNERS)}
| SNDR (dB) | {corner_cells('sndr_corners')} |
| Power (mW) | {corner_cells('power_typical')} |

### Calibration on twenty seeds, make corners run of commit {corners['cal']['commit']}

The calibration bench (schematic) on twenty mismatch seeds at tt, with a full-scale sine at the pins
during the search. Offsets are the midscale transitions after the search, read by the bench's probe to
1/32 LSB. The mismatch after the search is at most {format_value(max(cal_mismatch)) if cal_mismatch else 'not measured'}
LSB over the {len(cal_mismatch)} seeds that gave figures (limit 0.35). The check is the distance of the
offset after the search from the offset before it moved by the trim step to the found code, at most 0.125
LSB. {('Seeds that failed it: ' + ', '.join(failed_seeds) + '.') if failed_seeds else 'Every seed passed it.'}

| Seed | Trim A | Trim B | A after (LSB) | B after (LSB) | Mismatch after (LSB) | Check (LSB) |
|---|---|---|---|---|---|---|
{seed_lines}

## Noise

ngspice has no periodic noise analysis, so these are estimates from `.noise` and kT/C. The sampling
noise is kT/C of a fine unit's sampling capacitance at the channel input. The preamp noise is the first
stage's from 1 MHz up at its gates. The comparator noise is at its input, and is referred to the channel
input through the core's gain. The quantization noise of the 8-bit converter is 1.35 mV rms.

| Corner | Sampling (uV rms) | Preamp (uV rms) | Comparator (uV rms) | Core gain | Comparator at the input (uV rms) |
|---|---|---|---|---|---|
{chr(10).join(noise_rows)}

## Spur yield

The half-rate spur after calibration is a yield on the 5-bit trim. `make yield` ran the model on 1,000
fixed seeds at every corner at commit {yield_commit} ({yield_started}, summary doc/spur_yield.md), with the
parameters that the model bench measured at each corner. CI keeps the specification's 20 seeds.

{chr(10).join(yield_rows)}

## Interleaving image

Each channel's gain and sampling instant are drawn for every seed of the model from the spread of eight
channel fronts (clock-generator output stage, five fine units) with mismatch on at the corner (model
bench of the sign-off run). The image tone at fs/2 - fin of the 8 MHz sine is the worst of the 20 seeds.

| Corner | Channel skew sigma (ps) | Channel gain sigma | Worst image tone (dBc, model) | Its seed |
|---|---|---|---|---|
{chr(10).join(image_rows)}

## Drawn blocks

Each drawn block is a Magic Tcl script in `layout/` with its own sign-off configuration (DRC, LVS, a
capacitance-only extraction and its row on the extracted netlist). The macro's benches simulate the
interpolation core extracted, and the trim array, the comparator and the sampling switch from their
schematics (open items comparator_in_macro, bootstrap_in_macro and trim_in_macro).

{drawn_section(folder, out.parent)}

![Calibration logic, routed](cal_ctrl_layout.png)

## Curves

Spectra at tt ({converter_tag}, and model after calibration at the seed with the largest
half-rate spur):

![Spectra](datasheet/spectra.png)

DNL and INL of the model ramp at tt, at the seed with the largest DNL:

![DNL and INL](datasheet/dnl_inl.png)

Trim transfer of one fine channel over its 32 codes at every corner (schematic):

![Trim transfer](datasheet/trim_transfer.png)

SNDR at every corner against an ideal quantizer sampled at the same phase ({converter_tag}):

![SNDR over the corners](datasheet/sndr_corners.png)

## Open items

These rows and parts were not met or not built when the runs were made: {', '.join(pending) if pending else 'none'}.
"""
    out.write_text(text)
    progress(f"wrote {out} with {len(made)} plots")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError, StopIteration) as error:
        raise SystemExit(f"datasheet: {type(error).__name__}: {error}")
