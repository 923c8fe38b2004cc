import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fcmeas  # noqa: E402


def sine(freq, stop, step=1e-12, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, 0.9 + 0.5 * np.sin(2 * np.pi * freq * time + phase)


# EDGES AND FREQUENCY

def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(1e9, 5.2e-9)
    rise = fcmeas.crossings(time, value, 0.9, "rise")
    fall = fcmeas.crossings(time, value, 0.9, "fall")
    assert np.allclose(rise[:3], [1e-9, 2e-9, 3e-9], atol=1e-14)
    assert np.allclose(fall[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-14)


def test_frequency_of_a_4ghz_sine():
    time, value = sine(4.0e9, 10e-9, step=0.5e-12)
    edges = fcmeas.crossings(time, value, 0.9, "rise")
    assert fcmeas.frequency(edges) == pytest.approx(4.0e9, rel=1e-6)


def test_frequency_needs_edges():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.frequency([1e-9, 2e-9])


def test_bad_edge_sense_fails():
    time, value = sine(1e9, 3e-9)
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.crossings(time, value, 0.9, "both")


def test_unequal_arrays_fail():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# PHASE ERROR

def test_late_feedback_gives_negative_error():
    ref = np.arange(10) * 8e-9
    fb = ref + 50e-12
    assert np.allclose(fcmeas.phase_errors(ref, fb), -50e-12)


def test_early_feedback_gives_positive_error():
    ref = np.arange(10) * 8e-9 + 1e-9
    fb = ref - 30e-12
    assert np.allclose(fcmeas.phase_errors(ref, fb), 30e-12)


def test_pairs_each_ref_edge_with_nearest_fb_edge():
    ref = np.array([8e-9, 16e-9, 24e-9])
    fb = np.array([3e-9, 7.99e-9, 12e-9, 16.02e-9, 23.97e-9])
    assert np.allclose(fcmeas.phase_errors(ref, fb), [10e-12, -20e-12, 30e-12])


def test_phase_errors_need_edges():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.phase_errors([1e-9], [])


def test_worst_keeps_sign_in_both_orders():
    assert fcmeas.worst([3.0, -7.0, 5.0]) == -7.0
    assert fcmeas.worst([-7.0, 3.0, 9.0]) == 9.0
    assert fcmeas.worst([9.0, 3.0, -7.0]) == 9.0


def test_worst_of_nothing_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.worst([])
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.worst([1.0, float("nan")])


# CHARGE AND POWER

def test_zero_crossing_of_a_line():
    offsets = np.array([-40.0, -20.0, 0.0, 20.0, 40.0])
    charge = 2.0 * (offsets - 12.0)
    assert fcmeas.zero_crossing(offsets, charge) == pytest.approx(12.0)
    assert fcmeas.zero_crossing(offsets, -charge) == pytest.approx(12.0)


def test_zero_crossing_without_sign_change_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])


def test_zero_crossing_needs_rising_x():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.zero_crossing([2.0, 1.0, 0.0], [1.0, 0.0, -1.0])


def test_average_of_a_ramp_and_a_square():
    time = np.linspace(0.0, 10.0, 1001)
    assert fcmeas.average(time, time, 0.0, 10.0) == pytest.approx(5.0)
    assert fcmeas.average(time, time, 2.0, 4.0) == pytest.approx(3.0)
    square = np.where((time % 2.0) < 1.0, 2.0, 0.0)
    assert fcmeas.average(time, square, 0.0, 10.0) == pytest.approx(1.0, rel=0.01)


def test_average_outside_the_run_fails():
    time = np.linspace(0.0, 10.0, 11)
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.average(time, time, 5.0, 12.0)


# FILES

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{t:e} {2*t:e} {t:e} {3*t:e}" for t in (0.0, 1e-9, 2e-9)]
    path.write_text("\n".join(rows) + "\n")
    data = fcmeas.read_wrdata(str(path), ["a", "b"])
    assert np.allclose(data["a"], [0.0, 2e-9, 4e-9])
    assert np.allclose(data["b"], [0.0, 3e-9, 6e-9])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_wrdata(str(tmp_path / "none.txt"), ["a"])


def test_read_wrdata_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 x\n")
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_wrdata(str(path), ["a"])


def test_read_wrdata_wrong_columns_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_wrdata(str(path), ["a", "b"])


def test_read_figures_picks_named_values():
    log = "noise\nspe_ps = -12.5\nvlock =  8.1e-01\n"
    assert fcmeas.read_figures(log, ["spe_ps", "vlock"]) == {"spe_ps": -12.5, "vlock": 0.81}


def test_read_figures_missing_value_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_figures("spe_ps = failed\n", ["spe_ps"])


# DUTY, EDGES AND PHASORS

def square(period, high, count, step=1e-12, edge=20e-12):
    time = np.arange(0.0, period * count, step)
    phase = np.mod(time, period)
    value = np.clip(np.minimum(phase / edge, (high - phase) / edge + 0.5), 0.0, 1.0)
    return time, value


def test_duty_of_a_30_percent_pulse():
    time, value = square(8e-9, 2.4e-9, 6)
    rise = fcmeas.crossings(time, value, 0.5, "rise")
    fall = fcmeas.crossings(time, value, 0.5, "fall")
    assert fcmeas.duty_cycle(rise, fall) == pytest.approx(0.30, abs=0.005)
    assert fcmeas.duty_cycle(fall, rise) == pytest.approx(0.70, abs=0.005)


def test_duty_with_a_missing_fall_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.duty_cycle([0.0, 1e-9, 2e-9], [0.5e-9])


def test_rise_and_fall_times_of_a_ramp():
    time = np.arange(0.0, 3e-9, 1e-12)
    value = np.interp(time, [0, 1e-9, 1.1e-9, 2e-9, 2.4e-9, 3e-9], [0, 0, 1, 1, 0, 0])
    rise = fcmeas.transition_times(time, value, 0.1, 0.9, "rise")
    fall = fcmeas.transition_times(time, value, 0.1, 0.9, "fall")
    assert rise == pytest.approx([80e-12], abs=1e-13)
    assert fall == pytest.approx([320e-12], abs=1e-13)


def test_transition_without_an_edge_fails():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.transition_times(time, np.zeros_like(time), 0.1, 0.9)


def test_phasor_gives_amplitude_and_phase():
    time = np.arange(0.0, 5e-9, 0.5e-12)
    value = 0.9 + 0.4 * np.sin(2 * np.pi * 4e9 * time)
    assert fcmeas.phasor(time, value, 4e9, 1e-9, 4e-9) == pytest.approx(-0.4j, abs=1e-4)
    current = 2e-3 * np.cos(2 * np.pi * 4e9 * time)
    assert fcmeas.phasor(time, current, 4e9, 1e-9, 4e-9) == pytest.approx(2e-3, abs=1e-6)


def test_phasor_of_part_of_a_cycle_fails():
    time = np.arange(0.0, 5e-9, 1e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.phasor(time, np.sin(2 * np.pi * 4e9 * time), 4e9, 1e-9, 1.1e-9)
