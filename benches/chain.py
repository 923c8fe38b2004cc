#!/usr/bin/env python3
import sys

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import fcbench  # noqa: E402
import div  # noqa: E402
import fcmeas  # noqa: E402
import vco  # noqa: E402

TMAX = 5e-12
RESET_RELEASE = 10e-9         # tank settled, as in bench vco's SETTLE
MIN_FB_CYCLES = 20
STOP = 196e-9                 # 22 fb cycles counted after the release
MIN_SWING = 0.05              # V, a node that moves less than this has no cycles to measure
PROBES = ("tankp", "tankn", "gatep", "gaten", "div2p", "div2n", "div4", "fb")
WIRED_NETS = div.BIAS_NETS + tuple(f"band{bit}" for bit in range(4)) \
    + (("div_rst", "rst"), "div2p", "div2n", "div4p", "div4n", "div4", "fb", "tap250", "outp", "outn")


# DECK

def chain_deck(corner, band, vctrl, name):
    vdd = corner.vdd
    return f"""chain band {band} vctrl {vctrl:g}, corner {corner.name}
{corner.includes()}
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
{fcbench.level("pd", False, vdd)}
{fcbench.levels("code", vco.TRIM_CODE, 6, vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OSCILLATOR
{fcbench.levels("band", band, 4, vdd)}
xvco vdd 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
xcoil tankp tankn coil_ct fc_coil
vctrl_src vctrl_src 0 {vctrl:g}
rctrl_src vctrl_src vctrl {vco.SOURCE_OHMS}

* A 100 ps current kick breaks the symmetric operating point, as in bench vco.
ikick tankn tankp pulse(0 1m 20p 20p 20p 100p 1)

* OUTPUT BUFFER
xbuf vdd 0 tankp tankn pd outp outn ib_buf fc_outbuf
cload_p outp 0 20f
cload_n outn 0 20f

* DIVIDER RESET
vrst_src rst_src 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 50e-12:.4e} 0)
rrst_src rst_src rst 1k

* DIVIDER
xdiv1 vdd 0 tankp tankn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
xc2c vdd 0 div4p div4n div4 ib_c2c fc_cml2cmos
xtspc vdd 0 div4 rst fb tap250 fc_tspc_div8

* LOADS AS IN THE LOOP
{div.wire_loads(WIRED_NETS)}
xpfd_p pfd_out fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_n pfd_out fb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlogic_p logic_out tap250 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlogic_n logic_out tap250 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
tran 1p {STOP:.4e} 0 {TMAX:.4e}
wrdata {name}.txt v(tankp) v(tankn) v(xdiv1.gp) v(xdiv1.gn) v(div2p) v(div2n) v(div4) v(fb)
.endc
.end
"""


# BAND NEAREST THE TARGET

def nearest_band(measure, bands=vco.BANDS, target=fcbench.F_TARGET):
    """Band whose frequency lies nearest the target, by bisection on the falling band order.

    measure(band) gives the frequency; returns (band, frequency)."""
    found = {}

    def freq(band):
        if band not in found:
            found[band] = measure(band)
        return found[band]

    low, high = bands[0], bands[-1]
    if freq(low) <= freq(high):
        raise fcmeas.MeasureError(f"band {high} is not below band {low}")
    if freq(low) < target:
        return low, freq(low)
    if freq(high) >= target:
        return high, freq(high)
    while high - low > 1:
        middle = (low + high) // 2
        if freq(middle) >= target:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda band: abs(freq(band) - target))
    return band, freq(band)


# COUNT AND SWINGS

def fb_window(time, fb, threshold, start):
    """fb rising edges counted over, from the second after start to the last.

    The first fb period after the reset runs about 9 ps long while the TSPC's dynamic nodes
    leave their reset levels, so the count starts on the second rising edge."""
    late = time >= start
    edges = fcmeas.crossings(time[late], fb[late], threshold, "rise")[1:]
    if edges.size - 1 < MIN_FB_CYCLES:
        raise fcmeas.MeasureError(f"{max(edges.size - 1, 0)} fb cycles after {start:g} s, "
                                  f"fewer than {MIN_FB_CYCLES}")
    return edges


def count_ratio(time, tank, fb_edges):
    """Tank cycles over fb cycles between the first and last of fb_edges, and the least and
    most whole tank cycles in one fb cycle.

    Each fb edge is placed in tank cycles by interpolating between the tank's rising edges, so
    a tank edge that falls a few ps either side of an fb edge does not change the count."""
    tank_edges = fcmeas.crossings(time, tank, 0.0, "rise")
    if tank_edges.size < 2 or tank_edges[0] > fb_edges[0] or tank_edges[-1] < fb_edges[-1]:
        raise fcmeas.MeasureError("the tank edges do not cover the fb cycles")
    place = np.interp(fb_edges, tank_edges, np.arange(tank_edges.size))
    counts = np.rint(np.diff(place)).astype(int)
    ratio = (place[-1] - place[0]) / (fb_edges.size - 1)
    return float(ratio), int(counts.min()), int(counts.max())


def least_swing(time, value, start, stop):
    """Smallest peak-to-peak of a differential signal over its whole cycles in [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.ptp(value[inside]) < MIN_SWING:
        raise fcmeas.MeasureError(f"swing {np.ptp(value[inside]):.3f} V, no cycles to measure")
    middle = 0.5 * (value[inside].max() + value[inside].min())
    edges = fcmeas.crossings(time[inside], value[inside], middle, "rise")
    if edges.size < 3:
        raise fcmeas.MeasureError(f"{edges.size} cycles between {start:g} and {stop:g} s")
    swings = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = value[(time >= first) & (time < last)]
        swings.append(cycle.max() - cycle.min())
    return float(min(swings))


def main():
    corner = fcbench.Corner()
    vmid = vco.clamp_vmid(corner)
    band, _ = nearest_band(lambda band: vco.measure(corner, band, vmid)[0])

    name = f"chain_b{band:02d}"
    fcmeas.run_ngspice(chain_deck(corner, band, vmid, name), corner.folder, name)
    wave = fcmeas.read_wrdata(f"{corner.folder}/{name}.txt", list(PROBES))
    time = wave["time"]
    tank = wave["tankp"] - wave["tankn"]

    fb_edges = fb_window(time, wave["fb"], corner.vdd / 2, RESET_RELEASE)
    ratio, fewest, most = count_ratio(time, tank, fb_edges)
    start, stop = fb_edges[0], fb_edges[-1]
    tank_edges = fcmeas.crossings(time, tank, 0.0, "rise")
    tank_edges = tank_edges[(tank_edges >= start) & (tank_edges <= stop)]

    print(f"band = {band}")
    print(f"vctrl_v = {vmid:.4f}")
    print(f"tank_ghz = {fcmeas.frequency(tank_edges) / 1e9:.4f}")
    print(f"fb_cycles = {fb_edges.size - 1}")
    print(f"ratio = {ratio:.6f}")
    print(f"count_min = {fewest}")
    print(f"count_max = {most}")
    print(f"tank_swing_vpp = {least_swing(time, tank, start, stop):.3f}")
    print(f"div_gate_swing_vpp = "
          f"{least_swing(time, wave['gatep'] - wave['gaten'], start, stop):.3f}")
    print(f"stage2_swing_vpp = "
          f"{least_swing(time, wave['div2p'] - wave['div2n'], start, stop):.3f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"chain: {exc}", file=sys.stderr)
        sys.exit(1)
