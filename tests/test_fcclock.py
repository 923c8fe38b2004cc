import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import fcclock  # noqa: E402
import fcmeas  # noqa: E402

VDD = 1.8
PERIOD = 250e-12
STEP = 0.25e-12


def trapezoid(time, high_time, rise, fall, delay=0.0):
    """Periodic 0-to-VDD trapezoid: a linear rise starting at delay, high for high_time
    (measured at VDD/2), a linear fall."""
    phase = np.mod(time - delay, PERIOD)
    value = np.zeros_like(time)
    top = high_time - rise / 2 - fall / 2
    rising = phase < rise
    value[rising] = phase[rising] / rise
    flat = (phase >= rise) & (phase < rise + top)
    value[flat] = 1.0
    falling = (phase >= rise + top) & (phase < rise + top + fall)
    value[falling] = 1.0 - (phase[falling] - rise - top) / fall
    return VDD * value


def pair(duty_p=0.5, duty_n=0.5, rise_p=20e-12, fall_p=20e-12, rise_n=20e-12, fall_n=20e-12,
         delay_n=0.0):
    """outp and outn in antiphase, outn's falling crossing delay_n after outp's rising one."""
    time = np.arange(0, 12 * PERIOD, STEP)
    outp = trapezoid(time, duty_p * PERIOD, rise_p, fall_p)
    start_n = rise_p / 2 + delay_n - rise_n / 2 - duty_n * PERIOD
    outn = trapezoid(time, duty_n * PERIOD, rise_n, fall_n, delay=start_n)
    return {"time": time, "outp": outp, "outn": outn}


def figures(wave):
    return fcclock.measure(wave, VDD, 2 * PERIOD + 7e-12, 11 * PERIOD + 7e-12)


def test_known_wave_gives_its_duty_edge_and_skew():
    wave = pair(duty_p=0.46, duty_n=0.54, rise_p=24e-12, fall_p=18e-12)
    result = figures(wave)
    assert result["duty_outp"] == pytest.approx(46.0, abs=0.05)
    assert result["duty_outn"] == pytest.approx(54.0, abs=0.05)
    # 20-80 % of a linear edge is 0.6 of its full time
    assert result["rise_outp"] == pytest.approx(0.6 * 24e-12, rel=0.02)
    assert result["fall_outp"] == pytest.approx(0.6 * 18e-12, rel=0.02)
    assert result["edge"] == pytest.approx(0.6 * 24e-12, rel=0.02)


def test_skew_sign_and_swapped_outputs():
    wave = pair(delay_n=5e-12)
    # outn falls 5 ps after outp rises, so outp's rise less outn's fall is -5 ps
    assert figures(wave)["skew"] == pytest.approx(-5e-12, abs=0.1e-12)
    swapped = {"time": wave["time"], "outp": wave["outn"], "outn": wave["outp"]}
    assert figures(swapped)["skew"] == pytest.approx(5e-12, abs=0.1e-12)


def test_edge_twice_as_slow_is_caught():
    fast = figures(pair(rise_n=20e-12))["edge"]
    slow = figures(pair(rise_n=40e-12))["edge"]
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_worst_duty_in_either_order():
    assert fcclock.farthest_from_half([47.0, 54.0]) == 54.0
    assert fcclock.farthest_from_half([54.0, 47.0]) == 54.0
    assert figures(pair(duty_p=0.47, duty_n=0.56))["duty"] == pytest.approx(56.0, abs=0.05)
    assert figures(pair(duty_p=0.56, duty_n=0.47))["duty"] == pytest.approx(56.0, abs=0.05)


def test_slowest_edge_in_either_order():
    first = figures(pair(rise_p=30e-12, fall_n=22e-12))["edge"]
    second = figures(pair(rise_p=22e-12, fall_n=30e-12))["edge"]
    assert first == pytest.approx(0.6 * 30e-12, rel=0.02)
    assert second == pytest.approx(0.6 * 30e-12, rel=0.02)


def test_larger_skew_in_either_order():
    wave = pair(delay_n=3e-12)
    # A shorter high time moves outn's rising crossing 4 ps later and leaves its falling one
    shifted = pair(delay_n=3e-12, duty_n=0.5 - 4e-12 / PERIOD)
    assert figures(wave)["skew"] == pytest.approx(-3e-12, abs=0.1e-12)
    assert figures(shifted)["skew"] == pytest.approx(-7e-12, abs=0.1e-12)
    swapped = {"time": shifted["time"], "outp": shifted["outn"], "outn": shifted["outp"]}
    assert figures(swapped)["skew"] == pytest.approx(7e-12, abs=0.1e-12)


def test_flat_output_fails():
    wave = pair()
    wave["outn"] = np.full_like(wave["time"], VDD)
    with pytest.raises(fcmeas.MeasureError):
        figures(wave)


def test_window_outside_the_run_fails():
    with pytest.raises(fcmeas.MeasureError):
        fcclock.measure(pair(), VDD, 0.0, 20 * PERIOD)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_wrdata(str(tmp_path / "absent.txt"), ["outp", "outn"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 1.7\n1e-12 0.2 1e-12\nnot numbers\n")
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_wrdata(str(garbled), ["outp", "outn"])
