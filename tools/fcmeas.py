"""Waveform measurements shared by the frond-clock benches."""

import os
import re
import subprocess
import tempfile
import time

import numpy as np


class MeasureError(RuntimeError):
    pass


# CHILD RUNS AND THEIR CPU TIME

CPU_LINE = re.compile(r"child cpu: user (\d+\.\d{3}) s, system (\d+\.\d{3}) s")


def run_child(command, cwd=None, env=None, timeout=None):
    """Run command to its end and return (exit code, stdout, stderr, user s, system s) of that
    child alone; the exit code is None when it ran past timeout (s) and was killed."""
    # Benches run children from several threads at once, so the CPU time comes from wait4 on
    # this child's own pid. RUSAGE_CHILDREN of the bench would hold its other children too.
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=err)
        deadline = None if timeout is None else time.monotonic() + timeout
        timed_out = False
        pause = 0.002
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if deadline is not None and not timed_out and time.monotonic() > deadline:
                process.kill()
                timed_out = True
            time.sleep(pause)
            pause = min(2 * pause, 0.05)
        process.returncode = os.waitstatus_to_exitcode(status)
        texts = []
        for handle in (out, err):
            handle.seek(0)
            texts.append(handle.read().decode(errors="replace"))
    code = None if timed_out else process.returncode
    return code, texts[0], texts[1], usage.ru_utime, usage.ru_stime


def cpu_line(user, system):
    return f"child cpu: user {user:.3f} s, system {system:.3f} s"


def with_cpu(text, user, system):
    """A child's output as its log holds it, ending with its CPU line."""
    return text.rstrip("\n") + "\n" + cpu_line(user, system) + "\n"


def read_cpu(text, where="log"):
    """User plus system seconds of every run that a child's log records. A log that a bench
    wrote more than once holds a CPU line after each run, and must end with one."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not CPU_LINE.fullmatch(lines[-1]):
        raise MeasureError(f"{where}: no CPU line at its end")
    total = 0.0
    for line in lines:
        if line.startswith("child cpu"):
            match = CPU_LINE.fullmatch(line)
            if not match:
                raise MeasureError(f"{where}: garbled CPU line {line!r}")
            total += float(match.group(1)) + float(match.group(2))
    return total


def read_cpu_file(path):
    if not os.path.exists(path):
        raise MeasureError(f"missing log {path}")
    with open(path, errors="replace") as handle:
        return read_cpu(handle.read(), path)


# NGSPICE RUNS

def run_ngspice(deck, folder, name, minutes=30):
    """Run one batch deck in folder and return its log; any simulator error raises."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log_path = os.path.join(folder, name + ".log")
    exit_code, stdout, stderr, user, system = run_child(["ngspice", "-b", path], cwd=folder,
                                                        timeout=minutes * 60)
    log = stdout + stderr
    # A deck run again under its name adds to its log, so that the log keeps both CPU lines
    with open(log_path, "a") as handle:
        handle.write(with_cpu(log, user, system))
    if exit_code is None:
        raise MeasureError(f"{name}: ngspice ran past {minutes} min")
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
