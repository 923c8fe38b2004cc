#!/usr/bin/env python3
import concurrent.futures
import sys

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402
import pump  # noqa: E402

RESET_CODE = 0b100000
# The lock window reaches about 0.39 V at ss when a part sits half a step and a count below
# its band and then heats up, so the lowest point lies under the pump's 0.5 V.
VCTRL_POINTS = (0.4, 0.6375, 0.875, 1.0625, 1.25)
MID_VCTRL = 0.875
OFFSET_SPAN_PS = 60.0                        # ref minus fb, second point beside 0
PERIOD = 8e-9
FIRST_EDGE = 2e-9
EDGE = 40e-12
SOURCE_OHMS = 150

# TIME STEP
# The tight truncation and relative tolerances let the step grow to 50 ps between edges while
# the net charge stays within about 0.05 fC of a run at a 2 ps step. The default tolerances
# need a 5 ps step and still err by 0.2 fC.
TMAX = 50e-12
TMAX_WAVEFORM = 5e-12
SPICE_OPTIONS = "method=trap trtol=1 reltol=1e-4"

COUNT_START = 6e-9                           # mid-cycle, after the first edge pair settles
# Once settled, one cycle's net charge is within 0.005 fC of the next, so the offset search
# counts one cycle and the charge error waveform two.
OFFSET_CYCLES = 1
ERROR_CYCLES = 2
MATCH_LIMIT_PCT = 4.0
SWEEP_LOW = 0.3
SWEEP_HIGH = 1.45


def oscillator_input(vdd):
    # The oscillator is instanced for its control input alone. Its tank nodes are tied together
    # through small resistors, so the pair sits at its own common mode and cannot oscillate.
    return f"""{fcbench.levels("band", 0, 4, vdd)}
xvco vdd 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
rtie_p tankp tank_cm 10
rtie_n tankn tank_cm 10"""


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

* OSCILLATOR CONTROL INPUT
{oscillator_input(corner.vdd)}

* TOP-LEVEL WIRE LOADS
cw_vctrl vctrl 0 20f
cw_fb fb 0 25f"""


def clock(name, delay, vdd):
    return (f"v{name}_src {name}_src 0 PULSE(0 {vdd} {delay:.6e} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:g})\n"
            f"r{name}_src {name}_src {name} {SOURCE_OHMS}")


def charge_deck(corner, vctrl, offset_ps, waveform=None, code=RESET_CODE, tmax=TMAX,
                cycles=OFFSET_CYCLES):
    stop = COUNT_START + cycles * PERIOD + 1e-9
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
.options {SPICE_OPTIONS}
.control
set num_threads=1
tran {tmax:g} {stop:.6e} 0 {tmax:g}
meas tran qnet integ i(vsense) from={COUNT_START:.6e} to={COUNT_START + cycles * PERIOD:.6e}
{save}
.endc
.end
"""


def net_charge(corner, vctrl, offset_ps, code=RESET_CODE):
    name = f"q_c{code}_{vctrl:g}_{offset_ps:+g}".replace(".", "p")
    log = fcmeas.run_ngspice(charge_deck(corner, vctrl, offset_ps, code=code), corner.folder, name)
    return fcmeas.read_figures(log, ["qnet"])["qnet"] / OFFSET_CYCLES


def lock_offset(corner, vctrl, pool=None, code=RESET_CODE):
    # Net charge bends where up and down swap as the longer pulse, near zero offset, and is
    # straight on either side. The run at zero picks the side, so the two runs are sequential
    # and a caller's pool spreads vctrl points instead.
    centre = net_charge(corner, vctrl, 0.0, code)
    if centre == 0:
        return 0.0
    side = OFFSET_SPAN_PS if centre > 0 else -OFFSET_SPAN_PS
    beside = net_charge(corner, vctrl, side, code)
    points = sorted([(0.0, centre), (side, beside)])
    return fcmeas.zero_crossing([point[0] for point in points], [point[1] for point in points])


def static_offset(corner, code, vctrl):
    """Reference minus feedback offset of zero net pump charge, in seconds, at one vctrl."""
    return lock_offset(corner, vctrl, code=code) * 1e-12


def charge_error(corner, offset_ps):
    path = f"{corner.folder}/qerr.txt"
    deck = charge_deck(corner, MID_VCTRL, offset_ps, waveform=path, tmax=TMAX_WAVEFORM,
                      cycles=ERROR_CYCLES)
    fcmeas.run_ngspice(deck, corner.folder, "qerr")
    wave = fcmeas.read_wrdata(path, ["i"])
    worst_span = 0.0
    for cycle in range(ERROR_CYCLES):
        start = COUNT_START + cycle * PERIOD
        keep = (wave["time"] >= start) & (wave["time"] <= start + PERIOD)
        time, current = wave["time"][keep], wave["i"][keep]
        if time.size < 100:
            raise fcmeas.MeasureError("qerr: too few samples in a cycle")
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
        worst_span = max(worst_span, float(charge.max() - charge.min()))
    return worst_span


def pump_currents(corner):
    # The pump bench's deck, swept wider to find the matched window.
    deck = pump.deck(corner, pump.support_includes(corner.netlist), SWEEP_LOW, SWEEP_HIGH)
    fcmeas.run_ngspice(deck, corner.folder, "currents")
    up = fcmeas.read_wrdata(f"{corner.folder}/pump_up.txt", ["i"])
    down = fcmeas.read_wrdata(f"{corner.folder}/pump_dn.txt", ["i"])
    vctrl = up["time"]
    if vctrl.size != down["time"].size or not np.allclose(vctrl, down["time"]):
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
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(2)) as pool:
        offsets = list(pool.map(lambda point: lock_offset(corner, point), VCTRL_POINTS))
    for point, offset in zip(VCTRL_POINTS, offsets):
        label = f"{point:g}".replace(".", "p")
        print(f"spe_{label}v_ps = {offset:.3f}")
    print(f"spe_ps = {fcmeas.worst(offsets):.3f}")

    # Mismatch samples are judged on spe_ps alone.
    if corner.seed:
        return

    vctrl, i_up, i_down, mismatch = pump_currents(corner)
    at = lambda value, data: float(np.interp(value, vctrl, data))
    window_low, window_high = matched_window(vctrl, mismatch)
    qerr = charge_error(corner, offsets[VCTRL_POINTS.index(MID_VCTRL)])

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
