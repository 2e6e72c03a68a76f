"""Trim history bench of one fine channel"""

import argparse
import re
import shutil
import struct
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import spice_data  # noqa: E402

COSIM = ROOT / "build" / "rtl" / "cal_bench.vvp"

# Trim code schedules of channel A, as (clock rise, code) with rises counted from the first one, and
# the logic's own drive as a control.
# The bench copy of the logic leaves its reset at rise 20, starts the search at rise 21 and changes
# the code at rises 30, 39, 48, 57 and 66; the search of seed 16 went 16, 8, 12, 14, 15.
SCHEDULES = {
    "search": [(0, 16), (30, 8), (39, 12), (48, 14), (57, 15)],
    "direct": [(0, 16), (57, 15)],
    "logic": None,
}

# Follow the logic's trim outputs by the same path: clock bridge, logic and d_to_real take 20 ps and
# real_to_v ramps in 0.2 ns.
EDGE_DELAY = "20p"
EDGE_RAMP = "0.2n"

# Start-up file of the sign-off runs for SKY130: without the HSPICE compatibility mode the kit's models
# are not found
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# Nodes of channel A's midscale path
PATH_NODES = (
    [f"pp{bit}" for bit in range(5)] + [f"pn{bit}" for bit in range(5)]
    + ["rp2", "rn2", "g2p", "g2n", "s1p", "s1n", "a2p", "a2n", "s2p", "s2n",
       "a3p", "a3n", "s3p", "s3n", "a4p", "a4n", "xs1.tail", "xs1.mid"]
    + [f"xplates.{name}{bit}" for bit in range(5) for name in ("kb", "s", "sb")]
    + [f"xunit2.{switch}.{node}" for switch in ("xsp", "xsn")
       for node in ("gate", "top", "bottom", "drive", "stack")]
)
TOP_NODES = ["tap18", "tap19", "vcm", "inp_i", "inn_i", "a_samp", "a_sampb", "a_rst1", "a_rst2",
             "a_rstc", "a_ref", "a_refb", "a_strobe", "level_a", "fine_a16"]


def trim_source(bit, schedule):
    points = []
    previous = None
    for rise, code in schedule:
        level = "{vdd}" if code >> bit & 1 else "0"
        if previous is None:
            points.append(f"0 {level}")
            previous = level
            continue
        if level == previous:
            continue
        start = f"{{first_rise+{rise}*period+{EDGE_DELAY}}}"
        end = f"{{first_rise+{rise}*period+{EDGE_DELAY}+{EDGE_RAMP}}}"
        points.append(f"{start} {previous}")
        points.append(f"{end} {level}")
        previous = level
    return f"vbench_ta{bit} ta{bit}_r 0 pwl({' '.join(points)})"


def build_deck(text, schedule, cosim, raw_name, options=None):
    lines = text.splitlines()
    out = []
    replaced = 0
    saved = False
    control = False
    for line in lines:
        # Disconnect the logic from channel A's trim buffers
        match = re.fullmatch(r"avolt_ta(\d)_r real_ta\1_r ta\1_r to_supply", line.strip())
        if match and schedule is None:
            replaced += 1
        elif match:
            bit = int(match.group(1))
            out.append(f"avolt_ta{bit}_r real_ta{bit}_r ta{bit}_logic to_supply")
            out.append(trim_source(bit, schedule))
            replaced += 1
            continue

        # Run the logic from the given build
        if "d_cosim" in line and "sim_args=" in line:
            line = re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["{cosim}"]', line)

        # Keep the node voltages of the path
        if line.startswith(".save "):
            out.append(line)
            out.append(".save " + " ".join(f"xpath_a.{node}" for node in PATH_NODES))
            out.append(".save " + " ".join(TOP_NODES) + " ta4_logic ta3_logic ta2_logic ta1_logic ta0_logic")
            saved = True
            continue

        # Add solver options where asked; a later value of an option overrides an earlier one
        if options and line.startswith(".options "):
            line = f"{line} {options}"

        # Write the waveforms after the run
        if line.strip() == ".control":
            control = True
        if control and line.strip() == "rusage all":
            out.append(line)
            out.append("set filetype=binary")
            out.append(f"write {raw_name}")
            continue
        out.append(line)

    if replaced != 5 or not saved or not control:
        raise ValueError(f"deck not recognised: {replaced} trim drivers, save {saved}, control {control}")

    # Each code of the schedule must be one the buffers can reach
    for _, code in schedule or []:
        if not 0 <= code < 32:
            raise ValueError(f"trim code {code} out of range")
    return "\n".join(out) + "\n"


def read_raw(path):
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").splitlines()
    names = []
    count = points = None
    in_variables = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex data")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(re.sub(r"^v\((.*)\)$", r"\1", line.split()[1].lower()))
    if count is None or points is None or len(names) != count:
        raise ValueError(f"{path}: garbled header")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise ValueError(f"{path}: {points} points announced, data cut short")
    values = struct.unpack(f"<{count * points}d", body[:8 * count * points])
    return {name: values[index::count] for index, name in enumerate(names)}


def crossings(times, values, threshold, rising):
    sign = 1 if rising else -1
    return [times[index] + (times[index + 1] - times[index]) * (values[index] - threshold)
            / (values[index] - values[index + 1])
            for index in range(len(times) - 1)
            if sign * values[index] < sign * threshold <= sign * values[index + 1]]


def compare(args):
    first = read_raw(args.first)
    second = read_raw(args.second)
    times = np.abs(first["time"])
    other_times = np.abs(second["time"])
    nodes = [name for name in first if name != "time" and name in second]
    if args.nodes:
        missing = [node for node in args.nodes if node not in nodes]
        if missing:
            sys.exit(f"trim_history: not in both runs: {' '.join(missing)}")
    if args.clock not in nodes or len(nodes) < 2:
        sys.exit("trim_history: the runs hold no common node voltages")

    # Take the instants a little before the edges of a clock of channel A
    edges = [edge for edge in crossings(times, first[args.clock], 0.9, args.rising)
             if args.start <= edge * 1e9 <= args.stop]
    if not edges:
        sys.exit(f"trim_history: no edge of {args.clock} between {args.start} and {args.stop} ns")
    instants = [edge - args.before * 1e-9 for edge in edges]
    print(f"trim_history: {len(nodes)} nodes at {len(instants)} edges, "
          f"{args.before} ns before the {'rising' if args.rising else 'falling'} edge of {args.clock}")

    # Print the differences in mV, largest first
    rows = []
    for node in nodes:
        pairs = list(zip(spice_data.sample(times, first[node], instants),
                         spice_data.sample(other_times, second[node], instants)))
        rows.append((max(abs(b - a) for a, b in pairs), node, pairs))
    rows.sort(reverse=True)
    if args.nodes:
        rows = [row for row in rows if row[1] in args.nodes]
    header = f"{'node':32s}" + "".join(f"{instant * 1e9:>12.2f}" for instant in instants)
    print(f"{args.first.name} - {args.second.name}, mV, at ns")
    print(header)
    for largest, node, pairs in rows[:args.rows]:
        print(f"{node:32s}" + "".join(f"{1e3 * (a - b):>12.3f}" for a, b in pairs))
    print(f"{args.first.name} values, V")
    for largest, node, pairs in rows[:args.rows]:
        print(f"{node:32s}" + "".join(f"{a:>12.4f}" for a, b in pairs))


def decks(args):
    deck = args.run / "run.sp"
    cells = args.run / "cells.spice"
    cosim = args.cosim.resolve()
    for needed in (deck, cells, cosim):
        if not needed.is_file():
            sys.exit(f"trim_history: missing {needed}")
    text = deck.read_text()

    # Write one folder per history
    for history in args.history or ["search", "direct"]:
        folder = args.out / history
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(cells, folder / "cells.spice")
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        try:
            bench = build_deck(text, SCHEDULES[history], cosim, f"{history}.raw", args.options)
        except ValueError as error:
            sys.exit(f"trim_history: {deck}: {error}")
        (folder / "run.sp").write_text(bench)
        codes = " -> ".join(str(code) for _, code in SCHEDULES[history] or [(0, "the logic's")])
        print(f"trim_history: {folder / 'run.sp'}, channel A trim {codes}")
        print(f"trim_history: run with cd {folder} && ngspice -b run.sp > run.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    make = commands.add_parser("decks", help="write the bench decks from a run folder of cal")
    make.add_argument("run", type=Path, help="run folder of cal holding run.sp and cells.spice")
    make.add_argument("out", type=Path, help="folder for the bench decks")
    make.add_argument("--history", choices=sorted(SCHEDULES), action="append",
                      help="trim history of channel A (default: search and direct)")
    make.add_argument("--cosim", type=Path, default=COSIM, help="compiled logic and probe")
    make.add_argument("--options", help="solver options added to the deck's .options line, e.g. reltol=1e-4")
    make.set_defaults(action=decks)

    differ = commands.add_parser("compare", help="print node differences of two runs at channel A's sampling edges")
    differ.add_argument("first", type=Path, help="raw file of one history")
    differ.add_argument("second", type=Path, help="raw file of the other")
    differ.add_argument("--start", type=float, default=1400.0, help="first edge, ns")
    differ.add_argument("--stop", type=float, default=1800.0, help="last edge, ns")
    differ.add_argument("--clock", default="a_samp", help="node whose edges set the instants")
    differ.add_argument("--rising", action="store_true", help="take rising edges (default falling)")
    differ.add_argument("--before", type=float, default=0.5, help="instant before each edge, ns")
    differ.add_argument("--rows", type=int, default=40, help="nodes to print")
    differ.add_argument("--nodes", nargs="+", help="print only these nodes")
    differ.set_defaults(action=compare)

    args = parser.parse_args()
    try:
        args.action(args)
    except ValueError as error:
        sys.exit(f"trim_history: {error}")


if __name__ == "__main__":
    main()
