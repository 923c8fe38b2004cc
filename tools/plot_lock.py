#!/usr/bin/env python3
"""Plots of one loop run: the lock transient, or the model against the transistors."""

import argparse
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import fcmeas  # noqa: E402


def phase_table(run):
    table = os.path.join(run, "phase_error.txt")
    if not os.path.exists(table):
        raise fcmeas.MeasureError(f"missing {table}")
    try:
        data = np.loadtxt(table, ndmin=2)
    except ValueError as exc:
        raise fcmeas.MeasureError(f"garbled {table}: {exc}") from exc
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise fcmeas.MeasureError(f"{table}: expected rows of edge, transistor and model error")
    return data.T


def rest_points(run):
    """The transistors' settled offset and the model's settled value, from the table's header."""
    with open(os.path.join(run, "phase_error.txt")) as handle:
        header = handle.readline()
    found = re.search(r"; settled (\S+) s, .* model settled (\S+) s", header)
    if not found:
        raise fcmeas.MeasureError(f"{run}/phase_error.txt: no rest points in its header")
    return float(found.group(1)), float(found.group(2))


def lock_transient(run, output):
    edges, errors, _ = phase_table(run)
    waves = fcmeas.read_wrdata(os.path.join(run, "closed", "waves.txt"),
                               ["ref", "fb", "vctrl", "tankp", "tankn", "ivdd", "up", "dn", "vzero",
                                "hold"])
    keep = waves["time"] >= edges[0] - 2e-9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot((edges - edges[0]) * 1e9, errors * 1e12, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.grid(alpha=0.3)
    bottom.plot((waves["time"][keep] - edges[0]) * 1e9, waves["vctrl"][keep] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from the first reference edge (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def model_against_transistors(run, output):
    edges, errors, model = phase_table(run)
    settled, model_settled = rest_points(run)
    cycles = np.arange(edges.size)

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(cycles, (errors - settled) * 1e12, "o-", markersize=3, label="transistors")
    axes.plot(cycles, (model - model_settled) * 1e12, "s--", markersize=3, label="model")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error about rest (ps)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", action="store_true",
                        help="the model's phase error beside the transistors'")
    parser.add_argument("run", help="the loop bench's run folder")
    parser.add_argument("output")
    options = parser.parse_args()
    if options.model:
        model_against_transistors(options.run, options.output)
    else:
        lock_transient(options.run, options.output)


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"plot_lock: {exc}", file=sys.stderr)
        sys.exit(1)
