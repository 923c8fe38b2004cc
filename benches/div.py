#!/usr/bin/env python3
import concurrent.futures
import os
import sys

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402
import pump  # noqa: E402
import vco  # noqa: E402

FREQUENCIES = (3.6e9, 4.0e9, 4.4e9)
SWING = 0.8                   # V peak differential, for decks that do not measure the tank
SWEEP = (0.8, 0.6, 0.5, 0.4, 0.3, 0.2, 0.15, 0.1)
SWEEP_FREQUENCIES = (3.6e9, 4.4e9)
SOURCE_OHMS = 150
TMAX = 5e-12
RESET_RELEASE = 3e-9
SETTLE = 12e-9
STOP = 66e-9
SWEEP_SETTLE = 8e-9
SWEEP_STOP = 16e-9
SUPPLIES = ("div1", "div2", "c2c", "tspc")
MAIN_PROBES = ("srcp", "ckp", "srcn", "ckn", "div4", "fb")

# TANK
TANK_BANDS = (0, 15)          # highest and lowest band, at vmid
TANK_CELLS = ("fc_vco", "fc_coil", "fc_outbuf", "fc_lpf")   # fc_lpf for vmid
VCO_SCHEMATIC = os.path.join(fcbench.SCHEMATICS, "fc_vco.spice")
BIAS_NETS = ("pd",) + tuple(f"code{bit}" for bit in range(6)) \
    + ("ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", "ib_cp")


def vco_wire_load(net, node, path=VCO_SCHEMATIC):
    """The deck line that puts fc_vco's own wire load of net on node."""
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing {path}")
    with open(path) as handle:
        body = fcbench.element_lines(handle.read()).get("fc_vco")
    if body is None:
        raise fcmeas.MeasureError(f"{path} holds no fc_vco")
    for line in body:
        words = line.split()
        if words[0] == f"cw_{net}" and len(words) >= 4:
            fcbench.capacitance(words[3])
            return f"cw_{node} {node} 0 {words[3]}"
    raise fcmeas.MeasureError(f"fc_vco has no wire load on {net}")


def wire_loads(nets):
    """fc_pll's wire loads, given as net or (net, node) pairs."""
    pairs = [(net, net) if isinstance(net, str) else net for net in nets]
    return "\n".join(fcbench.wire_load(net, node) for net, node in pairs)


def tank_source(freq, swing, common=None):
    # The tank is sine-like, so a sine through the tank-like source resistance stands in for it.
    # The divider's input carries the tank pair's own route from fc_vco.
    half = swing / 2
    level = "{vdd/2}" if common is None else f"{common:.4f}"
    return f"""vsrcp srcp 0 sin({level} {half:g} {freq:.6e} 0 0 0)
vsrcn srcn 0 sin({level} {-half:g} {freq:.6e} 0 0 0)
rsrcp srcp ckp {SOURCE_OHMS}
rsrcn srcn ckn {SOURCE_OHMS}
{vco_wire_load("tankp", "ckp")}
{vco_wire_load("tankn", "ckn")}"""


def bias_block(corner, supply, twin=False):
    kept = ("ib_fbbuf",) if twin else ()
    return f"""* BIAS
{fcbench.level("pd", False, corner.vdd)}
{fcbench.levels("code", 32, 6, corner.vdd)}
xbias {supply} 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias(kept)}
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cmp ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"""


def twin_load(supply):
    """fb's receiver twin as the divider's load, on its own supply and with its bias line, as
    in fc_pll; the deck's bias_block() must keep ib_fbbuf for it."""
    return (f"xfbbuf {supply} 0 pd fb fbin ib_fbbuf fc_refbuf\n"
            f"{fcbench.wire_load('fbin')}")


def inverter_load(name, node, supply):
    return (f"x{name}p {name}_out {node} {supply} {supply} sky130_fd_pr__pfet_01v8 w=1 l=0.15 "
            f"ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
            f"x{name}n {name}_out {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 "
            f"ad=0.145 as=0.145 pd=1.58 ps=1.58")


def chain_deck(corner, freq, data, swing=SWING, common=None):
    vdd = corner.vdd
    supplies = "\n".join(f"vdd_{name} vdd_{name} 0 {vdd}" for name in SUPPLIES + ("bias", "load"))
    currents = " ".join(f"i(vdd_{name})" for name in SUPPLIES)
    probes = " ".join(f"v({node})" for node in MAIN_PROBES)
    return f"""div chain at {freq / 1e9:g} GHz, corner {corner.name}
{corner.includes()}
.options method=trap

* SUPPLIES
{supplies}

{bias_block(corner, "vdd_bias", twin=True)}

* TANK
{tank_source(freq, swing, common)}

* RESET
vrst_src rst_src 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + 50e-12:.4e} 0)
rrst_src rst_src rst 1k

* DIVIDER
xdiv1 vdd_div1 0 ckp ckn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd_div2 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
xc2c vdd_c2c 0 div4p div4n div4 ib_c2c fc_cml2cmos
xtspc vdd_tspc 0 div4 rst fb tap250 fc_tspc_div8

* LOADS
{wire_loads(BIAS_NETS + (("div_rst", "rst"), "div2p", "div2n", "div4p", "div4n", "div4", "fb",
                         "tap250"))}
{twin_load("vdd_load")}
{inverter_load("logic", "tap250", "vdd_load")}

.control
set num_threads=1
save {probes} {currents}
tran 1p {STOP:.4e} 0 {TMAX:.1e}
wrdata {data} {probes} {currents}
.endc
.end
"""


def sweep_deck(corner, data_files, common=None):
    runs = []
    for (freq, swing), data in data_files.items():
        half = swing / 2
        level = corner.vdd / 2 if common is None else common
        runs.append(f"alter @vsrcp[sin] = [ {level:.4f} {half:g} {freq:.6e} 0 0 0 ]\n"
                    f"alter @vsrcn[sin] = [ {level:.4f} {-half:g} {freq:.6e} 0 0 0 ]\n"
                    f"tran 1p {SWEEP_STOP:.4e} 0 {TMAX:.1e}\n"
                    f"wrdata {data} v(ckp) v(ckn) v(div2p) v(div2n) v(div4p) v(div4n)")
    first_freq, first_swing = next(iter(data_files))
    return f"""div first stage swing sweep, corner {corner.name}
{corner.includes()}
.options method=trap

vdd vdd 0 {corner.vdd}
{bias_block(corner, "vdd")}

* TANK
{tank_source(first_freq, first_swing, common)}

* FIRST STAGE AND ITS LOADS
xdiv1 vdd 0 ckp ckn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
xc2c vdd 0 div4p div4n div4 ib_c2c fc_cml2cmos
{wire_loads(BIAS_NETS + ("div2p", "div2n", "div4p", "div4n", "div4"))}

.control
set num_threads=1
save v(ckp) v(ckn) v(div2p) v(div2n) v(div4p) v(div4n)
{chr(10).join(runs)}
.endc
.end
"""


def tank_deck(corner, band, vctrl, name, support):
    return f"""div tank swing, band {band} vctrl {vctrl:.4f}, corner {corner.name}
{corner.includes()}
{support}
.options method=trap

{vco.oscillator(corner, band)}
vctrl_src vctrl_src 0 {vctrl:.4f}
rctrl_src vctrl_src vctrl {vco.SOURCE_OHMS}

.control
set num_threads=1
save v(tankp) v(tankn) i(vcore)
tran 1p {vco.STOP:.4e} 0 {vco.TMAX:.4e}
wrdata {name}.txt v(tankp) v(tankn) i(vcore)
.endc
.end
"""


def settled_swing(wave, start, stop, vdd, name):
    """Frequency, least peak differential swing and mean common mode of a settled tank."""
    freq, _, _, _ = vco.settled_tone(wave, start, stop, vdd, name)
    time = wave["time"]
    tank = wave["tankp"] - wave["tankn"]
    edges = fcmeas.crossings(time, tank, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    peaks = []
    for first, last in zip(edges[:-1], edges[1:]):
        cycle = tank[(time >= first) & (time < last)]
        peaks.append(0.5 * (cycle.max() - cycle.min()))
    common = fcmeas.average(time, 0.5 * (wave["tankp"] + wave["tankn"]), edges[0], edges[-1])
    return freq, float(min(peaks)), common


def clamp_vmid(corner, support):
    text = vco.vmid_deck(corner)
    if corner.includes() not in text:
        raise fcmeas.MeasureError("vmid: the deck does not include the corner")
    text = text.replace(corner.includes(), f"{corner.includes()}\n{support}", 1)
    log = fcmeas.run_ngspice(text, corner.folder, "vmid")
    figures = fcmeas.read_figures(log, ["vmid_v", "vctrl_v"])
    if not 0.2 * corner.vdd < figures["vmid_v"] < 0.8 * corner.vdd:
        raise fcmeas.MeasureError(f"vmid: {figures['vmid_v']:.3f} V is no midpoint")
    return figures["vmid_v"]


def tank_swing(corner, band, vctrl, support):
    name = f"tank_b{band:02d}"
    wave = vco.run_at(corner, tank_deck(corner, band, vctrl, name, support), name, corner.temp)
    return settled_swing(wave, vco.SETTLE, vco.STOP, corner.vdd, name)


def drive_point(tanks):
    """The least tank swing with its common mode, and the largest swing, from
    {band: (frequency, swing, common mode)}."""
    if not tanks:
        raise fcmeas.MeasureError("no tank runs")
    _, drive, common = min(tanks.values(), key=lambda tank: tank[1])
    return drive, common, max(tank[1] for tank in tanks.values())


def sweep_swings(drive, high):
    """Swings of the sensitivity sweep, largest first: the tank's own two ends, then SWEEP."""
    if not 0 < drive <= high:
        raise fcmeas.MeasureError(f"tank swings {drive:.3f} and {high:.3f} V are unusable")
    return sorted({round(high, 4), round(drive, 4), *SWEEP}, reverse=True)


def whole_cycles(start, stop, freq):
    return start, start + np.floor((stop - start) * freq) / freq


def measure_chain(corner, freq, data):
    columns = list(MAIN_PROBES) + [f"i_{name}" for name in SUPPLIES]
    wave = fcmeas.read_wrdata(data, columns)
    time = wave["time"]
    late = time >= SETTLE
    vdd = corner.vdd

    tank = wave["ckp"] - wave["ckn"]
    fin = fcmeas.frequency(fcmeas.crossings(time[late], tank[late], 0.0, "rise"))
    fb_rise = fcmeas.crossings(time[late], wave["fb"][late], vdd / 2, "rise")
    fb_fall = fcmeas.crossings(time[late], wave["fb"][late], vdd / 2, "fall")
    ratio = fin / fcmeas.frequency(fb_rise)
    duty = fcmeas.duty_cycle(fb_rise, fb_fall)
    rise = fcmeas.transition_times(time[late], wave["fb"][late], 0.1 * vdd, 0.9 * vdd, "rise")
    c2c_rise = fcmeas.crossings(time[late], wave["div4"][late], vdd / 2, "rise")
    c2c_fall = fcmeas.crossings(time[late], wave["div4"][late], vdd / 2, "fall")
    c2c_duty = fcmeas.duty_cycle(c2c_rise, c2c_fall)

    # input admittance of each tank node, from the drop across the source resistor
    start, stop = whole_cycles(SETTLE, time[-1], freq)
    caps = []
    for side in ("p", "n"):
        node = wave[f"ck{side}"]
        current = (wave[f"src{side}"] - node) / SOURCE_OHMS
        admittance = fcmeas.phasor(time, current, freq, start, stop) \
            / fcmeas.phasor(time, node, freq, start, stop)
        caps.append(admittance.imag / (2 * np.pi * freq))
    swing = np.max(np.abs(tank[late]))

    start, stop = fb_rise[0], fb_rise[-1]
    power = {name: -vdd * fcmeas.average(time, wave[f"i_{name}"], start, stop) for name in SUPPLIES}
    return {
        "ratio": ratio,
        "duty": 100 * duty,
        "rise": 1e12 * float(np.max(rise)),
        "c2c_duty": 100 * c2c_duty,
        "cap": 1e15 * max(caps),
        "swing": 1e3 * swing,
        "cml": 1e3 * (power["div1"] + power["div2"]),
        "cmos": 1e3 * (power["c2c"] + power["tspc"]),
    }


def divides(data, freq):
    wave = fcmeas.read_wrdata(data, ["ckp", "ckn", "div2p", "div2n", "div4p", "div4n"])
    time = wave["time"]
    late = time >= SWEEP_SETTLE
    swing = float(np.max(np.abs(wave["ckp"][late] - wave["ckn"][late])))
    for stage, ratio in (("div2", 2), ("div4", 4)):
        output = wave[f"{stage}p"][late] - wave[f"{stage}n"][late]
        edges = fcmeas.crossings(time[late], output, 0.0, "rise")
        if edges.size < 3 or np.ptp(output) < 0.2:
            return False, swing
        if abs(fcmeas.frequency(edges) * ratio / freq - 1) > 1e-3:
            return False, swing
    return True, swing


def main():
    corner = fcbench.Corner()
    folder = corner.folder
    support = pump.support_includes(corner.netlist, cells=TANK_CELLS)
    for line in support.splitlines():
        with open(line.split(maxsplit=1)[1]) as handle:
            for summary in fcbench.netlist_summary(handle.read()):
                print(summary)

    # TANK SWING AT THE CORNER
    vmid = clamp_vmid(corner, support)
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(2)) as pool:
        tanks = dict(zip(TANK_BANDS, pool.map(
            lambda band: tank_swing(corner, band, vmid, support), TANK_BANDS)))
    drive, common, high = drive_point(tanks)

    # RATIO AT THE LEAST SWING, SENSITIVITY FROM THE LARGEST DOWN
    chain_data = {freq: f"{folder}/chain_{freq / 1e9:g}.txt" for freq in FREQUENCIES}
    swings = sweep_swings(drive, high)
    sweep_data = {(freq, swing): f"{folder}/sweep_{freq / 1e9:g}_{swing:g}.txt"
                  for freq in SWEEP_FREQUENCIES for swing in swings}

    jobs = [(chain_deck(corner, freq, data, drive, common), f"chain_{freq / 1e9:g}")
            for freq, data in chain_data.items()]
    jobs.append((sweep_deck(corner, sweep_data, common), "sweep"))
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(3)) as pool:
        runs = [pool.submit(fcmeas.run_ngspice, deck, folder, name, 10) for deck, name in jobs]
        for run in runs:
            run.result()

    results = {freq: measure_chain(corner, freq, data) for freq, data in chain_data.items()}
    ratios = np.array([result["ratio"] for result in results.values()])
    duties = np.array([result["duty"] for result in results.values()])
    c2c_duties = np.array([result["c2c_duty"] for result in results.values()])
    typical = results[4.0e9]

    # least swing that divides at both ends of the band, every larger swing dividing too
    least = None
    for swing in swings:
        outcomes = [divides(sweep_data[(freq, swing)], freq) for freq in SWEEP_FREQUENCIES]
        if not all(ok for ok, _ in outcomes):
            break
        least = min(node for _, node in outcomes)
    if least is None:
        raise fcmeas.MeasureError(f"the first stage does not divide at {swings[0]:.3f} V, "
                                  "the tank's own swing")

    print(f"vmid_v = {vmid:.4f}")
    for band, (freq, swing, level) in tanks.items():
        print(f"tank_b{band:02d}_ghz = {freq / 1e9:.4f}")
        print(f"tank_b{band:02d}_peak_mv = {1e3 * swing:.1f}")
        print(f"tank_b{band:02d}_common_v = {level:.4f}")
    print(f"drive_peak_mv = {1e3 * drive:.1f}")
    print(f"ratio = {32 + fcmeas.worst(ratios - 32):.6f}")
    print(f"fb_duty_pct = {50 + fcmeas.worst(duties - 50):.3f}")
    print(f"fb_rise_ps = {max(result['rise'] for result in results.values()):.2f}")
    print(f"c2c_duty_pct = {50 + fcmeas.worst(c2c_duties - 50):.2f}")
    print(f"input_cap_ff = {max(result['cap'] for result in results.values()):.2f}")
    print(f"tank_swing_mv = {min(result['swing'] for result in results.values()):.1f}")
    print(f"min_swing_mv = {1e3 * least:.1f}")
    print(f"power_mw = {typical['cml'] + typical['cmos']:.3f}")
    print(f"cml_power_mw = {typical['cml']:.3f}")
    print(f"cmos_power_mw = {typical['cmos']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"div: {exc}", file=sys.stderr)
        sys.exit(1)
