import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import chain  # noqa: E402
import fcmeas  # noqa: E402

TANK_HZ = 4.0e9
STEP = 1e-12
START = 10e-9
EDGE = 20e-12


def waves(fb_periods, latency=150e-12, stop=200e-9):
    """A 4 GHz tank and an fb square wave whose successive periods are given in tank cycles."""
    time = np.arange(0.0, stop, STEP)
    tank = np.sin(2 * np.pi * TANK_HZ * time)
    rises = START + latency + np.concatenate(([0.0], np.cumsum(fb_periods))) / TANK_HZ
    fb = np.zeros_like(time)
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        ramp = np.clip((time - rise) / EDGE + 0.5, 0.0, 1.0)
        fb = np.where((time > rise - EDGE) & (time < rise + (next_rise - rise) / 2), 1.8 * ramp, fb)
    return time, tank, fb


# COUNT

def count(time, tank, fb):
    return chain.count_ratio(time, tank, chain.fb_window(time, fb, 0.9, START))


def test_a_divide_by_32_counts_32():
    time, tank, fb = waves([32] * 24)
    assert chain.fb_window(time, fb, 0.9, START).size == 23
    ratio, fewest, most = count(time, tank, fb)
    assert ratio == pytest.approx(32.0, abs=1e-4)
    assert (fewest, most) == (32, 32)


def test_a_divide_by_16_counts_16():
    time, tank, fb = waves([16] * 48)
    ratio, fewest, most = count(time, tank, fb)
    assert ratio == pytest.approx(16.0, abs=1e-4)
    assert (fewest, most) == (16, 16)


def test_one_slipped_cycle_shows_in_the_count_and_the_ratio():
    periods = [32] * 24
    periods[10] = 33
    time, tank, fb = waves(periods)
    ratio, fewest, most = count(time, tank, fb)
    assert (fewest, most) == (32, 33)
    assert ratio == pytest.approx(32 + 1 / 22, abs=1e-4)
    periods[10] = 31
    ratio, fewest, most = count(*waves(periods))
    assert (fewest, most) == (31, 32)
    assert ratio < 31.997


def test_the_first_period_after_reset_is_left_out():
    periods = [33] + [32] * 23
    ratio, fewest, most = count(*waves(periods))
    assert ratio == pytest.approx(32.0, abs=1e-4)
    assert (fewest, most) == (32, 32)


def test_an_fb_edge_beside_a_tank_edge_counts_once():
    # fb rises 1 ps after a tank edge, so a count of edges between fb edges could read 33
    ratio, fewest, most = count(*waves([32] * 24, latency=1e-12))
    assert ratio == pytest.approx(32.0, abs=1e-4)
    assert (fewest, most) == (32, 32)


def test_too_few_fb_cycles_fail():
    with pytest.raises(fcmeas.MeasureError):
        count(*waves([32] * 24, stop=170e-9))


def test_a_stopped_tank_fails():
    time, tank, fb = waves([32] * 24)
    tank[time > 100e-9] = 0.0
    with pytest.raises(fcmeas.MeasureError):
        count(time, tank, fb)


def test_a_stuck_fb_fails():
    time, tank, fb = waves([32] * 24)
    with pytest.raises(fcmeas.MeasureError):
        count(time, tank, np.zeros_like(fb))


# SWING

def two_amplitudes(first, second):
    time = np.arange(0.0, 20e-9, STEP)
    amplitude = np.where(time < 10e-9, first, second)
    return time, amplitude * np.sin(2 * np.pi * 1e9 * time)


def test_swing_is_peak_to_peak_of_the_smaller_cycles_in_either_order():
    time, value = two_amplitudes(1.0, 0.6)
    assert chain.least_swing(time, value, 0.0, 20e-9) == pytest.approx(1.2, rel=1e-3)
    time, value = two_amplitudes(0.6, 1.0)
    assert chain.least_swing(time, value, 0.0, 20e-9) == pytest.approx(1.2, rel=1e-3)


def test_swing_reads_only_its_window():
    time, value = two_amplitudes(0.3, 1.0)
    assert chain.least_swing(time, value, 11e-9, 20e-9) == pytest.approx(2.0, rel=1e-3)


def test_a_flat_node_has_no_swing():
    time = np.arange(0.0, 20e-9, STEP)
    with pytest.raises(fcmeas.MeasureError):
        chain.least_swing(time, np.full_like(time, 0.9), 0.0, 20e-9)


# BAND

def bank(offset):
    """Bands 40 MHz apart, falling with the code, the target offset above band 7's frequency."""
    return lambda band: 4.0e9 - offset + (7 - band) * 40e6


def test_the_nearer_band_of_the_pair_either_side():
    assert chain.nearest_band(bank(10e6))[0] == 7
    assert chain.nearest_band(bank(30e6))[0] == 6
    assert chain.nearest_band(bank(-10e6))[0] == 7
    assert chain.nearest_band(bank(-30e6))[0] == 8


def test_the_end_bands_when_the_target_is_out_of_reach():
    assert chain.nearest_band(lambda band: 5e9 - band * 40e6)[0] == 15
    assert chain.nearest_band(lambda band: 3e9 - band * 40e6)[0] == 0


def test_bands_in_the_wrong_order_fail():
    with pytest.raises(fcmeas.MeasureError):
        chain.nearest_band(lambda band: 3.7e9 + band * 40e6)
