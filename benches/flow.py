#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "fc_ctrl.sdc")
TIMING_TCL = os.path.join(FLOW_DIR, "corner_timing.tcl")
WORK = os.path.join(ROOT, "build", "flow")
STAGE = os.path.join("sky130hd", "fc_ctrl", "base")

CORNERS = ("slow", "fast")
FLOW_LIMIT = 25 * 60           # s of wall clock for the whole flow
TIMING_LIMIT = 5 * 60          # s for one corner's timing session
SLACK_TOLERANCE = 1e-3         # ns between a path's slack and the worst slack reported


class FlowError(Exception):
    pass


# REPORT READERS

SECTION_LINE = re.compile(r"^FC_SECTION (\S+)\s*$")
REPORT_LINE = re.compile(r"^FC_REPORT (\S+) (.*?)\s*$")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE_LINE = re.compile(r"^Path Type: (\S+)\s*$")
CLOCK_EDGE_LINE = re.compile(r"^\s*-?\d+(?:\.\d+)?\s+-?\d+(?:\.\d+)?\s+clock (\S+) \((rise|fall) edge\)\s*$")
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
AREA_LINE = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$")
UNCLOCKED_LINE = re.compile(r"unclocked register/latch pin|no clock", re.IGNORECASE)


def sections(text):
    """Split a timing report at its FC_SECTION lines; FC_REPORT lines go to a dict of their own."""
    found = {}
    reports = {}
    current = None
    for line in text.splitlines():
        section = SECTION_LINE.match(line)
        if section:
            current = section.group(1)
            if current in found:
                raise FlowError(f"section {current} appears twice")
            found[current] = []
            continue
        report = REPORT_LINE.match(line)
        if report:
            reports[report.group(1)] = report.group(2)
        if current is not None:
            found[current].append(line)
    return found, reports


def read_paths(lines, path_type):
    """The paths of one report_checks section: slack, launch and capture clock of each."""
    paths = []
    chunks = []
    for line in lines:
        if line.startswith("Startpoint:"):
            chunks.append([])
        if chunks:
            chunks[-1].append(line)
    if not chunks:
        raise FlowError(f"no {path_type} path in the report")

    for chunk in chunks:
        types = [m.group(1) for m in map(PATH_TYPE_LINE.match, chunk) if m]
        if types != [path_type]:
            raise FlowError(f"a path of type {types or 'none'} where {path_type} was expected")
        slacks = [m for m in map(SLACK_LINE.match, chunk) if m]
        if len(slacks) != 1:
            raise FlowError(f"{len(slacks)} slack lines in one {path_type} path")
        slack = float(slacks[0].group(1))
        if (slacks[0].group(2) == "MET") != (slack >= 0):
            raise FlowError(f"slack {slack} marked {slacks[0].group(2)}")
        clocks = [m.group(1) for m in map(CLOCK_EDGE_LINE.match, chunk) if m]
        if len(clocks) != 2:
            raise FlowError(f"{len(clocks)} clock edges in one {path_type} path")
        paths.append({"slack": slack, "launch": clocks[0], "capture": clocks[1]})
    return paths


def worst(paths, reported, kind):
    path = min(paths, key=lambda p: p["slack"])
    if abs(path["slack"] - reported) > SLACK_TOLERANCE:
        raise FlowError(f"worst {kind} slack {reported} differs from the worst path's {path['slack']}")
    return path


def parse_timing(text, corner):
    """Worst setup and hold slack (ns), their clock pairs and the block's size, from one corner."""
    found, reports = sections(text)
    for name in ("setup", "hold", "worst", "setup_check", "design", "end"):
        if name not in found:
            raise FlowError(f"section {name} is missing")
    if reports.get("corner") != corner:
        raise FlowError(f"report is for corner {reports.get('corner')}, not {corner}")

    reported = {}
    for line in found["worst"]:
        match = WORST_LINE.match(line)
        if match:
            try:
                reported[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"worst slack '{match.group(2)}' is not a number") from None
    if set(reported) != {"max", "min"}:
        raise FlowError("the worst slack lines are missing")

    setup = worst(read_paths(found["setup"], "max"), reported["max"], "setup")
    hold = worst(read_paths(found["hold"], "min"), reported["min"], "hold")

    unclocked = [line for line in found["setup_check"] if UNCLOCKED_LINE.search(line)]
    if unclocked:
        raise FlowError(f"unclocked registers: {unclocked[0].strip()}")

    areas = [m for m in map(AREA_LINE.match, found["design"]) if m]
    if len(areas) != 1:
        raise FlowError("the design area line is missing")
    try:
        cells = int(reports["cells"])
    except (KeyError, ValueError):
        raise FlowError("the cell count is missing") from None

    return {
        "setup_slack": setup["slack"],
        "setup_clocks": (setup["launch"], setup["capture"]),
        "hold_slack": hold["slack"],
        "hold_clocks": (hold["launch"], hold["capture"]),
        "cells": cells,
        "area_um2": float(areas[0].group(1)),
        "utilisation_pct": float(areas[0].group(2)),
        "liberty": reports.get("liberty", ""),
    }


def parse_drc(text):
    """Violations in the detailed router's final report: one 'violation type' entry each."""
    count = 0
    has_box = True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not has_box:
                raise FlowError("a violation without its box")
            count += 1
            has_box = False
        elif line[0].isspace() and count:
            has_box = has_box or line.strip().startswith("bbox")
        else:
            raise FlowError(f"unexpected line in the router's report: {line.strip()}")
    if not has_box:
        raise FlowError("a violation without its box")
    return count


def parse_route_metrics(text):
    """The detailed router's final violation count from its metrics."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the router's metrics have no drc_errors") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"drc_errors is {value!r}")
    return value


# FLOW

def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as exc:
        raise FlowError(f"{path}: {exc.strerror}") from None


def run_logged(command, log_path, environment, limit, what):
    """Run a command in the flow's folder with its output in log_path; a time-out or an exit
    code other than 0 is an error."""
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, cwd=WORK, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=limit)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran past {limit} s, see {log_path}") from None
    if result.returncode != 0:
        raise FlowError(f"{what} failed ({result.returncode}), see {log_path}")


def flow_variable(name, environment):
    """A variable of the flow's configuration, as its Makefile sees it."""
    command = ["make", "--no-print-directory", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"print-{name}"]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    for line in result.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].split()
            if len(value) == 1:
                return value[0]
    raise FlowError(f"the flow's {name} is not one file")


def run_flow(environment):
    # The default target ends at the final report and GDS. The flow's lvs target is left out,
    # because its sky130hd deck can't read a resistor of the cells' CDL as installed.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    log_path = os.path.join(WORK, "flow.log")
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    run_logged(command, log_path, environment, FLOW_LIMIT, "the flow")


def run_timing(corner, liberty, environment):
    results = os.path.join(WORK, "results", STAGE)
    report_path = os.path.join(WORK, f"timing_{corner}.rpt")
    environment = dict(environment, FC_CORNER=corner, FC_LIBERTY=liberty, FC_SDC=SDC,
                       FC_ODB=os.path.join(results, "6_final.odb"),
                       FC_SPEF=os.path.join(results, "6_final.spef"))
    for name in ("FC_ODB", "FC_SPEF", "FC_LIBERTY"):
        if not os.path.isfile(environment[name]):
            raise FlowError(f"{environment[name]} is missing")
    command = ["openroad", "-no_init", "-threads", "1", "-exit", TIMING_TCL]
    run_logged(command, report_path, environment, TIMING_LIMIT, f"the {corner} timing session")
    timing = parse_timing(read_file(report_path), corner)
    if timing["liberty"] != os.path.basename(liberty):
        raise FlowError(f"the {corner} session read {timing['liberty'] or 'no Liberty'}, not {liberty}")
    return timing


def main():
    environment = dict(os.environ)
    if not environment.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    liberty = {corner: flow_variable(f"{corner.upper()}_LIB_FILES", environment) for corner in CORNERS}

    run_flow(environment)

    logs = os.path.join(WORK, "logs", STAGE)
    reports = os.path.join(WORK, "reports", STAGE)
    drc = parse_drc(read_file(os.path.join(reports, "5_route_drc.rpt")))
    metrics = parse_route_metrics(read_file(os.path.join(logs, "5_2_route.json")))
    if drc != metrics:
        raise FlowError(f"the router's report lists {drc} violations and its metrics {metrics}")

    timing = {corner: run_timing(corner, liberty[corner], environment) for corner in CORNERS}

    print(f"route_violations = {drc}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack']:.4f}")
    design = timing[CORNERS[0]]
    print(f"cells = {design['cells']}")
    print(f"area_um2 = {design['area_um2']:.0f}")
    print(f"utilisation_pct = {design['utilisation_pct']:.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            launch, capture = timing[corner][f"{check}_clocks"]
            print(f"{corner} {check}: worst path from {launch} to {capture} "
                  f"({timing[corner]['liberty']})", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as exc:
        print(f"flow: {exc}", file=sys.stderr)
        sys.exit(1)
