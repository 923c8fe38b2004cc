import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fcbudget  # noqa: E402
import fcmeas  # noqa: E402

F_OUT = 4.0e9
F_REF = 125e6

# SECOND-ORDER LOOP
# With a negligible C2 and no delay the loop is the textbook second-order one, whose
# one-sided noise bandwidth is (wn / 2)(zeta + 1 / (4 zeta)).
ICP, KVCO, N_DIV, CZ, ZETA = 100e-6, 100e6, 32, 20e-12, 0.7
WN = math.sqrt(ICP * KVCO / (N_DIV * CZ))
R = 2 * ZETA / (WN * CZ)


def textbook_loop():
    return fcbudget.Loop(ICP, R, CZ, CZ * 1e-9, KVCO, N_DIV)


def test_white_reference_noise_integrates_to_the_noise_bandwidth():
    freq = np.geomspace(1e-2, 1e13, 600)
    white = 1e-15
    integral = fcbudget.integrate(freq, white * textbook_loop().reference(freq), 1e-2, 1e13)
    bandwidth = WN / 2 * (ZETA + 1 / (4 * ZETA))
    assert integral == pytest.approx(N_DIV ** 2 * white * bandwidth, rel=5e-3)


def test_oscillator_noise_passes_above_the_loop_and_is_held_below():
    loop = textbook_loop()
    high = loop.oscillator(np.array([1e3 * WN]))[0]
    low_freq = 1e-3 * WN / (2 * math.pi)
    low = loop.oscillator(np.array([low_freq]))[0]
    assert high == pytest.approx(1.0, rel=1e-3)
    assert low == pytest.approx((2 * math.pi * low_freq / WN) ** 4, rel=1e-2)


def test_resistor_noise_above_the_loop_is_the_oscillator_integrating_vctrl():
    c2 = 2e-12
    loop = fcbudget.Loop(ICP, R, CZ, c2, KVCO, N_DIV)
    freq = 1e3 * WN
    share = CZ / (CZ + c2)
    pole = 2 * math.pi * freq * R * CZ * c2 / (CZ + c2)
    expected = (KVCO / freq * share) ** 2 / (1 + pole ** 2)
    assert loop.resistor(np.array([freq]))[0] == pytest.approx(expected, rel=1e-2)


# CONVERSIONS AND INTEGRATION

def test_flat_ssb_noise_gives_its_jitter():
    # -100 dBc/Hz from 10 kHz to 40 MHz at 4 GHz: S_phi = 2e-10, so 3.558 ps; treating L as
    # S_phi would give 2.516 ps.
    freq = np.geomspace(1e4, 4e7, 30)
    sphi = fcbudget.sphi_from_ssb(np.full(freq.size, 1e-10))
    variance = fcbudget.integrate(freq, sphi, 1e4, 4e7)
    assert fcbudget.rms_jitter(variance, F_OUT) * 1e12 == pytest.approx(3.5583, rel=1e-4)
    assert fcbudget.ssb_from_sphi(sphi)[0] == pytest.approx(1e-10)
    assert fcbudget.dbc(np.array([1e-10]))[0] == pytest.approx(-100.0)


def test_integral_of_a_falling_density_and_its_band_edges():
    freq = np.geomspace(1e3, 1e8, 11)
    density = 1.0 / freq ** 2
    assert fcbudget.integrate(freq, density, 1e4, 4e7) == pytest.approx(1 / 1e4 - 1 / 4e7, rel=1e-4)
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.integrate(freq, density, 4e7, 1e4)
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.integrate(freq, density, 1e2, 4e7)


def test_edge_jitter_to_phase_noise():
    # 1 ps on every 125 MHz edge, white: (2 pi 125 MHz)^2 2 (1 ps)^2 / 125 MHz
    sphi = fcbudget.sphi_from_edge_jitter(1e-12, F_REF, F_REF)
    assert sphi == pytest.approx((2 * math.pi) ** 2 * F_REF * 2e-24, rel=1e-9)
    # Integrated over 0 to rate/2 it returns the edge's own variance.
    assert sphi * F_REF / 2 / (2 * math.pi * F_REF) ** 2 == pytest.approx(1e-24, rel=1e-9)


def test_pump_current_to_input_phase():
    assert fcbudget.sphi_from_current(np.array([1e-22]), 250e-6)[0] == \
        pytest.approx((2 * math.pi / 250e-6) ** 2 * 1e-22, rel=1e-12)


def test_thermal_voltage():
    assert fcbudget.thermal_voltage(1e3, 26.85) == pytest.approx(1.6568e-17, rel=1e-4)
    assert fcbudget.thermal_voltage(2e3, 26.85) == pytest.approx(2 * 1.6568e-17, rel=1e-4)


# SWITCHED AND SAMPLED NOISE

def test_switched_white_noise_passes_with_the_duty_and_flicker_with_its_square():
    freq = np.geomspace(1e3, 1e12, 400)
    grid = np.geomspace(1e4, 4e7, 9)
    duty = 0.025
    white = fcbudget.folded(freq, np.ones_like(freq), duty, F_REF, grid)
    assert white == pytest.approx(np.full(grid.size, duty), rel=5e-3)
    flicker = fcbudget.folded(freq, 1e-6 / freq, duty, F_REF, grid)
    assert flicker == pytest.approx(duty ** 2 * 1e-6 / grid, rel=5e-3)
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.folded(freq, np.ones_like(freq), 0.0, F_REF, grid)


def test_sampled_white_noise_matches_the_edge_jitter_it_gives():
    freq = np.geomspace(1e3, 1e11, 300)
    density = np.full(freq.size, 1e-16)
    slew = 1e10
    grid = np.geomspace(1e4, 4e7, 5)
    sigma = fcbudget.edge_jitter(freq, density, slew, 1e3, 1e11)
    time_psd = fcbudget.aliased(freq, density, F_REF, grid) / slew ** 2
    assert time_psd == pytest.approx(np.full(grid.size, 2 * sigma ** 2 / F_REF), rel=1e-2)
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.aliased(freq, density, F_REF, np.geomspace(1e4, 8e7, 5))


# WORST AND SUM

def test_combined_and_largest_in_either_order():
    assert fcbudget.combined([3.0, 4.0]) == pytest.approx(5.0)
    assert fcbudget.combined([4.0, 3.0]) == pytest.approx(5.0)
    assert fcbudget.largest({"pump": 0.2, "vco": 0.9}) == ("vco", 0.9)
    assert fcbudget.largest({"vco": 0.9, "pump": 0.2}) == ("vco", 0.9)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("call", [
    lambda: fcbudget.combined([]),
    lambda: fcbudget.combined([1.0, float("nan")]),
    lambda: fcbudget.largest({}),
    lambda: fcbudget.Loop(-1e-4, R, CZ, 1e-12, KVCO, N_DIV),
    lambda: fcbudget.Loop(ICP, R, CZ, 1e-12, float("nan"), N_DIV),
    lambda: fcbudget.integrate(np.array([1e4, 1e5]), np.array([1.0]), 1e4, 1e5),
    lambda: fcbudget.integrate(np.array([1e5, 1e4]), np.array([1.0, 1.0]), 1e4, 1e5),
    lambda: fcbudget.integrate(np.array([1e4, 1e5]), np.array([1.0, -1.0]), 1e4, 1e5),
    lambda: fcbudget.dbc(np.array([0.0])),
    lambda: fcbudget.edge_jitter(np.array([1e4, 1e5]), np.array([1.0, 1.0]), 0.0, 1e4, 1e5),
])
def test_bad_input_fails(call):
    with pytest.raises(fcmeas.MeasureError):
        call()


# BENCH PIECES

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import budget  # noqa: E402
import vco  # noqa: E402


def pulses(time, rises, width, slope):
    """0 to 1.8 V pulses with linear edges of the given slope, centred on each rise time."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip(0.9 + slope * (time - rise), 0, 1.8)
        down = np.clip(0.9 - slope * (time - rise - width), 0, 1.8)
        wave = np.maximum(wave, np.minimum(up, down))
    return wave


def edge_wave():
    """Node a rises through 0.9 V at 0.5 and 1.5 ns, node b falls 0.1 ns after each at twice the
    rate, and a held input c moves linearly."""
    time = np.linspace(0, 2e-9, 4001)
    a = pulses(time, (0.5e-9, 1.5e-9), 0.25e-9, 1e10)
    b = 1.8 - pulses(time, (0.6e-9, 1.6e-9), 0.25e-9, 2e10)
    return {"time": time, "a": a, "b": b, "c": 1e9 * time, "pin": np.full(time.size, 1.8)}


def test_stage_instants_walk_back_from_the_last_edge():
    path = [("a", "rise", "c", ()), ("b", "fall", "a", ("c",))]
    first, second = budget.stage_instants(edge_wave(), path, 1.7e-9, 1.8, ("pin",),
                                          {"pin": 0.0})
    assert second["time"] == pytest.approx(1.6e-9, abs=1e-13)
    assert second["slope"] == pytest.approx(-2e10, rel=1e-3)
    assert second["held"] == pytest.approx({"pin": 0.0, "c": 1.6})
    assert first["time"] == pytest.approx(1.5e-9, abs=1e-13)
    assert first["slope"] == pytest.approx(1e10, rel=1e-3)
    assert first["level"] == pytest.approx(0.9, abs=1e-6)


def test_stage_instants_fail_without_an_edge_of_the_sense():
    with pytest.raises(fcmeas.MeasureError):
        budget.stage_instants(edge_wave(), [("b", "rise", "a", ())], 0.7e-9, 1.8, ())


@pytest.mark.parametrize("shift, picked", [(0.0, 7), (-20e6, 6)])
def test_band_search_keeps_the_nearer_of_the_last_two(monkeypatch, shift, picked):
    # Bands 45 MHz apart: with no shift band 6 sits 30 MHz above 4.0 GHz and band 7 15 MHz
    # below; moved down 20 MHz, band 6 is 10 MHz above and the nearer.
    def measure(corner, band, vctrl, temp=None):
        return 4.3e9 - 45e6 * band + shift, 0.0, 1.0, 0.0

    monkeypatch.setattr(vco, "measure", measure)
    band, runs = budget.search_band(None, 0.78)
    assert band == picked
    assert sorted(runs) == [4, 6, 7, 8]


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        budget.read_noise(str(tmp_path), "pump_noise")


@pytest.mark.parametrize("sources", [{}, {"vco_thermal": np.ones(3)},
                                     {"vco_thermal": np.full(budget.OFFSETS.size, np.nan)}])
def test_oscillator_result_of_the_wrong_shape_fails(monkeypatch, sources):
    fake = type(sys)("vconoise")
    fake.oscillator_noise = lambda corner, band, vctrl, offsets, folder: {"sources": sources}
    monkeypatch.setitem(sys.modules, "vconoise", fake)
    corner = type("Corner", (), {"folder": "/nonexistent"})()
    with pytest.raises(fcmeas.MeasureError):
        budget.oscillator_noise(corner, 6, 0.77)


def test_ramp_through_the_switching_level_is_continuous():
    budget.continuous(np.linspace(0, 1.8, 50), 0.9, 1.8, "smooth")


@pytest.mark.parametrize("out", [np.r_[np.zeros(20), np.full(20, 1.8)], np.zeros(40)])
def test_latch_flip_or_no_crossing_fails(out):
    with pytest.raises(fcmeas.MeasureError):
        budget.continuous(out, 0.9, 1.8, "latch")


# OUTPUT BUFFER SHARE

def test_buffer_edge_noise_gives_its_jitter_unfiltered():
    # 1e-12 V^2/Hz below half the output rate, over slopes of 1e10 and 2e10 V/s: each stage's
    # edge noise over 10 kHz-40 MHz is sqrt(1e-12 * (4e7 - 1e4)) / slope, 0.6324 and 0.3162 ps.
    freq = np.geomspace(1e3, 1e9, 120)
    density = np.full(freq.size, 1e-12)
    grid = np.geomspace(1e4, 4e7, 40)
    psds = [fcbudget.aliased(freq, density, F_OUT, grid) / slope ** 2 for slope in (1e10, 2e10)]
    sphi = fcbudget.unfiltered_edge_share(psds, F_OUT)
    jitter = fcbudget.rms_jitter(fcbudget.integrate(grid, sphi, 1e4, 4e7), F_OUT)
    single = math.sqrt(1e-12 * (4e7 - 1e4))
    assert jitter == pytest.approx(math.hypot(single / 1e10, single / 2e10), rel=2e-3)
    alone = fcbudget.rms_jitter(fcbudget.integrate(
        grid, fcbudget.unfiltered_edge_share(psds[:1], F_OUT), 1e4, 4e7), F_OUT)
    assert alone == pytest.approx(single / 1e10, rel=2e-3)


def test_buffer_white_noise_above_half_the_rate_folds_in():
    # White noise up to 1.5 times the rate folds three times into the band
    freq = np.geomspace(1e3, 1.5 * F_OUT, 200)
    grid = np.geomspace(1e4, 4e7, 40)
    psd = fcbudget.aliased(freq, np.full(freq.size, 1e-12), F_OUT, grid)
    assert psd == pytest.approx(np.full(grid.size, 3e-12), rel=1e-6)


def test_buffer_share_refuses_bad_input():
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.unfiltered_edge_share([], F_OUT)
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.unfiltered_edge_share([np.ones(3), np.ones(4)], F_OUT)
    with pytest.raises(fcmeas.MeasureError):
        fcbudget.unfiltered_edge_share([np.array([1.0, np.nan])], F_OUT)
