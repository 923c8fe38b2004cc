import math
import os
import sys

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
    # zero at 1/(2 pi R Cz), pole at 1/(2 pi R Cs); at their geometric mean the lead is largest
    r, cz, c2 = 10e3, 20e-12, 20e-12
    zero = 1 / (2 * math.pi * r * cz)
    pole = 1 / (2 * math.pi * r * cz * c2 / (cz + c2))
    expected = math.degrees(math.atan(math.sqrt(pole / zero)) - math.atan(math.sqrt(zero / pole)))
    assert fcloop.phase_margin(math.sqrt(zero * pole), r, cz, c2) == pytest.approx(expected)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None])
def test_missing_or_garbled_values_fail(bad):
    with pytest.raises(fcmeas.MeasureError):
        fcloop.crossover(**dict(PLAN, kvco=bad))
