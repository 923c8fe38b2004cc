#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fcmeas  # noqa: E402

# Logs in a run folder that no child of ours wrote: signoff's own record of the bench, and the
# model's phase logs, which are data.
NOT_CHILD = re.compile(r"^(command|cold_phase|step_phase)\.log$")
REFERENCE = ("vco", "tt", "vco_b00_stairs.log")
FLOW_CPU = re.compile(r"^cpu_s = ([0-9.]+)$", re.M)


def point_cpu(folder):
    """CPU seconds and child runs under one run folder of a bench, from the logs' CPU lines."""
    seconds, logs = 0.0, 0
    for path, _, names in os.walk(folder):
        for name in sorted(names):
            if not name.endswith(".log") or NOT_CHILD.search(name):
                continue
            seconds += fcmeas.read_cpu_file(os.path.join(path, name))
            logs += 1
    return seconds, logs


def flow_cpu(folder):
    """The flow bench runs its tools in build/flow, one at a time, and prints their CPU time
    (RUSAGE_CHILDREN) as cpu_s."""
    path = os.path.join(folder, "command.log")
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing log {path}")
    with open(path, errors="replace") as handle:
        found = FLOW_CPU.findall(handle.read())
    if len(found) != 1:
        raise fcmeas.MeasureError(f"{path}: {len(found)} cpu_s lines, one expected")
    return float(found[0]), 1


def spec_points(spec):
    """(bench, point, folder) of every run folder under a spec folder."""
    if not os.path.isdir(spec):
        return []
    found = []
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for point in sorted(os.listdir(os.path.join(spec, bench)), key=point_order):
            folder = os.path.join(spec, bench, point)
            if os.path.isdir(folder):
                found.append((bench, point, folder))
    return found


def point_order(name):
    match = re.fullmatch(r"(.*)_sample_(\d+)", name)
    return (match.group(1), int(match.group(2))) if match else (name, 0)


def measure(bench, folder):
    return flow_cpu(folder) if bench == "flow" else point_cpu(folder)


def report_seconds(path):
    """Wall seconds of every check in a signoff report, or None without one."""
    if not os.path.exists(path):
        return None
    try:
        with open(path) as handle:
            checks = json.load(handle)["checks"]
        return sum(float(check["seconds"]) for check in checks.values() if "seconds" in check)
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise fcmeas.MeasureError(f"{path}: unreadable report ({exc})") from exc


def collect(root):
    """Rows (run, bench, point, runs, seconds) of the spec runs, rows (run, fault, bench,
    point, runs, seconds) of the planted faults, and the faults' wall seconds."""
    if not os.path.isdir(root):
        raise fcmeas.MeasureError(f"no folder {root}")
    rows, faults, walls = [], [], {}
    for run in sorted(os.listdir(root)):
        top = os.path.join(root, run)
        if not os.path.isdir(top):
            continue
        for bench, point, folder in spec_points(os.path.join(top, "spec")):
            seconds, logs = measure(bench, folder)
            rows.append((run, bench, point, logs, seconds))
        fault_root = os.path.join(top, "faults")
        if not os.path.isdir(fault_root):
            continue
        for fault in sorted(os.listdir(fault_root)):
            folder = os.path.join(fault_root, fault, "run")
            if not os.path.isdir(folder):
                continue
            walls[(run, fault)] = report_seconds(os.path.join(folder, "report.json"))
            for bench, point, place in spec_points(os.path.join(folder, "spec")):
                seconds, logs = measure(bench, place)
                faults.append((run, fault, bench, point, logs, seconds))
    return rows, faults, walls


def table(root):
    rows, faults, walls = collect(root)
    lines = ["| run | bench | point | child runs | CPU-min |", "|---|---|---|---|---|"]
    benches = {}
    for run, bench, point, logs, seconds in rows:
        lines.append(f"| {run} | {bench} | {point} | {logs} | {seconds / 60:.2f} |")
        shares = benches.setdefault((run, bench), [0.0, 0.0, 0])
        if "_sample_" in point:
            shares[1] += seconds
            shares[2] += 1
        else:
            shares[0] += seconds
    lines += ["", "| run | bench | corners, CPU-min | samples | samples, CPU-min | total, CPU-min |",
              "|---|---|---|---|---|---|"]
    for (run, bench), (corners, samples, count) in benches.items():
        lines.append(f"| {run} | {bench} | {corners / 60:.2f} | {count} | {samples / 60:.2f} | "
                     f"{(corners + samples) / 60:.2f} |")

    fault_total = 0.0
    if walls:
        lines += ["", "| run | planted fault | bench | point | child runs | CPU-min |",
                  "|---|---|---|---|---|---|"]
        for run, fault, bench, point, logs, seconds in faults:
            lines.append(f"| {run} | {fault} | {bench} | {point} | {logs} | {seconds / 60:.2f} |")
            fault_total += seconds
        for (run, fault), wall in walls.items():
            kept = any(entry[:2] == (run, fault) for entry in faults)
            wall_text = "no report" if wall is None else f"{wall:.0f} s of wall time"
            note = "" if kept else ", no bench run folder kept (CPU not recorded)"
            lines.append(f"| {run} | {fault} | all | | | {wall_text}{note} |")

    # REFERENCE DECK
    # One fixed deck, so that runs on hosts of different speed can be compared
    lines.append("")
    runs = [run for run, bench, point, _, _ in rows if (bench, point) == REFERENCE[:2]]
    for run in runs:
        seconds = fcmeas.read_cpu_file(os.path.join(root, run, "spec", *REFERENCE))
        lines.append(f"reference deck of {run} (bench vco, band 0 staircase at tt): "
                     f"{seconds:.1f} CPU-s")
    if not runs:
        lines.append("reference deck (bench vco, band 0 staircase at tt): not run")
    spec_total = sum(row[4] for row in rows)
    lines.append(f"spec runs: {spec_total / 60:.2f} CPU-min; planted faults: "
                 f"{fault_total / 60:.2f} CPU-min; total: {(spec_total + fault_total) / 60:.2f} "
                 "CPU-min")
    lines.append("Left out: signoff's own tools (extraction, LVS, the planted faults' builds), "
                 "the iverilog compiles of the model's images, and the benches' own python.")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU time of every bench's child runs after "
                                                 "a sign-off run")
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args()
    try:
        print(table(args.root))
    except fcmeas.MeasureError as exc:
        print(f"cpu_table: {exc}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
