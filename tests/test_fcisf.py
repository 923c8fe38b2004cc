import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fcisf  # noqa: E402
import fcmeas  # noqa: E402
import vconoise  # noqa: E402

KT = fcisf.BOLTZMANN * 300.15
OFFSETS = np.array([1e5, 1e6, 1e7])


def sampled(function, count=48):
    phases = 2 * np.pi * np.arange(count) / count
    return fcisf.Isf(phases, function(phases))


# ISF FIGURES

def test_sinusoidal_isf_has_its_rms_and_dc():
    isf = sampled(lambda x: 0.1 + 0.8 * np.cos(x + 0.3))
    assert isf.rms == pytest.approx(np.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=0.01)
    assert isf.dc == pytest.approx(0.1, abs=0.002)


def test_isf_scales_with_its_samples():
    small = sampled(lambda x: 0.4 * np.cos(x))
    large = sampled(lambda x: 0.8 * np.cos(x))
    assert large.rms == pytest.approx(2 * small.rms, rel=1e-9)


def test_shifted_isf_is_read_later_in_the_cycle():
    isf = sampled(np.cos)
    assert isf.shifted(np.pi)(0.0) == pytest.approx(-1.0, abs=0.01)
    assert isf.shifted(np.pi / 2)(0.0) == pytest.approx(0.0, abs=0.01)
    assert isf.shifted(np.pi / 2)(-np.pi / 2) == pytest.approx(1.0, abs=0.01)


# PHASE NOISE OF KNOWN SOURCES

def lc_tank():
    capacitance, amplitude, resistance, f0 = 1e-12, 0.5, 500.0, 4e9
    power = amplitude ** 2 / (2 * resistance)
    quality = 2 * np.pi * f0 * resistance * capacitance
    return capacitance * amplitude, resistance, f0, power, quality


def test_white_current_in_an_lc_tank_gives_the_textbook_noise():
    q_max, resistance, f0, power, quality = lc_tank()
    isf = sampled(np.cos)
    psd = 4 * KT / resistance
    textbook = fcisf.leeson(27.0, power, f0, quality, OFFSETS)
    assert np.allclose(fcisf.white_phase_noise(isf.rms, psd, q_max, OFFSETS), textbook,
                       rtol=0.01, atol=0)
    assert not np.allclose(fcisf.white_phase_noise(isf.rms, psd, 2 * q_max, OFFSETS), textbook,
                           rtol=0.5, atol=0)


def test_stationary_source_sampled_over_the_cycle_gives_the_same_noise():
    q_max, resistance, f0, power, quality = lc_tank()
    isf = sampled(np.cos)
    phases = 2 * np.pi * np.arange(12) / 12
    gain = np.full(12, np.sqrt(4 * KT / resistance))
    none = np.zeros(12)
    carrier = (gain, none, gain)
    slow = tuple(np.repeat(g[:, None], OFFSETS.size, axis=1) for g in carrier)
    result = fcisf.cyclostationary_phase_noise(isf, phases, q_max, OFFSETS, carrier, slow)
    assert np.allclose(result, fcisf.leeson(27.0, power, f0, quality, OFFSETS), rtol=0.01, atol=0)


def test_source_on_half_the_cycle_counts_half_the_isf_power():
    isf = sampled(np.cos)
    phases = 2 * np.pi * np.arange(12) / 12
    gain = np.where(phases < np.pi, 1.0, 0.0)
    none = np.zeros(12)
    carrier = (gain, none, gain)
    slow = tuple(np.repeat(g[:, None], OFFSETS.size, axis=1) for g in carrier)
    result = fcisf.cyclostationary_phase_noise(isf, phases, 1.0, OFFSETS, carrier, slow)
    expected = np.mean((isf(phases) * gain) ** 2) / (2 * (2 * np.pi * OFFSETS) ** 2)
    assert np.allclose(result, expected, rtol=1e-9, atol=0)
    assert np.mean((isf(phases) * gain) ** 2) == pytest.approx(0.25, rel=0.02)


def test_differential_source_adds_and_common_mode_cancels_on_a_symmetric_isf():
    isf = sampled(np.cos)
    phases = 2 * np.pi * np.arange(12) / 12
    gain = np.ones(12)
    slow = lambda g: np.repeat(g[:, None], OFFSETS.size, axis=1)  # noqa: E731
    differential = (gain, gain, np.zeros(12))
    common = (gain, gain, 2 * gain)
    across = fcisf.cyclostationary_phase_noise(isf, phases, 1.0, OFFSETS, differential,
                                               tuple(slow(g) for g in differential))
    along = fcisf.cyclostationary_phase_noise(isf, phases, 1.0, OFFSETS, common,
                                              tuple(slow(g) for g in common))
    assert np.allclose(across, 2.0 / (2 * (2 * np.pi * OFFSETS) ** 2), rtol=0.02, atol=0)
    assert np.all(along < 1e-3 * across)


def test_flicker_is_upconverted_by_the_isf_dc():
    isf = sampled(lambda x: 0.2 + np.cos(x))
    phases = 2 * np.pi * np.arange(12) / 12
    flicker = np.sqrt(1e-16 / OFFSETS)
    none = np.zeros((12, OFFSETS.size))
    slow = (np.tile(flicker, (12, 1)), none, np.tile(flicker, (12, 1)))
    carrier = (np.zeros(12), np.zeros(12), np.zeros(12))
    result = fcisf.cyclostationary_phase_noise(isf, phases, 1e-12, OFFSETS, carrier, slow)
    expected = fcisf.flicker_phase_noise(0.2, flicker ** 2, 1e-12, OFFSETS)
    assert np.allclose(result, expected, rtol=0.02, atol=0)
    assert result[0] / result[1] == pytest.approx(1000, rel=0.01)


def test_pushing_and_the_isf_dc_give_one_slow_noise():
    psd = 1e-22 * 1e5 / OFFSETS
    pushing = 0.2 / (2 * np.pi * 1e-12)
    assert np.allclose(fcisf.pushed_phase_noise(pushing, psd, OFFSETS),
                       fcisf.flicker_phase_noise(0.2, psd, 1e-12, OFFSETS), rtol=1e-9, atol=0)
    assert np.allclose(fcisf.pushed_phase_noise(-pushing, psd, OFFSETS),
                       fcisf.pushed_phase_noise(pushing, psd, OFFSETS), rtol=1e-12, atol=0)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.pushed_phase_noise(pushing, psd[:2], OFFSETS)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.pushed_phase_noise(pushing, -psd, OFFSETS)


def test_corner_of_the_cubic_region():
    assert fcisf.corner_of_cubic(1e6, 0.1, 0.5) == pytest.approx(0.04e6)
    offsets = np.geomspace(1e4, 1e8, 41)
    cubic, square = 1e3 / offsets ** 3, 1e-3 / offsets ** 2
    assert fcisf.crossing_frequency(offsets, cubic, square) == pytest.approx(1e6, rel=1e-6)
    assert fcisf.crossing_frequency(offsets, square, cubic) == pytest.approx(1e4)


# PHASE STEPS FROM CROSSINGS

def kicked_crossings(isf, q_max, charges, kicks, period, stop=25e-9, tail=0.1, tau=1e-9):
    """Rising and falling crossings of an ideal oscillator, and of a copy whose every kick
    delays it by -Gamma q / q_max of a radian, a share tail of it arriving with time constant
    tau, as the bias network settles."""
    rise = np.arange(1, int(stop / period)) * period
    fall = rise + period / 2
    lags = []
    for times in (rise, fall):
        lag = np.zeros_like(times)
        for start, charge in zip(kicks, charges):
            phase = 2 * np.pi * (start % period) / period
            step = -isf(phase) * charge / q_max * period / (2 * np.pi)
            since = times - start
            settled = 1 - tail * np.exp(-np.clip(since, 0, None) / tau)
            lag += np.where(since > 0, step * settled, 0.0)
        lags.append(lag)
    return (rise + lags[0], fall + lags[1]), (rise, fall)


def test_settled_steps_read_each_lag_and_its_sign():
    period = 250e-12
    kicks = 2e-9 + np.arange(6) * 3.3 * period
    steps = np.array([1e-13, -2e-13, 3e-13, -1e-13, 0.5e-13, 2e-13])
    rise = np.arange(1, 60) * period
    fall = rise + period / 2
    kicked = tuple(edges + np.array([steps[kicks < t].sum() for t in edges])
                   for edges in (rise, fall))
    times, lags = fcisf.crossing_lags(kicked, (rise, fall))
    read, _, _, residual = fcisf.settled_steps(times, lags, kicks, period, [1e-9])
    assert np.allclose(read, steps, rtol=0, atol=1e-18)
    assert residual < 1e-18
    assert np.all(np.sign(fcisf.phase_shifts(read, period)) == -np.sign(steps))


def test_settling_tails_are_counted_in_the_steps():
    truth = sampled(lambda x: 0.5 * np.cos(x) - 0.1)
    period, q_max = 249.7e-12, 1.7e-12
    kicks, charges = vconoise.kick_times(), vconoise.kick_charges()
    kicked, reference = kicked_crossings(truth, q_max, charges, kicks, period)
    times, lags = fcisf.crossing_lags(kicked, reference)
    steps, _, tau, _ = fcisf.settled_steps(times, lags, kicks, period, vconoise.TAUS)
    phases = fcisf.kick_phases(kicked[0], kicks, period)
    isf = fcisf.isf_from_kicks(phases, fcisf.phase_shifts(steps, period), charges, q_max)
    same_phases = fcisf.Isf(phases, truth(phases))
    assert tau == pytest.approx(1e-9, rel=0.15)
    assert isf.rms == pytest.approx(same_phases.rms, rel=0.005)
    assert isf.rms == pytest.approx(truth.rms, rel=0.03)


def test_kicks_of_both_signs_give_one_isf():
    truth = sampled(lambda x: 0.5 * np.cos(x) - 0.1)
    period, q_max = 249.7e-12, 1.7e-12
    kicks, charges = vconoise.kick_times(), vconoise.kick_charges()
    kicked, reference = kicked_crossings(truth, q_max, charges, kicks, period)
    times, lags = fcisf.crossing_lags(kicked, reference)
    steps, _, _, _ = fcisf.settled_steps(times, lags, kicks, period, vconoise.TAUS)
    shifts = fcisf.phase_shifts(steps, period)
    phases = fcisf.kick_phases(kicked[0], kicks, period)
    up, down = charges > 0, charges < 0
    isf_up = fcisf.isf_from_kicks(phases[up], shifts[up], charges[up], q_max, np.radians(90))
    isf_down = fcisf.isf_from_kicks(phases[down], shifts[down], charges[down], q_max,
                                    np.radians(90))
    assert fcisf.sign_mismatch(isf_up, isf_down) < 0.1
    isf = fcisf.isf_from_kicks(phases, shifts, charges, q_max)
    assert isf.rms == pytest.approx(truth.rms, rel=0.02)
    assert isf.dc == pytest.approx(-0.1, abs=0.01)

    # Charges read without their sign give two ISFs of opposite sign
    unsigned = np.abs(charges)
    isf_up = fcisf.isf_from_kicks(phases[up], shifts[up], unsigned[up], q_max, np.radians(90))
    isf_down = fcisf.isf_from_kicks(phases[down], shifts[down], unsigned[down], q_max,
                                    np.radians(90))
    assert fcisf.sign_mismatch(isf_up, isf_down) > 1.0


# BAD INPUT

def test_isf_from_bad_kicks_fails():
    phases = 2 * np.pi * np.arange(12) / 12
    shifts = 0.01 * np.cos(phases)
    charges = np.full(12, 25e-15)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.isf_from_kicks(phases[:-1], shifts, charges, 1e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.isf_from_kicks(phases, np.where(phases > 3, np.nan, shifts), charges, 1e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.isf_from_kicks(phases, shifts, np.zeros(12), 1e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.isf_from_kicks(phases[:4], shifts[:4], charges[:4], 1e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.isf_from_kicks(phases / 2, shifts, charges, 1e-12)


def test_crossings_that_cannot_be_read_fail():
    period = 250e-12
    reference = np.arange(1, 40) * period
    both = (reference, reference + period / 2)
    apart = (reference + 0.3 * period, reference + 0.8 * period)
    times, lags = fcisf.crossing_lags(both, both)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.crossing_lags(apart, both)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.crossing_lags((reference[:3],) * 2, (reference[:3],) * 2)
    with pytest.raises(fcmeas.MeasureError):
        fcisf.settled_steps(times, lags, [9.7e-9], period, [1e-9])
    with pytest.raises(fcmeas.MeasureError):
        fcisf.settled_steps(times, lags, [3e-9, 2e-9], period, [1e-9])
    with pytest.raises(fcmeas.MeasureError):
        fcisf.settled_steps(times, lags, [3e-9], period, [])
    with pytest.raises(fcmeas.MeasureError):
        fcisf.settled_steps(times, np.where(times > 5e-9, np.nan, lags), [3e-9], period, [1e-9])


def test_bad_offsets_and_gains_fail():
    with pytest.raises(fcmeas.MeasureError):
        fcisf.white_phase_noise(0.5, 1e-22, 1e-12, [1e6, -1e5])
    with pytest.raises(fcmeas.MeasureError):
        fcisf.white_phase_noise(0.5, 1e-22, 1e-12, [])
    isf = sampled(np.cos)
    phases = 2 * np.pi * np.arange(4) / 4
    with pytest.raises(fcmeas.MeasureError):
        fcisf.effective_isf(isf, phases, -np.ones(4), np.ones(4), np.ones(4))
    with pytest.raises(fcmeas.MeasureError):
        fcisf.effective_isf(isf, phases, np.ones(3), np.ones(3), np.ones(3))


# NOISE FILES AND NAMES

def write_raw(path, names, data, plot="Noise Spectral Density Curves"):
    header = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(np.asarray(data, dtype="<f8").tobytes())


def test_raw_noise_file_is_read_by_name(tmp_path):
    names = ["frequency", "onoise_r.xcoil.rp", "onoise_r.xcoil.rp_thermal", "onoise_spectrum"]
    data = np.array([[1e3, 2e-12, 2e-12, 3e-12], [1e4, 1e-12, 1e-12, 2e-12]])
    write_raw(tmp_path / "a.raw", names, data)
    vectors = vconoise.read_raw(str(tmp_path / "a.raw"))
    assert np.allclose(vectors["frequency"], [1e3, 1e4], rtol=1e-12, atol=0)
    assert np.allclose(vectors["onoise_r.xcoil.rp_thermal"], [2e-12, 1e-12], rtol=1e-12, atol=0)


def test_garbled_or_missing_noise_file_fails(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    data = np.array([[1e3, 2e-12], [1e4, 1e-12]])
    write_raw(tmp_path / "a.raw", names, data)
    content = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(content[:-8])
    write_raw(tmp_path / "ac.raw", names, data, plot="AC Analysis")
    for name in ("short.raw", "ac.raw", "none.raw"):
        with pytest.raises(fcmeas.MeasureError):
            vconoise.read_raw(str(tmp_path / name))


def test_nan_generator_is_passed_on_and_infinity_fails(tmp_path):
    names = ["frequency", "onoise.m.xvco.xpd1_n.msky130_fd_pr__nfet_01v8.id"]
    write_raw(tmp_path / "nan.raw", names, np.array([[1e3, np.nan], [1e4, np.nan]]))
    assert np.all(np.isnan(vconoise.read_raw(str(tmp_path / "nan.raw"))[names[1]]))
    write_raw(tmp_path / "inf.raw", names, np.array([[1e3, np.inf], [1e4, 1e-12]]))
    with pytest.raises(fcmeas.MeasureError):
        vconoise.read_raw(str(tmp_path / "inf.raw"))


def test_generators_leave_out_totals_and_are_grouped():
    vectors = dict.fromkeys([
        "frequency", "inoise_spectrum", "onoise_spectrum",
        "onoise.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8",
        "onoise.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8.id",
        "onoise.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8.1overf",
        "onoise_r.xbias.xrs.rbody", "onoise_r.xbias.xrs.rbody_thermal",
        "onoise_r.xbias.xrs.rbody_1overf", "onoise_rcode0_src", "onoise_rcode0_src_thermal"])
    leaves = vconoise.generators(vectors)
    assert sorted(leaves) == sorted([
        "onoise.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8.id",
        "onoise.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8.1overf",
        "onoise_r.xbias.xrs.rbody_thermal", "onoise_r.xbias.xrs.rbody_1overf",
        "onoise_rcode0_src_thermal"])
    flicker = "onoise.m.xvco.xmn_p.msky130_fd_pr__nfet_01v8.1overf"
    assert vconoise.classify(flicker)[:2] == ("vco", True)
    assert vconoise.classify("onoise_r.xbias.xrs.rbody_thermal")[:2] == ("vco_bias", False)
    assert vconoise.classify("onoise_rcode0_src_thermal")[0] == "bench"


def test_noise_is_interpolated_log_log():
    frequency = np.array([1e3, 1e4, 1e5])
    values = np.column_stack([1e-9 / np.sqrt(frequency), np.full(3, 2e-12)])
    at = vconoise.interpolate(frequency, values, np.array([3e3, 3e4]))
    assert np.allclose(at[:, 0], 1e-9 / np.sqrt([3e3, 3e4]), rtol=1e-9, atol=0)
    assert np.allclose(at[:, 1], 2e-12, rtol=1e-9, atol=0)
    with pytest.raises(fcmeas.MeasureError):
        vconoise.interpolate(frequency, values, np.array([1e6]))


def test_inner_nodes_and_held_copy_of_the_oscillator():
    text = "\n".join([
        ".subckt fc_vco vdd vss tankp tankn vctrl ib_vco",
        "xcc_p tankn gp_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; coupling",
        "xcfix tankp tankn sky130_fd_pr__cap_mim_m3_1 w=17 l=17",
        "xcap_p tankp bank_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "xrg gp_p pdio vss sky130_fd_pr__res_high_po w=1 l=4",
        "cw_vtune vtune vss 30f ; wire",
        ".ends fc_vco",
        ".subckt fc_coil tankp tankn ct", "lp tankp a 0.75n", "rp a ct 1.8",
        "ln ct b 0.75n", "rn b tankn 1.8", ".ends fc_coil"])
    nodes = vconoise.inner_nodes(text)
    assert nodes == ["gp_p", "bank_p", "pdio", "vtune"]
    assert vconoise.held_vco(text, nodes).splitlines()[0] == \
        ".subckt fc_vco_held vdd vss tankp tankn vctrl ib_vco gp_p bank_p pdio vtune"
    assert vconoise.coil_inductance(text) == pytest.approx(1.5e-9)
    with pytest.raises(fcmeas.MeasureError):
        vconoise.inner_nodes(".subckt fc_vco a b\n.ends")
    with pytest.raises(fcmeas.MeasureError):
        vconoise.coil_inductance(".subckt fc_vco a b\n.ends")
