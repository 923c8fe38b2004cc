"""Duty cycle, edge times and skew of the differential output clock."""

import numpy as np

import fcmeas

MIN_CYCLES = 3


def window(wave, name, start, stop):
    time = wave["time"]
    if not time[0] <= start < stop <= time[-1]:
        raise fcmeas.MeasureError(f"{name}: window {start:g}-{stop:g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    return time[inside], wave[name][inside]


def whole_cycles(time, value, level, name):
    """Rising and falling crossings of level from the first rising one to the last, so the span
    holds whole cycles."""
    rise = fcmeas.crossings(time, value, level, "rise")
    fall = fcmeas.crossings(time, value, level, "fall")
    if rise.size < MIN_CYCLES + 1:
        raise fcmeas.MeasureError(f"{name}: {max(rise.size - 1, 0)} whole cycles, "
                                  f"need {MIN_CYCLES}")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    return rise, fall


def duty_pct(time, value, level, name):
    rise, fall = whole_cycles(time, value, level, name)
    return 100 * fcmeas.duty_cycle(rise, fall)


def edge_times(time, value, name, low_share=0.2, high_share=0.8):
    """Slowest rise and fall between low_share and high_share of the swing, the swing being the
    lowest and highest sample."""
    bottom, top = float(value.min()), float(value.max())
    if not top > bottom:
        raise fcmeas.MeasureError(f"{name}: no swing")
    low = bottom + low_share * (top - bottom)
    high = bottom + high_share * (top - bottom)
    rises = fcmeas.transition_times(time, value, low, high, "rise")
    falls = fcmeas.transition_times(time, value, low, high, "fall")
    if rises.size < MIN_CYCLES or falls.size < MIN_CYCLES:
        raise fcmeas.MeasureError(f"{name}: {rises.size} rising and {falls.size} falling edges, "
                                  f"need {MIN_CYCLES} of each")
    return float(rises.max()), float(falls.max())


def paired_offset(first, second, name):
    """Mean of each edge in first less the nearest edge in second."""
    if first.size == 0 or second.size == 0:
        raise fcmeas.MeasureError(f"{name}: no edges to pair")
    index = np.clip(np.searchsorted(second, first), 1, max(second.size - 1, 1))
    before = second[index - 1]
    after = second[np.minimum(index, second.size - 1)]
    nearest = np.where(np.abs(first - before) <= np.abs(first - after), before, after)
    return float(np.mean(first - nearest))


def skew(time, positive, negative, level):
    """outp's rising crossing less outn's falling one, and outp's falling crossing less outn's
    rising one, as means over the window; the larger in magnitude, with its sign."""
    pairs = []
    for sense_p, sense_n in (("rise", "fall"), ("fall", "rise")):
        edges_p = fcmeas.crossings(time, positive, level, sense_p)
        edges_n = fcmeas.crossings(time, negative, level, sense_n)
        if min(edges_p.size, edges_n.size) < MIN_CYCLES:
            raise fcmeas.MeasureError(f"skew: too few {sense_p} and {sense_n} crossings")
        pairs.append(paired_offset(edges_p, edges_n, f"skew {sense_p}"))
    return fcmeas.worst(pairs)


def farthest_from_half(values):
    """The duty cycle (%) farthest from 50, with its value."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise fcmeas.MeasureError("duty: no finite values")
    return max(values, key=lambda value: abs(value - 50.0))


def measure(wave, vdd, start, stop, outputs=("outp", "outn")):
    """Figures of the output pair over [start, stop]: duty (%) of each and the worse, the
    slowest 20-80 % edge (s) of each and of both, and the skew (s)."""
    positive, negative = outputs
    figures = {}
    traces = {}
    for name in outputs:
        time, value = window(wave, name, start, stop)
        traces[name] = value
        figures[f"duty_{name}"] = duty_pct(time, value, vdd / 2, name)
        figures[f"rise_{name}"], figures[f"fall_{name}"] = edge_times(time, value, name)
    figures["duty"] = farthest_from_half([figures[f"duty_{name}"] for name in outputs])
    figures["edge"] = max(figures[f"{sense}_{name}"] for sense in ("rise", "fall")
                          for name in outputs)
    figures["skew"] = skew(time, traces[positive], traces[negative], vdd / 2)
    return figures
