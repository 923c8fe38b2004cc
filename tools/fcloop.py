"""Linear loop figures of the frond-clock charge-pump PLL."""

import math

import fcmeas


def open_loop_gain(freq, icp, r, cz, c2, kvco, n_div, delay=0.0):
    """G(j 2 pi f) of the type-II loop: pump, filter vctrl-Cz-R-vss with C2 shunt, VCO, 1/N.

    kvco is in Hz/V and delay is the PFD's sampling delay in seconds."""
    s = 2j * math.pi * freq
    ctot = cz + c2
    cseries = cz * c2 / ctot
    impedance = (1 + s * r * cz) / (s * ctot * (1 + s * r * cseries))
    return icp * kvco * impedance / (s * n_div) * complex(math.cos(-2 * math.pi * freq * delay),
                                                          math.sin(-2 * math.pi * freq * delay))


def crossover(icp, r, cz, c2, kvco, n_div, delay=0.0, low=1e3, high=1e9):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the open loop."""
    for name, value in (("icp", icp), ("r", r), ("cz", cz), ("c2", c2), ("kvco", kvco),
                        ("n_div", n_div)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise fcmeas.MeasureError(f"crossover: {name} = {value!r} is no positive number")
    gain = lambda freq: abs(open_loop_gain(freq, icp, r, cz, c2, kvco, n_div, delay))
    if not gain(low) > 1 > gain(high):
        raise fcmeas.MeasureError("crossover: no unity-gain point between the search bounds")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain(middle) > 1:
            low = middle
        else:
            high = middle
        if high / low < 1 + 1e-9:
            break
    freq = math.sqrt(low * high)
    return freq, phase_margin(freq, r, cz, c2, delay)


def phase_margin(freq, r, cz, c2, delay=0.0):
    """180 degrees plus the open-loop phase: the zero's lead less the pole's lag and the delay."""
    omega = 2 * math.pi * freq
    cseries = cz * c2 / (cz + c2)
    return math.degrees(math.atan(omega * r * cz) - math.atan(omega * r * cseries) - omega * delay)
