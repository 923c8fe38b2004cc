"""Driver of the real-number model (model/*.sv) in Icarus.

Parameter files hold one key a line, then the number of values and the values
(`r_table 64 8800 8950 ...`), with vco_freq flattened band by band and # starting a comment.
"""

import math
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fcmeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "fc_pll_model.sv")
STEP_TOP = os.path.join(ROOT, "model", "fc_step_top.sv")
COLD_TOP = os.path.join(ROOT, "model", "fc_model_top.sv")
RTL = os.path.join(ROOT, "rtl")

BANDS = 16
CODES = 64
SCALARS = ("vdd", "fref", "n_div", "t_reset", "static_offset", "cz", "c2", "vmid", "v_a",
           "cmp_offset")
PUMP_SCALARS = ("icp_up", "icp_dn")
PUMP_TABLES = ("icp_vctrl", "icp_up_table", "icp_dn_table")
OPTIONAL = ("freq_shift", "start_vcz", "start_vctrl", "start_first_fb")
TABLES = ("r_table", "tau_table", "vco_vctrl", "vco_freq")
KNOWN = SCALARS + PUMP_SCALARS + PUMP_TABLES + OPTIONAL + TABLES
STATUS = ("band", "code", "lock", "lol", "cal_fail", "band_fail", "done")
SETTLED_EDGES = 32


# PARAMETER FILES

def _check(params):
    unknown = sorted(set(params) - set(KNOWN))
    if unknown:
        raise fcmeas.MeasureError(f"unknown model parameters: {', '.join(unknown)}")
    missing = [key for key in SCALARS + TABLES if key not in params]
    if not all(key in params for key in PUMP_SCALARS) \
            and not all(key in params for key in PUMP_TABLES):
        missing.append("icp_up and icp_dn, or icp_vctrl, icp_up_table and icp_dn_table")
    if missing:
        raise fcmeas.MeasureError(f"missing model parameters: {', '.join(missing)}")


def _values(key, value):
    if key == "vco_freq":
        rows = [list(np.atleast_1d(np.asarray(row, dtype=float))) for row in value]
        if len(rows) != BANDS or len({len(row) for row in rows}) != 1:
            raise fcmeas.MeasureError("vco_freq must hold 16 equal lists, one a band")
        flat = np.asarray(rows, dtype=float).ravel()
    else:
        flat = np.atleast_1d(np.asarray(value, dtype=float)).ravel()
    if flat.size == 0 or not np.all(np.isfinite(flat)):
        raise fcmeas.MeasureError(f"model parameter {key} is empty or not finite")
    if key in ("r_table", "tau_table") and flat.size != CODES:
        raise fcmeas.MeasureError(f"{key} must hold {CODES} values, not {flat.size}")
    if key not in TABLES + PUMP_TABLES and flat.size != 1:
        raise fcmeas.MeasureError(f"{key} must be one value")
    return flat


def write_params(params, path, comment=None):
    """Write the model's parameters; comment lines (e.g. the generator) go first."""
    _check(params)
    points = len(_values("vco_vctrl", params["vco_vctrl"]))
    lines = [f"# {line}" for line in (comment or "").splitlines()]
    for key in KNOWN:
        if key not in params:
            continue
        flat = _values(key, params[key])
        if key == "vco_freq" and flat.size != BANDS * points:
            raise fcmeas.MeasureError("vco_freq lists must match vco_vctrl")
        lines.append(f"{key} {flat.size} " + " ".join(f"{value:.17g}" for value in flat))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file back into a dict (tables as lists, vco_freq as 16 lists)."""
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing model parameter file {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                count = int(words[1])
                values = [float(word) for word in words[2:]]
            except (IndexError, ValueError) as exc:
                raise fcmeas.MeasureError(f"{path}:{number}: garbled line") from exc
            if words[0] not in KNOWN or count != len(values) or count < 1:
                raise fcmeas.MeasureError(f"{path}:{number}: garbled line")
            if words[0] != "vco_freq":
                _values(words[0], values)
            params[words[0]] = values if words[0] in TABLES + PUMP_TABLES else values[0]
    _check(params)
    if "vco_freq" in params:
        points = len(params["vco_vctrl"])
        if len(params["vco_freq"]) != BANDS * points:
            raise fcmeas.MeasureError(f"{path}: vco_freq does not match vco_vctrl")
        flat = params["vco_freq"]
        if not np.all(np.isfinite(flat)):
            raise fcmeas.MeasureError(f"{path}: vco_freq is not finite")
        params["vco_freq"] = [flat[band * points:(band + 1) * points] for band in range(BANDS)]
    return params


# ICARUS

def _compile(sources, output):
    result = subprocess.run(["iverilog", "-g2012", "-o", output] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(output):
        raise fcmeas.MeasureError(f"iverilog failed for {output}:\n{result.stdout}{result.stderr}")
    return output


def _stale(image, sources):
    if not os.path.exists(image):
        return True
    built = os.path.getmtime(image)
    return any(os.path.getmtime(source) > built for source in sources)


def _step_image(folder):
    return os.path.join(folder, "fc_step.vvp")


def _cold_image(folder):
    return os.path.join(folder, "fc_cold.vvp")


def _rtl_sources():
    if not os.path.isdir(RTL):
        return []
    return sorted(os.path.join(RTL, name) for name in os.listdir(RTL) if name.endswith(".sv"))


def build(folder):
    """Compile both tops into folder; the cold-start top takes every file under rtl/."""
    os.makedirs(folder, exist_ok=True)
    _compile([MODEL, STEP_TOP], _step_image(folder))
    rtl = _rtl_sources()
    if not rtl:
        raise fcmeas.MeasureError(f"no RTL under {RTL}")
    _compile([MODEL, COLD_TOP] + rtl, _cold_image(folder))


def _run(image, arguments, minutes):
    if not os.path.exists(image):
        raise fcmeas.MeasureError(f"{image} not built")
    code, stdout, stderr, user, system = fcmeas.run_child(["vvp", "-n", image] + arguments,
                                                          timeout=minutes * 60)
    output = stdout + stderr
    with open(image + ".log", "a") as handle:
        handle.write(fcmeas.with_cpu(output, user, system))
    if code is None:
        raise fcmeas.MeasureError(f"{image}: vvp ran past {minutes} min")
    if code != 0:
        raise fcmeas.MeasureError(f"{image}: vvp exit {code}:\n{output[-2000:]}")
    for line in output.splitlines():
        low = line.lower()
        if "fatal" in low or "error" in low:
            raise fcmeas.MeasureError(f"{image}: {line.strip()}")
    return output


def read_phase_log(path, edges):
    """Read a phase log (time, phase error, vctrl a line); fewer than edges lines raise."""
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing phase log {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise fcmeas.MeasureError(f"garbled phase log {path}: {exc}") from exc
    if data.shape[0] < edges or data.shape[1] != 3:
        raise fcmeas.MeasureError(f"{path}: {data.shape[0]} lines, {edges} expected")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise fcmeas.MeasureError(f"{path}: non-finite value or time out of order")
    return data


def _params_file(params, path):
    if isinstance(params, (str, os.PathLike)):
        return os.fspath(params)
    write_params(params, path)
    return path


def run_step(params, folder, band, code, ref_first, cycles, minutes=2):
    """Model alone from the start state in params (a dict or a parameter file), with lock high.
    Returns the phase log (one row a reference edge) and how often the dn limiter held."""
    os.makedirs(folder, exist_ok=True)
    image = _step_image(folder)
    if _stale(image, [MODEL, STEP_TOP]):
        _compile([MODEL, STEP_TOP], image)
    params_path = _params_file(params, os.path.join(folder, "step_params.txt"))
    log_path = os.path.join(folder, "step_phase.log")
    if os.path.exists(log_path):
        os.remove(log_path)
    output = _run(image, [f"+model_params={params_path}", f"+phase_log={log_path}",
                          f"+band={band}", f"+code={code}", f"+ref_first={ref_first:.15e}",
                          f"+cycles={cycles}"], minutes)
    holds = int(fcmeas.read_figures(output, ["limit_holds"])["limit_holds"])
    return read_phase_log(log_path, cycles), holds


def run_cold_start(params, folder, stop_us, rst_release=100e-9, minutes=5):
    """RTL and model from reset; returns the phase log and the status read at the end."""
    os.makedirs(folder, exist_ok=True)
    image = _cold_image(folder)
    if _stale(image, [MODEL, COLD_TOP] + _rtl_sources()):
        build(folder)
    params_path = _params_file(params, os.path.join(folder, "cold_params.txt"))
    log_path = os.path.join(folder, "cold_phase.log")
    if os.path.exists(log_path):
        os.remove(log_path)
    output = _run(image, [f"+model_params={params_path}", f"+phase_log={log_path}",
                          f"+rst_release={rst_release:.15e}", f"+stop_us={stop_us:.9g}"],
                  minutes)
    status = fcmeas.read_figures(output, STATUS)
    result = {name: int(value) for name, value in status.items()}
    result["log"] = read_phase_log(log_path, 1)
    result["rst_release"] = rst_release
    return result


# LOCK TIME

def lock_time(log, rst_release, tolerance=20e-12, static_offset=0.0):
    """Seconds from reset release to the first reference edge from which
    |phase error - static_offset| stays under tolerance to the end of the log."""
    log = np.asarray(log, dtype=float)
    if log.ndim != 2 or log.shape[1] != 3 or log.shape[0] == 0 or not np.all(np.isfinite(log)):
        raise fcmeas.MeasureError("lock_time: the log must be rows of time, error, vctrl")
    if not (math.isfinite(tolerance) and tolerance > 0 and math.isfinite(static_offset)):
        raise fcmeas.MeasureError("lock_time: bad tolerance or static offset")
    outside = np.nonzero(np.abs(log[:, 1] - static_offset) >= tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first >= log.shape[0]:
        raise fcmeas.MeasureError("lock_time: the phase error never settles")
    if log.shape[0] - 1 - first < SETTLED_EDGES:
        raise fcmeas.MeasureError(f"lock_time: fewer than {SETTLED_EDGES} edges after settling")
    return log[first, 0] - rst_release
