"""Closed-loop phase-noise shaping and jitter integration for the frond-clock random-jitter estimate."""

import math

import numpy as np

import fcloop
import fcmeas

BOLTZMANN = 1.380649e-23


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise fcmeas.MeasureError(f"{name} = {value!r} is no positive number")


def _grid(freq, least=2):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < least or not np.all(np.isfinite(freq)) or np.any(freq <= 0) \
            or np.any(np.diff(freq) <= 0):
        raise fcmeas.MeasureError("frequency grid: need enough positive rising points")
    return freq


def _density(freq, density, name="density"):
    density = np.asarray(density, dtype=float)
    if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise fcmeas.MeasureError(f"{name}: need one finite, non-negative value a frequency")
    return density


# CLOSED LOOP

class Loop:
    """The type-II loop of tools/fcloop.open_loop_gain with its measured parts."""

    def __init__(self, icp, r, cz, c2, kvco, n_div, delay=0.0):
        for name, value in (("icp", icp), ("r", r), ("cz", cz), ("c2", c2), ("kvco", kvco),
                            ("n_div", n_div)):
            _positive(name, value)
        if not (math.isfinite(delay) and delay >= 0):
            raise fcmeas.MeasureError(f"delay = {delay!r} is no time")
        self.icp, self.r, self.cz, self.c2 = icp, r, cz, c2
        self.kvco, self.n_div, self.delay = kvco, n_div, delay

    def gain(self, freq):
        freq = _grid(freq, 1)
        return np.array([fcloop.open_loop_gain(f, self.icp, self.r, self.cz, self.c2, self.kvco,
                                               self.n_div, self.delay) for f in freq])

    def reference(self, freq):
        """|N H|^2: a phase at the PFD's input to the output phase."""
        gain = self.gain(freq)
        return np.abs(self.n_div * gain / (1 + gain)) ** 2

    def oscillator(self, freq):
        """|1 - H|^2: the free-running oscillator's phase to the output phase."""
        return np.abs(1 / (1 + self.gain(freq))) ** 2

    def resistor(self, freq):
        """|phi_out / v_R|^2 (rad^2/V^2) of a noise voltage in series with R.

        The Cz-C2 divider passes Cz/(Cz + C2) of it to vctrl below the filter's pole, the
        oscillator integrates vctrl, and the loop suppresses the result by 1/(1 + G)."""
        freq = _grid(freq, 1)
        s = 2j * np.pi * freq
        series = self.cz * self.c2 / (self.cz + self.c2)
        to_vctrl = self.cz / (self.cz + self.c2) / (1 + s * self.r * series)
        return np.abs(2 * np.pi * self.kvco / s * to_vctrl / (1 + self.gain(freq))) ** 2


# CONVERSIONS

def sphi_from_ssb(ssb):
    """One-sided phase PSD (rad^2/Hz) from single-sideband L(f) (linear, per Hz)."""
    return 2 * np.asarray(ssb, dtype=float)


def ssb_from_sphi(sphi):
    return np.asarray(sphi, dtype=float) / 2


def dbc(ssb):
    ssb = np.asarray(ssb, dtype=float)
    if np.any(ssb <= 0) or not np.all(np.isfinite(ssb)):
        raise fcmeas.MeasureError("dbc: L(f) must be positive and finite")
    return 10 * np.log10(ssb)


def sphi_from_edge_jitter(sigma_t, rate, carrier):
    """White one-sided phase PSD at carrier of edges at rate with independent rms jitter
    sigma_t each: the edges' variance spread over 0 to rate/2, in radians of carrier."""
    _positive("rate", rate)
    _positive("carrier", carrier)
    if not (math.isfinite(sigma_t) and sigma_t >= 0):
        raise fcmeas.MeasureError(f"sigma_t = {sigma_t!r} is no rms jitter")
    return (2 * math.pi * carrier) ** 2 * 2 * sigma_t ** 2 / rate


def sphi_from_current(current_psd, icp):
    """Phase PSD at the PFD's input that a pump current noise (A^2/Hz) stands for."""
    _positive("icp", icp)
    return (2 * math.pi / icp) ** 2 * np.asarray(current_psd, dtype=float)


def folded(freq, density, duty, rate, grid):
    """Baseband PSD on grid of a noise current let through a window of share duty once every
    1/rate, as the pump's switches let the source and sink noise into vctrl.

    The window's harmonics fold the noise from around every multiple of rate, each weighted
    by (duty sinc(k duty))^2. A white noise therefore passes with the duty and a noise
    narrower than rate/2, such as flicker, with the duty squared. Harmonics beyond the
    simulated range are left out."""
    freq = _grid(freq)
    density = _density(freq, density)
    grid = _grid(grid)
    _positive("rate", rate)
    if not (math.isfinite(duty) and 0 < duty <= 1):
        raise fcmeas.MeasureError(f"duty = {duty!r} is outside (0, 1]")
    if grid[0] < freq[0] or grid[-1] > freq[-1]:
        raise fcmeas.MeasureError("folded: the grid reaches outside the simulated noise")
    harmonics = int(freq[-1] // rate)
    total = np.zeros_like(grid)
    for k in range(-harmonics, harmonics + 1):
        shifted = np.abs(grid + k * rate)
        inside = (shifted >= freq[0]) & (shifted <= freq[-1])
        weight = (duty * np.sinc(k * duty)) ** 2
        total[inside] += weight * interpolate(freq, density, shifted[inside])
    return total


def aliased(freq, density, rate, grid):
    """Baseband PSD on grid of a noise read once every 1/rate, as an edge samples the noise on
    its switching node: the noise around every multiple of rate folds down unweighted.
    Aliases beyond the simulated range are left out."""
    freq = _grid(freq)
    density = _density(freq, density)
    grid = _grid(grid)
    _positive("rate", rate)
    if grid[0] < freq[0] or grid[-1] > freq[-1] or grid[-1] >= rate / 2:
        raise fcmeas.MeasureError("aliased: the grid reaches outside the simulated noise or "
                                  "past half the rate")
    harmonics = int(freq[-1] // rate) + 1
    total = np.zeros_like(grid)
    for k in range(-harmonics, harmonics + 1):
        shifted = np.abs(grid + k * rate)
        inside = (shifted >= freq[0]) & (shifted <= freq[-1])
        total[inside] += interpolate(freq, density, shifted[inside])
    return total


def sphi_from_edge_psd(time_psd, carrier):
    """Phase PSD at carrier (rad^2/Hz) of an edge-time PSD (s^2/Hz)."""
    _positive("carrier", carrier)
    return (2 * math.pi * carrier) ** 2 * np.asarray(time_psd, dtype=float)


def unfiltered_edge_share(time_psds, carrier):
    """Phase PSD at carrier (rad^2/Hz) of independent stages after the loop, such as the
    output buffer, from each stage's edge-time PSD (s^2/Hz). No loop shaping applies."""
    arrays = [np.asarray(psd, dtype=float) for psd in time_psds]
    if not arrays or any(psd.shape != arrays[0].shape for psd in arrays) \
            or not all(np.all(np.isfinite(psd)) and np.all(psd >= 0) for psd in arrays):
        raise fcmeas.MeasureError("edge share: need one or more finite, non-negative PSDs "
                                  "on one grid")
    return sphi_from_edge_psd(sum(arrays), carrier)


def thermal_voltage(resistance, temp_c):
    """4kTR (V^2/Hz)."""
    _positive("resistance", resistance)
    kelvin = temp_c + 273.15
    _positive("temperature", kelvin)
    return 4 * BOLTZMANN * kelvin * resistance


def edge_jitter(freq, voltage_psd, slew, low, high):
    """rms time jitter of one edge: the output noise voltage over [low, high] over the slew."""
    _positive("slew", abs(slew))
    return math.sqrt(integrate(freq, voltage_psd, low, high)) / abs(slew)


# INTEGRATION

def integrate(freq, density, low, high, points_per_decade=200):
    """Integral of a PSD over [low, high], interpolated log-log between the given points."""
    freq = _grid(freq)
    density = _density(freq, density)
    _positive("low", low)
    if not high > low:
        raise fcmeas.MeasureError(f"integrate: band {low:g} to {high:g} Hz is empty or reversed")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9):
        raise fcmeas.MeasureError(f"integrate: band {low:g}-{high:g} Hz is outside the data "
                                  f"{freq[0]:g}-{freq[-1]:g} Hz")
    count = max(2, int(math.ceil(points_per_decade * math.log10(high / low))) + 1)
    grid = np.geomspace(low, high, count)
    return float(np.trapezoid(interpolate(freq, density, grid), grid))


def interpolate(freq, density, grid):
    """Log-log interpolation; a zero stays zero."""
    freq = _grid(freq)
    density = _density(freq, density)
    tiny = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, tiny))))
    return np.where(values <= 2 * tiny, 0.0, values)


def rms_jitter(phase_variance, carrier):
    """rms time jitter (s) of a phase variance (rad^2) at carrier (Hz)."""
    _positive("carrier", carrier)
    if not (math.isfinite(phase_variance) and phase_variance >= 0):
        raise fcmeas.MeasureError(f"phase variance {phase_variance!r} is not a variance")
    return math.sqrt(phase_variance) / (2 * math.pi * carrier)


def combined(values):
    """Root sum of squares of independent rms figures."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) and value >= 0 for value in values):
        raise fcmeas.MeasureError("combined: need one or more finite, non-negative values")
    return math.sqrt(sum(value ** 2 for value in values))


def largest(shares):
    """Name and value of the largest entry of {name: value}."""
    if not shares or not all(math.isfinite(value) for value in shares.values()):
        raise fcmeas.MeasureError("largest: need one or more finite values")
    name = max(shares, key=lambda key: shares[key])
    return name, shares[name]
