"""Start-up calibration from a supply ramp against a settled start"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from cal_post import TRIM_STEP_LSB  # noqa: E402

SOURCE = ROOT / "benches" / "cal.sp"
BUILD = ROOT / "build"

# Schedule
PERIOD_NS = 25
RAMP_PERIODS = 40
SETTLE_PERIODS = 120
# The product's logic waits 16 periods after its reset and the bench copy 2, so the copy's reset follows
# the enable of cal_short by the difference and every later step falls where the product's would.
HOLD_PERIODS = 16 - 2
PROBE_PERIODS = 19
SEARCH_PERIODS = 48
TAIL_PERIODS = 16
FIRST_VOTE = 6.5

# Lines of the calibration bench that the variants replace
TITLE = "* needle-interp start-up calibration on the midscale paths of both fine channels"
PHASES = """\
* Phases, in periods of 25 ns: the probe measures both transitions with the trims at midscale, the
* calibration logic then runs with a full-scale sine at the pins, and the probe measures again. The
* probe skips the first decision of each channel, which is stale, and takes seven bits of two periods.
* The logic takes its wait of 2 periods (the bench's copy), five bits of 9 periods and one to finish,
* and releases cal_short at cal_end. The second probe starts two periods earlier, while its skipped
* decisions are still those of the short.
.param period=25n edge=0.5n first_rise={0.5n+edge/2} lsb={1.2/256} read_delay=5n
.param probe1={first_rise+2*period+10n} read1={first_rise+19.5*period}
.param cal_start={first_rise+19*period+10n} cal_end={first_rise+67*period}
.param probe2={cal_end-13n} tstop={first_rise+83*period} read2={tstop-1n}"""
SUPPLY = "vdd vdd 0 pwl(0 0 5n {vdd})"
CLOCK = "vclk clk_s 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})"
RESET = "vrst rst_s 0 pwl(0 0 {2.2*period} 0 {2.2*period+edge} {vdd})"
ENABLE = "venable enable 0 pwl(0 0 {cal_start} 0 {cal_start+edge} {vdd})"
START = ("vstart start 0 pwl(0 0 {probe1} 0 {probe1+edge} 1 {probe2-2n} 1 {probe2-2n+edge} 0 {probe2} 0 "
         "{probe2+edge} 1)")
BIAS = """\
* bias at the first sample that the probe uses, against the end of the run, at the same phase
.meas tran bias_first find v(vbn) at={first_rise+3.5*period}
.meas tran bias_last find v(vbn) at={first_rise+82.5*period}"""

# Lines whose meaning the new timing relies on, kept as they are
KEPT = [
    "vrstcal rstcal 0 pwl(0 0 {cal_start} 0 {cal_start+edge} {vdd})",
    "bwindow window 0 v=min(1, max(0, (time-{cal_start+2n})/1n))*min(1, max(0, ({cal_end}-time)/1n))",
    ".tran 2n {tstop} uic",
    ".meas tran probe_restarted find v(vprobe_done) at={probe2+period}",
    ".meas tran first_code_a4 find v(trim_a4) at={read1}",
    ".include ../netlist/fine_unit.spice",
]

SUPPLY_RAMP = "vdd vdd 0 pwl(0 0 {ramp} {vdd})"
NEW_RESET = "vrst rst_s 0 pwl(0 0 {reset_release} 0 {reset_release+edge} {vdd})"
NEW_ENABLE = "venable enable 0 pwl(0 0 {enable_start} 0 {enable_start+edge} {vdd})"
NEW_BIAS = """\
* bias at the enable of cal_short and at the logic's first vote, against the end of the run at the vote's phase
.meas tran bias_release find v(vbn) at={enable_start}
.meas tran bias_first find v(vbn) at={first_vote}
.meas tran bias_last find v(vbn) at={tstop-period/2}"""


def ramp_timing():
    """Phase comment and parameters of the run whose logic leaves reset at the ramp's end."""
    enable = RAMP_PERIODS
    release = enable + HOLD_PERIODS
    end = release + SEARCH_PERIODS
    return f"""\
* Phases, in periods of 25 ns: the supply rises from zero over {RAMP_PERIODS} periods with the clock running.
* The macro reset and the enable of cal_short are released just after the clock edge at the ramp's end,
* and rstcal {HOLD_PERIODS} periods later, so that the search starts as the product's logic does with its reset
* released at the ramp's end. The probe cannot drive the pins while cal_short is high, so it measures
* only after the calibration. read1 reads the trim codes while the logic still holds them at midscale.
.param period={PERIOD_NS}n edge=0.5n ramp={RAMP_PERIODS * PERIOD_NS}n first_rise={{0.5n+edge/2}} lsb={{1.2/256}} read_delay=5n
.param reset_release={{first_rise+{enable}*period+4.25n}} enable_start={{first_rise+{enable}*period+10n}}
.param cal_start={{first_rise+{release}*period+10n}} cal_end={{first_rise+{end}*period}} read1={{first_rise+{release + 0.5}*period}}
.param first_vote={{first_rise+{release + FIRST_VOTE}*period}} probe2={{cal_end-13n}} tstop={{first_rise+{end + TAIL_PERIODS}*period}} read2={{tstop-1n}}"""


def settled_timing():
    """Phase comment and parameters of the run whose logic leaves reset 3 us after the ramp's end."""
    restart = RAMP_PERIODS + SETTLE_PERIODS - PROBE_PERIODS
    enable = PROBE_PERIODS
    release = enable + HOLD_PERIODS
    end = release + SEARCH_PERIODS
    return f"""\
* Phases, in periods of 25 ns: the supply rises from zero over {RAMP_PERIODS} periods with the clock running, as
* in the ramp run. The clock then stops, which saves the CPU time of {SETTLE_PERIODS - PROBE_PERIODS} periods, and starts again
* {PROBE_PERIODS} periods before the enable of cal_short, which comes {SETTLE_PERIODS} periods after the ramp's end. The probe
* measures both transitions in those {PROBE_PERIODS} periods, rstcal follows the enable by {HOLD_PERIODS} periods, so that the
* search starts as the product's logic does with its reset released at the enable, and the probe
* measures again.
.param period={PERIOD_NS}n edge=0.5n ramp={RAMP_PERIODS * PERIOD_NS}n restart={restart * PERIOD_NS}n first_rise={{restart+0.5n+edge/2}} lsb={{1.2/256}} read_delay=5n
.param reset_release={{first_rise+2*period+4.25n}} probe1={{first_rise+2*period+10n}} read1={{first_rise+{enable + 0.5}*period}}
.param enable_start={{first_rise+{enable}*period+10n}} cal_start={{first_rise+{release}*period+10n}} cal_end={{first_rise+{end}*period}}
.param first_vote={{first_rise+{release + FIRST_VOTE}*period}} probe2={{cal_end-13n}} tstop={{first_rise+{end + TAIL_PERIODS}*period}} read2={{tstop-1n}}"""


def settled_clock():
    """The clock of the ramp, then the clock again from the restart."""
    return (f"vclk clk_s clk_late pulse(0 {{vdd}} 0.5n {{edge}} {{edge}} {{period/2-edge}} {{period}} {RAMP_PERIODS})\n"
            "vclk_late clk_late 0 pulse(0 {vdd} {restart+0.5n} {edge} {edge} {period/2-edge} {period})")


VARIANTS = {
    "ramp": {
        TITLE: TITLE + ", from a 1 us supply ramp (written by scripts/supply_ramp_cal.py)",
        PHASES: ramp_timing(),
        SUPPLY: SUPPLY_RAMP,
        RESET: NEW_RESET,
        ENABLE: NEW_ENABLE,
        START: "vstart start 0 pwl(0 0 {probe2} 0 {probe2+edge} 1)",
        BIAS: NEW_BIAS,
    },
    "settled": {
        TITLE: TITLE + ", 3 us after a 1 us supply ramp (written by scripts/supply_ramp_cal.py)",
        PHASES: settled_timing(),
        SUPPLY: SUPPLY_RAMP,
        CLOCK: settled_clock(),
        RESET: NEW_RESET,
        ENABLE: NEW_ENABLE,
        BIAS: NEW_BIAS,
    },
}


def rewrite(text, replacements):
    """The deck with each block of whole lines replaced; a block that is missing or repeated is an error."""
    lines = text.splitlines()
    for line in KEPT:
        count = lines.count(line)
        if count != 1:
            raise ValueError(f"benches/cal.sp holds {count} copies of the line the variants rely on: {line}")
    for old, new in replacements.items():
        block = old.splitlines()
        starts = [index for index in range(len(lines) - len(block) + 1) if lines[index:index + len(block)] == block]
        if len(starts) != 1:
            raise ValueError(f"benches/cal.sp holds {len(starts)} copies of the lines to replace, which begin: {block[0]}")
        lines[starts[0]:starts[0] + len(block)] = new.splitlines()
    return "\n".join(lines) + "\n"


def write_decks(folder=BUILD):
    text = SOURCE.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    for name, replacements in VARIANTS.items():
        deck = folder / f"cal_{name}.sp"
        deck.write_text(rewrite(text, replacements))
        print(f"supply_ramp_cal: wrote {deck.relative_to(ROOT)}")


# Table of the runs
FIGURES = ["trim_a", "trim_b", "offset_a_after_lsb", "offset_b_after_lsb", "mismatch_after_lsb", "bias_release_mv",
           "bias_vote_mv", "analysis_cpu_s"]
BEFORE = ["offset_a_before_lsb", "offset_b_before_lsb"]


def post_values(path, names=FIGURES):
    """Figures of one run from its post log; a missing or garbled figure is an error."""
    if not path.exists():
        raise ValueError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{path}: {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    for name in ("trim_a", "trim_b"):
        if found[name] != int(found[name]):
            raise ValueError(f"{path}: {name} = {found[name]} is not a code")
        found[name] = int(found[name])
    return found


def runs(folder):
    """Figures of every run in a signoff sim folder, by corner, seed and variant."""
    found = {}
    for variant in VARIANTS:
        bench = folder / "spec" / f"cal_{variant}"
        runs_here = sorted(bench.glob("*_sample_*")) if bench.is_dir() else []
        if not runs_here:
            raise ValueError(f"{bench} holds no runs")
        for run in runs_here:
            match = re.fullmatch(r"(\w+?)_sample_(\d+)", run.name)
            if not match:
                raise ValueError(f"{run} is not named CORNER_sample_SEED")
            corner, seed = match.groups()
            names = FIGURES + BEFORE if variant == "settled" else FIGURES
            found[corner, int(seed), variant] = post_values(run / "post.log", names)
    return found


def cpu_seconds(path):
    """User plus system seconds from a /usr/bin/time -f '%U %S' file, whose last line holds them."""
    if not path.exists():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().split("\n")
    words = [line for line in lines if line.strip()][-1:] or [""]
    try:
        user, system = (float(word) for word in words[0].split())
    except ValueError:
        raise ValueError(f"{path} does not end in user and system seconds: {words[0]!r}") from None
    return user + system


def table(found):
    """Markdown table of the runs and the pairs whose codes differ."""
    lines = ["| Corner | Seed | Run | Trim A | Trim B | Offset A after (LSB) | Offset B after (LSB) | "
             "vbn at the enable against the end (mV) | vbn at the first vote against the end (mV) | "
             "Analysis (minutes) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    differ = []
    for corner, seed in sorted({(corner, seed) for corner, seed, _ in found}):
        pair = [found.get((corner, seed, variant)) for variant in VARIANTS]
        if None in pair:
            raise ValueError(f"{corner} seed {seed} lacks one of the two runs")
        for variant, values in zip(VARIANTS, pair):
            lines.append(f"| {corner} | {seed} | {variant} | {values['trim_a']} | {values['trim_b']} | "
                         f"{values['offset_a_after_lsb']:+.4f} | {values['offset_b_after_lsb']:+.4f} | "
                         f"{values['bias_release_mv']:+.2f} | {values['bias_vote_mv']:+.3f} | "
                         f"{values['analysis_cpu_s'] / 60:.1f} |")
        if (pair[0]["trim_a"], pair[0]["trim_b"]) != (pair[1]["trim_a"], pair[1]["trim_b"]):
            differ.append(f"{corner} seed {seed}")
    return "\n".join(lines), differ


def offset_change(found):
    """Largest change of a channel's offset after calibration between the two runs of a seed, in LSB."""
    return max(abs(found[corner, seed, "ramp"][f"offset_{channel}_after_lsb"]
                   - found[corner, seed, "settled"][f"offset_{channel}_after_lsb"])
               for corner, seed, _ in found for channel in "ab")


def boundary_margin(found, step=TRIM_STEP_LSB):
    """Smallest distance, in LSB, of a channel's transition before calibration in a settled run from a
    boundary between two trim codes, which lie at whole trim steps from midscale."""
    return min(abs(values[name] - step * round(values[name] / step))
               for (_, _, variant), values in found.items() if variant == "settled" for name in BEFORE)


def write_table(target, folders, commit):
    found = {}
    cpu = []
    for folder in folders:
        found |= runs(folder)
        cpu.append((folder, cpu_seconds(folder.parent / f"{folder.name}.cpu")))
    rows, differ = table(found)
    pairs = len({(corner, seed) for corner, seed, _ in found})
    verdict = (f"The trim codes of both channels are the same in the two runs of every one of the {pairs} seeds."
               if not differ else
               f"The trim codes differ between the two runs in {len(differ)} of {pairs} seeds: {', '.join(differ)}.")
    release = max(abs(values["bias_release_mv"]) for (_, _, variant), values in found.items() if variant == "ramp")
    analysis = sum(values["analysis_cpu_s"] for values in found.values()) / 60
    spent = " and ".join(f"{seconds / 60:.1f} minutes at {folder.name.removeprefix('ramp_')}" for folder, seconds in cpu)
    text = TEMPLATE.format(rows=rows, verdict=verdict, change=offset_change(found), release=release,
                           margin=boundary_margin(found),
                           analysis=analysis, runs=len(found), spent=spent, commit=commit,
                           total=sum(seconds for _, seconds in cpu) / 60)
    target.write_text(text)
    print(f"supply_ramp_cal: wrote {target}")
    print(verdict)


TEMPLATE = """\
# Start-up calibration from a supply ramp

Generated by `python3 scripts/supply_ramp_cal.py table` from the runs of `make supply-ramp` on the
sources of commit {commit}. The runs simulate the calibration bench on transistors, the schematics with
the interpolation core extracted from its layout, and the calibration logic in Icarus. Rewrite this file
by running `make supply-ramp` again.

The macro asks that rst_n be released no earlier than 3 us after the supply is in range, so that the bias
has settled before the calibration starts (design review, R10). Both runs here start from a supply that
rises linearly from zero to the corner's value in 1 us with the clock running. That is a tenth of the
ramp of the bias bench, so the bias has little time to settle, while the 40 clock periods of the ramp
keep the transistor run short.

| Run | Release of the calibration logic | Clock | Probe of the transitions |
|---|---|---|---|
| ramp | just after the first clock edge past the ramp's end, with the macro reset | running | after the calibration only |
| settled | 3 us after the ramp's end | stopped for 2.5 us of the wait | before and after the calibration |

`scripts/supply_ramp_cal.py decks` writes both decks from `benches/cal.sp`, replacing only the supply,
clock, reset, enable and probe sources, the timing parameters and the bias measurements, and stops if a
line that it replaces or relies on is missing. The bench's copy of the logic waits 2 periods after its
reset where the product waits 16, so each deck releases that copy 14 periods after the enable of
cal_short. Every decision of the search then falls where the product's would with its reset released at
the enable. In the ramp run the probe cannot measure before the calibration, because the pins are cut off
from the moment the enable rises, so only its reading after the calibration is given. In the settled run
the probe's two readings must agree with the trim step, as in the calibration bench. The settled run's
clock stops after the ramp and starts again 19 periods before the enable, which leaves out 101 of its 238
clock periods. The clock then runs for 40 periods before the logic's first vote, every preamp and
comparator is reset in each period, and the macro reset is released only after the restart, so nothing
that the search reads was stored while the clock stood still. The two vbn columns give the bias line at
the enable and at the logic's first vote minus its value at the end of the run.

{rows}

{verdict}

The offsets after calibration of the two runs differ by at most {change:.4f} LSB, where the probe
resolves 1/32 LSB. The codes show a shift in what the search sees only where it crosses a boundary
between two codes, at whole trim steps from midscale. In the settled runs the probe puts the transition
before calibration that lies closest to such a boundary {margin:.4f} LSB from it, to within half its step
of 1/32 LSB, so a shift of a few hundredths of an LSB towards the boundary would have changed a code. In the ramp
runs vbn at the enable differs from its value at the end of the run by {release:.2f} mV at most.
signoff sim takes two samples or more, so ss_hot has seed 2 besides seed 1.

The analysis minutes are ngspice's analysis time of each run, which is wall-clock time, {analysis:.1f}
minutes for the {runs} runs. The CPU time of the `signoff sim` calls, user plus system of all their
processes with two runs at a time, was {spent}, {total:.1f} minutes in all.
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("decks", help="write build/cal_ramp.sp and build/cal_settled.sp from benches/cal.sp")
    tabling = commands.add_parser("table", help="write the record from signoff sim folders")
    tabling.add_argument("--commit", required=True, help="the commit whose decks made the runs")
    tabling.add_argument("target", type=Path)
    tabling.add_argument("folders", type=Path, nargs="+")
    args = parser.parse_args()
    if args.command == "decks":
        write_decks()
    else:
        write_table(args.target, [folder.resolve() for folder in args.folders], args.commit)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"supply_ramp_cal: {error}")
