"""Impulse sensitivity function of an oscillator and the phase noise it gives, after Hajimiri
and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998)."""

import numpy as np

import fcmeas

BOLTZMANN = 1.380649e-23
MIN_KICKS = 8
MAX_GAP = np.radians(60)


# PHASE STEPS FROM ZERO CROSSINGS

def paired_lag(kicked, reference):
    """Lag (s) of each crossing of the kicked copy behind the reference copy's crossing of the
    same cycle, and the reference times. Both lists hold crossings of one sense."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    for name, values in (("kicked", kicked), ("reference", reference)):
        if values.ndim != 1 or values.size < 4 or not np.all(np.isfinite(values)) \
                or np.any(np.diff(values) <= 0):
            raise fcmeas.MeasureError(f"phase steps: {name} crossings are not a rising list of "
                                      "four or more")
    count = min(kicked.size, reference.size)
    period = np.median(np.diff(reference))
    lag = kicked[:count] - reference[:count]
    if np.any(np.abs(lag) > period / 4):
        raise fcmeas.MeasureError("phase steps: the two copies drift apart by a quarter cycle")
    return lag, reference[:count]


def crossing_lags(kicked, reference):
    """Times and lags of the kicked copy's crossings of both senses behind the reference's.
    kicked and reference are (rising, falling) crossing lists."""
    times, lags = [], []
    for kicked_edges, reference_edges in zip(kicked, reference):
        lag, at = paired_lag(kicked_edges, reference_edges)
        times.append(at)
        lags.append(lag)
    return np.concatenate(times), np.concatenate(lags)


def kick_responses(times, lags, kicks, ring, tau):
    """Settled lag (s) that each kick adds, its tail, and the fit's rms residual (s).

    lag(t) = offset + sum over earlier kicks of step - tail exp(-(t - kick) / tau), where each
    kick's step and tail are free and tau is common. Crossings within ring of a kick are left
    out while the swing still rings."""
    times = np.asarray(times, dtype=float)
    lags = np.asarray(lags, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if times.shape != lags.shape or times.ndim != 1 or not np.all(np.isfinite(lags)):
        raise fcmeas.MeasureError("kick responses: times and lags must be equal finite lists")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)) \
            or np.any(np.diff(kicks) <= 0):
        raise fcmeas.MeasureError("kick responses: kick times must rise, one or more")
    if not tau > 0 or ring < 0:
        raise fcmeas.MeasureError("kick responses: tau must be positive and ring not negative")

    since = times[:, None] - kicks[None, :]
    keep = ~np.any((since > 0) & (since < ring), axis=1)
    windows = np.append(kicks[1:], np.inf)
    for start, stop in zip(kicks, windows):
        inside = keep & (times > start) & (times < stop)
        if np.count_nonzero(inside) < 2 or not np.any(keep & (times < start)):
            raise fcmeas.MeasureError(f"kick responses: too few settled crossings around the kick "
                                      f"at {start:g} s")
    after = (since > 0).astype(float)
    tails = -after * np.exp(-np.clip(since, 0.0, None) / tau)
    matrix = np.column_stack([np.ones_like(times)] + list(after.T) + list(tails.T))[keep]
    solution, *_ = np.linalg.lstsq(matrix, lags[keep], rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - lags[keep]) ** 2)))
    return solution[1:1 + kicks.size], solution[1 + kicks.size:], residual


def settled_steps(times, lags, kicks, ring, taus):
    """Settled lag and tail of each kick, with the tail time constant of the least residual
    among taus, and that residual."""
    best = None
    for tau in taus:
        steps, tails, residual = kick_responses(times, lags, kicks, ring, tau)
        if best is None or residual < best[3]:
            best = (steps, tails, tau, residual)
    if best is None:
        raise fcmeas.MeasureError("settled steps: no tail time constant to try")
    return best


def phase_shifts(steps, period):
    """Phase (rad) from a lag of the crossings; a later crossing is a phase lag."""
    if not period > 0:
        raise fcmeas.MeasureError("phase shifts: the period must be positive")
    return -2 * np.pi * np.asarray(steps, dtype=float) / period


def kick_phases(kicked_rise, centres, period):
    """Place of each kick centre in its cycle (rad), from the kicked copy's rising crossing."""
    kicked_rise = np.asarray(kicked_rise, dtype=float)
    centres = np.asarray(centres, dtype=float)
    last = np.searchsorted(kicked_rise, centres) - 1
    if np.any(last < 0) or np.any(last >= kicked_rise.size - 1):
        raise fcmeas.MeasureError("kick phases: a kick lies outside the crossings")
    return 2 * np.pi * (centres - kicked_rise[last]) / period


# ISF

class Isf:
    """ISF over one cycle as samples joined by straight lines, x in radians from the rising
    zero crossing of the differential tank voltage."""

    def __init__(self, phases, values):
        phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
        values = np.asarray(values, dtype=float)
        order = np.argsort(phases)
        self.phases, self.values = phases[order], values[order]

    def __call__(self, phase):
        phase = np.mod(np.asarray(phase, dtype=float), 2 * np.pi)
        return np.interp(phase, self.phases, self.values, period=2 * np.pi)

    def segments(self):
        ends = np.concatenate((self.phases, [self.phases[0] + 2 * np.pi]))
        values = np.concatenate((self.values, [self.values[0]]))
        return np.diff(ends), values[:-1], values[1:]

    @property
    def dc(self):
        width, first, second = self.segments()
        return float(np.sum(width * (first + second) / 2) / (2 * np.pi))

    @property
    def rms(self):
        width, first, second = self.segments()
        return float(np.sqrt(np.sum(width * (first ** 2 + first * second + second ** 2) / 3)
                             / (2 * np.pi)))

    def shifted(self, phase):
        """The ISF seen the given phase later, as node n's ISF is node p's half a cycle on."""
        return Isf(self.phases - phase, self.values)


def isf_from_kicks(phases, shifts, charges, q_max, max_gap=MAX_GAP):
    """ISF samples Gamma = q_max * shift / charge at the kick phases. Kicks of either sign
    sample the one ISF."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if not (phases.shape == shifts.shape == charges.shape) or phases.ndim != 1:
        raise fcmeas.MeasureError("ISF: phases, shifts and charges must be equal lists")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts))
            and np.all(np.isfinite(charges))):
        raise fcmeas.MeasureError("ISF: a kick's phase, shift or charge is not finite")
    if np.any(charges == 0) or not q_max > 0:
        raise fcmeas.MeasureError("ISF: zero kick charge or q_max")
    if phases.size < MIN_KICKS:
        raise fcmeas.MeasureError(f"ISF: {phases.size} kicks are too few")
    wrapped = np.sort(np.mod(phases, 2 * np.pi))
    gaps = np.diff(np.concatenate((wrapped, [wrapped[0] + 2 * np.pi])))
    if gaps.max() > max_gap:
        raise fcmeas.MeasureError(f"ISF: the kicks leave a gap of {np.degrees(gaps.max()):.0f} "
                                  "degrees in the cycle")
    return Isf(phases, q_max * shifts / charges)


def sign_mismatch(isf_up, isf_down):
    """rms difference of two ISFs (from kicks of either sign) over the cycle, as a share of
    their mean rms."""
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    difference = np.sqrt(np.mean((isf_up(grid) - isf_down(grid)) ** 2))
    return float(difference / (0.5 * (isf_up.rms + isf_down.rms)))


# PHASE NOISE

def check_offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)) \
            or np.any(offsets <= 0):
        raise fcmeas.MeasureError("offsets must be a list of positive frequencies")
    return offsets


def white_phase_noise(isf_rms, psd, q_max, offsets):
    """L(f) of a stationary white current (single-sided PSD, A^2/Hz) into the node, as a ratio
    per Hz: Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2)."""
    offsets = check_offsets(offsets)
    return isf_rms ** 2 * psd / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def flicker_phase_noise(isf_dc, psd, q_max, offsets):
    """L(f) of a slow current (PSD at each offset, A^2/Hz), upconverted by the ISF's dc."""
    offsets = check_offsets(offsets)
    psd = np.asarray(psd, dtype=float)
    return isf_dc ** 2 * psd / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def crossing_frequency(offsets, rising, falling):
    """Offset where rising (1/f^3) meets falling (1/f^2), log-log between points; the first
    offset if rising is already below there, the last if it never gets below."""
    offsets = check_offsets(offsets)
    rising, falling = np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)
    if rising.shape != offsets.shape or falling.shape != offsets.shape \
            or np.any(rising <= 0) or np.any(falling <= 0) or np.any(np.diff(offsets) <= 0):
        raise fcmeas.MeasureError("crossing: need rising offsets and positive noise at each")
    ratio = np.log(rising / falling)
    below = np.nonzero(ratio <= 0)[0]
    if below.size == 0:
        return float(offsets[-1])
    if below[0] == 0:
        return float(offsets[0])
    k = below[0]
    share = ratio[k - 1] / (ratio[k - 1] - ratio[k])
    return float(np.exp(np.log(offsets[k - 1]) + share * np.log(offsets[k] / offsets[k - 1])))


def corner_of_cubic(white_corner, isf_dc, isf_rms):
    """1/f^3 corner of the phase noise from the 1/f corner of the current noise."""
    return white_corner * (isf_dc / isf_rms) ** 2


def effective_isf(isf, phases, gain_p, gain_n, gain_sum):
    """Signed and squared effective ISF of one noise generator at the bias phases.

    gain_p and gain_n are the magnitudes of the generator's short-circuit current into the
    two tank nodes (A/rtHz), gain_sum that of their sum, by phase (rows) and frequency
    (columns, if any). The node n ISF is the node p ISF half a cycle on. The sign between the
    two nodes is taken from gain_sum, and the node p current is taken to keep its sign over
    the cycle."""
    phases = np.asarray(phases, dtype=float)
    gain_p, gain_n, gain_sum = (np.asarray(g, dtype=float) for g in (gain_p, gain_n, gain_sum))
    if phases.ndim != 1 or not (gain_p.shape == gain_n.shape == gain_sum.shape) \
            or gain_p.shape[0] != phases.size:
        raise fcmeas.MeasureError("effective ISF: gains must be given at every phase")
    if not (np.all(np.isfinite(gain_p)) and np.all(np.isfinite(gain_n))
            and np.all(np.isfinite(gain_sum))):
        raise fcmeas.MeasureError("effective ISF: a gain is not finite")
    if np.any(gain_p < 0) or np.any(gain_n < 0) or np.any(gain_sum < 0):
        raise fcmeas.MeasureError("effective ISF: a gain magnitude is negative")
    shape = (phases.size,) + (1,) * (gain_p.ndim - 1)
    node_p = isf(phases).reshape(shape)
    node_n = isf.shifted(np.pi)(phases).reshape(shape)
    product = gain_p * gain_n
    coherence = np.divide(gain_sum ** 2 - gain_p ** 2 - gain_n ** 2, 2 * product,
                          out=np.ones_like(product), where=product > 0)
    coherence = np.clip(coherence, -1.0, 1.0)
    signed = node_p * gain_p + node_n * np.where(coherence < 0, -1.0, 1.0) * gain_n
    squared = (node_p * gain_p) ** 2 + (node_n * gain_n) ** 2 \
        + 2 * node_p * node_n * product * coherence
    return signed, squared


def folded_phase_noise(isf, phases, q_max, offsets, carrier):
    """L(f) of one generator's noise near the harmonics, folded down through the ISF's
    harmonics. carrier is (gain_p, gain_n, gain_sum) at the oscillation frequency by phase."""
    offsets = check_offsets(offsets)
    signed, squared = effective_isf(isf, phases, *carrier)
    if signed.ndim != 1:
        raise fcmeas.MeasureError("folded noise: carrier gains must be one per phase")
    folded = max(float(np.mean(squared) - np.mean(signed) ** 2), 0.0)
    return folded / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def slow_phase_noise(isf, phases, q_max, offsets, at_offsets):
    """L(f) of one generator's noise at the offset itself, through the ISF's dc. at_offsets is
    (gain_p, gain_n, gain_sum) by phase and offset."""
    offsets = check_offsets(offsets)
    signed, _ = effective_isf(isf, phases, *at_offsets)
    if signed.shape != (np.size(phases), offsets.size):
        raise fcmeas.MeasureError("slow noise: gains at the offsets must be [phase, offset]")
    return np.mean(signed, axis=0) ** 2 / (2 * q_max ** 2 * (2 * np.pi * offsets) ** 2)


def cyclostationary_phase_noise(isf, phases, q_max, offsets, carrier, at_offsets):
    """L(f) of one generator sampled at equally spaced bias phases of the cycle: its noise
    near each harmonic, taken at the carrier's gains, and its noise at the offset itself,
    taken at the offset's gains."""
    return (folded_phase_noise(isf, phases, q_max, offsets, carrier)
            + slow_phase_noise(isf, phases, q_max, offsets, at_offsets))


def pushed_phase_noise(pushing, psd, offsets):
    """L(f) of a slow current noise (single-sided PSD, A^2/Hz) at an input that pulls the
    frequency by pushing (Hz/A): the frequency noise over 2 f^2."""
    offsets = check_offsets(offsets)
    psd = np.asarray(psd, dtype=float)
    if psd.shape != offsets.shape or np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise fcmeas.MeasureError("pushed noise: need a finite PSD at every offset")
    return pushing ** 2 * psd / (2 * offsets ** 2)


def leeson(temp_c, power, f0, q, offsets, factor=1.0):
    """Leeson's L(f) of a tank of quality q holding power (W) at f0, noise factor given."""
    offsets = check_offsets(offsets)
    kt = BOLTZMANN * (temp_c + 273.15)
    return 2 * factor * kt / power * (f0 / (2 * q * offsets)) ** 2
