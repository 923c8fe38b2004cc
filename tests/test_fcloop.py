import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fcloop  # noqa: E402
import fcmeas  # noqa: E402

PLAN = dict(icp=300e-6, r=13.0e3, cz=24.5e-12, c2=1.63e-12, kvco=110e6, n_div=32)


def test_gain_is_one_at_the_crossover():
    freq, _ = fcloop.crossover(**PLAN)
    assert abs(fcloop.open_loop_gain(freq, **PLAN)) == pytest.approx(1.0, rel=1e-6)


def test_plan_values_give_two_megahertz_and_sixty_degrees():
    freq, margin = fcloop.crossover(**PLAN, delay=4e-9)
    assert freq == pytest.approx(2.0e6, rel=0.05)
    assert margin == pytest.approx(59.0, abs=1.5)


def test_crossover_follows_the_gain_and_the_delay_costs_phase():
    slow, _ = fcloop.crossover(**dict(PLAN, kvco=55e6))
    fast, _ = fcloop.crossover(**PLAN)
    assert 1.6 < fast / slow < 2.4
    _, without = fcloop.crossover(**PLAN)
    freq, with_delay = fcloop.crossover(**PLAN, delay=4e-9)
    assert without - with_delay == pytest.approx(math.degrees(2 * math.pi * freq * 4e-9), rel=1e-6)


def test_margin_of_the_zero_and_pole_alone():
    # zero at 1/(2 pi R Cz), pole at 1/(2 pi R Cs); at their geometric mean the phase lead is largest
    r, cz, c2 = 10e3, 20e-12, 20e-12
    zero = 1 / (2 * math.pi * r * cz)
    pole = 1 / (2 * math.pi * r * cz * c2 / (cz + c2))
    expected = math.degrees(math.atan(math.sqrt(pole / zero)) - math.atan(math.sqrt(zero / pole)))
    assert fcloop.phase_margin(math.sqrt(zero * pole), r, cz, c2) == pytest.approx(expected)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None])
def test_missing_or_garbled_values_fail(bad):
    with pytest.raises(fcmeas.MeasureError):
        fcloop.crossover(**dict(PLAN, kvco=bad))


# TUNING TABLE

VCTRL = np.array([0.4, 0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.4])


def test_lock_point_of_a_straight_curve():
    freq = 3.9e9 + 100e6 * VCTRL
    assert fcloop.lock_point(VCTRL, freq, 4.0e9) == pytest.approx(1.0)
    assert fcloop.lock_point(VCTRL, freq, 3.95e9) == pytest.approx(0.5)


def test_lock_point_ignores_a_curve_turning_over_at_the_top():
    freq = 3.9e9 + 100e6 * VCTRL
    freq[-1] = freq[-2] - 5e6
    assert fcloop.lock_point(VCTRL, freq, 4.01e9) == pytest.approx(1.1)


@pytest.mark.parametrize("target", [3.0e9, 5.0e9])
def test_lock_point_outside_the_curve_fails(target):
    with pytest.raises(fcmeas.MeasureError):
        fcloop.lock_point(VCTRL, 3.9e9 + 100e6 * VCTRL, target)


def test_lock_point_of_a_falling_curve_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.lock_point(VCTRL, 4.1e9 - 100e6 * VCTRL, 4.0e9)


def test_slope_of_a_parabola():
    freq = 3.8e9 + 300e6 * VCTRL - 100e6 * VCTRL ** 2
    assert fcloop.slope_at(VCTRL, freq, 0.8) == pytest.approx(300e6 - 200e6 * 0.8, rel=1e-6)
    assert fcloop.slope_at(VCTRL, freq, 1.3) == pytest.approx(300e6 - 200e6 * 1.3, rel=1e-6)


def bank(fixed=1.0e-12, unit=0.04e-12, varactor=0.2e-12, inductance=1.5e-9):
    """Frequency of an LC tank with a binary bank and a varactor linear in vctrl."""
    def freq(band, vctrl):
        capacitance = fixed + unit * band + varactor * (1.5 - np.asarray(vctrl))
        return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    return freq


def test_band_table_of_an_additive_bank_is_exact():
    freq = bank()
    weights_at = (0.75, 0.875)
    stepped = {band: freq(band, VCTRL) for band in (0, 15)}
    weights = {band: freq(band, weights_at) for band in (0, 1, 2, 4, 8, 15)}
    table, closure = fcloop.band_table(stepped, weights)
    assert closure == pytest.approx(0.0, abs=1e-9)
    for band in (3, 7, 8, 12):
        assert np.allclose(table[band], freq(band, VCTRL), rtol=1e-12)


def test_band_table_closure_shows_a_missing_bit():
    freq = bank()
    weights = {band: freq(band, (0.8,)) for band in (0, 1, 2, 4, 8)}
    weights[15] = freq(15 + 8, (0.8,))
    _, closure = fcloop.band_table({0: freq(0, VCTRL), 15: freq(15, VCTRL)}, weights)
    assert closure == pytest.approx(-100 * 8 / 23, rel=1e-6)


def test_band_table_without_a_bit_or_with_a_bit_raising_frequency_fails():
    freq = bank()
    stepped = {0: freq(0, VCTRL), 15: freq(15, VCTRL)}
    weights = {band: freq(band, (0.8,)) for band in (0, 1, 2, 8, 15)}
    with pytest.raises(fcmeas.MeasureError):
        fcloop.band_table(stepped, weights)
    weights[4] = freq(0, (0.8,)) * 1.01
    with pytest.raises(fcmeas.MeasureError):
        fcloop.band_table(stepped, weights)


# LOCK WINDOW AND WORST FIGURES

def test_lock_window_is_half_a_step_and_a_count_widened_by_drift():
    low, high = fcloop.lock_window(4.0e9, 40e6, 7.8e6, [])
    assert (low, high) == pytest.approx((-27.8e6, 27.8e6))
    # a band running 9 MHz fast when hot locks 9 MHz lower on its curve, and 8 MHz slow when cold
    low, high = fcloop.lock_window(4.0e9, 40e6, 7.8e6, [-8e6, 9e6])
    assert (low, high) == pytest.approx((-36.8e6, 35.8e6))
    assert fcloop.lock_window(4.0e9, 40e6, 7.8e6, [9e6, -8e6]) == pytest.approx((low, high))


def test_lock_window_with_a_bad_step_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.lock_window(4.0e9, 0.0, 7.8e6, [])
    with pytest.raises(fcmeas.MeasureError):
        fcloop.lock_window(4.0e9, 40e6, 7.8e6, [float("nan")])


@pytest.mark.parametrize("values, expected", [
    ([1.5e6, 2.55e6], 2.55e6),      # 0.05 MHz under the top limit
    ([1.42e6, 2.55e6], 1.42e6),     # 0.02 MHz over the bottom limit
    ([1.0e6, 2.5e6], 1.0e6),        # outside the bottom limit
    ([2.0e6, 2.9e6], 2.9e6),        # outside the top limit
])
def test_nearest_limit_in_both_orders(values, expected):
    assert fcloop.nearest_limit(values, 1.4e6, 2.6e6) == expected
    assert fcloop.nearest_limit(values[::-1], 1.4e6, 2.6e6) == expected


def test_nearest_limit_of_nothing_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.nearest_limit([], 1.4e6, 2.6e6)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.nearest_limit([2e6, float("nan")], 1.4e6, 2.6e6)


# FILTER, REPLICA AND COMPARATOR FITS

FILTER_FREQS = np.logspace(np.log10(2e4), np.log10(5e6), 12)


def filter_admittance(r, cz, c2, freq=FILTER_FREQS):
    omega = 2 * np.pi * freq
    return 1j * omega * c2 + 1 / (r + 1 / (1j * omega * cz))


def test_filter_fit_returns_r_cz_and_c2():
    fitted = fcloop.fit_filter(FILTER_FREQS, filter_admittance(13e3, 24.5e-12, 1.63e-12))
    assert fitted == pytest.approx((13e3, 24.5e-12, 1.63e-12), rel=1e-6)
    fitted = fcloop.fit_filter(FILTER_FREQS, filter_admittance(26e3, 24.5e-12, 3.26e-12))
    assert fitted == pytest.approx((26e3, 24.5e-12, 3.26e-12), rel=1e-6)


def test_filter_fit_of_a_bare_capacitor_or_garbage_fails():
    omega = 2 * np.pi * FILTER_FREQS
    with pytest.raises(fcmeas.MeasureError):
        fcloop.fit_filter(FILTER_FREQS, -1j * omega * 1e-12)
    bad = filter_admittance(13e3, 24.5e-12, 1.63e-12)
    bad[3] = np.nan
    with pytest.raises(fcmeas.MeasureError):
        fcloop.fit_filter(FILTER_FREQS, bad)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.fit_filter(FILTER_FREQS[:2], bad[:2])


R_TABLE = 8.8e3 + 150.0 * np.arange(64)


def test_replica_fit_recovers_the_time_constant():
    charge, share, capacitance = 64e-9, 0.85, 3.06e-12
    held = [share * 1.8 * math.exp(-charge / (capacitance * R_TABLE[code])) for code in (16, 40)]
    taus, fitted_share, fitted_c = fcloop.fit_replica((16, 40), held, R_TABLE, 1.8, charge)
    assert (fitted_share, fitted_c) == pytest.approx((share, capacitance), rel=1e-9)
    for code in (0, 27, 63):
        expected = share * 1.8 * math.exp(-charge / (capacitance * R_TABLE[code]))
        assert 1.8 * math.exp(-charge / taus[code]) == pytest.approx(expected, rel=1e-9)


def test_replica_fit_with_swapped_or_impossible_voltages_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.fit_replica((16, 40), [0.45, 0.25], R_TABLE, 1.8, 64e-9)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.fit_replica((16, 40), [0.25, 1.9], R_TABLE, 1.8, 64e-9)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.fit_replica((16,), [0.25], R_TABLE, 1.8, 64e-9)


def test_sar_keeps_the_longest_code_under_the_threshold():
    # tau rises 0.5 ns a code from 30 ns; 0.36 V is reached at tau = 64 ns / ln 5 = 39.77 ns
    taus = 30e-9 + 0.5e-9 * np.arange(64)
    assert fcloop.sar_code(taus, 1.8, 1.8, 0.0, 64e-9) == 19
    # a comparator that trips 10 mV late lets tau run to 40.46 ns, 10 mV early to 39.08 ns
    assert fcloop.sar_code(taus, 1.8, 1.8, 0.010, 64e-9) == 20
    assert fcloop.sar_code(taus, 1.8, 1.8, -0.010, 64e-9) == 18


def test_sar_with_a_short_table_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.sar_code(np.full(32, 40e-9), 1.8, 1.8, 0.0, 64e-9)


def test_comparator_trip_between_the_last_low_and_first_high():
    ramp = 0.35 + 0.001 * np.arange(20)
    assert fcloop.comparator_trip(ramp, ramp > 0.3615) == pytest.approx(0.3615)


def test_comparator_that_never_trips_or_chatters_fails():
    ramp = 0.35 + 0.001 * np.arange(20)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.comparator_trip(ramp, np.zeros(20, dtype=bool))
    chatter = ramp > 0.3615
    chatter[15] = False
    with pytest.raises(fcmeas.MeasureError):
        fcloop.comparator_trip(ramp, chatter)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.comparator_trip(ramp[::-1], ramp[::-1] > 0.3615)


# SPUR AND AGREEMENT

def test_spur_of_a_known_ripple():
    # 1 mV at 125 MHz on 100 MHz/V: beta = 0.8 mrad, sidebands at beta/2
    assert fcloop.spur_dbc(100e6, 1e-3, 125e6) == pytest.approx(20 * math.log10(4e-4))
    assert fcloop.spur_dbc(100e6, 2e-3, 125e6) - fcloop.spur_dbc(100e6, 1e-3, 125e6) \
        == pytest.approx(20 * math.log10(2))


def test_spur_with_no_ripple_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.spur_dbc(100e6, 0.0, 125e6)


def test_ripple_of_a_tone_on_a_drift():
    time = np.arange(0.0, 96e-9, 2e-12)
    value = 0.8 + 2e5 * time + 1e-3 * np.sin(2 * np.pi * 125e6 * time + 0.3) \
        + 5e-3 * np.sin(2 * np.pi * 250e6 * time)
    assert fcloop.ripple(time, value, 125e6, 16e-9, 80e-9) == pytest.approx(1e-3, rel=0.02)


def test_agreement_is_the_largest_gap_over_the_first_error():
    transistors = np.array([50.0, 30.0, 10.0, 0.0]) * 1e-12
    model = np.array([50.0, 34.0, 8.0, -1.0]) * 1e-12
    assert fcloop.agreement(model, transistors) == pytest.approx(8.0)
    assert fcloop.agreement(transistors, model) == pytest.approx(8.0)


def test_agreement_of_unequal_runs_or_no_step_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcloop.agreement(np.zeros(3), np.zeros(4))
    with pytest.raises(fcmeas.MeasureError):
        fcloop.agreement(np.zeros(3), np.zeros(3))


# SETTLED OFFSET

def damped_step(cycles=40, start=60e-12):
    k = np.arange(cycles)
    return start * np.exp(-k / 9.0) * np.cos(k / 7.0)


def test_settled_offset_and_gain_are_recovered():
    model_settled = -10.5e-12
    model = model_settled + damped_step()
    transistors = -9.8e-12 + 0.93 * (model - model_settled)
    offset, gain = fcloop.settled_offset(transistors, model, model_settled)
    assert offset == pytest.approx(-9.8e-12, abs=0.01e-12)
    assert gain == pytest.approx(0.93, rel=1e-6)


def test_a_gain_of_two_is_reported_and_a_sign_flip_fails():
    model = 3e-12 + damped_step()
    offset, gain = fcloop.settled_offset(5e-12 + 2 * (model - 3e-12), model, 3e-12)
    assert gain == pytest.approx(2.0, rel=1e-6)
    assert offset == pytest.approx(5e-12, abs=0.01e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.settled_offset(5e-12 - (model - 3e-12), model, 3e-12)


def test_settled_offset_is_not_the_last_error_of_a_slow_tail():
    # the run ends with 2 ps still to go; the fit sees the tail's shape
    model = damped_step() + 2e-12 * np.exp(-np.arange(40) / 30.0)
    transistors = -7.0e-12 + model
    offset, _ = fcloop.settled_offset(transistors, model, 0.0)
    assert offset == pytest.approx(-7.0e-12, abs=0.01e-12)
    assert abs(transistors[-1] - offset) > 0.5e-12


@pytest.mark.parametrize("case", ["short", "nan", "unequal", "flat"])
def test_settled_offset_of_too_few_or_garbled_points_fails(case):
    model = damped_step()
    transistors = model.copy()
    if case == "short":
        model, transistors = model[:3], transistors[:3]
    elif case == "nan":
        transistors[5] = np.nan
    elif case == "unequal":
        transistors = transistors[:-1]
    else:
        model = np.full(40, 2e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.settled_offset(transistors, model, 0.0)


# PUMP GAIN FROM THE CHARGE TABLE

def charge_curve(offsets, zero=-10e-12, source=240e-6, sink=230e-6, overlap=0.0):
    """A tri-state pump's charge a cycle, with its zero moved to zero."""
    offsets = np.asarray(offsets)
    bend = zero - overlap * (source - sink) / min(source, sink)
    at_bend = (source - sink) * overlap
    return at_bend - np.where(offsets > bend, sink, source) * (offsets - bend)


OFFSETS = np.array([-35, -20, -12, -5, 10, 25, 50]) * 1e-12


@pytest.mark.parametrize("source, sink", [(240e-6, 230e-6), (226e-6, 250e-6)])
def test_pump_fit_recovers_zero_gains_and_overlap(source, sink):
    curve = charge_curve(OFFSETS, source=source, sink=sink, overlap=80e-12)
    zero, above, below, overlap = fcloop.pump_charge_fit(OFFSETS, curve)
    assert zero == pytest.approx(-10e-12, abs=0.01e-12)
    assert above == pytest.approx(sink, rel=1e-3)
    assert below == pytest.approx(source, rel=1e-3)
    assert overlap == pytest.approx(80e-12, rel=0.01)


def test_pump_fit_moves_a_bend_no_overlap_reaches_to_the_zero():
    # bend above a zero although the source is the larger: no overlap puts it there
    offsets = OFFSETS
    bend = 0.0
    at_bend = -240e-6 * (bend + 10e-12)
    curve = at_bend - np.where(offsets > bend, 230e-6, 240e-6) * (offsets - bend)
    zero, above, below, overlap = fcloop.pump_charge_fit(offsets, curve)
    assert zero == pytest.approx(-10e-12, abs=0.01e-12)
    assert overlap == 0.0
    assert 230e-6 < above < 240e-6
    assert below == pytest.approx(240e-6, rel=1e-6)


def test_pump_fit_keeps_the_sides_apart_in_either_order():
    curve = charge_curve(OFFSETS, source=200e-6, sink=260e-6, overlap=20e-12)
    _, above, below, _ = fcloop.pump_charge_fit(OFFSETS[::-1], curve[::-1])
    assert (above, below) == (pytest.approx(260e-6, rel=1e-3), pytest.approx(200e-6, rel=1e-3))
    curve = charge_curve(OFFSETS, source=260e-6, sink=200e-6, overlap=20e-12)
    _, above, below, _ = fcloop.pump_charge_fit(OFFSETS, curve)
    assert (above, below) == (pytest.approx(200e-6, rel=1e-3), pytest.approx(260e-6, rel=1e-3))


@pytest.mark.parametrize("case", ["rising", "short", "nan", "one_side", "no_zero"])
def test_pump_fit_of_a_swapped_sign_or_garbled_table_fails(case):
    offsets, charges = OFFSETS.copy(), charge_curve(OFFSETS)
    if case == "rising":
        charges = -charges
    elif case == "short":
        offsets, charges = offsets[:4], charges[:4]
    elif case == "nan":
        charges[2] = np.nan
    elif case == "one_side":
        charges = charge_curve(offsets, zero=40e-12) + 0.1e-15
    else:
        charges = charge_curve(offsets, zero=80e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.pump_charge_fit(offsets, charges)


# LOOP'S OWN CHARGE

def test_filter_charge_is_cz_across_the_zero_plus_c2_and_averages_a_ripple():
    time = np.linspace(0, 10e-9, 20001)
    ripple = 5e-3 * np.sin(2 * np.pi * 4e9 * time)
    vctrl = 0.8 + 1e5 * time + ripple
    vzero = 0.01 + 0 * time
    held = fcloop.filter_charge(time, vctrl, vzero, 24e-12, 2e-12, [3e-9, 7e-9], 1e-9)
    expected = 24e-12 * (0.8 + 1e5 * np.array([3e-9, 7e-9]) - 0.01) \
        + 2e-12 * (0.8 + 1e5 * np.array([3e-9, 7e-9]))
    assert held == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("case", ["outside", "unequal", "no_cap"])
def test_filter_charge_outside_the_run_or_garbled_fails(case):
    time = np.linspace(0, 10e-9, 1001)
    vctrl, vzero, cz, centre = 0.8 + 0 * time, 0 * time, 24e-12, 5e-9
    if case == "outside":
        centre = 9.8e-9
    elif case == "unequal":
        vzero = vzero[:-1]
    else:
        cz = 0.0
    with pytest.raises(fcmeas.MeasureError):
        fcloop.filter_charge(time, vctrl, vzero, cz, 2e-12, [centre], 1e-9)


@pytest.mark.parametrize("shift", [0.0, -0.4e-15, 0.6e-15])
def test_loop_zero_moves_the_table_by_the_loop_mean_charge(shift):
    # bend at the zero: more charge moves the zero up the sink's side, less down the source's
    table = charge_curve(OFFSETS, source=230e-6, sink=255e-6)
    loop_offsets = np.array([-22, -21, -20, -19]) * 1e-12
    loop_charges = charge_curve(loop_offsets, source=230e-6, sink=255e-6) + shift
    expected = -10e-12 + shift / (255e-6 if shift >= 0 else 230e-6)
    loop_zero = fcloop.loop_charge_zero(loop_offsets, loop_charges, OFFSETS, table)
    assert loop_zero == pytest.approx(expected, abs=0.02e-12)


def test_loop_zero_of_garbled_charge_or_far_outside_the_table_fails():
    table = charge_curve(OFFSETS)
    offsets = np.array([-20e-12, -19e-12])
    with pytest.raises(fcmeas.MeasureError):
        fcloop.loop_charge_zero(offsets, np.array([1e-15, np.nan]), OFFSETS, table)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.loop_charge_zero(offsets, np.array([1e-15]), OFFSETS, table)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.loop_charge_zero(offsets, charge_curve(offsets) + 50e-15, OFFSETS, table)


def test_moved_zero_follows_the_side_the_shift_lands_on():
    table = charge_curve(OFFSETS, source=230e-6, sink=255e-6)
    assert fcloop.moved_charge_zero(OFFSETS, table, 0.0) == pytest.approx(-10e-12, abs=0.02e-12)
    assert fcloop.moved_charge_zero(OFFSETS, table, -0.5e-15) \
        == pytest.approx(-10e-12 - 0.5e-15 / 230e-6, abs=0.02e-12)
    assert fcloop.moved_charge_zero(OFFSETS, table, 0.5e-15) \
        == pytest.approx(-10e-12 + 0.5e-15 / 255e-6, abs=0.02e-12)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.moved_charge_zero(OFFSETS, table, 50e-15)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.moved_charge_zero(OFFSETS, table, np.nan)


def test_drain_is_the_falling_slope_of_the_held_charge():
    centres = 48.5e-9 + 1e-9 * np.arange(15)
    held = 20e-12 - 60e-9 * centres + 1e-17 * np.sin(centres * 3e9)
    assert fcloop.drain_current(centres, held) == pytest.approx(60e-9, rel=0.01)
    with pytest.raises(fcmeas.MeasureError):
        fcloop.drain_current(centres[:2], held[:2])
    with pytest.raises(fcmeas.MeasureError):
        fcloop.drain_current(centres[::-1], held)
