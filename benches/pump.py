#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

RESET_CODE = 32
VCTRL_LOW = 0.5
VCTRL_HIGH = 1.25
MID_VCTRL = 0.875
SWEEP_STEP = 0.0125
SOURCE_OHMS = 1e3
SUPPORT_CELLS = ("fc_rtrim", "fc_bias")     # fc_bias instantiates fc_rtrim


def support_includes(netlist_path, root=".", cells=SUPPORT_CELLS):
    # Cells that the configuration does not list come from ip/ unless the netlist already
    # defines them (a configuration that lists them too).
    if not os.path.exists(netlist_path):
        raise fcmeas.MeasureError(f"missing {netlist_path}")
    with open(netlist_path) as handle:
        defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))
    lines = []
    for cell in cells:
        if cell.lower() in {name.lower() for name in defined}:
            continue
        path = os.path.abspath(os.path.join(root, "ip", f"{cell}.spice"))
        if not os.path.exists(path):
            raise fcmeas.MeasureError(f"missing {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def switch_levels(up, down, vdd):
    return "\n".join([fcbench.level("up", up, vdd, SOURCE_OHMS),
                      fcbench.level("upb", not up, vdd, SOURCE_OHMS),
                      fcbench.level("dn", down, vdd, SOURCE_OHMS),
                      fcbench.level("dnb", not down, vdd, SOURCE_OHMS)])


def deck(corner, support, low=VCTRL_LOW, high=VCTRL_HIGH, code=RESET_CODE):
    vdd = corner.vdd
    sweep = f"dc vforce {low:.4f} {high:.4f} {SWEEP_STEP}"
    return f"""pump up and down currents against vctrl at code {code}, corner {corner.name}
{corner.includes()}
{support}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", code, 6, vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_div1 ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP-LEVEL WIRE LOADS
{wire_loads()}

* PUMP, UP ALONE FIRST
{switch_levels(True, False, vdd)}
xcp vdd 0 up upb dn dnb vcp ib_cp fc_cp
vsense vcp vforce 0
vforce vforce 0 {MID_VCTRL}

.control
set num_threads=1
{sweep}
wrdata pump_up.txt i(vsense)
alter vup_src dc = 0
alter vupb_src dc = {vdd}
alter vdn_src dc = {vdd}
alter vdnb_src dc = 0
{sweep}
wrdata pump_dn.txt i(vsense)
.endc
.end
"""


def wire_loads():
    nets = ["pd", *[f"code{bit}" for bit in range(6)], "up", "upb", "dn", "dnb",
            "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", "ib_cp"]
    return "\n".join(fcbench.wire_load(net) for net in nets)


def figures(vctrl, current_up, current_down):
    """match_pct (worst of up less down over their mean), and both currents at mid vctrl in uA.

    The sweep source reads the sink as a negative current."""
    vctrl = np.asarray(vctrl, dtype=float)
    current_up = np.asarray(current_up, dtype=float)
    current_down = -np.asarray(current_down, dtype=float)
    if vctrl.size < 2 or vctrl[0] > VCTRL_LOW + 1e-6 or vctrl[-1] < VCTRL_HIGH - 1e-6:
        raise fcmeas.MeasureError("pump: the sweep does not cover the vctrl range")
    if np.any(current_up <= 0) or np.any(current_down <= 0):
        raise fcmeas.MeasureError("pump: a current has the wrong sign or is off")
    inside = (vctrl >= VCTRL_LOW - 1e-6) & (vctrl <= VCTRL_HIGH + 1e-6)
    mismatch = 100 * (current_up - current_down) / (0.5 * (current_up + current_down))
    return {"match_pct": fcmeas.worst(mismatch[inside]),
            "icp_up_ua": float(np.interp(MID_VCTRL, vctrl, current_up)) * 1e6,
            "icp_dn_ua": float(np.interp(MID_VCTRL, vctrl, current_down)) * 1e6}


def main():
    corner = fcbench.Corner()
    support = support_includes(corner.netlist)
    fcmeas.run_ngspice(deck(corner, support), corner.folder, "pump")
    up = fcmeas.read_wrdata(os.path.join(corner.folder, "pump_up.txt"), ["i"])
    down = fcmeas.read_wrdata(os.path.join(corner.folder, "pump_dn.txt"), ["i"])
    if up["time"].size != down["time"].size or not np.allclose(up["time"], down["time"]):
        raise fcmeas.MeasureError("pump: the two sweeps differ")
    result = figures(up["time"], up["i"], down["i"])

    print(f"match_pct = {result['match_pct']:.3f}")
    print(f"icp_up_ua = {result['icp_up_ua']:.2f}")
    print(f"icp_dn_ua = {result['icp_dn_ua']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"pump: {exc}", file=sys.stderr)
        sys.exit(1)
