#!/usr/bin/env python3
"""Reads what `signoff sim` left for one bench and says which rows stay pending, and why."""

import argparse
import os
import sys

import datasheet

ROOT = datasheet.ROOT


def report(folder, root=ROOT, status=None):
    """The lines to print and whether the run failed."""
    lines = []
    failed = False
    if status not in (None, 0, 1):
        lines.append(f"failed: signoff sim exited with {status}, which is not the exit of a bench run that signoff judged")
        return lines, True

    try:
        read = datasheet.read_rows(folder, root)
        result = datasheet.judge_sim(read, datasheet.read_pending(root))
    except datasheet.DatasheetError as exc:
        return [f"failed: {exc}"], True

    bench = os.path.basename(os.path.normpath(folder)).split(".sim.")[-1]
    where = sorted({value["where"] for _, _, found in read["rows"] for value in found if not value["point"]})
    points = {}
    for _, _, found in read["rows"]:
        for value in found:
            if value["point"]:
                points.setdefault(value["corner"], set()).add(value["point"])
    where += [f"{corner} ({len(held)} points)" for corner, held in sorted(points.items())]
    counts = ", ".join(f"{len(result[kind])} {kind}" for kind in ("met", "pending", "failed"))
    lines.append(f"bench {bench}" + f" at {', '.join(where)}" * bool(where) + f", rows: {counts}")
    for row in result["pending"]:
        lines.append(f"pending: {row['name']} ({row['status']}): {row['reason']}")
    for note in result["notes"]:
        lines.append(f"note: {note['text']}")
    for failure in result["failed"]:
        lines.append(f"failed: {failure['text']}")
        failed = True
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rows of a `signoff sim` run held against signoff/pending.")
    parser.add_argument("folder", help="the run's folder, build/signoff/CONFIG.sim.BENCH")
    parser.add_argument("--exit", type=int, default=None, dest="status", help="the exit status of signoff sim")
    parser.add_argument("--root", default=ROOT, help="project root with signoff/")
    args = parser.parse_args(argv)
    lines, failed = report(args.folder, args.root, args.status)
    for line in lines:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
