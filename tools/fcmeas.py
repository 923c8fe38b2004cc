"""Waveform measurements shared by the frond-clock benches."""

import os
import re
import subprocess

import numpy as np


class MeasureError(RuntimeError):
    pass


# NGSPICE RUNS

def run_ngspice(deck, folder, name, minutes=30):
    """Run one batch deck in folder and return its log; any simulator error raises."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, name + ".log")
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as exc:
        raise MeasureError(f"{name}: ngspice ran past {minutes} min") from exc
    log, exit_code = result.stdout + result.stderr, result.returncode
    with open(log_path, "w") as handle:
        handle.write(log)
    if exit_code != 0:
        raise MeasureError(f"{name}: ngspice exit {exit_code}, see {log_path}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "timestep too small" in low \
                or "simulation(s) aborted" in low or "could not find" in low:
            raise MeasureError(f"{name}: {line.strip()}")
    return log


def read_wrdata(path, columns):
    """Read an ngspice wrdata file (x y pairs per vector) into {name: array}, with 'time' first."""
    if not os.path.exists(path):
        raise MeasureError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise MeasureError(f"garbled waveform file {path}: {exc}") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    out = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        out[name] = data[:, 2 * index + 1]
    if np.any(np.diff(out["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return out


def read_figures(log, names):
    """Pick 'name = value' lines of a log; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"figures not in log: {', '.join(missing)}")
    return found


# EDGES AND FREQUENCY

def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times where value crosses level, rising or falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings: time and value must be equal arrays of two or more")
    if edge == "rise":
        hits = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif edge == "fall":
        hits = np.nonzero((value[:-1] >= 0) & (value[1:] < 0))[0]
    else:
        raise MeasureError(f"crossings: edge must be rise or fall, not {edge}")
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = value[hits], value[hits + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def frequency(edges):
    """Mean frequency from a run of same-sense edge times (first to last)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"frequency: {edges.size} edges are too few")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Ref minus fb edge time for each ref edge, paired with the nearest fb edge.

    Positive means the feedback edge is early."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasureError("phase_errors: no edges")
    index = np.searchsorted(fb_edges, ref_edges)
    index = np.clip(index, 1, fb_edges.size - 1) if fb_edges.size > 1 else np.zeros_like(index)
    before = fb_edges[index - 1] if fb_edges.size > 1 else fb_edges[index]
    after = fb_edges[index]
    nearest = np.where(np.abs(ref_edges - before) < np.abs(ref_edges - after), before, after)
    return ref_edges - nearest


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("worst: no finite values")
    return float(values[np.argmax(np.abs(values))])


# CHARGE AND POWER

def zero_crossing(x, y):
    """x where y, sampled at rising x, first changes sign (linear between samples)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("zero_crossing: need two or more samples at rising x")
    exact = np.nonzero(y == 0)[0]
    if exact.size:
        return float(x[exact[0]])
    change = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if change.size == 0:
        raise MeasureError("zero_crossing: y keeps one sign over the span")
    k = change[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def average(time, value, start, stop):
    """Time average of a sampled value over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"average: window {start}-{stop} outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))


# DUTY, EDGES AND PHASORS

def duty_cycle(rise_edges, fall_edges):
    """Mean high time over mean period, from each rising edge to the next falling one."""
    rise = np.asarray(rise_edges, dtype=float)
    fall = np.asarray(fall_edges, dtype=float)
    if rise.size < 2 or fall.size < 1:
        raise MeasureError("duty_cycle: need two rising edges and a falling one")
    highs = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError(f"duty_cycle: {inside.size} falling edges in one period")
        highs.append(inside[0] - start)
    return float(np.mean(highs) / np.mean(np.diff(rise)))


def transition_times(time, value, low, high, edge="rise"):
    """Low-to-high (or high-to-low) crossing intervals of every full edge, in seconds."""
    first = crossings(time, value, low if edge == "rise" else high, edge)
    second = crossings(time, value, high if edge == "rise" else low, edge)
    if first.size == 0 or second.size == 0:
        raise MeasureError("transition_times: no complete edge")
    times = []
    for start in first:
        after = second[second >= start]
        if after.size:
            times.append(after[0] - start)
    if not times:
        raise MeasureError("transition_times: no complete edge")
    return np.asarray(times)


def phasor(time, value, freq, start, stop):
    """Complex amplitude of value at freq over [start, stop], which should hold whole cycles."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if freq <= 0 or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"phasor: window {start}-{stop} or frequency {freq} unusable")
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise MeasureError(f"phasor: window holds {cycles:.4f} cycles, not a whole number")
    grid = np.linspace(start, stop, int(round(cycles)) * 64, endpoint=False)
    samples = np.interp(grid, time, value)
    return complex(2.0 * np.mean(samples * np.exp(-2j * np.pi * freq * grid)))
