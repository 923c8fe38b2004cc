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
# The prescaler stops dividing between 0.35 and 0.5 V, so smaller swings are not run.
SWEEP = (0.8, 0.6, 0.5, 0.4, 0.3)
SWEEP_FREQUENCIES = (3.6e9, 4.4e9)
SOURCE_OHMS = 150
TMAX = 5e-12
# The modulus steps and the sweep only count cycles. At tt a 20 ps step gave the same counts as
# 5 ps with every fb period within 0.1 ps, at a third of the CPU time (outside CI).
COUNT_TMAX = 20e-12
RESET_RELEASE = 3e-9
SETTLE = 12e-9
STOP = 40e-9                  # three fb periods after the settle
SWEEP_SETTLE = 8e-9
SWEEP_STOP = 16e-9
SUPPLIES = ("pre", "c2c", "count")
MAIN_PROBES = ("srcp", "ckp", "srcn", "ckn", "pck", "fb")
INTEGER = 32

# MODULUS STEPS
# Every modulus and the steps between the ends both ways at 4.1 GHz, at every corner, and a de
# Bruijn sequence of order two (every ordered pair of moduli) at tt. The logic on fb changes P and S this long
# after fb rises, and the counter loads them at its next terminal count.
FRAC_FREQ = 4.1e9
MODULI = tuple(range(28, 37))
STEPS = (28, 36, 28, 29, 30, 31, 32, 33, 34, 35, 36)
# mc rises and falls every period at the prescaler's top frequency, for the mc loop's slack
FAST_FREQ = 4.4e9
FAST_STEPS = (33, 35, 29, 31, 34)
LOGIC_DELAY = 0.3e-9
LOGIC_EDGE = 100e-12
LEAD_PERIODS = 2              # integer periods after the reset before the sequence
TAIL = 2e-9
PROBE_STOP = 6e-9             # after the release, for the first fb edge
# The prescaler's mc latch is open while A is low and closes on A's rising edge, the one that
# starts the output cycle after the next pck edge.
MC_PROBES = ("prep", "pren", "pck", "mc", "fb", "xpre.ap", "xpre.an")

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


def divider(supplies, rst="rst", modulus=None):
    """Prescaler, CML-to-CMOS and counter on their own supplies, with fc_pll's wire loads on the
    nets between them; P and S tied to modulus, or left to the deck's own sources."""
    pre, c2c, count = supplies
    lines = [f"xpre {pre} 0 ckp ckn mc prep pren ib_div1 ib_div2 fc_dmp45",
             f"xc2c {c2c} 0 prep pren pck ib_c2c fc_cml2cmos",
             f"xcount {count} 0 pck {rst} {fcbench.bus_nodes('p', 4)} {fcbench.bus_nodes('s', 2)} "
             f"fb mc tap250 fc_pscount",
             wire_loads(("prep", "pren", "pck", "mc", *PS_NETS))]
    if modulus is not None:
        program, swallow = split(modulus)
        lines += [fcbench.levels("p", program, 4, "{vdd}"), fcbench.levels("s", swallow, 2, "{vdd}")]
    return "\n".join(lines)


PS_NETS = tuple(f"p{bit}" for bit in range(4)) + tuple(f"s{bit}" for bit in range(2))


def split(modulus):
    """P and S of a modulus, N = 4P + S, with S from 0 to 3."""
    if modulus not in MODULI:
        raise fcmeas.MeasureError(f"modulus {modulus} is outside 28-36")
    return modulus // 4, modulus % 4


def de_bruijn(symbols, order=2):
    """A de Bruijn sequence over symbols, opened out so that every ordered run of order symbols
    appears once."""
    count = len(symbols)
    word = [0] * count * order
    sequence = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(word[1:p + 1])
        else:
            word[t] = word[t - p]
            extend(t + 1, p)
            for value in range(word[t - p] + 1, count):
                word[t] = value
                extend(t + 1, t)

    extend(1, 1)
    sequence += sequence[:order - 1]
    return tuple(symbols[index] for index in sequence)


def modulus_sources(moduli, times, vdd):
    """PWL sources on P and S: moduli[0] from the start, then moduli[k] from times[k - 1]."""
    lines = []
    for name, width, part in (("p", 4, 0), ("s", 2, 1)):
        for bit in range(width):
            values = [(split(modulus)[part] >> bit) & 1 for modulus in moduli]
            points = [f"0 {vdd * values[0]:g}"]
            for time, before, after in zip(times, values, values[1:]):
                if before != after:
                    points.append(f"{time:.6e} {vdd * before:g} {time + LOGIC_EDGE:.6e} "
                                  f"{vdd * after:g}")
            wave = f"pwl({' '.join(points)})" if len(points) > 1 else f"{vdd * values[0]:g}"
            lines.append(f"v{name}{bit}_src {name}{bit}_src 0 {wave}")
            lines.append(f"r{name}{bit}_src {name}{bit}_src {name}{bit} 1k")
    return "\n".join(lines)


def chain_deck(corner, freq, data, swing=SWING, common=None, moduli=None, times=(), stop=STOP,
               probes=MAIN_PROBES, tmax=TMAX):
    vdd = corner.vdd
    supplies = "\n".join(f"vdd_{name} vdd_{name} 0 {vdd}" for name in SUPPLIES + ("bias", "load"))
    currents = " ".join(f"i(vdd_{name})" for name in SUPPLIES)
    saved = " ".join(f"v({node})" for node in probes)
    if moduli is None:
        title = f"div chain at {freq / 1e9:g} GHz, corner {corner.name}"
        sources = divider([f"vdd_{name}" for name in SUPPLIES], modulus=INTEGER)
    else:
        title = f"div modulus steps at {freq / 1e9:g} GHz, corner {corner.name}"
        sources = (divider([f"vdd_{name}" for name in SUPPLIES]) + "\n"
                   + modulus_sources(moduli, times, vdd))
    return f"""{title}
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
{sources}

* LOADS
{wire_loads(BIAS_NETS + (("div_rst", "rst"), "fb", "tap250"))}
{twin_load("vdd_load")}
{inverter_load("logic", "tap250", "vdd_load")}

.control
set num_threads=1
save {saved} {currents}
tran 1p {stop:.4e} 0 {tmax:.1e}
wrdata {data} {saved} {currents}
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
                    f"tran 1p {SWEEP_STOP:.4e} 0 {COUNT_TMAX:.1e}\n"
                    f"wrdata {data} v(ckp) v(ckn) v(prep) v(pren)")
    first_freq, first_swing = next(iter(data_files))
    return f"""div prescaler swing sweep, corner {corner.name}
{corner.includes()}
.options method=trap

vdd vdd 0 {corner.vdd}
{bias_block(corner, "vdd")}

* TANK
{tank_source(first_freq, first_swing, common)}

* PRESCALER DIVIDING BY FOUR AND ITS LOAD
vmc_src mc_src 0 0
rmc_src mc_src mc 1k
xpre vdd 0 ckp ckn mc prep pren ib_div1 ib_div2 fc_dmp45
xc2c vdd 0 prep pren pck ib_c2c fc_cml2cmos
{wire_loads(BIAS_NETS + ("prep", "pren", "pck", "mc"))}

.control
set num_threads=1
save v(ckp) v(ckn) v(prep) v(pren)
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
    pck_rise = fcmeas.crossings(time[late], wave["pck"][late], vdd / 2, "rise")
    pck_fall = fcmeas.crossings(time[late], wave["pck"][late], vdd / 2, "fall")
    pck_duty = fcmeas.duty_cycle(pck_rise, pck_fall)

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
        "pck_duty": 100 * pck_duty,
        "cap": 1e15 * max(caps),
        "swing": 1e3 * swing,
        "cml": 1e3 * power["pre"],
        "cmos": 1e3 * (power["c2c"] + power["count"]),
    }


def divides(data, freq):
    wave = fcmeas.read_wrdata(data, ["ckp", "ckn", "prep", "pren"])
    time = wave["time"]
    late = time >= SWEEP_SETTLE
    swing = float(np.max(np.abs(wave["ckp"][late] - wave["ckn"][late])))
    output = wave["prep"][late] - wave["pren"][late]
    edges = fcmeas.crossings(time[late], output, 0.0, "rise")
    if edges.size < 3 or np.ptp(output) < 0.2:
        return False, swing
    if abs(fcmeas.frequency(edges) * 4 / freq - 1) > 1e-3:
        return False, swing
    return True, swing


# MODULUS STEPS

def first_fb(corner, freq, swing, common, name):
    """The first fb rise after the reset, from the step deck cut short."""
    data = os.path.join(corner.folder, f"{name}_probe.txt")
    deck = chain_deck(corner, freq, data, swing, common, moduli=(INTEGER,), times=(),
                      stop=RESET_RELEASE + PROBE_STOP, probes=("fb",), tmax=COUNT_TMAX)
    fcmeas.run_ngspice(deck, corner.folder, f"{name}_probe", 10)
    wave = fcmeas.read_wrdata(data, ["fb"] + [f"i_{supply}" for supply in SUPPLIES])
    rises = fcmeas.crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE]
    if rises.size == 0:
        raise fcmeas.MeasureError(f"{name}: no fb edge within {PROBE_STOP * 1e9:g} ns of the reset")
    return float(rises[0])


def step_plan(sequence, first, freq):
    """Moduli in the order the counter loads them and the instants the logic changes them:
    LEAD_PERIODS integer periods, then the sequence, one change LOGIC_DELAY after each fb rise
    predicted from the first one."""
    moduli = (INTEGER,) * LEAD_PERIODS + tuple(sequence)
    rises = first + np.concatenate(([0.0], np.cumsum(moduli))) / freq
    times = tuple(float(rise) + LOGIC_DELAY for rise in rises[:len(moduli) - 1])
    return moduli, times, float(rises[-1])


def period_cycles(wave, vdd):
    """Oscillator cycles in each fb period."""
    time = wave["time"]
    tank = fcmeas.crossings(time, wave["ckp"] - wave["ckn"], 0.0, "rise")
    rises = fcmeas.crossings(time, wave["fb"], vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE]
    counts = np.searchsorted(tank, rises[1:]) - np.searchsorted(tank, rises[:-1])
    return rises, counts.astype(int)


def wrong_cycles(moduli, counts):
    """fb periods that do not hold the modulus loaded at their start, with every period the
    sequence asked for and did not get counted as wrong."""
    wrong = [index for index, modulus in enumerate(moduli)
             if index >= len(counts) or counts[index] != modulus]
    return len(wrong), wrong


def step_run(corner, sequence, freq, swing, common, name):
    first = first_fb(corner, freq, swing, common, name)
    moduli, times, last = step_plan(sequence, first, freq)
    data = os.path.join(corner.folder, f"{name}.txt")
    deck = chain_deck(corner, freq, data, swing, common, moduli=moduli, times=times,
                      stop=last + TAIL, probes=("ckp", "ckn", *MC_PROBES), tmax=COUNT_TMAX)
    fcmeas.run_ngspice(deck, corner.folder, name, 30)
    wave = fcmeas.read_wrdata(data, ["ckp", "ckn", *MC_PROBES]
                              + [f"i_{supply}" for supply in SUPPLIES])
    rises, counts = period_cycles(wave, corner.vdd)
    wrong, where = wrong_cycles(moduli, counts)
    return {"moduli": moduli, "counts": counts, "wrong": wrong, "where": where,
            "slack": mc_slack(wave, corner.vdd, last)}


def mc_slack(wave, vdd, last):
    """Least time from mc crossing vdd/2 at the prescaler to the closing edge of its retiming
    latch that must take it: the last rise of A before the output edge that follows the pck
    edge which launched mc, for each mc edge in the sequence's own periods (before last)."""
    time = wave["time"]
    moves = np.sort(np.concatenate([fcmeas.crossings(time, wave["mc"], vdd / 2, sense)
                                    for sense in ("rise", "fall")]))
    moves = moves[(moves > RESET_RELEASE) & (moves < last)]
    if moves.size == 0:
        raise fcmeas.MeasureError("mc slack: mc never moves")
    launches = fcmeas.crossings(time, wave["pck"], vdd / 2, "rise")
    outputs = fcmeas.crossings(time, wave["prep"] - wave["pren"], 0.0, "rise")
    closes = fcmeas.crossings(time, wave["xpre.ap"] - wave["xpre.an"], 0.0, "rise")
    slacks = []
    for move in moves:
        launch = launches[launches < move]
        if launch.size == 0:
            raise fcmeas.MeasureError(f"mc slack: no pck edge before mc at {move:.4e} s")
        output = outputs[outputs > launch[-1]]
        if output.size == 0:
            raise fcmeas.MeasureError(f"mc slack: no output edge after {launch[-1]:.4e} s")
        close = closes[closes < output[0]]
        slacks.append(close[-1] - move)
    return float(min(slacks))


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

    # RATIO AT THE LEAST SWING, SENSITIVITY FROM THE LARGEST DOWN, MODULUS STEPS
    chain_data = {freq: f"{folder}/chain_{freq / 1e9:g}.txt" for freq in FREQUENCIES}
    swings = sweep_swings(drive, high)
    sweep_data = {(freq, swing): f"{folder}/sweep_{freq / 1e9:g}_{swing:g}.txt"
                  for freq in SWEEP_FREQUENCIES for swing in swings}
    sequences = {"steps": (STEPS, FRAC_FREQ), "fast": (FAST_STEPS, FAST_FREQ)}
    if corner.name == "tt":
        sequences["de_bruijn"] = (de_bruijn(MODULI), FRAC_FREQ)

    jobs = [(chain_deck(corner, freq, data, drive, common), f"chain_{freq / 1e9:g}")
            for freq, data in chain_data.items()]
    jobs.append((sweep_deck(corner, sweep_data, common), "sweep"))
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(4)) as pool:
        steps = {name: pool.submit(step_run, corner, sequence, freq, drive, common, name)
                 for name, (sequence, freq) in sequences.items()}
        runs = [pool.submit(fcmeas.run_ngspice, deck, folder, name, 10) for deck, name in jobs]
        for run in runs:
            run.result()
        steps = {name: job.result() for name, job in steps.items()}

    results = {freq: measure_chain(corner, freq, data) for freq, data in chain_data.items()}
    ratios = np.array([result["ratio"] for result in results.values()])
    duties = np.array([result["duty"] for result in results.values()])
    pck_duties = np.array([result["pck_duty"] for result in results.values()])
    typical = results[4.0e9]

    # least swing that divides at both ends of the band, every larger swing dividing too
    least = None
    for swing in swings:
        outcomes = [divides(sweep_data[(freq, swing)], freq) for freq in SWEEP_FREQUENCIES]
        if not all(ok for ok, _ in outcomes):
            break
        least = min(node for _, node in outcomes)
    if least is None:
        raise fcmeas.MeasureError(f"the prescaler does not divide at {swings[0]:.3f} V, "
                                  "the tank's own swing")

    for name, step in steps.items():
        print(f"# {name}: moduli {' '.join(str(each) for each in step['moduli'])}")
        print(f"# {name}: counted {' '.join(str(each) for each in step['counts'])}")
        if step["wrong"]:
            print(f"# {name}: wrong periods {step['where']}")

    print(f"vmid_v = {vmid:.4f}")
    for band, (freq, swing, level) in tanks.items():
        print(f"tank_b{band:02d}_ghz = {freq / 1e9:.4f}")
        print(f"tank_b{band:02d}_peak_mv = {1e3 * swing:.1f}")
        print(f"tank_b{band:02d}_common_v = {level:.4f}")
    print(f"drive_peak_mv = {1e3 * drive:.1f}")
    print(f"ratio = {INTEGER + fcmeas.worst(ratios - INTEGER):.6f}")
    print(f"fb_duty_pct = {50 + fcmeas.worst(duties - 50):.3f}")
    print(f"fb_rise_ps = {max(result['rise'] for result in results.values()):.2f}")
    print(f"pck_duty_pct = {50 + fcmeas.worst(pck_duties - 50):.2f}")
    print(f"input_cap_ff = {max(result['cap'] for result in results.values()):.2f}")
    print(f"tank_swing_mv = {min(result['swing'] for result in results.values()):.1f}")
    print(f"min_swing_mv = {1e3 * least:.1f}")
    print(f"power_mw = {typical['cml'] + typical['cmos']:.3f}")
    print(f"cml_power_mw = {typical['cml']:.3f}")
    print(f"cmos_power_mw = {typical['cmos']:.3f}")
    for name, step in steps.items():
        print(f"{name}_periods = {len(step['moduli'])}")
        print(f"{name}_wrong = {step['wrong']}")
        print(f"{name}_mc_slack_ps = {step['slack'] * 1e12:.1f}")
    print(f"frac_wrong_cycles = {sum(step['wrong'] for step in steps.values())}")
    print(f"mc_slack_ps = {min(step['slack'] for step in steps.values()) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"div: {exc}", file=sys.stderr)
        sys.exit(1)
