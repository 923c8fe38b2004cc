#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcclock  # noqa: E402
import fcloop  # noqa: E402
import fcmeas  # noqa: E402

BANDS = range(16)
VCTRL_POINTS = (0.3, 0.4, 0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25)
# A band away from 4.0 GHz gives only the reach, the overlap and its step at vmid, which need the
# control range's ends and the points either side of vmid (0.72 to 0.84 V over the corners).
# Bands 0 and 15 always run every point: band 0's staircase is the fixed deck that compares
# hosts, and band 15 at 0.3 V draws the most power with the least swing. Against every band at
# every point (4cadb76) at tt, ss and ff, the coarse staircases read within 0.10 MHz of the full
# ones, overlap_pct moved by 0.1 and 0.2 points (128.5 to 128.4 at tt, 149.1 to 148.9 at ff),
# steep_margin_mhz by 0.01 MHz at tt, the other rows not at all, and the bench's CPU time fell
# from 796 to 634 s over the three corners.
COARSE_POINTS = (0.5, 0.625, 0.75, 0.875, 1.25)
FULL_BANDS = (0, 15)
CONTROL_RANGE = (0.5, 1.25)   # V, the pump's matched window
TRIM_CODE = 32
TMAX = 5e-12
SETTLE = 8e-9
STOP = 12e-9
AMPLITUDE_DRIFT = 0.02        # largest change of the tank swing over the counted cycles
FREQUENCY_DRIFT = 0.5e6       # Hz, largest change between the two halves of the count
MIN_SWING = 0.2               # V, differential swing below which the tank counts as stopped
MIN_EDGES = 6
JOBS = fcbench.jobs(3)

# OUTPUT CLOCK AT THE LOCK POINT
OUTBUF_TMAX = 1e-12           # 20-80 % edges of 15 to 40 ps get 15 or more steps
# The keepers start latched from the operating point, and at ss the buffer's duty still moves
# by 0.1 % a cycle at 10 ns, so the count starts later than the tank's.
OUTBUF_SETTLE = 16e-9
OUTBUF_STOP = 18e-9           # 8 cycles counted
OUTBUF_LOAD = 20e-15          # the converter's clock input
OUTBUF_DUTY_DRIFT = 0.2       # % points between the two halves of the count
OUTBUF_NODES = ("tankp", "tankn", "outp", "outn")

# STAIRCASE
STEP_SETTLE = 3e-9
STEP_COUNT = 2e-9
STEP_EDGE = 100e-12
SOURCE_OHMS = 100

TEMP_ENDS = (-40.0, 110.0)
DRIFT_WINDOW = (0.3, 1.5)     # V, control range the drift search may simulate
# The tank takes about 14 ns to settle at ss and -40 C, so decks away from the corner's own
# temperature run longer.
DRIFT_SETTLE = 18e-9
DRIFT_STOP = 24e-9
VCTRL_TOLERANCE = 5e-3        # V, largest secant step left at a result
LOCK_STEPS = 8

# LOOP FOR THE STEEP MARGIN
CZ = 24.5e-12
C2 = 1.63e-12
PFD_DELAY = 4e-9
BANDWIDTH = (1.4e6, 2.6e6)    # Hz
MIN_PHASE_MARGIN = 55.0       # degrees
COUNT_HZ = fcbench.REF_HZ / 16
PUMP_VCTRL = 0.875
TEST_VOLTS = 0.05             # across the trimmed string
FINE_STEP = 2e-3              # V


class NoStart(fcmeas.MeasureError):
    pass


# DECKS

BIAS_NETS = ("ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", "ib_cp")


def oscillator(corner, band):
    vdd = corner.vdd
    return f"""* SUPPLIES
vdd vdd 0 {vdd}
vcore vdd vdd_core 0

* BIAS
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", TRIM_CODE, 6, vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
xload_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OSCILLATOR
{fcbench.levels("band", band, 4, vdd)}
xvco vdd_core 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
xcoil tankp tankn coil_ct fc_coil

* A 100 ps current kick breaks the symmetric operating point, so start-up does not wait on
* numerical noise.
ikick tankn tankp pulse(0 1m 20p 20p 20p 100p 1)

* LOADS AS IN THE LOOP
xdiv1 vdd 0 tankp tankn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
xbuf vdd 0 tankp tankn pd outp outn ib_buf fc_outbuf
cload_p outp 0 {OUTBUF_LOAD:g}
cload_n outn 0 {OUTBUF_LOAD:g}

* TOP-LEVEL WIRE LOADS
{top_loads(BIAS_NETS + ("pd", "div2p", "div2n", "div4p", "div4n", "outp", "outn")
           + tuple(f"band{bit}" for bit in range(4)) + tuple(f"code{bit}" for bit in range(6)))}"""


def top_loads(nets):
    return "\n".join(fcbench.wire_load(net) for net in nets)


def deck(corner, band, vctrl, name, temp, stop):
    # A .temp after the header's own replaces it, since ngspice keeps the last one, while
    # .options temp= is overridden by the header. The log is checked for the temperature.
    return f"""vco band {band} vctrl {vctrl:g}, corner {corner.name}, {temp:g} C
{corner.includes()}
.temp {temp:g}
.options method=trap

{oscillator(corner, band)}
vctrl vctrl 0 {vctrl:g}

.control
set num_threads=1
save v(tankp) v(tankn) i(vcore)
tran 1p {stop:.4e} 0 {TMAX:.4e}
wrdata {name}.txt v(tankp) v(tankn) i(vcore)
.endc
.end
"""


def outbuf_deck(corner, band, vctrl, name, nodes):
    probes = " ".join(f"v({node})" for node in nodes)
    return f"""vco output clock, band {band} vctrl {vctrl:g}, corner {corner.name}
{corner.includes()}
.temp {corner.temp:g}
.options method=trap

{oscillator(corner, band)}
vctrl vctrl 0 {vctrl:g}

.control
set num_threads=1
save {probes} i(vcore)
tran 1p {OUTBUF_STOP:.4e} 0 {OUTBUF_TMAX:.4e}
wrdata {name}.txt {probes} i(vcore)
.endc
.end
"""


def staircase_windows(levels):
    """Start of each vctrl level and the window counted on it, as (start, count_from, count_to)."""
    windows = [(0.0, SETTLE, SETTLE + STEP_COUNT)]
    for _ in range(1, levels):
        start = windows[-1][2]
        windows.append((start, start + STEP_SETTLE, start + STEP_SETTLE + STEP_COUNT))
    return windows


def staircase_deck(corner, band, vctrl_points, name, temp):
    windows = staircase_windows(len(vctrl_points))
    pwl = [f"0 {vctrl_points[0]:g}"]
    for (start, _, _), previous, level in zip(windows[1:], vctrl_points, vctrl_points[1:]):
        pwl.append(f"{start:.4e} {previous:g} {start + STEP_EDGE:.4e} {level:g}")
    return f"""vco band {band} vctrl staircase, corner {corner.name}, {temp:g} C
{corner.includes()}
.temp {temp:g}
.options method=trap

{oscillator(corner, band)}

* CONTROL STAIRCASE
vctrl_src vctrl_src 0 pwl({" ".join(pwl)})
rctrl_src vctrl_src vctrl {SOURCE_OHMS}

.control
set num_threads=1
save v(tankp) v(tankn) i(vcore)
tran 1p {windows[-1][2]:.4e} 0 {TMAX:.4e}
wrdata {name}.txt v(tankp) v(tankn) i(vcore)
.endc
.end
"""


def vmid_deck(corner):
    vdd = corner.vdd
    return f"""clamp midpoint, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", TRIM_CODE, 6, vdd)}
{fcbench.level("clamp", True, vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
xlpf vdd 0 vctrl {fcbench.bus_nodes("code", 6)} clamp vmid fc_lpf
cw_vctrl vctrl 0 20f
{top_loads(("pd", "clamp") + tuple(f"code{bit}" for bit in range(6)))}

.control
set num_threads=1
op
let vmid_v = v(vmid)
let vctrl_v = v(vctrl)
print vmid_v vctrl_v
.endc
.end
"""


def loop_parts_deck(corner):
    # Up alone, then down alone, into vctrl held at mid range, and the string at the reset
    # code with a small voltage across it as in lock.
    vdd = corner.vdd
    return f"""pump current and filter resistance, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", TRIM_CODE, 6, vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
xcp vdd 0 up upb dn dnb vctrl ib_cp fc_cp
vforce vctrl 0 {PUMP_VCTRL}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
xr vdd top 0 0 {fcbench.bus_nodes("code", 6)} fc_rtrim
vtest top 0 {TEST_VOLTS}
{top_loads(("pd", "ib_cp", "up", "upb", "dn", "dnb") + tuple(f"code{bit}" for bit in range(6)))}

.control
set num_threads=1
op
let icp_up = i(vforce)
let r_ohm = {TEST_VOLTS} / (-i(vtest))
print icp_up r_ohm
alter vup 0
alter vupb {vdd}
alter vdn {vdd}
alter vdnb 0
op
let icp_dn = -i(vforce)
print icp_dn
.endc
.end
"""


# SINGLE POINTS

def simulated_temperature(log, name):
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found:
        raise fcmeas.MeasureError(f"{name}: the log does not state the simulated temperature")
    return float(found[-1])


def run_at(corner, text, name, temp):
    log = fcmeas.run_ngspice(text, corner.folder, name)
    simulated = simulated_temperature(log, name)
    if abs(simulated - temp) > 1e-6:
        raise fcmeas.MeasureError(f"{name}: ran at {simulated:g} C instead of {temp:g} C")
    return fcmeas.read_wrdata(os.path.join(corner.folder, name + ".txt"), ["tankp", "tankn", "core"])


def settled_tone(wave, start, stop, vdd, name):
    """Frequency, supply power, swing and frequency drift of the tank between start and stop."""
    time_axis = wave["time"]
    tank = wave["tankp"] - wave["tankn"]
    edges = fcmeas.crossings(time_axis, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_EDGES:
        raise NoStart(f"{name}: {edges.size} tank cycles after {start:g} s, no oscillation")

    # Settled amplitude
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = tank[(time_axis >= first) & (time_axis < last)]
        swings.append(cycle.max() - cycle.min())
    if swings[-1] < MIN_SWING:
        raise NoStart(f"{name}: tank swing {swings[-1]:.3f} V, the oscillator does not start")
    drift = abs(swings[-1] - swings[0]) / swings[-1]
    if drift > AMPLITUDE_DRIFT and swings[-1] < swings[0]:
        raise NoStart(f"{name}: tank swing decays from {swings[0]:.3f} to "
                      f"{swings[-1]:.3f} V, the oscillator does not start")
    if drift > AMPLITUDE_DRIFT:
        raise fcmeas.MeasureError(f"{name}: tank swing still moving by {drift:.1%} at {start:g} s")

    # Settled frequency
    # The tank frequency creeps up by about 5 MHz over the first 8 ns while the bank nodes and the
    # load coupling settle, so the count starts after that and its two halves are compared.
    half = edges.size // 2
    drift = fcmeas.frequency(edges[half:]) - fcmeas.frequency(edges[:half + 1])
    if abs(drift) > FREQUENCY_DRIFT:
        raise fcmeas.MeasureError(f"{name}: frequency still moving by {drift / 1e6:.2f} MHz "
                                  f"at {start:g} s")

    power = fcmeas.average(time_axis, wave["core"], edges[0], edges[-1]) * vdd
    return fcmeas.frequency(edges), power, swings[-1], drift


def measure(corner, band, vctrl, temp=None):
    temp = corner.temp if temp is None else temp
    name = f"vco_b{band:02d}_v{round(vctrl * 1e4):05d}"
    settle, stop = SETTLE, STOP
    if temp != corner.temp:
        name += f"_t{round(temp):+04d}"
        settle, stop = DRIFT_SETTLE, DRIFT_STOP
    wave = run_at(corner, deck(corner, band, vctrl, name, temp, stop), name, temp)
    return settled_tone(wave, settle, stop, corner.vdd, name)


def outbuf_run(corner, band, vctrl, nodes=OUTBUF_NODES, name="vco_outbuf"):
    """The oscillator at one band and vctrl with a fine time step for the output clock; the
    waveform of nodes and the settled tank's tone."""
    nodes = tuple(nodes)
    if not {"tankp", "tankn"} <= set(nodes):
        raise fcmeas.MeasureError(f"{name}: the tank nodes must be among the probes")
    log = fcmeas.run_ngspice(outbuf_deck(corner, band, vctrl, name, nodes), corner.folder, name)
    simulated = simulated_temperature(log, name)
    if abs(simulated - corner.temp) > 1e-6:
        raise fcmeas.MeasureError(f"{name}: ran at {simulated:g} C instead of {corner.temp:g} C")
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, name + ".txt"), [*nodes, "core"])
    step = np.diff(wave["time"][wave["time"] >= OUTBUF_SETTLE]).max()
    if step > OUTBUF_TMAX * 1.001:
        raise fcmeas.MeasureError(f"{name}: time step {step:.3g} s over the count")
    tone = settled_tone(wave, OUTBUF_SETTLE, OUTBUF_STOP, corner.vdd, name)
    return wave, tone


def outbuf_figures(wave, vdd):
    """Duty, slowest edge and skew of outp and outn over the count. The two halves of the count
    must agree on the duty, or the buffer's self-bias is still moving."""
    figures = fcclock.measure(wave, vdd, OUTBUF_SETTLE, OUTBUF_STOP)
    middle = 0.5 * (OUTBUF_SETTLE + OUTBUF_STOP)
    first = fcclock.measure(wave, vdd, OUTBUF_SETTLE, middle)
    second = fcclock.measure(wave, vdd, middle, OUTBUF_STOP)
    for name in ("outp", "outn"):
        drift = second[f"duty_{name}"] - first[f"duty_{name}"]
        if abs(drift) > OUTBUF_DUTY_DRIFT:
            raise fcmeas.MeasureError(f"outbuf: duty of {name} still moving by {drift:.2f} % "
                                      f"at {OUTBUF_SETTLE:g} s")
    return figures


# STAIRCASE SWEEPS

def staircase(corner, band, vctrl_points, temp=None, tag=""):
    """One transient with vctrl stepped through the points; {vctrl: (freq, power, swing, drift)}."""
    temp = corner.temp if temp is None else temp
    if len(vctrl_points) < 2 or np.any(np.diff(vctrl_points) <= 0):
        raise fcmeas.MeasureError("staircase: vctrl points must rise, two or more")
    name = f"vco_b{band:02d}_stairs{tag}"
    if temp != corner.temp:
        name += f"_t{round(temp):+04d}"
    wave = run_at(corner, staircase_deck(corner, band, vctrl_points, name, temp), name, temp)
    results = {}
    for vctrl, (_, start, stop) in zip(vctrl_points, staircase_windows(len(vctrl_points))):
        results[vctrl] = settled_tone(wave, start, stop, corner.vdd, f"{name} at {vctrl:g} V")
    return results


def sweep(corner, bands, vctrl_points, jobs=JOBS):
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = pool.map(lambda band: staircase(corner, band, tuple(vctrl_points)), bands)
        return dict(zip(bands, runs))


def band_sweep(corner, vmid, jobs=JOBS):
    """Staircases of every band, {band: {vctrl: record}}: every point for FULL_BANDS and for
    each band within a step of 4.0 GHz, COARSE_POINTS for the rest."""
    coarse = [band for band in BANDS if band not in FULL_BANDS]
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {band: pool.submit(staircase, corner, band, VCTRL_POINTS) for band in FULL_BANDS}
        runs.update({band: pool.submit(staircase, corner, band, COARSE_POINTS, tag="_coarse")
                     for band in coarse})
        results = {band: run.result() for band, run in runs.items()}

        # The steep bands follow from the table, and their full staircases may move it a little
        full = set(FULL_BANDS)
        for _ in range(3):
            wanted = [band for band in steep_bands(records_table(results), vmid) if band not in full]
            if not wanted:
                return dict(sorted(results.items()))
            results.update(zip(wanted, pool.map(
                lambda band: staircase(corner, band, VCTRL_POINTS), wanted)))
            full.update(wanted)
    raise fcmeas.MeasureError("the steep bands did not settle in three sweeps")


def records_table(results):
    """{band: {vctrl: frequency}} from staircase records."""
    return {band: {vctrl: record[0] for vctrl, record in points.items()}
            for band, points in results.items()}


def tuning_table(corner, bands=BANDS, vctrl_points=VCTRL_POINTS, jobs=JOBS):
    """{band: {vctrl: frequency in Hz}} from one staircase transient a band."""
    results = sweep(corner, list(bands), vctrl_points, jobs)
    return {band: {vctrl: result[0] for vctrl, result in points.items()}
            for band, points in results.items()}


# CLAMP AND LOOP PARTS

def clamp_vmid(corner):
    log = fcmeas.run_ngspice(vmid_deck(corner), corner.folder, "vmid")
    figures = fcmeas.read_figures(log, ["vmid_v", "vctrl_v"])
    if not 0.2 * corner.vdd < figures["vmid_v"] < 0.8 * corner.vdd:
        raise fcmeas.MeasureError(f"vmid: {figures['vmid_v']:.3f} V is no midpoint")
    return figures["vmid_v"]


def loop_parts(corner):
    """Mean pump current at mid range and the filter resistance, both at the reset code."""
    log = fcmeas.run_ngspice(loop_parts_deck(corner), corner.folder, "loop_parts")
    figures = fcmeas.read_figures(log, ["icp_up", "icp_dn", "r_ohm"])
    if min(figures.values()) <= 0:
        raise fcmeas.MeasureError(f"loop parts: a current or resistance has the wrong sign {figures}")
    return 0.5 * (figures["icp_up"] + figures["icp_dn"]), figures["r_ohm"]


# TUNING CURVE FIGURES

def curve_arrays(curve):
    vctrl = np.array(sorted(curve))
    freq = np.array([curve[v] for v in vctrl])
    if vctrl.size < 3:
        raise fcmeas.MeasureError(f"tuning curve: {vctrl.size} points are too few")
    if not np.all(np.isfinite(freq)):
        raise fcmeas.MeasureError("tuning curve: a frequency is missing")
    return vctrl, freq


def local_kvco(curve):
    """vctrl points and the slope of the curve at each (Hz/V), second-order differences."""
    vctrl, freq = curve_arrays(curve)
    return vctrl, np.gradient(freq, vctrl, edge_order=2)


def frequency_at(curve, vctrl):
    points, freq = curve_arrays(curve)
    if not points[0] <= vctrl <= points[-1]:
        raise fcmeas.MeasureError(f"tuning curve: {vctrl:.3f} V is outside the measured points")
    return float(np.interp(vctrl, points, freq))


def overlaps(table, vmid):
    """Overlap of each adjacent band pair over the control range as a share of the step, and
    the steps at vmid."""
    shares, steps = [], []
    for band in BANDS[:-1]:
        upper = {v: f for v, f in table[band].items() if CONTROL_RANGE[0] <= v <= CONTROL_RANGE[1]}
        lower = {v: f for v, f in table[band + 1].items() if CONTROL_RANGE[0] <= v <= CONTROL_RANGE[1]}
        step = frequency_at(table[band], vmid) - frequency_at(table[band + 1], vmid)
        if step <= 0:
            raise fcmeas.MeasureError(f"band {band + 1} is not below band {band} at vmid")
        shared = max(lower.values()) - min(upper.values())
        shares.append(100 * shared / step)
        steps.append(step)
    return shares, steps


def loop_fits(kvco, icp, r):
    if kvco <= 0:
        return False
    try:
        bandwidth, margin = fcloop.crossover(icp, r, CZ, C2, float(kvco), fcbench.N_DIV, PFD_DELAY)
    except fcmeas.MeasureError:
        return False
    return BANDWIDTH[0] <= bandwidth <= BANDWIDTH[1] and margin >= MIN_PHASE_MARGIN


def steep_spans(curve, vmid, icp, r):
    """Frequency span below and above vmid over which the local Kvco keeps the loop's crossover
    and phase margin in their rows. A span stops at the last measured point at the latest."""
    points, kvco = local_kvco(curve)
    if not points[0] <= vmid <= points[-1]:
        raise fcmeas.MeasureError(f"tuning curve: vmid {vmid:.3f} V is outside the measured points")
    spans = []
    for end in (points[0], points[-1]):
        count = max(2, int(np.ceil(abs(end - vmid) / FINE_STEP)) + 1)
        grid = np.linspace(vmid, end, count)
        slope = np.interp(grid, points, kvco)
        good = np.array([loop_fits(k, icp, r) for k in slope])
        stop = count - 1 if good.all() else int(np.argmin(good)) - 1
        if stop <= 0:
            spans.append(0.0)
            continue
        span = np.trapezoid(slope[:stop + 1], grid[:stop + 1])
        spans.append(abs(float(span)))
    return tuple(spans)


def steep_margin(curve, vmid, icp, r, steps, drifts):
    """Margin (Hz) of the steep span on each side of vmid over the lock window.

    steps and drifts are (below, above): the band's step to its lower and upper neighbour at
    vmid, and the largest frequency the loop must follow down and up after calibration."""
    spans = steep_spans(curve, vmid, icp, r)
    return tuple(span - (step / 2 + COUNT_HZ + drift)
                 for span, step, drift in zip(spans, steps, drifts))


def lock_window_kvco(curve, vmid, steps, drifts):
    """Smallest and largest local Kvco over the band's lock window around vmid."""
    points, kvco = local_kvco(curve)
    grid = np.arange(points[0], points[-1] + FINE_STEP / 2, FINE_STEP)
    slope = np.interp(grid, points, kvco)
    freq = np.interp(grid, points, [curve[v] for v in points])
    centre = frequency_at(curve, vmid)
    low = centre - (steps[0] / 2 + COUNT_HZ + drifts[0])
    high = centre + (steps[1] / 2 + COUNT_HZ + drifts[1])
    inside = (freq >= low) & (freq <= high)
    if not inside.any():
        raise fcmeas.MeasureError("lock window: no measured point inside")
    return float(slope[inside].min()), float(slope[inside].max())


def neighbour_steps(table, band, vmid):
    """Steps to the band below and above in frequency at vmid; an end band uses its one step."""
    centre = frequency_at(table[band], vmid)
    below = centre - frequency_at(table[band + 1], vmid) if band + 1 in table else None
    above = frequency_at(table[band - 1], vmid) - centre if band - 1 in table else None
    below = above if below is None else below
    above = below if above is None else above
    if below is None or below <= 0 or above <= 0:
        raise fcmeas.MeasureError(f"band {band}: no step to a neighbour at vmid")
    return below, above


def follow_drifts(at_corner, at_ends):
    """Frequency the loop must follow down and up when the temperature moves to either end."""
    down = max([0.0] + [f - at_corner for f in at_ends])
    up = max([0.0] + [at_corner - f for f in at_ends])
    return down, up


def band_margins(table, vmid, icp, r, ends, corner_temp):
    """Steep margins (below, above) of each band in ends, and the Kvco range over their lock
    windows. ends maps a band to its frequency at vmid at each temperature."""
    margins, kvco_window = {}, []
    for band, at_temps in ends.items():
        steps = neighbour_steps(table, band, vmid)
        drifts = follow_drifts(at_temps[corner_temp], [at_temps[temp] for temp in TEMP_ENDS])
        margins[band] = steep_margin(table[band], vmid, icp, r, steps, drifts)
        kvco_window += lock_window_kvco(table[band], vmid, steps, drifts)
    return margins, kvco_window


# BAND PICK AND TEMPERATURE DRIFT

def pick_band(corner, table, vmid, pool):
    """The band nearest 4.0 GHz at vmid, from the bands either side of the target."""
    above = [band for band in BANDS if frequency_at(table[band], vmid) >= fcbench.F_TARGET]
    candidates = [max(above)] if above else []
    if not above or max(above) < BANDS[-1]:
        candidates.append(max(above) + 1 if above else BANDS[0])
    runs = dict(zip(candidates, pool.map(lambda band: measure(corner, band, vmid)[0], candidates)))
    band = min(candidates, key=lambda band: abs(runs[band] - fcbench.F_TARGET))
    return band, runs


def hold_vctrl(corner, table, band, temp, first):
    """Secant search for 4.0 GHz in one band at one temperature.

    Returns the control voltage and whether the band reaches 4.0 GHz inside DRIFT_WINDOW. Where
    it does not, the voltage is the secant's extrapolation from the window's end. If the curve
    has already turned over there, the chord from the first point to that end is used instead."""
    low, high = DRIFT_WINDOW
    points = [first]
    table_vctrl, table_kvco = local_kvco(table[band])
    for _ in range(LOCK_STEPS):
        vctrl, freq = points[-1]
        error = freq - fcbench.F_TARGET
        at_end = len(points) > 1 and vctrl in (low, high)
        if len(points) == 1:
            slope = float(np.interp(vctrl, table_vctrl, table_kvco))
        else:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0)
        if at_end and slope <= 0:
            v0, f0 = points[0]
            slope = (freq - f0) / (vctrl - v0)
        if slope <= 0:
            raise fcmeas.MeasureError(f"band {band} at {temp:g} C: frequency does not rise with "
                                      f"vctrl near {vctrl:.3f} V")

        # The tuning curve flattens towards the ends, so the result is held to a voltage step
        # rather than a frequency error.
        if abs(error / slope) < VCTRL_TOLERANCE:
            return vctrl, True, points
        target = vctrl - error / slope
        if not low <= target <= high:
            if at_end:
                return target, False, points
            target = min(max(target, low), high)
        points.append((target, measure(corner, band, target, temp)[0]))
    raise fcmeas.MeasureError(f"band {band} at {temp:g} C: no 4.0 GHz point in {LOCK_STEPS} steps")


def temperature_drift(corner, table, vmid, pool):
    band, picked = pick_band(corner, table, vmid, pool)
    f_mid = picked[band]
    temps = sorted({corner.temp, *TEMP_ENDS})

    # All chains start at vmid, so the searches run side by side. A temperature end where the
    # tank does not start gives None, which leaves its figures out.
    def chain(temp):
        if temp == corner.temp:
            return hold_vctrl(corner, table, band, temp, (vmid, f_mid))
        try:
            freq = measure(corner, band, vmid, temp)[0]
            return hold_vctrl(corner, table, band, temp, (vmid, freq))
        except NoStart as exc:
            print(f"vco bench: {exc}", file=sys.stderr)
            return None

    results = dict(zip(temps, pool.map(chain, temps)))
    with open(os.path.join(corner.folder, "vco_drift.csv"), "w") as handle:
        handle.write("temp_c,vctrl_v,freq_hz\n")
        for temp in temps:
            for vctrl, freq in (results[temp] or (None, None, []))[2]:
                handle.write(f"{temp:g},{vctrl:.5f},{freq:.6e}\n")
    holds = {temp: results[temp][:2] if results[temp] else None for temp in temps}
    at_vmid = {temp: results[temp][2][0][1] for temp in temps if results[temp]}
    return band, holds, at_vmid, picked


def band_ends(corner, band, vmid, pool, at_corner=None):
    """{temp: frequency at vmid} at the corner's temperature and both ends, or None where the
    tank does not start. at_corner is the band's frequency at the corner's temperature where
    the band pick has already run that same deck."""
    temps = sorted({corner.temp, *TEMP_ENDS})

    def run(temp):
        if temp == corner.temp and at_corner is not None:
            return at_corner
        try:
            return measure(corner, band, vmid, temp)[0]
        except NoStart as exc:
            print(f"vco bench: {exc}", file=sys.stderr)
            return None

    runs = dict(zip(temps, pool.map(run, temps)))
    return runs if all(freq is not None for freq in runs.values()) else None


def steep_bands(table, vmid):
    """Bands whose frequency at vmid lies within a step of 4.0 GHz."""
    chosen = []
    for band in BANDS:
        below, above = neighbour_steps(table, band, vmid)
        offset = frequency_at(table[band], vmid) - fcbench.F_TARGET
        if -above <= offset <= below:
            chosen.append(band)
    return chosen


# REPORT

def plot(table, corner, vmid, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=80)
    for band in BANDS:
        points = sorted(table[band].items())
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], marker=".", linewidth=1)
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.axvspan(*CONTROL_RANGE, color="0.95", zorder=0)
    axes.axvline(vmid, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"fc_vco tuning, 16 bands, corner {corner.name}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def write_tables(corner, table):
    # A band run at COARSE_POINTS alone leaves the other points empty
    with open(os.path.join(corner.folder, "vco_table.csv"), "w") as handle:
        handle.write("band," + ",".join(f"f_{v:g}V_hz" for v in VCTRL_POINTS) + "\n")
        for band in BANDS:
            cells = [f"{table[band][v]:.6e}" if v in table[band] else "" for v in VCTRL_POINTS]
            handle.write(f"{band}," + ",".join(cells) + "\n")
    with open(os.path.join(corner.folder, "vco_kvco.csv"), "w") as handle:
        handle.write("band,vctrl_v,freq_hz,kvco_mhz_v\n")
        for band in BANDS:
            points, kvco = local_kvco(table[band])
            for vctrl, slope in zip(points, kvco):
                handle.write(f"{band},{vctrl:g},{table[band][vctrl]:.6e},{slope / 1e6:.2f}\n")


def main():
    started = time.time()
    corner = fcbench.Corner()
    vmid = clamp_vmid(corner)
    icp, resistance = loop_parts(corner)
    results = band_sweep(corner, vmid)

    table = records_table(results)
    shares, steps = overlaps(table, vmid)
    in_range = [f for band in BANDS for v, f in table[band].items()
                if CONTROL_RANGE[0] <= v <= CONTROL_RANGE[1]]
    write_tables(corner, table)
    plot(table, corner, vmid, os.path.join(corner.folder, "vco_tuning.png"))

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        drift_band, holds, drift_vmid, picked = temperature_drift(corner, table, vmid, pool)
        if len(table[drift_band]) < len(VCTRL_POINTS):
            raise fcmeas.MeasureError(f"band {drift_band} was picked but has no full staircase")
        outbuf_job = pool.submit(outbuf_run, corner, drift_band, holds[corner.temp][0])
        steep = steep_bands(table, vmid)
        ends = {}
        for band in steep:
            if band == drift_band:
                ends[band] = drift_vmid if len(drift_vmid) == len(holds) else None
            else:
                ends[band] = band_ends(corner, band, vmid, pool, picked.get(band))
        outbuf_wave, outbuf_tone = outbuf_job.result()
    lock, cold, hot = holds[corner.temp], holds[TEMP_ENDS[0]], holds[TEMP_ENDS[1]]

    # A band that does not start at a temperature end has no drift, so it gets no margin and
    # steep_margin_mhz is left out.
    started_ends = {band: at_temps for band, at_temps in ends.items() if at_temps is not None}
    margins, kvco_window = band_margins(table, vmid, icp, resistance, started_ends, corner.temp)
    points, kvco = local_kvco(table[drift_band])
    kvco_mid = float(np.interp(vmid, points, kvco))
    bandwidth, phase_margin = fcloop.crossover(icp, resistance, CZ, C2, kvco_mid, fcbench.N_DIV,
                                               PFD_DELAY)

    print(f"vmid_v = {vmid:.4f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"r_kohm = {resistance / 1e3:.3f}")
    print(f"reach_low_ghz = {min(in_range) / 1e9:.4f}")
    print(f"reach_high_ghz = {max(in_range) / 1e9:.4f}")
    print(f"overlap_pct = {min(shares):.1f}")
    print(f"kvco_mhz_v = {kvco_mid / 1e6:.1f}")
    if kvco_window:
        print(f"kvco_min_mhz_v = {min(kvco_window) / 1e6:.1f}")
        print(f"kvco_max_mhz_v = {max(kvco_window) / 1e6:.1f}")
    print(f"bandwidth_mid_mhz = {bandwidth / 1e6:.3f}")
    print(f"phase_margin_mid_deg = {phase_margin:.1f}")
    for band in margins:
        print(f"steep_margin_b{band:02d}_low_mhz = {margins[band][0] / 1e6:.2f}")
        print(f"steep_margin_b{band:02d}_high_mhz = {margins[band][1] / 1e6:.2f}")
    if margins and len(margins) == len(steep):
        print(f"steep_margin_mhz = {min(min(m) for m in margins.values()) / 1e6:.2f}")
    print(f"step_mhz_max = {max(steps) / 1e6:.1f}")
    print(f"step_mhz_min = {min(steps) / 1e6:.1f}")
    records = [record for points in results.values() for record in points.values()]
    print(f"power_mw = {max(record[1] for record in records) * 1e3:.2f}")
    print(f"swing_min_v = {min(record[2] for record in records):.3f}")
    print(f"drift_mhz_max = {max(abs(record[3]) for record in records) / 1e6:.2f}")
    print(f"drift_band = {drift_band}")
    print(f"lock_vctrl_v = {lock[0]:.4f}")
    print(f"start_cold = {int(cold is not None)}")
    print(f"start_hot = {int(hot is not None)}")

    # Figures that need a temperature end where the tank did not start are left out, so
    # their rows fail as missing.
    if cold is not None:
        print(f"vctrl_cold_v = {cold[0]:.4f}")
    if hot is not None:
        print(f"vctrl_hot_v = {hot[0]:.4f}")
    if cold is not None and hot is not None:
        drift = max(abs(cold[0] - lock[0]), abs(hot[0] - lock[0]))
        in_reach = all(hold[1] for hold in holds.values())
        tempco = (drift_vmid[TEMP_ENDS[1]] - drift_vmid[TEMP_ENDS[0]]) / (TEMP_ENDS[1] - TEMP_ENDS[0])
        print(f"drift_vctrl_v = {drift:.4f}")
        print(f"drift_in_reach = {int(in_reach)}")
        print(f"tempco_mhz_per_c = {tempco / 1e6:.3f}")

    # OUTPUT CLOCK
    outbuf = outbuf_figures(outbuf_wave, corner.vdd)
    print(f"outbuf_freq_ghz = {outbuf_tone[0] / 1e9:.4f}")
    print(f"outbuf_duty_outp_pct = {outbuf['duty_outp']:.2f}")
    print(f"outbuf_duty_outn_pct = {outbuf['duty_outn']:.2f}")
    print(f"outbuf_duty_pct = {outbuf['duty']:.2f}")
    for name in ("outp", "outn"):
        print(f"outbuf_rise_{name}_ps = {outbuf[f'rise_{name}'] * 1e12:.2f}")
        print(f"outbuf_fall_{name}_ps = {outbuf[f'fall_{name}'] * 1e12:.2f}")
    print(f"outbuf_edge_ps = {outbuf['edge'] * 1e12:.2f}")
    print(f"outbuf_skew_ps = {outbuf['skew'] * 1e12:+.2f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
