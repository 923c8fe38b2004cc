#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

BANDS = range(16)
VCTRL = (0.5, 0.875, 1.25)
KVCO_BANDS = (7, 8)
KVCO_VCTRL = (0.8, 0.95)
TRIM_CODE = 32
TMAX = 5e-12
SETTLE = 8e-9
STOP = 12e-9
AMPLITUDE_DRIFT = 0.02        # largest change of the tank swing over the counted cycles
FREQUENCY_DRIFT = 0.5e6       # Hz, largest change between the two halves of the count
MIN_SWING = 0.2               # V, differential swing below which the tank counts as stopped
JOBS = 4

TEMP_ENDS = (-40.0, 110.0)
DRIFT_WINDOW = (0.3, 1.5)     # V, control range the drift search may simulate
# The tank takes about 14 ns to settle at ss and -40 C, so decks away from the corner's own
# temperature run longer.
DRIFT_SETTLE = 18e-9
DRIFT_STOP = 24e-9
VCTRL_TOLERANCE = 5e-3        # V, largest secant step left at a result
LOCK_STEPS = 8


class NoStart(fcmeas.MeasureError):
    pass


def deck(corner, band, vctrl, name, temp, stop):
    # A .temp after the header's own replaces it, since ngspice keeps the last one, while
    # .options temp= is overridden by the header. measure() checks the temperature in the log.
    vdd = corner.vdd
    return f"""vco band {band} vctrl {vctrl:g}, corner {corner.name}, {temp:g} C
{corner.includes()}
.temp {temp:g}
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vcore vdd vdd_core 0

* BIAS
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", TRIM_CODE, 6, vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp fc_bias
xload_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OSCILLATOR
{fcbench.levels("band", band, 4, vdd)}
vctrl vctrl 0 {vctrl:g}
xvco vdd_core 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
xcoil tankp tankn coil_ct fc_coil

* A 100 ps current kick breaks the symmetric operating point, so start-up does not wait on
* numerical noise.
ikick tankn tankp pulse(0 1m 20p 20p 20p 100p 1)

* LOADS AS IN THE LOOP
xdiv1 vdd 0 tankp tankn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
xbuf vdd 0 tankp tankn pd outp outn ib_buf fc_outbuf
cload_p outp 0 20f
cload_n outn 0 20f

.control
set num_threads=1
tran 1p {stop:.4e} 0 {TMAX:.4e}
wrdata {name}.txt v(tankp) v(tankn) i(vcore)
.endc
.end
"""


def simulated_temperature(log, name):
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found:
        raise fcmeas.MeasureError(f"{name}: the log does not state the simulated temperature")
    return float(found[-1])


def measure(corner, band, vctrl, temp=None):
    temp = corner.temp if temp is None else temp
    name = f"vco_b{band:02d}_v{round(vctrl * 1e4):05d}"
    settle, stop = SETTLE, STOP
    if temp != corner.temp:
        name += f"_t{round(temp):+04d}"
        settle, stop = DRIFT_SETTLE, DRIFT_STOP
    log = fcmeas.run_ngspice(deck(corner, band, vctrl, name, temp, stop), corner.folder, name)
    simulated = simulated_temperature(log, name)
    if abs(simulated - temp) > 1e-6:
        raise fcmeas.MeasureError(f"{name}: ran at {simulated:g} C instead of {temp:g} C")
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, name + ".txt"), ["tankp", "tankn", "core"])
    time_axis = wave["time"]
    tank = wave["tankp"] - wave["tankn"]

    edges = fcmeas.crossings(time_axis, tank, 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < 10:
        raise NoStart(f"{name}: {edges.size} tank cycles after {settle:g} s, no oscillation")

    # Settled amplitude
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        cycle = tank[(time_axis >= start) & (time_axis < stop)]
        swings.append(cycle.max() - cycle.min())
    if swings[-1] < MIN_SWING:
        raise NoStart(f"{name}: tank swing {swings[-1]:.3f} V, the oscillator does not start")
    drift = abs(swings[-1] - swings[0]) / swings[-1]
    if drift > AMPLITUDE_DRIFT and swings[-1] < swings[0]:
        raise NoStart(f"{name}: tank swing decays from {swings[0]:.3f} to "
                      f"{swings[-1]:.3f} V, the oscillator does not start")
    if drift > AMPLITUDE_DRIFT:
        raise fcmeas.MeasureError(f"{name}: tank swing still moving by {drift:.1%} after {settle:g} s")

    # Settled frequency
    # The tank frequency creeps up by about 5 MHz over the first 8 ns while the bank nodes and the
    # load coupling settle, so the count starts after that and its two halves are compared.
    half = edges.size // 2
    drift = fcmeas.frequency(edges[half:]) - fcmeas.frequency(edges[:half + 1])
    if abs(drift) > FREQUENCY_DRIFT:
        raise fcmeas.MeasureError(f"{name}: frequency still moving by {drift / 1e6:.2f} MHz")

    power = fcmeas.average(time_axis, wave["core"], edges[0], edges[-1]) * corner.vdd
    return fcmeas.frequency(edges), power, swings[-1], drift


def overlaps(table):
    """Overlap of each adjacent band pair as a share of the step, and the steps."""
    shares, steps = [], []
    for band in BANDS[:-1]:
        upper = table[band]
        lower = table[band + 1]
        step = upper[VCTRL[1]] - lower[VCTRL[1]]
        if step <= 0:
            raise fcmeas.MeasureError(f"band {band + 1} is not below band {band} at mid vctrl")
        shared = max(lower.values()) - min(upper.values())
        shares.append(100 * shared / step)
        steps.append(step)
    return shares, steps


def fitted_tuning(table, band, vctrl):
    """Quadratic through the band's three points, and its slope, at vctrl."""
    fit = np.polyfit(VCTRL, [table[band][v] for v in VCTRL], 2)
    return np.polyval(fit, vctrl), np.polyval(np.polyder(fit), vctrl)


def pick_band(corner, table, pool):
    """The band nearest 4.0 GHz at vmid, from the bands either side of the target."""
    vmid = corner.vdd / 2
    above = [band for band in BANDS if fitted_tuning(table, band, vmid)[0] >= fcbench.F_TARGET]
    candidates = [max(above)] if above else []
    if not above or max(above) < BANDS[-1]:
        candidates.append(max(above) + 1 if above else BANDS[0])
    runs = dict(zip(candidates, pool.map(lambda band: measure(corner, band, vmid), candidates)))
    band = min(candidates, key=lambda band: abs(runs[band][0] - fcbench.F_TARGET))
    return band, runs[band][0]


def hold_vctrl(corner, table, band, temp, first):
    """Secant search for 4.0 GHz in one band at one temperature.

    Returns the control voltage and whether the band reaches 4.0 GHz inside DRIFT_WINDOW. Where
    it does not, the voltage is the secant's extrapolation from the window's end. If the curve
    has already turned over there, the chord from the first point to that end is used instead."""
    low, high = DRIFT_WINDOW
    points = [first]
    for _ in range(LOCK_STEPS):
        vctrl, freq = points[-1]
        error = freq - fcbench.F_TARGET
        at_end = len(points) > 1 and vctrl in (low, high)
        if len(points) == 1:
            slope = fitted_tuning(table, band, vctrl)[1]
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


def temperature_drift(corner, table, pool):
    band, f_mid = pick_band(corner, table, pool)
    vmid = corner.vdd / 2
    temps = sorted({corner.temp, *TEMP_ENDS})

    # All chains start at vmid, so the three searches run side by side. A temperature end
    # where the tank does not start gives None, which leaves its figures out.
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
    tempco = None
    if all(results[temp] for temp in TEMP_ENDS):
        first = {temp: results[temp][2][0][1] for temp in TEMP_ENDS}
        tempco = (first[TEMP_ENDS[1]] - first[TEMP_ENDS[0]]) / (TEMP_ENDS[1] - TEMP_ENDS[0])
    return band, holds, tempco


def plot(table, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=80)
    for band in BANDS:
        points = sorted(table[band].items())
        axes.plot([v for v, _ in points], [f / 1e9 for _, f in points], marker=".", linewidth=1)
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"fc_vco tuning, 16 bands, corner {corner.name}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    started = time.time()
    corner = fcbench.Corner()
    points = [(band, vctrl) for band in BANDS for vctrl in VCTRL]
    points += [(band, vctrl) for band in KVCO_BANDS for vctrl in KVCO_VCTRL]

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(points, pool.map(lambda point: measure(corner, *point), points)))

    table = {band: {v: results[(band, v)][0] for v in VCTRL} for band in BANDS}
    shares, steps = overlaps(table)
    frequencies = [f for band in BANDS for f in table[band].values()]
    kvco = np.mean([(results[(band, KVCO_VCTRL[1])][0] - results[(band, KVCO_VCTRL[0])][0])
                    / (KVCO_VCTRL[1] - KVCO_VCTRL[0]) for band in KVCO_BANDS])
    if kvco <= 0:
        raise fcmeas.MeasureError(f"frequency falls with vctrl at mid band ({kvco / 1e6:.1f} MHz/V)")

    with concurrent.futures.ThreadPoolExecutor(len(TEMP_ENDS) + 1) as pool:
        drift_band, holds, tempco = temperature_drift(corner, table, pool)
    lock, cold, hot = holds[corner.temp], holds[TEMP_ENDS[0]], holds[TEMP_ENDS[1]]

    plot(table, corner, os.path.join(corner.folder, "vco_tuning.png"))
    with open(os.path.join(corner.folder, "vco_table.csv"), "w") as handle:
        handle.write("band," + ",".join(f"f_{v:g}V_hz" for v in VCTRL) + "\n")
        for band in BANDS:
            handle.write(f"{band}," + ",".join(f"{table[band][v]:.6e}" for v in VCTRL) + "\n")

    print(f"reach_low_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"reach_high_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"overlap_pct = {min(shares):.1f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"step_mhz_max = {max(steps) / 1e6:.1f}")
    print(f"step_mhz_min = {min(steps) / 1e6:.1f}")
    print(f"power_mw = {max(result[1] for result in results.values()) * 1e3:.2f}")
    print(f"swing_min_v = {min(result[2] for result in results.values()):.3f}")
    print(f"drift_mhz_max = {max(abs(result[3]) for result in results.values()) / 1e6:.2f}")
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
        print(f"drift_vctrl_v = {drift:.4f}")
        print(f"drift_in_reach = {int(in_reach)}")
        print(f"tempco_mhz_per_c = {tempco / 1e6:.3f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"vco bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
