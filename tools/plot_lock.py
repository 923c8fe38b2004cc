#!/usr/bin/env python3
"""Lock transient of one loop run: phase error per reference cycle and the control voltage."""

import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(__file__))
import fcmeas  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="the loop bench's run folder")
    parser.add_argument("output")
    options = parser.parse_args()

    table = os.path.join(options.run, "phase_error.txt")
    if not os.path.exists(table):
        raise fcmeas.MeasureError(f"missing {table}")
    edges, errors = np.loadtxt(table, ndmin=2).T
    waves = fcmeas.read_wrdata(os.path.join(options.run, "closed", "waves.txt"),
                               ["ref", "fb", "vctrl", "tankp", "tankn", "ivdd"])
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
    figure.savefig(options.output, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"plot_lock: {exc}", file=sys.stderr)
        sys.exit(1)
