import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fcmeas  # noqa: E402
import fcmodel  # noqa: E402

ICP = 260e-6
R = 13.4e3
CZ = 24.5e-12
C2 = 1.63e-12
KVCO = 129e6
V_LOCK = 0.8
BAND = 7
BAND_STEP = 45e6
FIRST_FB = 20e-9
STEP = 50e-12


def design(**changes):
    points = [0.0, 1.8]
    freq = [[4.0e9 + KVCO * (v - V_LOCK) - BAND_STEP * (band - BAND) for v in points]
            for band in range(16)]
    params = dict(vdd=1.8, fref=125e6, n_div=32, icp_up=ICP, icp_dn=ICP, t_reset=100e-12,
                  static_offset=0.0, r_table=[R] * 64, tau_table=[39.8e-9] * 64, cz=CZ,
                  c2=C2, vmid=0.774, v_a=1.8, cmp_offset=0.0, vco_vctrl=points,
                  vco_freq=freq, start_vctrl=V_LOCK, start_vcz=V_LOCK,
                  start_first_fb=FIRST_FB)
    params.update(changes)
    return params


def step(params, folder, cycles=40, error=STEP):
    log, _ = fcmodel.run_step(params, str(folder), band=BAND, code=0,
                              ref_first=FIRST_FB + error, cycles=cycles)
    return log


def numeric_step(params, cycles, error=STEP, h=4e-12):
    """The same PFD, pump, filter and oscillator integrated by RK4 at fixed steps."""
    icp, r, cz, c2 = params["icp_up"], params["r_table"][0], params["cz"], params["c2"]
    n_div, t_reset = params["n_div"], params["t_reset"]
    points = np.asarray(params["vco_vctrl"])
    table = np.asarray(params["vco_freq"][BAND])

    def slope(vctrl, vcz, current):
        into_cz = (vctrl - vcz) / r
        return np.array([(current - into_cz) / c2, into_cz / cz,
                         np.interp(vctrl, points, table)])

    refs = FIRST_FB + error + np.arange(cycles + 1) / params["fref"]
    t = min(FIRST_FB, refs[0])
    state = np.array([V_LOCK, V_LOCK, n_div - np.interp(V_LOCK, points, table) * (FIRST_FB - t)])
    up, dn, reset_at, fb_edges, k = False, False, None, [], 0
    while k <= cycles:
        current = (icp if up else 0.0) - (icp if dn else 0.0)
        to_edge = (n_div - state[2]) / np.interp(state[0], points, table)
        dt = min(h, refs[k] - t, to_edge, (reset_at - t) if reset_at is not None else h)
        if dt > 0:
            k1 = slope(state[0], state[1], current)
            k2 = slope(*(state + 0.5 * dt * k1)[:2], current)
            k3 = slope(*(state + 0.5 * dt * k2)[:2], current)
            k4 = slope(*(state + dt * k3)[:2], current)
            state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += dt
        if reset_at is not None and t >= reset_at - 1e-18:
            up, dn, reset_at = False, False, None
        if t >= refs[k] - 1e-18:
            k += 1
            if not up:
                up = True
                reset_at = t + t_reset if dn else None
        if state[2] >= n_div - 1e-9:
            state[2] -= n_div
            fb_edges.append(t)
            if not dn:
                dn = True
                reset_at = t + t_reset if up else None
    return fcmeas.phase_errors(refs[:cycles], np.asarray(fb_edges))


# STEP RESPONSE

@pytest.mark.parametrize("error", [STEP, -STEP])
def test_step_follows_an_independent_numeric_solution(tmp_path, error):
    log = step(design(), tmp_path, cycles=12, error=error)
    expected = numeric_step(design(), 12, error)
    assert log[0, 1] == pytest.approx(error, abs=0.02e-12)
    assert np.max(np.abs(log[:, 1] - expected)) < 0.03 * STEP
    assert abs(log[-1, 1]) < 0.5 * STEP


def test_step_counts_the_armed_limiter_on_a_wide_fb_lead_alone(tmp_path):
    # dn_limit is 0.55 ns. 50 ps either way leaves the limiter idle, fb 1.5 ns ahead of ref
    # trips it, and ref 1.5 ns ahead gives an up pulse, which has no limit.
    def holds(error, name):
        return fcmodel.run_step(design(), str(tmp_path / name), band=BAND, code=0,
                                ref_first=FIRST_FB + error, cycles=6)[1]
    assert holds(STEP, "fb_lead_small") == 0
    assert holds(-STEP, "ref_lead_small") == 0
    assert holds(1.5e-9, "fb_lead_wide") >= 1
    assert holds(-1.5e-9, "ref_lead_wide") == 0


@pytest.mark.parametrize("offset", [7e-12, -7e-12])
def test_settles_at_the_static_offset_with_unequal_currents(tmp_path, offset):
    params = design(static_offset=offset, icp_up=1.04 * ICP, icp_dn=0.96 * ICP)
    log = step(params, tmp_path, cycles=300)
    assert np.max(np.abs(log[-20:, 1] - offset)) < 0.05e-12


def test_doubling_the_pump_current_speeds_the_loop(tmp_path):
    base = step(design(), tmp_path / "base", cycles=12)
    double = step(design(icp_up=2 * ICP, icp_dn=2 * ICP), tmp_path / "double", cycles=12)
    assert double[8, 1] < 0.6 * base[8, 1]


def test_a_pump_of_the_wrong_sign_diverges(tmp_path):
    log = step(design(icp_up=-ICP, icp_dn=-ICP), tmp_path, cycles=40)
    assert np.max(np.abs(log[:, 1])) > 20 * STEP


def test_table_points_on_the_path_do_not_move_it(tmp_path):
    line = design()
    points = [0.0, 0.4, 0.79, V_LOCK, 0.801, 1.8]
    cut = design(vco_vctrl=points,
                 vco_freq=[np.interp(points, line["vco_vctrl"], row) for row in line["vco_freq"]])
    a = step(line, tmp_path / "line", cycles=60)
    b = step(cut, tmp_path / "cut", cycles=60)
    assert np.max(np.abs(a[:, 1] - b[:, 1])) < 1e-15


# PARAMETER FILES AND RUNS THAT MUST FAIL

def test_parameters_survive_a_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    fcmodel.write_params(design(freq_shift=-22.5e6), path, comment="generated for a test")
    back = fcmodel.read_params(path)
    assert open(path).readline().startswith("# generated")
    assert back["freq_shift"] == -22.5e6
    assert back["vco_freq"][3] == design()["vco_freq"][3]
    assert back["r_table"] == [R] * 64


def test_a_missing_key_fails(tmp_path):
    params = design()
    del params["cz"]
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.write_params(params, tmp_path / "params.txt")
    fcmodel.write_params(design(), tmp_path / "full.txt")
    lines = [line for line in open(tmp_path / "full.txt") if not line.startswith("cz ")]
    open(tmp_path / "short.txt", "w").writelines(lines)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.read_params(tmp_path / "short.txt")
    with pytest.raises(fcmeas.MeasureError):
        step(str(tmp_path / "short.txt"), tmp_path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        step(str(tmp_path / "none.txt"), tmp_path)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.read_params(tmp_path / "none.txt")


@pytest.mark.parametrize("garble", ["cz 1 24.5p", "r_table 63", "cz 2 1e-12", "colour 1 3"])
def test_a_garbled_parameter_file_fails(tmp_path, garble):
    fcmodel.write_params(design(), tmp_path / "good.txt")
    key = garble.split()[0]
    lines = [line for line in open(tmp_path / "good.txt") if not line.startswith(key + " ")]
    if key == "r_table":
        garble += " " + " ".join(["13400"] * 63)
    open(tmp_path / "bad.txt", "w").writelines(lines + [garble + "\n"])
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.read_params(tmp_path / "bad.txt")
    with pytest.raises(fcmeas.MeasureError):
        step(str(tmp_path / "bad.txt"), tmp_path)


def test_a_short_or_garbled_log_fails(tmp_path):
    path = tmp_path / "phase.log"
    path.write_text("1e-9 5e-11 0.8\n2e-9 4e-11 0.79\n")
    assert fcmodel.read_phase_log(path, 2).shape == (2, 3)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.read_phase_log(path, 3)
    path.write_text("1e-9 5e-11 0.8\n2e-9 oops 0.79\n")
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.read_phase_log(path, 2)


# LOCK TIME

def synthetic_log(errors, start=1e-6):
    times = start + np.arange(len(errors)) * 8e-9
    return np.column_stack([times, errors, np.full(len(errors), 0.7)])


def test_lock_time_is_the_edge_after_the_last_excursion():
    errors = np.concatenate([[300e-12, -25e-12, 19e-12, 30e-12], np.full(40, 2e-12)])
    log = synthetic_log(errors)
    assert fcmodel.lock_time(log, 0.2e-6) == pytest.approx(1e-6 + 4 * 8e-9 - 0.2e-6)


def test_lock_time_counts_from_the_static_offset():
    errors = np.concatenate([[40e-12, -30e-12], np.full(40, -12e-12)])
    log = synthetic_log(errors)
    assert fcmodel.lock_time(log, 0.0, static_offset=-12e-12) == pytest.approx(1e-6 + 8e-9)
    assert fcmodel.lock_time(log, 0.0) == pytest.approx(1e-6 + 2 * 8e-9)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.lock_time(log, 0.0, static_offset=+12e-12)


def test_lock_time_fails_when_never_settled_or_too_short():
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.lock_time(synthetic_log(np.full(50, 25e-12)), 0.0)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.lock_time(synthetic_log(np.concatenate([[50e-12], np.full(20, 0.0)])), 0.0)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.lock_time(np.zeros((0, 3)), 0.0)
    with pytest.raises(fcmeas.MeasureError):
        fcmodel.lock_time(synthetic_log([np.nan] * 40), 0.0)


# COLD START AROUND THE RTL

def cold_design(tau_scale):
    resistance = [8.8e3 + 150 * code for code in range(64)]
    points = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]
    freq = [[4.01e9 + KVCO * (v - 0.774) - BAND_STEP * (band - BAND) for v in points]
            for band in range(16)]
    params = design(r_table=resistance, tau_table=[tau_scale * x * CZ / 8 for x in resistance],
                    vco_vctrl=points, vco_freq=freq, static_offset=-5e-12)
    for key in ("start_vctrl", "start_vcz", "start_first_fb"):
        del params[key]
    return params


@pytest.mark.parametrize("tau_scale, code", [(1.0, 27), (1.1, 20)])
def test_cold_start_picks_band_and_code_and_locks(tmp_path, tau_scale, code):
    result = fcmodel.run_cold_start(cold_design(tau_scale), str(tmp_path), stop_us=16)
    assert (result["band"], result["code"]) == (BAND, code)
    assert (result["lock"], result["lol"], result["cal_fail"], result["band_fail"]) == (1, 0, 0, 0)
    assert fcmodel.lock_time(result["log"], result["rst_release"], static_offset=-5e-12) < 15e-6
