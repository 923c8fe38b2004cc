import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fcmeas  # noqa: E402
import loop  # noqa: E402
import pfdcp  # noqa: E402
import taucal  # noqa: E402
import vco  # noqa: E402


# BAND OVERLAP

def tuning_table(step, span):
    """Bands 45 MHz apart, each spanning the given frequency around its mid point."""
    table = {}
    for band in vco.BANDS:
        mid = 4.3e9 - band * step
        table[band] = {0.5: mid - span / 2, 0.875: mid, 1.25: mid + span / 2}
    return table


def test_overlap_of_bands_twice_a_step_wide():
    shares, steps = vco.overlaps(tuning_table(45e6, 90e6))
    assert np.allclose(shares, 100.0)
    assert np.allclose(steps, 45e6)


def narrowed(table, band, span):
    mid = table[band][0.875]
    table[band] = {0.5: mid - span / 2, 0.875: mid, 1.25: mid + span / 2}
    return table


def test_overlap_finds_the_narrow_band_at_either_end():
    shares, _ = vco.overlaps(narrowed(tuning_table(45e6, 90e6), 3, 60e6))
    assert min(shares) == pytest.approx(100 * 30 / 45)
    assert shares[2] == pytest.approx(shares[3])
    shares, _ = vco.overlaps(narrowed(tuning_table(45e6, 90e6), 12, 40e6))
    assert min(shares) == pytest.approx(100 * 20 / 45)
    assert np.argmin(shares) in (11, 12)


def test_bands_in_the_wrong_order_fail():
    table = tuning_table(-45e6, 90e6)
    with pytest.raises(fcmeas.MeasureError):
        vco.overlaps(table)


# PUMP MATCH WINDOW

def test_match_window_around_the_middle():
    vctrl = np.linspace(0.3, 1.5, 13)
    mismatch = np.array([9.0, 5.0, 3.0, 1.0, 0.5, 0.0, 0.2, 0.8, 2.0, 3.9, 4.5, 8.0, 12.0])
    assert pfdcp.matched_window(vctrl, mismatch) == pytest.approx((0.5, 1.2))
    assert pfdcp.matched_window(vctrl, -mismatch[::-1]) == pytest.approx((0.6, 1.3))


def test_match_window_needs_a_match_at_mid_vctrl():
    vctrl = np.linspace(0.3, 1.5, 13)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.matched_window(vctrl, np.full(13, 6.0))


# SAR REPLAY

def sar_log(decisions, vdd=1.8, claimed=None):
    lines = []
    for order in (1, 2):
        code = 0
        for index, cmp_high in enumerate(decisions):
            trial = code + (32 >> index)
            level = vdd if cmp_high else 0.0
            lines.append(f"step order={order} trial={trial} cmp={level} vhold=0.3 vth=0.36 "
                         f"sample_open=1e-7 charge_open=1.02e-7")
            if not cmp_high:
                code = trial
        lines.append(f"sar order={order} code={claimed if claimed is not None else code}")
    return "\n".join(lines)


def test_sar_keeps_a_bit_when_cmp_is_low():
    codes = taucal.check_sar(sar_log([True, False, False, True, True, False]), 1.8)
    assert codes[1][0] == 16 + 8 + 1
    assert codes[1][1] == pytest.approx(2e-9)


def test_sar_clears_every_bit_when_cmp_stays_high():
    codes = taucal.check_sar(sar_log([True] * 6), 1.8)
    assert codes[1][0] == 0 and codes[2][0] == 0


def test_sar_disagreeing_with_its_decisions_fails():
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(sar_log([False] * 6, claimed=5), 1.8)


def test_sar_with_a_missing_step_fails():
    log = "\n".join(sar_log([False] * 6).splitlines()[1:])
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(log, 1.8)


def test_sar_with_no_logic_level_fails():
    log = sar_log([False] * 6).replace("cmp=0.0", "cmp=0.9", 1)
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(log, 1.8)


# TANK FREQUENCY

def test_tank_frequency_from_the_differential_swing():
    time = np.arange(0.0, 20e-9, 1e-12)
    phase = 2 * np.pi * 4.01e9 * time
    waves = {"time": time, "tankp": 0.9 + 0.7 * np.sin(phase), "tankn": 0.9 - 0.7 * np.sin(phase)}
    assert loop.tank_frequency(waves, 5e-9) == pytest.approx(4.01e9, rel=1e-6)


def test_tank_frequency_of_a_dead_tank_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    waves = {"time": time, "tankp": np.full(time.size, 0.9), "tankn": np.full(time.size, 0.9)}
    with pytest.raises(fcmeas.MeasureError):
        loop.tank_frequency(waves, 5e-9)
