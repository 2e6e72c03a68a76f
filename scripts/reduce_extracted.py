#!/usr/bin/env python3
"""Parallel devices of an extracted netlist merged"""

import argparse
import re
import sys
from pathlib import Path

_PARAMETER = re.compile(r"^([a-zA-Z]\w*)=(\S+)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
AREAS = ("ad", "as", "pd", "ps")


def number(text, where):
    if not _NUMBER.match(text):
        raise ValueError(f"{where}: {text!r} is not a plain number")
    return float(text)


def parameters(words, where):
    found = {}
    for word in words:
        match = _PARAMETER.match(word)
        if not match:
            raise ValueError(f"{where}: {word!r} is not name=value")
        found[match[1].lower()] = number(match[2], where)
    return found


def text_of(value):
    return f"{value:.6g}"


def reduce_subcircuit(lines, name, ground=None, below=0.0):
    """One subcircuit's body with parallel transistors, MIM units and capacitors each merged into one element.
    A coupling capacitor under below (F) between two nets, neither of them ground, is split into one
    capacitor of the same value from each net to ground."""
    transistors, mims, capacitors, order, others = {}, {}, {}, [], []
    for number_, line in lines:
        where = f"{name}, line {number_}"
        words = line.split()
        if words[0][0] in "xX" and len(words) >= 6 and "fet" in words[5]:
            drain, gate, source, bulk, model = words[1:6]
            found = parameters(words[6:], where)
            for key in ("w", "l"):
                if key not in found:
                    raise ValueError(f"{where}: a transistor without {key}")
            key = ("fet", model, gate, bulk, frozenset((drain, source)), found["l"])
            if key not in transistors:
                transistors[key] = {"name": words[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                                    **{area: 0.0 for area in AREAS}}
                order.append(key)
            merged = transistors[key]
            swapped = drain != merged["drain"]
            merged["w"] += found["w"]
            merged["nf"] += int(found.get("nf", 1))
            for area in AREAS:
                source_area = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[area] if swapped else area
                merged[area] += found.get(source_area, 0.0)
        elif words[0][0] in "xX" and len(words) >= 4 and "cap_mim" in words[3]:
            top, bottom, model = words[1:4]
            found = parameters(words[4:], where)
            for key in ("w", "l"):
                if key not in found:
                    raise ValueError(f"{where}: a MIM capacitor without {key}")
            key = ("mim", model, top, bottom, found["w"], found["l"])
            if key not in mims:
                mims[key] = {"name": words[0], "count": 0}
                order.append(key)
            mims[key]["count"] += int(found.get("m", 1)) * int(found.get("mf", 1))
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise ValueError(f"{where}: a capacitor is not 'name node node value'")
            if words[1] == words[2]:
                continue
            key = ("c", frozenset(words[1:3]))
            if key not in capacitors:
                capacitors[key] = {"name": words[0], "nodes": words[1:3], "value": 0.0}
                order.append(key)
            capacitors[key]["value"] += number(words[3], where)
        else:
            others.append(line)
    # split the small couplings, each summed over its parallel pieces, into capacitors to ground
    if ground:
        for key in [key for key in order if key[0] == "c"]:
            entry = capacitors[key]
            if entry["value"] >= below or ground in entry["nodes"]:
                continue
            order.remove(key)
            for index, net in enumerate(entry["nodes"]):
                target = ("c", frozenset((net, ground)))
                if target not in capacitors:
                    capacitors[target] = {"name": f"{entry['name']}g{index}", "nodes": [net, ground], "value": 0.0}
                    order.append(target)
                capacitors[target]["value"] += entry["value"]
            del capacitors[key]
    body = []
    for key in order:
        if key[0] == "fet":
            _, model, gate, bulk, _, length = key
            merged = transistors[key]
            areas = " ".join(f"{area}={text_of(merged[area])}" for area in AREAS)
            body.append(f"{merged['name']} {merged['drain']} {gate} {merged['source']} {bulk} {model} "
                        f"w={text_of(merged['w'])} l={text_of(length)} nf={merged['nf']} {areas}")
        elif key[0] == "mim":
            _, model, top, bottom, width, length = key
            body.append(f"{mims[key]['name']} {top} {bottom} {model} w={text_of(width)} l={text_of(length)} "
                        f"m={mims[key]['count']}")
        else:
            entry = capacitors[key]
            body.append(f"{entry['name']} {entry['nodes'][0]} {entry['nodes'][1]} {entry['value']:.6g}")
    return others + body


def reduce_netlist(text, ground=None, below=0.0):
    """Every subcircuit of a netlist reduced; lines outside subcircuits are kept as they are."""
    output, body, name = [], None, None
    for number_, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.lower().startswith(".subckt"):
            if body is not None:
                raise ValueError(f"line {number_}: a subcircuit inside {name}")
            name = stripped.split()[1]
            output.append(line)
            body = []
        elif stripped.lower().startswith(".ends"):
            if body is None:
                raise ValueError(f"line {number_}: .ends outside a subcircuit")
            output.extend(reduce_subcircuit(body, name, ground, below))
            output.append(line)
            body, name = None, None
        elif body is not None and stripped and not stripped.startswith("*"):
            if stripped.startswith("+"):
                raise ValueError(f"line {number_}: continuation lines are not read")
            body.append((number_, stripped))
        else:
            output.append(line)
    if body is not None:
        raise ValueError(f"subcircuit {name} has no .ends")
    if not any(line.strip().lower().startswith(".subckt") for line in output):
        raise ValueError("no subcircuit")
    return "\n".join(output) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    parser.add_argument("--ground", help="ground net of the cell, for --below")
    parser.add_argument("--below", type=float, default=0.0, help="couplings under this many fF go to ground")
    arguments = parser.parse_args()
    if arguments.below > 0 and not arguments.ground:
        raise SystemExit("reduce_extracted: --below needs --ground")
    if not arguments.source.is_file():
        raise SystemExit(f"reduce_extracted: {arguments.source} is missing")
    try:
        reduced = reduce_netlist(arguments.source.read_text(), arguments.ground, arguments.below * 1e-15)
    except ValueError as error:
        raise SystemExit(f"reduce_extracted: {arguments.source}: {error}")
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    grounded = f", couplings under {arguments.below:g} fF to {arguments.ground}" if arguments.below > 0 else ""
    arguments.target.write_text(f"* Generated by scripts/reduce_extracted.py from {arguments.source}: parallel "
                                f"fingers, MIM units and capacitors merged{grounded}\n" + reduced)
    before = sum(1 for line in arguments.source.read_text().splitlines() if line[:1] in "xXcC")
    after = sum(1 for line in reduced.splitlines() if line[:1] in "xXcC")
    print(f"reduce_extracted: {arguments.source} to {arguments.target}, {before} elements to {after}")


if __name__ == "__main__":
    sys.exit(main())
