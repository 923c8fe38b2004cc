#!/usr/bin/env python3
import sys

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

RESET_CODE = 0b100000
REF_PERIOD = 1 / 125e6
FB_PERIOD = 1 / 126e6
EDGE = 40e-12
SOURCE_OHMS = 150
STOP = 1.2e-6
SETTLE = 100e-9
TMAX = 20e-12


def clock(name, period, vdd):
    return (f"v{name}_src {name}_src 0 PULSE(0 {vdd} 1e-9 {EDGE:g} {EDGE:g} "
            f"{period / 2 - EDGE:.6e} {period:.6e})\n"
            f"r{name}_src {name}_src {name} {SOURCE_OHMS}")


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

* BLOCKS
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp fc_bias
xpfd vdd 0 en ref fb up upb dn dnb fc_pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp fc_cp
xlpf vdd 0 vctrl {fcbench.bus_nodes("code", 6)} clamp vmid fc_lpf

* TOP-LEVEL WIRE LOADS
cw_vctrl vctrl 0 20f
cw_fb fb 0 25f

* CLOCKS
{clock("ref", REF_PERIOD, vdd)}
{clock("fb", FB_PERIOD, vdd)}

.options method=trap
.control
set num_threads=1
tran {TMAX:g} {STOP:.6e} 0 {TMAX:g}
wrdata clamp.txt v(vctrl) v(vmid) v(up) v(dn)
.endc
.end
"""


def main():
    corner = fcbench.Corner()
    fcmeas.run_ngspice(clamp_deck(corner), corner.folder, "clamp")
    wave = fcmeas.read_wrdata(f"{corner.folder}/clamp.txt", ["vctrl", "vmid", "up", "dn"])
    keep = wave["time"] >= SETTLE
    if np.count_nonzero(keep) < 100:
        raise fcmeas.MeasureError("clamp: too few samples after the settling time")
    error = wave["vctrl"][keep] - wave["vmid"][keep]
    pulses = max(wave["up"].max(), wave["dn"].max())

    print(f"clamp_err_mv = {np.max(np.abs(error)) * 1e3:.5f}")
    print(f"vmid_v = {np.mean(wave['vmid'][keep]):.4f}")
    print(f"pfd_out_max_v = {pulses:.4f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"clamp: {exc}", file=sys.stderr)
        sys.exit(1)
