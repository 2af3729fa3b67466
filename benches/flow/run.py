#!/usr/bin/env python3
# ==========================================================================
# run.py  rx_logic through the ORFS flow on asap7
# ==========================================================================

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH.parents[1]))
from benches.sim.spice import SpiceError, free_cores_between, idle_and_total, print_cpu, read_stat  # noqa: E402

CONFIG = BENCH / "config.mk"
REPORT_SCRIPT = BENCH / "report.tcl"
DESIGN_PATH = Path("asap7") / "rx_logic" / "base"
STAGE_FOLDERS = ("logs", "objects", "reports", "results")

# Library corner of each session and the process tag of its Liberty files
LIBRARY_TAGS = {"slow": "_SS_", "fast": "_FF_", "typical": "_TT_"}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Routing threads under signoff. The routed layout and every figure were the
# same at 4, 5, 6 and 8 threads, so the route stage takes the cores that the
# other benches leave idle, up to 6: at 8 it took as long and more CPU.
ROUTE_THREADS_MOST = 6
STAT_SAMPLE_S = 3.0


class FlowError(RuntimeError):
    pass


# --------------------------------------------------------------------------
# Report parsing
# --------------------------------------------------------------------------

def sections(text):
    """Lines of each '--- name' section of a report written by report.tcl."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("--- "):
            name = line[4:].strip()
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    if "end" not in found:
        raise FlowError("report is cut short (no end marker)")
    return found


def section(found, name):
    if name not in found:
        raise FlowError(f"report has no '{name}' section")
    return [line for line in found[name] if line.strip()]


def check_corner(found, corner):
    lines = section(found, "corner")
    if not lines or lines[0].strip() != corner:
        raise FlowError(f"report is not from the {corner} corner")
    libraries = [match[1] for line in lines[1:] if (match := re.fullmatch(r"liberty (\S+)", line.strip()))]
    if len(libraries) != len(lines) - 1 or not libraries:
        raise FlowError(f"{corner} report lists no Liberty files or garbled ones")
    foreign = [name for name in libraries if LIBRARY_TAGS[corner] not in name]
    if foreign:
        raise FlowError(f"{corner} report read other corners' libraries: {', '.join(foreign)}")


def check_stage(found, stage):
    lines = section(found, "stage")
    if len(lines) != 1 or lines[0].strip() != stage:
        raise FlowError(f"report is not of the {stage} stage")


def parse_timing(text, corner, stage="route"):
    """Worst setup and hold slack in ps of one corner's report."""
    found = sections(text)
    check_stage(found, stage)
    check_corner(found, corner)

    warnings = section(found, "check_setup")
    if warnings:
        raise FlowError(f"{corner} check_setup: {warnings[0].strip()}")

    slack = {}
    for line in section(found, "worst slack"):
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match:
            raise FlowError(f"{corner} worst slack line not understood: {line.strip()!r}")
        if match[1] in slack:
            raise FlowError(f"{corner} report gives the worst {match[1]} slack twice")
        slack[match[1]] = float(match[2])
    for check in ("max", "min"):
        if check not in slack:
            raise FlowError(f"{corner} report has no worst {check} slack")
    return {"setup": slack["max"], "hold": slack["min"]}


def parse_typical(text):
    """Die area, cell area and count without fill and tap cells, and power."""
    found = sections(text)
    check_stage(found, "route")
    check_corner(found, "typical")

    lines = section(found, "design area")
    match = re.fullmatch(rf"Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.", lines[0].strip()) if len(lines) == 1 else None
    if not match:
        raise FlowError("design area line not understood")
    cell_area = float(match[1])

    lines = section(found, "die")
    match = re.fullmatch(rf"die ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})", lines[0].strip()) if len(lines) == 1 else None
    if not match:
        raise FlowError("die line not understood")
    x0, y0, x1, y1 = (float(value) for value in match.groups())
    if x1 <= x0 or y1 <= y0:
        raise FlowError("die box is empty")

    usage = {}
    lines = section(found, "cell usage")
    if not lines or not lines[0].startswith("Cell type report:"):
        raise FlowError("cell usage table has no header")
    for line in lines[1:]:
        match = re.fullmatch(rf"\s*(\S.*?)\s+(\d+)\s+({NUMBER})", line)
        if not match:
            raise FlowError(f"cell usage line not understood: {line.strip()!r}")
        usage[match[1]] = int(match[2])
    if "Total" not in usage:
        raise FlowError("cell usage table has no total")
    physical = usage.get("Fill cell", 0) + usage.get("Tap cell", 0)
    cells = usage["Total"] - physical
    if cells <= 0:
        raise FlowError("cell usage leaves no logic cells")

    totals = [line for line in section(found, "power") if line.startswith("Total ")]
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                         totals[0].strip()) if len(totals) == 1 else None
    if not match:
        raise FlowError("power total line not understood")
    power = float(match[4])
    if power <= 0:
        raise FlowError("power total is not positive")

    return {"area_um2": (x1 - x0) * (y1 - y0), "cell_area_um2": cell_area, "cells": cells,
            "power_uw": power * 1e6}


def parse_route(log_text, metrics_text):
    """Detailed-route violations left after the last iteration."""
    if "Complete detail routing." not in log_text:
        raise FlowError("detailed route log has no completion line")
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("detailed route log gives no violation count")
    violations = int(counts[-1])
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"detailed route metrics are not JSON: {error}") from None
    recorded = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(recorded, int):
        raise FlowError("detailed route metrics give no violation count")
    if recorded != violations:
        raise FlowError(f"detailed route log gives {violations} violations, its metrics {recorded}")
    return violations


# --------------------------------------------------------------------------
# Flow
# --------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def make(folder, targets, log, extra_environment=None):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    environment = dict(os.environ, **(extra_environment or {}))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={folder}", *targets]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(targets)} failed (exit {result.returncode}), see {log}")


def configured_threads(config_text):
    """The NUM_CORES default of config.mk."""
    match = re.search(r"^export\s+NUM_CORES\s*\?=\s*(\d+)\s*$", config_text, re.M)
    if not match or int(match[1]) < 1:
        raise FlowError("config.mk gives no NUM_CORES default")
    return int(match[1])


def route_threads(first_stat, second_stat, cores, least, most=ROUTE_THREADS_MOST):
    """Threads of detailed routing from two readings of /proc/stat taken while
    the flow waits between its stages: every idle core, within least and most."""
    try:
        free = free_cores_between(idle_and_total(first_stat), idle_and_total(second_stat), cores)
    except SpiceError as error:
        raise FlowError(f"idle cores: {error}") from None
    return max(least, min(most, math.floor(free)))


def build(folder, environment=os.environ, stat=read_stat, sleep=time.sleep, cores=None):
    """Synthesis through routing. Under signoff detailed routing runs on the
    threads that the other benches leave idle when it starts."""
    if not environment.get("SIGNOFF_DIR"):
        make(folder, ["route"], folder / "flow.log")
        return None

    # The count is read as late as it can be, after global routing: in the
    # fault group the other benches are finishing by then.
    make(folder, ["grt"], folder / "flow.log")
    first = stat()
    sleep(STAT_SAMPLE_S)
    threads = route_threads(first, stat(), cores or os.cpu_count() or 1, configured_threads(read(CONFIG)))
    print(f"flow: detailed routing on {threads} threads", file=sys.stderr, flush=True)
    make(folder, ["route"], folder / "route.log", {"NUM_CORES": str(threads)})
    return threads


def clear(folder):
    for name in STAGE_FOLDERS:
        shutil.rmtree(folder / name / DESIGN_PATH, ignore_errors=True)


def report(folder, stage, corner):
    """Runs report.tcl on one stage's database at one library corner."""
    path = folder / f"report_{stage}_{corner}.rpt"
    path.unlink(missing_ok=True)
    make(folder, ["run", f"RUN_SCRIPT={REPORT_SCRIPT}", f"RUN_LOG_NAME_STEM=report_{stage}_{corner}"],
         folder / f"report_{stage}_{corner}.log",
         {"FLOW_REPORT_STAGE": stage, "FLOW_REPORT_CORNER": corner, "FLOW_REPORT_FILE": str(path)})
    return read(path)


def run_cts(folder):
    """Setup slack at the slow library corner after clock-tree synthesis,
    the wires estimated from placement."""
    clear(folder)
    make(folder, ["cts"], folder / "flow.log")
    slack = parse_timing(report(folder, "cts", "slow"), "slow", "cts")
    return {"setup_slack_slow_ps": slack["setup"]}


def run_flow(folder):
    clear(folder)
    build(folder)

    figures = {}
    for corner in ("slow", "fast", "typical"):
        text = report(folder, "route", corner)
        if corner == "typical":
            figures.update(parse_typical(text))
        else:
            slack = parse_timing(text, corner)
            figures[f"setup_slack_{corner}_ps"] = slack["setup"]
            figures[f"hold_slack_{corner}_ps"] = slack["hold"]

    logs = folder / "logs" / DESIGN_PATH
    figures["route_violations"] = parse_route(read(logs / "5_2_route.log"), read(logs / "5_2_route.json"))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="run folder, else $SIGNOFF_DIR, else build/flow/run")
    parser.add_argument("--cts", action="store_true",
                        help="synthesis through the clock tree, timed at the slow library corner")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or arguments.out or BENCH.parent.parent / "build" / "flow" / "run")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        figures = run_cts(folder) if arguments.cts else run_flow(folder)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    order = ["setup_slack_slow_ps"] if arguments.cts else [
        "setup_slack_slow_ps", "hold_slack_slow_ps", "setup_slack_fast_ps", "hold_slack_fast_ps",
        "route_violations", "area_um2", "cell_area_um2", "cells", "power_uw"]
    for name in order:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print_cpu()
    print(f"flow: {time.monotonic() - start:.0f} s wall, {children.ru_utime + children.ru_stime:.0f} s CPU "
          f"in {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
