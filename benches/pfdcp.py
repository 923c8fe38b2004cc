#!/usr/bin/env python3
import concurrent.futures
import sys

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

RESET_CODE = 0b100000
VCTRL_POINTS = (0.5, 0.6875, 0.875, 1.0625, 1.25)
MID_VCTRL = 0.875
OFFSETS_PS = (-60.0, 0.0, 60.0)             # ref minus fb
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
SOURCE_OHMS = 150
TMAX = 5e-12
COUNT_START = 6e-9                           # mid-cycle, after the first edge pair settles
COUNT_CYCLES = 2
MATCH_LIMIT_PCT = 4.0
SWEEP_STEP = 0.0125


def bias_and_filter(corner, code=RESET_CODE):
    # Instance order is the same in every deck, so a mismatch seed draws the same devices.
    return f"""vdd vdd 0 {corner.vdd}
{fcbench.level("pd", False, corner.vdd)}
{fcbench.levels("code", code, 6, corner.vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp fc_bias
xpfd vdd 0 en ref fb up upb dn dnb fc_pfd
xcp vdd 0 up upb dn dnb vcp ib_cp fc_cp
vsense vcp vctrl 0
xlpf vdd 0 vctrl {fcbench.bus_nodes("code", 6)} clamp vmid fc_lpf
{fcbench.level("clamp", False, corner.vdd)}

* TOP-LEVEL WIRE LOADS
cw_vctrl vctrl 0 20f
cw_fb fb 0 25f"""


def clock(name, delay, vdd):
    return (f"v{name}_src {name}_src 0 PULSE(0 {vdd} {delay:.6e} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:g})\n"
            f"r{name}_src {name}_src {name} {SOURCE_OHMS}")


def charge_deck(corner, vctrl, offset_ps, waveform=None, code=RESET_CODE):
    stop = COUNT_START + COUNT_CYCLES * PERIOD + 1e-9
    save = ""
    if waveform:
        save = f"wrdata {waveform} i(vsense)"
    return f"""pfd and pump charge at {vctrl:g} V, offset {offset_ps:g} ps, corner {corner.name}
{corner.includes()}

{bias_and_filter(corner, code)}

* CLOCKS
{clock("ref", FIRST_EDGE, corner.vdd)}
{clock("fb", FIRST_EDGE - offset_ps * 1e-12, corner.vdd)}
{fcbench.level("en", True, corner.vdd)}

.ic v(vctrl)={vctrl}
.options method=trap
.control
set num_threads=1
tran {TMAX:g} {stop:.6e} 0 {TMAX:g}
meas tran qnet integ i(vsense) from={COUNT_START:.6e} to={COUNT_START + COUNT_CYCLES * PERIOD:.6e}
{save}
.endc
.end
"""


def current_deck(corner):
    # Static levels on the switch inputs, vctrl swept by a source: up alone, then down alone.
    vdd = corner.vdd
    points = np.arange(0.3, 1.45 + SWEEP_STEP / 2, SWEEP_STEP)
    return f"""pump currents against vctrl, corner {corner.name}
{corner.includes()}

{bias_and_filter(corner).replace("vsense vcp vctrl 0", "vsense vcp vforce 0")
                         .replace("en ref fb up upb dn dnb fc_pfd", "en ref fb pfd_up pfd_upb pfd_dn pfd_dnb fc_pfd")}
vforce vforce 0 {MID_VCTRL}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vref ref 0 0
vfb fb 0 0
ven en 0 0

.control
set num_threads=1
dc vforce {points[0]:.4f} {points[-1]:.4f} {SWEEP_STEP}
wrdata icp_up.txt i(vsense)
alter vup 0
alter vupb {vdd}
alter vdn {vdd}
alter vdnb 0
dc vforce {points[0]:.4f} {points[-1]:.4f} {SWEEP_STEP}
wrdata icp_dn.txt i(vsense)
.endc
.end
"""


def net_charge(corner, vctrl, offset_ps, code=RESET_CODE):
    name = f"q_c{code}_{vctrl:g}_{offset_ps:+g}".replace(".", "p")
    log = fcmeas.run_ngspice(charge_deck(corner, vctrl, offset_ps, code=code), corner.folder, name)
    return fcmeas.read_figures(log, ["qnet"])["qnet"] / COUNT_CYCLES


def lock_offset(corner, vctrl, pool, code=RESET_CODE):
    charges = list(pool.map(lambda offset: net_charge(corner, vctrl, offset, code), OFFSETS_PS))
    return fcmeas.zero_crossing(OFFSETS_PS, charges)


def static_offset(corner, code, vctrl):
    """Reference minus feedback offset of zero net pump charge, in seconds, at one vctrl."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        return lock_offset(corner, vctrl, pool, code) * 1e-12


def charge_error(corner, offset_ps):
    path = f"{corner.folder}/qerr.txt"
    fcmeas.run_ngspice(charge_deck(corner, MID_VCTRL, offset_ps, waveform=path), corner.folder, "qerr")
    wave = fcmeas.read_wrdata(path, ["i"])
    worst_span = 0.0
    for cycle in range(COUNT_CYCLES):
        start = COUNT_START + cycle * PERIOD
        keep = (wave["time"] >= start) & (wave["time"] <= start + PERIOD)
        time, current = wave["time"][keep], wave["i"][keep]
        if time.size < 100:
            raise fcmeas.MeasureError("qerr: too few samples in a cycle")
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
        worst_span = max(worst_span, float(charge.max() - charge.min()))
    return worst_span


def pump_currents(corner):
    fcmeas.run_ngspice(current_deck(corner), corner.folder, "currents")
    up = fcmeas.read_wrdata(f"{corner.folder}/icp_up.txt", ["i"])
    down = fcmeas.read_wrdata(f"{corner.folder}/icp_dn.txt", ["i"])
    vctrl = up["time"]
    if not np.allclose(vctrl, down["time"]):
        raise fcmeas.MeasureError("currents: sweeps differ")
    i_up = up["i"]
    i_down = -down["i"]
    if np.any(i_up <= 0) or np.any(i_down <= 0):
        raise fcmeas.MeasureError("currents: a pump current has the wrong sign")
    mismatch = 100 * (i_up - i_down) / (0.5 * (i_up + i_down))
    return vctrl, i_up, i_down, mismatch


def matched_window(vctrl, mismatch):
    # Widest run of sweep points around the middle of the window where up and down match.
    centre = int(np.argmin(np.abs(vctrl - MID_VCTRL)))
    inside = np.abs(mismatch) <= MATCH_LIMIT_PCT
    if not inside[centre]:
        raise fcmeas.MeasureError("currents: up and down do not match at mid vctrl")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < vctrl.size - 1 and inside[high + 1]:
        high += 1
    return vctrl[low], vctrl[high]


def main():
    corner = fcbench.Corner()
    vctrl, i_up, i_down, mismatch = pump_currents(corner)
    at = lambda value, data: float(np.interp(value, vctrl, data))
    window_low, window_high = matched_window(vctrl, mismatch)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        offsets = [lock_offset(corner, point, pool) for point in VCTRL_POINTS]
    mid_offset = offsets[VCTRL_POINTS.index(MID_VCTRL)]
    qerr = charge_error(corner, mid_offset)

    for point, offset in zip(VCTRL_POINTS, offsets):
        label = f"{point:g}".replace(".", "p")
        print(f"spe_{label}v_ps = {offset:.3f}")
    print(f"spe_ps = {fcmeas.worst(offsets):.3f}")
    print(f"icp_up_ua = {at(MID_VCTRL, i_up) * 1e6:.2f}")
    print(f"icp_dn_ua = {at(MID_VCTRL, i_down) * 1e6:.2f}")
    ends = [at(VCTRL_POINTS[0], mismatch), at(VCTRL_POINTS[-1], mismatch)]
    print(f"mismatch_low_pct = {ends[0]:.3f}")
    print(f"mismatch_high_pct = {ends[1]:.3f}")
    print(f"mismatch_pct = {fcmeas.worst(ends):.3f}")
    print(f"match_window_low_v = {window_low:.4f}")
    print(f"match_window_high_v = {window_high:.4f}")
    print(f"qerr_fc = {qerr * 1e15:.3f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"pfdcp: {exc}", file=sys.stderr)
        sys.exit(1)
