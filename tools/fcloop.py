"""Linear loop figures and model fits of the frond-clock charge-pump PLL."""

import math

import numpy as np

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


# TUNING TABLE

def _curve(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
        raise fcmeas.MeasureError("tuning curve: need three or more points of vctrl and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise fcmeas.MeasureError("tuning curve: non-finite point")
    if np.any(np.diff(vctrl) <= 0):
        raise fcmeas.MeasureError("tuning curve: vctrl points must ascend")
    return vctrl, freq


def lock_point(vctrl, freq, target):
    """vctrl at which the piecewise-linear curve reaches target, as the model reads its table.

    Only the rising part from the lowest point counts, since the curve may turn over at the top."""
    vctrl, freq = _curve(vctrl, freq)
    falling = np.nonzero(np.diff(freq) <= 0)[0]
    if falling.size:
        if falling[0] == 0:
            raise fcmeas.MeasureError("tuning curve: frequency does not rise with vctrl")
        vctrl, freq = vctrl[:falling[0] + 1], freq[:falling[0] + 1]
    if not freq[0] <= target <= freq[-1]:
        raise fcmeas.MeasureError(f"tuning curve: {target / 1e9:.4f} GHz is outside "
                                  f"{freq[0] / 1e9:.4f}-{freq[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, freq, vctrl))


def slope_at(vctrl, freq, point):
    """Gain df/dvctrl (Hz/V) at point, from a parabola through the three nearest table points."""
    vctrl, freq = _curve(vctrl, freq)
    if not vctrl[0] <= point <= vctrl[-1]:
        raise fcmeas.MeasureError(f"tuning curve: {point:.3f} V is outside the table")
    nearest = np.sort(np.argsort(np.abs(vctrl - point))[:3])
    fit = np.polyfit(vctrl[nearest], freq[nearest], 2)
    return float(np.polyval(np.polyder(fit), point))


def band_table(stepped, weights, bands=16):
    """Every band's curve from the lowest and highest band stepped over vctrl and each one-bit
    band at a few shared points.

    stepped maps bands 0 and 15 to their frequencies at the table's vctrl points; weights maps
    bands 0, 1, 2, 4, 8 and 15 to their frequencies at the shared points. A band's 1/f^2 is
    placed between the stepped bands in proportion to its bank capacitance, the sum of its
    bits' shares of 1/f^2. Also returns how far the bits' shares fall short of band 15's own
    (closure, percent), which is zero for a bank whose bits add."""
    low, high = 0, bands - 1
    bits = [1 << bit for bit in range(int(math.log2(bands)))]
    missing = [band for band in (low, high) if band not in stepped]
    missing += [band for band in [low, high] + bits if band not in weights]
    if missing:
        raise fcmeas.MeasureError(f"band table: no curve or weight for bands {sorted(set(missing))}")
    inverse = {band: 1.0 / np.asarray(weights[band], dtype=float) ** 2 for band in weights}
    if len({value.shape for value in inverse.values()}) != 1:
        raise fcmeas.MeasureError("band table: weights must hold the same points for every band")
    shares = {bit: float(np.mean(inverse[bit] - inverse[low])) for bit in bits}
    if any(not (share > 0) for share in shares.values()):
        raise fcmeas.MeasureError("band table: a bank bit does not lower the frequency")
    total = sum(shares.values())
    closure = 100 * (total / float(np.mean(inverse[high] - inverse[low])) - 1)
    first = 1.0 / np.asarray(stepped[low], dtype=float) ** 2
    last = 1.0 / np.asarray(stepped[high], dtype=float) ** 2
    if first.ndim != 1 or first.shape != last.shape or not np.all(np.isfinite(first + last)):
        raise fcmeas.MeasureError("band table: stepped bands must hold the same finite points")
    table = []
    for band in range(bands):
        share = sum(shares[bit] for bit in bits if band & bit) / total
        table.append(1.0 / np.sqrt(first + share * (last - first)))
    return np.asarray(table), closure


def lock_window(f_mid, step, count, drifts):
    """Lowest and highest frequency offset from the band's vmid frequency at which the loop
    may lock: half a step and a count either side, widened by the band's drift (Hz) at the
    temperature ends, since a band that runs fast must lock lower on its curve."""
    for name, value in (("f_mid", f_mid), ("step", step), ("count", count)):
        if not (math.isfinite(value) and value > 0):
            raise fcmeas.MeasureError(f"lock window: {name} = {value!r} is no positive number")
    if not all(math.isfinite(drift) for drift in drifts):
        raise fcmeas.MeasureError("lock window: a drift is not finite")
    reach = step / 2 + count
    return -reach - max([0.0, *drifts]), reach - min([0.0, *drifts])


def nearest_limit(values, low, high):
    """The value closest to either limit, with the distance counted outward from inside."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise fcmeas.MeasureError("nearest_limit: no finite values")
    return min(values, key=lambda value: min(value - low, high - value))


# PUMP, FILTER AND CALIBRATOR FITS

def fit_filter(freq, admittance):
    """R, Cz and C2 of C2 in parallel with R in series with Cz, from the admittance at several
    frequencies.

    Y (R + 1/(j w Cz)) = k + j w C2 R with k = 1 + C2/Cz, which is linear in R/k, 1/(k Cz)
    and C2 R/k."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 3 or freq.shape != admittance.shape or not np.all(np.isfinite(admittance)) \
            or np.any(freq <= 0):
        raise fcmeas.MeasureError("fit_filter: need three or more finite admittance points")
    omega = 2 * np.pi * freq
    columns = np.column_stack((admittance, admittance / (1j * omega), -1j * omega))
    rows = np.vstack((columns.real, columns.imag))
    rhs = np.concatenate((np.ones_like(omega), np.zeros_like(omega)))
    scale = np.abs(rows).max(axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, rhs, rcond=None)
    r_share, inverse_share, c2_r_share = solution / scale
    if not (r_share > 0 and inverse_share > 0 and c2_r_share > 0):
        raise fcmeas.MeasureError("fit_filter: the admittance is no R-Cz branch with a shunt C2")
    c2 = c2_r_share / r_share
    share = 1 / (1 - c2 * inverse_share)
    if not share >= 1:
        raise fcmeas.MeasureError("fit_filter: C2 exceeds Cz")
    return float(r_share * share), float(1 / (inverse_share * share)), float(c2)


def fit_replica(codes, vhold, r_table, vdd, charge_time):
    """tau(code) of the replica from its held voltage at two codes.

    The held voltage is k vdd exp(-T / (C R)), where k is the share of the charge step that
    reaches vp; the fit gives k and C, and tau is the time constant that a full vdd step would
    need to end at the same voltage."""
    r_table = np.asarray(r_table, dtype=float)
    if len(codes) != 2 or len(vhold) != 2 or codes[0] == codes[1]:
        raise fcmeas.MeasureError("fit_replica: need the held voltage at two codes")
    if not all(0 < value < vdd for value in vhold):
        raise fcmeas.MeasureError(f"fit_replica: held voltages {vhold} are outside 0 to vdd")
    x = [1.0 / r_table[code] for code in codes]
    y = [math.log(value / vdd) for value in vhold]
    slope = (y[1] - y[0]) / (x[1] - x[0])
    log_share = y[0] - slope * x[0]
    if slope >= 0:
        raise fcmeas.MeasureError("fit_replica: the held voltage does not rise with R")
    capacitance = -charge_time / slope
    exponent = charge_time / (capacitance * r_table) - log_share
    if np.any(exponent <= 0):
        raise fcmeas.MeasureError("fit_replica: the fitted step exceeds vdd")
    return charge_time / exponent, math.exp(log_share), capacitance


def sar_code(tau_table, vdd, v_a, cmp_offset, charge_time, bits=6):
    """Code that the SAR settles on with the model's replica: a bit is kept when cmp is low,
    that is when vp = v_a exp(-T/tau) stays under 0.2 vdd plus the offset."""
    tau_table = np.asarray(tau_table, dtype=float)
    if tau_table.size != 1 << bits or np.any(tau_table <= 0):
        raise fcmeas.MeasureError("sar_code: tau table must hold one positive value a code")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        held = v_a * math.exp(-charge_time / tau_table[trial])
        if not held > 0.2 * vdd + cmp_offset:
            code = trial
    return code


def comparator_trip(vhold, decisions):
    """Input at which a comparator fed a rising ramp first decides high and stays high:
    the midpoint between the last low and the first high decision."""
    vhold = np.asarray(vhold, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if vhold.size < 2 or vhold.shape != decisions.shape or np.any(np.diff(vhold) <= 0):
        raise fcmeas.MeasureError("comparator_trip: need a rising ramp with a decision a step")
    high = np.nonzero(decisions)[0]
    if high.size == 0 or high[0] == 0:
        raise fcmeas.MeasureError("comparator_trip: the ramp does not cross the threshold")
    if not np.all(decisions[high[0]:]):
        raise fcmeas.MeasureError("comparator_trip: decisions go low again above the trip")
    return float(0.5 * (vhold[high[0] - 1] + vhold[high[0]]))


# REFERENCE SPUR AND AGREEMENT

def spur_dbc(kvco, amplitude, fref):
    """Reference sideband of narrow-band FM: Kvco |V| / (2 fref), in dBc."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise fcmeas.MeasureError("spur_dbc: Kvco, ripple and fref must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def ripple(time, value, freq, start, stop, harmonics=8):
    """Amplitude at freq over whole cycles of [start, stop]. Offset, straight-line drift and
    the first harmonics are fitted together, so that neither the drift nor the harmonics of a
    spiky ripple leak into the fundamental."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise fcmeas.MeasureError(f"ripple: window holds {cycles:.4f} cycles, not a whole number")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 4 * harmonics + 4 or not np.all(np.isfinite(value[keep])):
        raise fcmeas.MeasureError("ripple: too few finite samples in the window")

    # uniform grid, since the simulator's steps crowd around the pump's pulses
    grid = np.linspace(start, stop, int(round(cycles)) * 256, endpoint=False)
    samples = np.interp(grid, time, value)
    local = grid - start
    columns = [np.ones_like(local), local / (stop - start)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * order * freq * local), np.sin(2 * np.pi * order * freq * local)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return float(math.hypot(solution[2], solution[3]))


def agreement(model, transistors):
    """Largest model-to-transistor gap over the run, as a percentage of the first error."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.size == 0 or model.shape != transistors.shape \
            or not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise fcmeas.MeasureError("agreement: the two responses must be equal finite runs")
    if transistors[0] == 0:
        raise fcmeas.MeasureError("agreement: the transistor run starts with no error")
    return float(100 * np.max(np.abs(model - transistors)) / abs(transistors[0]))


# SETTLED OFFSET AND PUMP GAIN

def settled_offset(transistors, model, model_settled):
    """Settled value s and gain a of the least-squares fit e_k = s + a (m_k - m_inf), where e
    is the transistors' phase error, m the model's from the same start and m_inf the model's
    own settled value."""
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistors.ndim != 1 or transistors.shape != model.shape or transistors.size < 4:
        raise fcmeas.MeasureError("settled_offset: need four or more cycles of both responses")
    if not (np.all(np.isfinite(transistors)) and np.all(np.isfinite(model))
            and math.isfinite(model_settled)):
        raise fcmeas.MeasureError("settled_offset: non-finite phase error")
    step = model - model_settled
    if not np.ptp(step) > 1e-3 * np.max(np.abs(step)):
        raise fcmeas.MeasureError("settled_offset: the model's response does not move")
    columns = np.column_stack((np.ones_like(step), step))
    (offset, gain), *_ = np.linalg.lstsq(columns, transistors, rcond=None)
    if not gain > 0:
        raise fcmeas.MeasureError(f"settled_offset: the transistors move against the model "
                                  f"(gain {gain:.3f})")
    return float(offset), float(gain)


def filter_charge(time, vctrl, vzero, cz, c2, centres, width):
    """Charge held on the loop filter (C), Cz across vctrl less the zero node plus C2 at vctrl,
    averaged over a window of width (s) about each centre."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    vzero = np.asarray(vzero, dtype=float)
    if time.ndim != 1 or vctrl.shape != time.shape or vzero.shape != time.shape:
        raise fcmeas.MeasureError("filter_charge: time and the two voltages must be equal runs")
    if not (cz > 0 and c2 > 0 and width > 0):
        raise fcmeas.MeasureError("filter_charge: capacitances and window must be positive")
    charge = cz * (vctrl - vzero) + c2 * vctrl
    held = []
    for centre in np.asarray(centres, dtype=float):
        start, stop = centre - width / 2, centre + width / 2
        keep = (time >= start) & (time <= stop)
        if start < time[0] or stop > time[-1] or np.count_nonzero(keep) < 4:
            raise fcmeas.MeasureError(f"filter_charge: too few samples about {centre:.4e} s")
        held.append(np.trapezoid(charge[keep], time[keep]) / (time[keep][-1] - time[keep][0]))
    return np.array(held)


def moved_charge_zero(table_offsets, table_charges, shift):
    """Zero (s) of the charge table's two lines moved by shift (C a cycle)."""
    pump_charge_fit(table_offsets, table_charges)  # the table's own checks
    if not math.isfinite(shift):
        raise fcmeas.MeasureError("moved_charge_zero: non-finite shift")
    table_offsets = np.asarray(table_offsets, dtype=float)
    order = np.argsort(table_offsets)
    bend, at_bend, sink, source = charge_bend(table_offsets[order],
                                              np.asarray(table_charges, dtype=float)[order])
    moved = at_bend + shift
    zero = bend + moved / (sink if moved > 0 else source)
    if not table_offsets.min() < zero < table_offsets.max():
        raise fcmeas.MeasureError(f"moved_charge_zero: {zero:.3e} s lies outside the table's "
                                  "offsets")
    return float(zero)


def loop_charge_zero(offsets, charges, table_offsets, table_charges):
    """Offset (s) at which the closed loop's own net charge a cycle is zero.

    The charge table's two lines are moved by the mean of the loop's charge less theirs at the
    loop's offsets, so the loop's line keeps the table's gains and only its level comes from
    the loop."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size == 0:
        raise fcmeas.MeasureError("loop_charge_zero: need equal runs of offsets and charges")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise fcmeas.MeasureError("loop_charge_zero: non-finite offset or charge")
    pump_charge_fit(table_offsets, table_charges)
    table_offsets = np.asarray(table_offsets, dtype=float)
    order = np.argsort(table_offsets)
    bend, at_bend, sink, source = charge_bend(table_offsets[order],
                                              np.asarray(table_charges, dtype=float)[order])
    shift = offsets - bend
    table = at_bend - sink * np.maximum(shift, 0.0) - source * np.minimum(shift, 0.0)
    return moved_charge_zero(table_offsets, table_charges, float(np.mean(charges - table)))


def drain_current(centres, held):
    """Steady current (A) out of the filter, the negative slope of a line fitted to the charge
    it holds (C) at the times centres (s)."""
    centres = np.asarray(centres, dtype=float)
    held = np.asarray(held, dtype=float)
    if centres.ndim != 1 or held.shape != centres.shape or centres.size < 3:
        raise fcmeas.MeasureError("drain_current: need three or more charge samples")
    if not (np.all(np.isfinite(held)) and np.all(np.diff(centres) > 0)):
        raise fcmeas.MeasureError("drain_current: non-finite charge or unordered times")
    return float(-np.polyfit(centres, held, 1)[0])


def charge_bend(offsets, charges, resolution=0.02e-12):
    """Least-squares fit of two lines meeting at a bend, Q = q_b - g (offset - b) with its own
    gain g on each side: returns b, q_b and the two gains above and below the bend."""
    best = None
    for bend in np.arange(offsets[1], offsets[-2] + resolution / 2, resolution):
        shift = offsets - bend
        columns = np.column_stack((np.ones_like(shift), -np.maximum(shift, 0.0),
                                   -np.minimum(shift, 0.0)))
        solution, *_ = np.linalg.lstsq(columns, charges, rcond=None)
        residual = float(np.sum((columns @ solution - charges) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(bend), *(float(value) for value in solution))
    return best[1:]


def pump_charge_fit(offsets, charges):
    """The model's pump from net charge a cycle (C) against phase offset (s, ref less fb):
    zero-charge offset, sink and source gains (A) and the reset overlap (s) of a tri-state pump
    whose charge follows the same two lines.

    Charge falls as the offset grows, since an early fb drives the sink. Two lines meeting at
    a free bend are fitted, because the transistors' bend (where up and down swap as the longer
    pulse) need not sit at their zero. A model pump with source gain g_s and sink gain g_k bends
    at zero - overlap (g_s - g_k) / min(g_s, g_k), so the overlap is chosen to put its bend on
    the fitted one. A bend on the side that no overlap reaches is moved to the zero, with each
    side's gain the least-squares slope through the zero of the points on that side."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 5:
        raise fcmeas.MeasureError("pump_charge_fit: need five or more offsets with a charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise fcmeas.MeasureError("pump_charge_fit: non-finite offset or charge")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise fcmeas.MeasureError("pump_charge_fit: two runs at one offset")
    falls = np.nonzero((charges[:-1] > 0) & (charges[1:] <= 0))[0]
    if falls.size != 1 or np.any(charges[:falls[0] + 1] <= 0) or np.any(charges[falls[0] + 1:] > 0):
        raise fcmeas.MeasureError("pump_charge_fit: charge does not fall through zero once")

    bend, at_bend, sink, source = charge_bend(offsets, charges)
    if not (sink > 0 and source > 0):
        raise fcmeas.MeasureError("pump_charge_fit: a side's charge does not fall with offset")
    zero = bend + at_bend / (sink if at_bend > 0 else source)
    if min(np.count_nonzero(offsets > zero), np.count_nonzero(offsets < zero)) < 2:
        raise fcmeas.MeasureError("pump_charge_fit: need two offsets on each side of zero")
    overlap = 0.0
    if source != sink:
        overlap = (zero - bend) * min(source, sink) / (source - sink)
    if overlap > 0:
        return float(zero), sink, source, float(overlap)

    gains = []
    for side in (offsets > zero, offsets < zero):
        shift = offsets[side] - zero
        gains.append(float(-np.sum(shift * charges[side]) / np.sum(shift ** 2)))
    return float(zero), gains[0], gains[1], 0.0
