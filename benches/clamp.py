#!/usr/bin/env python3
import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402
import pfdcp  # noqa: E402

RESET_CODE = 0b100000
REF_PERIOD = 1 / 125e6
FB_PERIOD = 1 / 126e6
EDGE = 40e-12
SOURCE_OHMS = 150
STOP = 1.2e-6
SETTLE = 100e-9
# The default truncation limit at a fixed 100 ps step left the droop 2 mV off a run at 25 ps.
# A tight limit (trtol 1) kept it within 0.15 mV of that run and lets the step grow to 1 ns
# between clock edges. trtol 3 takes a quarter less time and moved holdover_step_mv by 0.08-0.14
# mV from trtol 1 at tt, ss and ff, and the clamp error, droop and first count by under 0.001 mV.
TRTOL = 3
TMAX = 1e-9                      # only the PFD inputs switch while it is held in reset

# REFERENCE LOST
LOCK_VCTRL = 0.875
LOCK_CYCLES = 4                  # aligned edge pairs ahead of the loss
LOSS = 1e-9 + LOCK_CYCLES * REF_PERIOD                  # the first missing reference edge
# fc_ref_watchdog samples the reference count on fb's fall and compares it on fb's rise. The
# rise at the loss still sees the last edge, the next one counts the first miss, and the one
# after that sets holdover, so en falls with fb's second rise after the loss.
HOLDOVER = LOSS + 2 * REF_PERIOD
HOLD = 1e-6
CZ = 24.5e-12                    # the filter's design values, whose ratio alone is used
C2 = 1.63e-12
# vctrl - vz settles with R Cz C2 / (Cz + C2), about 20 ns, so after 200 ns the step is read
# without the filter's own transient. The droop is then read over the hold from the same point.
STEP_SETTLE = 200e-9
STEP_SPAN = 5 * REF_PERIOD
DROOP_TMAX = 1e-9

# CLAMP FROM A DISCHARGED FILTER
# The first band count runs from the end of the logic's wait (128 logic cycles) and one settle
# (16 reference cycles) for 128 reference cycles, all timed from the clamp closing at power-up.
FIRST_COUNT = (128 * 2 + 16) * REF_PERIOD
COUNT_SPAN = 128 * REF_PERIOD
START_STOP = FIRST_COUNT + COUNT_SPAN + 50e-9
START_TMAX = 500e-12


def clock(name, period, vdd):
    return (f"v{name}_src {name}_src 0 PULSE(0 {vdd} 1e-9 {EDGE:g} {EDGE:g} "
            f"{period / 2 - EDGE:.6e} {period:.6e})\n"
            f"r{name}_src {name}_src {name} {SOURCE_OHMS}")


def blocks(vdd):
    return f"""* BLOCKS
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.receivers()}
xpfd vdd 0 en lock refin fbin up upb dn dnb fc_pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp fc_cp
xlpf vdd 0 vctrl {fcbench.bus_nodes("code", 6)} clamp vmid fc_lpf

* OSCILLATOR CONTROL INPUT
{pfdcp.oscillator_input(vdd)}

* TOP-LEVEL WIRE LOADS
{wire_loads()}"""


def wire_loads():
    # vctrl carries its route inside fc_vco
    nets = ["pd", *[f"code{bit}" for bit in range(6)], "clamp", ("pfd_en", "en"), "lock", "ref", "fb",
            "up", "upb", "dn", "dnb", "ib_cp", "ib_vco"]
    pairs = [(net, net) if isinstance(net, str) else net for net in nets]
    return "\n".join(fcbench.wire_load(net, node) for net, node in pairs)


def clamp_deck(corner):
    vdd = corner.vdd
    return f"""filter clamp with the pfd held in reset, corner {corner.name}
{corner.includes()}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", RESET_CODE, 6, vdd)}
{fcbench.level("clamp", True, vdd)}
{fcbench.level("en", False, vdd)}
{fcbench.level("lock", False, vdd)}

{blocks(vdd)}

* CLOCKS
{clock("ref", REF_PERIOD, vdd)}
{clock("fb", FB_PERIOD, vdd)}

.options method=trap trtol={TRTOL}
.control
set num_threads=1
tran {TMAX:g} {STOP:.6e} 0 {TMAX:g}
wrdata clamp.txt v(vctrl) v(vmid) v(up) v(dn)
.endc
.end
"""


def stopping_clock(name, cycles, vdd, stop_high=False):
    # With stop_high the last cycle never falls, as from a driver whose input is pulled high.
    points = ["0 0"]
    for cycle in range(cycles):
        rise = 1e-9 + cycle * REF_PERIOD
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {vdd}")
        if not (stop_high and cycle == cycles - 1):
            points.append(f"{fall:.6e} {vdd} {fall + EDGE:.6e} 0")
    return (f"v{name}_src {name}_src 0 pwl({' '.join(points)})\n"
            f"r{name}_src {name}_src {name} {SOURCE_OHMS}")


def droop_deck(corner, stop_high=False):
    # The reference stops after its last edge and the PFD is held in reset from the instant the
    # logic asserts holdover. fb keeps running because the oscillator does. A reference stopped
    # high is run for the step alone.
    vdd = corner.vdd
    hold = 0.0 if stop_high else HOLD
    stop = HOLDOVER + STEP_SETTLE + hold + STEP_SPAN + 2e-9
    level = "high" if stop_high else "low"
    return f"""vctrl step after the reference is lost near lock, stopped {level}, corner {corner.name}
{corner.includes()}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", RESET_CODE, 6, vdd)}
{fcbench.level("clamp", False, vdd)}
ven_src en_src 0 pwl(0 {vdd} {HOLDOVER:.6e} {vdd} {HOLDOVER + EDGE:.6e} 0)
ren_src en_src en {SOURCE_OHMS}
{fcbench.level("lock", True, vdd)}

{blocks(vdd)}

* CLOCKS
{stopping_clock("ref", LOCK_CYCLES, vdd, stop_high)}
{clock("fb", REF_PERIOD, vdd)}

.ic v(vctrl)={LOCK_VCTRL}
.options method=trap trtol={TRTOL}
.control
set num_threads=1
tran {DROOP_TMAX:g} {stop:.6e} 0 {DROOP_TMAX:g}
wrdata {droop_name(stop_high)}.txt v(vctrl) v(en) v(xlpf.nz) v(dn)
.endc
.end
"""


def start_deck(corner):
    # Power-up: Cz and vctrl empty, the clamp closed and the bias starting at once.
    vdd = corner.vdd
    return f"""clamp slew from a discharged filter, corner {corner.name}
{corner.includes()}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", RESET_CODE, 6, vdd)}
{fcbench.level("clamp", True, vdd)}
{fcbench.level("en", False, vdd)}
{fcbench.level("lock", False, vdd)}
{fcbench.level("ref", False, vdd)}
{fcbench.level("fb", False, vdd)}

{blocks(vdd)}

.ic v(vctrl)=0
.options method=trap trtol={TRTOL}
.control
set num_threads=1
tran {START_TMAX:g} {START_STOP:.6e} 0 {START_TMAX:g}
wrdata start.txt v(vctrl) v(xlpf.vref)
.endc
.end
"""


def first_count_offset(wave, start=FIRST_COUNT, span=COUNT_SPAN):
    """Mean of vctrl less the ladder's vmid over the first band count."""
    return (fcmeas.average(wave["time"], wave["vctrl"], start, start + span)
            - fcmeas.average(wave["time"], wave["vref"], start, start + span))


def clamp_start(corner):
    fcmeas.run_ngspice(start_deck(corner), corner.folder, "start")
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, "start.txt"), ["vctrl", "vref"])
    return first_count_offset(wave)


def clamp_error(corner):
    fcmeas.run_ngspice(clamp_deck(corner), corner.folder, "clamp")
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, "clamp.txt"), ["vctrl", "vmid", "up", "dn"])
    keep = wave["time"] >= SETTLE
    if np.count_nonzero(keep) < 100:
        raise fcmeas.MeasureError("clamp: too few samples after the settling time")
    error = wave["vctrl"][keep] - wave["vmid"][keep]
    return np.max(np.abs(error)), np.mean(wave["vmid"][keep]), max(wave["up"].max(), wave["dn"].max())


def droop_name(stop_high):
    return "droop_high" if stop_high else "droop"


def holdover_reading(wave, vdd, hold=HOLD):
    """vctrl's lasting step from the loss to holdover, and its droop over the hold after it
    (None without a hold)."""
    falls = fcmeas.crossings(wave["time"], wave["en"], vdd / 2, "fall")
    if falls.size != 1:
        raise fcmeas.MeasureError(f"droop: en falls {falls.size} times, not once")
    # A PFD that never left reset would read no step at all.
    rises = fcmeas.crossings(wave["time"], wave["dn"], vdd / 2, "rise")
    if not np.any(np.abs(rises - LOSS) < REF_PERIOD / 4):
        raise fcmeas.MeasureError("droop: dn does not rise at the first missing reference edge")
    settled = falls[0] + STEP_SETTLE
    if settled + hold + STEP_SPAN > wave["time"][-1]:
        raise fcmeas.MeasureError("droop: the run ends before the hold does")

    # Before the loss vctrl still carries the last lock pulses' kick on C2, so the locked
    # value is the level the filter's charge comes to, vctrl less the share of vz that
    # returns through R. After holdover it is the mean once that transient has gone.
    share = CZ / (CZ + C2)
    locked = float(np.interp(LOSS, wave["time"], wave["vctrl"])
                   - share * np.interp(LOSS, wave["time"], wave["vz"]))
    held = fcmeas.average(wave["time"], wave["vctrl"], settled, settled + STEP_SPAN)
    if not hold:
        return held - locked, None
    later = fcmeas.average(wave["time"], wave["vctrl"], settled + hold, settled + hold + STEP_SPAN)
    return held - locked, later - held


def vctrl_holdover(corner, stop_high=False):
    name = droop_name(stop_high)
    fcmeas.run_ngspice(droop_deck(corner, stop_high), corner.folder, name)
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, f"{name}.txt"), ["vctrl", "en", "vz", "dn"])
    return holdover_reading(wave, corner.vdd, 0.0 if stop_high else HOLD)


def main():
    corner = fcbench.Corner()
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(2)) as pool:
        clamped = pool.submit(clamp_error, corner)
        held = pool.submit(vctrl_holdover, corner)
        held_high = pool.submit(vctrl_holdover, corner, True)
        started = pool.submit(clamp_start, corner)
        error, vmid, pulses = clamped.result()
        step_low, change = held.result()
        step_high, _ = held_high.result()
        first = started.result()

    print(f"clamp_err_mv = {error * 1e3:.5f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"pfd_out_max_v = {pulses:.4f}")
    print(f"holdover_step_low_mv = {step_low * 1e3:.4f}")
    print(f"holdover_step_high_mv = {step_high * 1e3:.4f}")
    print(f"holdover_step_mv = {fcmeas.worst([step_low, step_high]) * 1e3:.4f}")
    print(f"droop_mv = {change * 1e3:.4f}")
    print(f"first_count_mv = {first * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"clamp: {exc}", file=sys.stderr)
        sys.exit(1)
