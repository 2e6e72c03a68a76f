#!/usr/bin/env python3
# Calibration logic through the OpenROAD flow

import fcntl
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

DESIGN = Path("flow/cal_ctrl")
MEASURE_SCRIPT = DESIGN / "measure.tcl"
CORNERS = ("slow", "fast")
COUNTS = ("unannotated_drivers", "check_setup_lines", "drc_markers", "antenna_violations", "cells")
DERATES = (r"-early 0\.95 -cell_delay", r"-early 0\.95 -net_delay", r"-late 1\.05 -cell_delay", r"-late 1\.05 -net_delay")
CORES = 2


class FlowError(Exception):
    pass


def say(text):
    print(f"calflow: {text}", file=sys.stderr, flush=True)


def parse_measure(text):
    """Figures of the lines 'calflow NAME [CORNER] VALUE' that measure.tcl prints."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "calflow":
            continue
        if len(words) == 4 and words[1] in ("setup_slack", "hold_slack") and words[2] in CORNERS:
            key, value = (words[1], words[2]), words[3]
        elif len(words) == 3 and (words[1] in COUNTS or words[1] == "die_area_um2"):
            key, value = words[1], words[2]
        else:
            raise FlowError(f"unparsed line of the measurement: {line.strip()!r}")
        if key in found:
            raise FlowError(f"the measurement printed {key} twice")
        try:
            number = int(value) if key in COUNTS else float(value)
        except ValueError:
            raise FlowError(f"not a number in the measurement line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"no finite value in the measurement line {line.strip()!r}")
        found[key] = number
    wanted = [(kind, corner) for kind in ("setup_slack", "hold_slack") for corner in CORNERS]
    missing = [" ".join(key) for key in wanted if key not in found]
    missing += [key for key in (*COUNTS, "die_area_um2") if key not in found]
    if missing:
        raise FlowError(f"the measurement printed no {', '.join(missing)}")
    return found


def results(found):
    """The three sign-off figures, worst over the corners, after the checks that make them valid."""
    if found["unannotated_drivers"]:
        raise FlowError(f"{found['unannotated_drivers']} driven nets have no parasitics from the extraction")
    if found["check_setup_lines"]:
        raise FlowError("check_setup found unconstrained or unclocked points (see the measurement log)")
    for kind in ("setup_slack", "hold_slack"):
        for corner in CORNERS:
            # OpenSTA reports a huge slack where no path is timed.
            if abs(found[kind, corner]) > 1e3:
                raise FlowError(f"no timed path for the {kind.replace('_', ' ')} at the {corner} corner")
    return {
        "setup_slack_ns": min(found["setup_slack", corner] for corner in CORNERS),
        "hold_slack_ns": min(found["hold_slack", corner] for corner in CORNERS),
        "violations": found["drc_markers"] + found["antenna_violations"],
    }


def check_derate(sdc):
    text = sdc.read_text()
    for pattern in DERATES:
        if not re.search(rf"(?m)^\s*set_timing_derate\s+{pattern}\s*$", text):
            raise FlowError(f"{sdc} sets no derate 'set_timing_derate {pattern.replace(chr(92), '')}'")


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    return ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={(DESIGN / 'config.mk').resolve()}",
            f"WORK_HOME={work.resolve()}", f"NUM_CORES={CORES}", *targets]


def flow_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        environment.pop(name, None)
    return environment


def run_flow(work):
    """Run the flow from scratch, reporting each stage as its log appears. Returns wall and CPU seconds."""
    logs = work / "logs/sky130hd/cal_ctrl/base"
    seen = set()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(make_command(work), stdout=log, stderr=subprocess.STDOUT, env=flow_environment())
        while True:
            try:
                process.wait(timeout=2)
                finished = True
            except subprocess.TimeoutExpired:
                finished = False
            # A stage writes NAME.tmp.log while it runs and renames it when done.
            stages = sorted(path.stem for path in logs.glob("*.log")) if logs.is_dir() else []
            for stage in stages:
                if stage not in seen and not stage.endswith(".tmp"):
                    seen.add(stage)
                    say(f"stage {stage} done at {time.monotonic() - start:.0f} s")
            if finished:
                break
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if process.returncode != 0:
        tail = "".join((work / "flow.log").read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"the flow stopped with exit status {process.returncode}, see {work / 'flow.log'}:\n{tail}")
    return wall, cpu


def run_measure(work):
    command = make_command(work, "run", f"RUN_SCRIPT={MEASURE_SCRIPT.resolve()}", "RUN_LOG_NAME_STEM=7_calflow_measure")
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=flow_environment())
    (work / "measure.log").write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"the measurement stopped with exit status {done.returncode}, see {work / 'measure.log'}")
    return done.stdout


def main():
    if not (DESIGN / "config.mk").is_file():
        raise FlowError(f"no {DESIGN}/config.mk: run this from the project's root")
    check_derate(DESIGN / "constraint.sdc")

    # Work in the sign-off run's folder, or alone in build/flow
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else Path("build/flow")
    work.parent.mkdir(parents=True, exist_ok=True)
    lock = open(work.parent / f".{work.name}.lock", "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise FlowError(f"another run is using {work}") from None
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()

    # Run the flow
    say(f"running the flow in {work} on {CORES} cores, log in {work / 'flow.log'}")
    wall, cpu = run_flow(work)
    say(f"flow done in {wall:.0f} s of wall time")
    print(f"flow_cpu_s = {cpu:.1f}", flush=True)

    # Measure the routed design
    say(f"measuring the routed design, log in {work / 'measure.log'}")
    found = parse_measure(run_measure(work))
    say(f"{found['cells']} cells on a die of {found['die_area_um2']:.0f} um2")
    for corner in CORNERS:
        say(f"{corner} corner: setup slack {found['setup_slack', corner]:.4f} ns, hold slack {found['hold_slack', corner]:.4f} ns")
    say(f"{found['drc_markers']} routing DRC markers, {found['antenna_violations']} antenna violations")
    figures = results(found)
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
