#!/usr/bin/env python3
import concurrent.futures
import os
import re
import sys

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import fcbench  # noqa: E402
import fcbudget  # noqa: E402
import fcloop  # noqa: E402
import fcmeas  # noqa: E402
import div  # noqa: E402
import pfdcp  # noqa: E402
import pll  # noqa: E402
import vco  # noqa: E402

JOBS = fcbench.jobs(2)
F_REF = fcbench.REF_HZ
F_OUT = fcbench.F_TARGET
BAND = (1e4, 40e6)
OFFSETS = np.geomspace(BAND[0], BAND[1], 73)
REPORT = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}

# LOCK POINT
SEARCH_BITS = (8, 4, 2, 1)
STAIR_POINTS = 3                   # table points nearest the expected lock voltage
KVCO_GUESS = 140e6                 # Hz/V, places the staircase only

# PUMP NOISE
# The sweep reaches 20 GHz, several times the switching window's first null (5 to 7 GHz), so
# the harmonics that fold most of the white noise into the band are all counted.
PUMP_NOISE = (1e3, 2e10, 20)       # start, stop, points a decade

# EDGE NOISE
EDGE_NOISE = (1e4, 1e11, 10)
RAMP_TIME = 10e-6                  # slow enough for every node to follow as in DC
RAMP_POINTS = 120
# The second edge pair is read, since the first finds the flip-flops' precharged nodes at vdd
# rather than kicked above it as in every later cycle.
CLOCK_FIRST = 1e-9
PFD_STOP = CLOCK_FIRST + 1 / F_REF + 2e-9
PFD_TMAX = 20e-12
DIV_STOP = 15.3e-9
DIV_TMAX = 5e-12

# Stages of each timing path, from the input edge to the edge that times the pump: the node
# or differential pair that switches, its sense, the input swept to put it at its switching
# point, and the other inputs of its drivers, held at their values at that instant. Each path
# starts in its receiver, whose stages are a share of their own.
def receiver_stages(instance, pin, output):
    return [(f"{instance}.s1p,{instance}.s1n", "rise", pin, ()),
            (f"{instance}.s2p,{instance}.s2n", "rise", f"{instance}.s1p", (f"{instance}.s1n",)),
            (f"{instance}.s3p,{instance}.s3n", "rise", f"{instance}.s2p", (f"{instance}.s2n",)),
            (f"{instance}.mid", "rise", f"{instance}.s3p", (f"{instance}.s3n",)),
            (f"{instance}.midb", "fall", f"{instance}.mid", ()),
            (output, "rise", f"{instance}.midb", ())]


RECEIVER_STAGES = 6
RECEIVER_SHARES = {"ref": "refbuf", "fb": "fbbuf"}
PFD_STAGES = {
    "ref": [*receiver_stages("xrefbuf", "ref", "refin"),
            ("xpfd.refn", "fall", "refin", ()),
            ("xpfd.refi", "rise", "xpfd.refn", ()),
            ("xpfd.yu", "fall", "xpfd.refi", ("xpfd.xu", "xpfd.qu")),
            ("xpfd.ue", "rise", "xpfd.yu", ("xpfd.uc",)),
            ("upb", "fall", "xpfd.ue", ())],
    "fb": [*receiver_stages("xfbbuf", "fb", "fbin"),
           ("xpfd.fbn", "fall", "fbin", ()),
           ("xpfd.fbi", "rise", "xpfd.fbn", ()),
           ("xpfd.yd", "fall", "xpfd.fbi", ("xpfd.xd", "xpfd.qd")),
           ("xpfd.qd", "rise", "xpfd.yd", ()),
           ("xpfd.dc", "fall", "xpfd.qd", ("xpfd.de",)),
           ("dn", "rise", "xpfd.dc", ())],
}
PFD_PINS = ("ref_src", "fb_src")
# Reference and feedback switch together in lock. Each path is held with the other input low,
# since at that instant the reset has not yet fired. The reference's edge is the slowest the
# receiver takes (20-80 %), where its noise weighs most.
REF_EDGE = pfdcp.REF_EDGES[-1]
PFD_QUIET = {"ref": {"fb_src": 0.0}, "fb": {"ref_src": 0.0}}
DIV_STAGES = [
    ("div2p,div2n", "either", "xdiv1.mp", ("xdiv1.mn", "xdiv1.gp", "xdiv1.gn")),
    ("div4p,div4n", "either", "xdiv2.mp", ("xdiv2.mn", "xdiv2.gp", "xdiv2.gn")),
    ("xc2c.drainp", "fall", "div4p", ("div4n",)),
    ("xc2c.mid", "rise", "xc2c.drainp", ("xc2c.mirr",)),
    ("xc2c.midb", "fall", "xc2c.mid", ()),
    ("div4", "rise", "xc2c.midb", ()),
    ("xtspc.ya", "fall", "div4", ("xtspc.xa",)),
    ("xtspc.qa", "rise", "xtspc.ya", ("div4",)),
    ("xtspc.yb", "fall", "xtspc.qa", ("xtspc.xb",)),
    ("xtspc.qb", "rise", "xtspc.yb", ("xtspc.qa",)),
    ("xtspc.yc", "fall", "xtspc.qb", ("xtspc.xc",)),
    ("xtspc.qc", "rise", "xtspc.yc", ("xtspc.qb",)),
    ("xtspc.fbb", "fall", "xtspc.qc", ()),
    ("fb", "rise", "xtspc.fbb", ()),
]
# The CML stages divide by running free when their clock stops, and at ff the TSPC stages run
# free on leakage with their clock held high. Every stage deck therefore also holds both CML
# masters' outputs and each TSPC stage's first node, which opens their loops.
DIV_PINS = ("srcp", "srcn", "rst_src", "xdiv1.mp", "xdiv1.mn", "xdiv2.mp", "xdiv2.mn",
            "xtspc.xa", "xtspc.xb", "xtspc.xc")
CML_STAGES = 2

# OUTPUT BUFFER
# The outp path from the tank's rising edge: the CML stage's output that chain p takes, the
# self-biased inverter, the stage the keepers pull, and the output stage.
OUTBUF_STAGES = [
    ("xbuf.cmln", "fall", "tankp", ("tankn",)),
    ("xbuf.s1_p", "rise", "xbuf.in_p", ()),
    ("xbuf.s2_p", "fall", "xbuf.s1_p", ("xbuf.s2_n",)),
    ("outp", "rise", "xbuf.s2_p", ()),
]
OUTBUF_PINS = ("tankp", "tankn")


# DECK PIECES

def held(name, node, value):
    return f"v{name} {node} 0 dc {value:.6f}"


def noise_lines(output, source, sweep, name):
    start, stop, points = sweep
    return (f"noise v({output}) {source} dec {points} {start:g} {stop:g}\n"
            f"setplot previous\n"
            f"wrdata {name}.txt onoise_spectrum")


def loads(*nets):
    """fc_pll's wire load of each net, given as a name or as (net, node in the deck)."""
    lines = []
    for net in nets:
        net, node = (net, net) if isinstance(net, str) else net
        lines.append(fcbench.wire_load(net, node))
    return "\n".join(lines)


CODE_NETS = tuple(f"code{bit}" for bit in range(6))
PUMP_NETS = ("up", "upb", "dn", "dnb")
BAND_NETS = tuple(f"band{bit}" for bit in range(4))


def tank_loads(nodes=("ckp", "ckn")):
    """fc_vco's own wire loads of tankp and tankn, put on the nodes that stand for the tank."""
    path = os.path.join(fcbench.SCHEMATICS, "fc_vco.spice")
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing {path}")
    with open(path) as handle:
        body = fcbench.element_lines(handle.read()).get("fc_vco")
    if body is None:
        raise fcmeas.MeasureError(f"{path} holds no fc_vco")
    found = {words[1]: words[3] for words in (line.split() for line in body)
             if words[0].startswith("cw_")}
    lines = []
    for net, node in zip(("tankp", "tankn"), nodes):
        if net not in found:
            raise fcmeas.MeasureError(f"fc_vco has no wire load on {net}")
        lines.append(f"cw_{node} {node} 0 {found[net]}")
    return "\n".join(lines)


def read_noise(folder, name):
    data = fcmeas.read_wrdata(os.path.join(folder, f"{name}.txt"), ["density"])
    return data["time"], data["density"] ** 2


# LOCK POINT

def search_band(corner, vmid):
    """The band the sequencer's search keeps: four binary steps at vmid, then the final band
    against its neighbour across the target, the nearer kept."""
    runs = {}

    def freq(band):
        if band not in runs:
            runs[band] = vco.measure(corner, band, vmid)[0]
        return runs[band]

    band = 0
    for bit in SEARCH_BITS:
        if freq(band | bit) > F_OUT:
            band |= bit
    neighbour = band + 1 if freq(band) > F_OUT else band - 1
    if 0 <= neighbour < pll.BANDS:
        band = min((band, neighbour), key=lambda each: abs(freq(each) - F_OUT))
    return band, runs


def lock_point(corner, vmid):
    band, runs = search_band(corner, vmid)
    expected = vmid + (F_OUT - runs[band]) / KVCO_GUESS
    nearest = sorted(pll.TABLE_VCTRL, key=lambda point: abs(point - expected))[:STAIR_POINTS]
    points = tuple(sorted(nearest))
    stairs = vco.staircase(corner, band, points)
    freqs = [stairs[point][0] for point in points]
    vlock = fcloop.lock_point(points, freqs, F_OUT)
    kvco = fcloop.slope_at(points, freqs, vlock)

    # The staircase gives the peak-to-peak differential swing, and the divider's drive is
    # given as its peak.
    swing = 0.5 * float(np.interp(vlock, points, [stairs[point][2] for point in points]))
    return {"band": band, "vlock": vlock, "kvco": kvco, "swing": swing,
            "searched": sorted(runs)}


# PUMP

def pump_noise_deck(corner, code, vlock):
    vdd = corner.vdd
    return f"""pump output noise with both switches on at {vlock:.4f} V, code {code}, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{pll.bias(corner, code, ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp"])}

* PUMP WITH UP AND DOWN ON
xcp vdd 0 up upb dn dnb vcp ib_cp fc_cp
vsense vcp vctrl 0
vforce vctrl 0 dc {vlock:.5f} ac 1
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
* Reads the current through vsense as a voltage for .noise, 1 V/A.
hsense iout 0 vsense 1

* TOP-LEVEL WIRE LOADS
{loads("pd", "ib_cp", *PUMP_NETS, *CODE_NETS)}

* .noise needs the Sparse solver; the sign-off header asks for KLU.
.options sparse
.control
set num_threads=1
op
let inet = i(vsense)
echo "pump inet=$&inet"
{noise_lines("iout", "vforce", PUMP_NOISE, "pump_noise")}
.endc
.end
"""


def pump_current_deck(corner, code, vlock):
    vdd = corner.vdd
    return f"""pump up and down currents at {vlock:.4f} V, code {code}, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{pll.bias(corner, code, ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp"])}

* PUMP ON THE LOCK VOLTAGE
xcp vdd 0 up upb dn dnb vcp ib_cp fc_cp
vsense vcp vctrl 0
vforce vctrl 0 {vlock:.5f}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* TOP-LEVEL WIRE LOADS
{loads("pd", "ib_cp", *PUMP_NETS, *CODE_NETS)}

.control
set num_threads=1
op
let source = i(vsense)
set source = "$&source"
alter vup 0
alter vupb {vdd}
alter vdn {vdd}
alter vdnb 0
op
let sink = -i(vsense)
echo "pump up=$source down=$&sink"
.endc
.end
"""


def pump_current(corner, code, vlock):
    log = fcmeas.run_ngspice(pump_current_deck(corner, code, vlock), corner.folder, "pump_current",
                             minutes=5)
    currents = pll.echoed(log, "pump", ["up", "down"])[-1]
    if not (currents["up"] > 0 and currents["down"] > 0):
        raise fcmeas.MeasureError(f"pump: a current has the wrong sign {currents}")
    return 0.5 * (currents["up"] + currents["down"])


def pump_noise(corner, code, vlock):
    fcmeas.run_ngspice(pump_noise_deck(corner, code, vlock), corner.folder, "pump_noise", minutes=5)
    return read_noise(corner.folder, "pump_noise")


# PFD EDGES

def pfd_stage_base(corner, code, vlock):
    """PFD and its pump load on a held vctrl; the filter and the oscillator's input sit on
    vctrl alone and drop out once it is held."""
    # The dn limiter is disarmed. A stage held at its switching point can leave dn high with no
    # reference edge, which with the limiter armed is the lost-reference state, where the
    # limiter's self-clear has no DC solution (edge_fb_1 at ff found none within 2 min). In
    # lock the limiter's hold is low, as it is here.
    vdd = corner.vdd
    return f"""vdd vdd 0 {vdd}
{pll.bias(corner, code, ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp"],
          fcbench.RECEIVER_BIAS)}
{fcbench.receivers()}
xpfd vdd 0 en lock refin fbin up upb dn dnb fc_pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp fc_cp
vhold_vctrl vctrl 0 {vlock:.5f}
{fcbench.level("en", True, vdd)}
{fcbench.level("lock", False, vdd)}
rref_src ref_src ref {pll.CLOCK_OHMS}
rfb_src fb_src fb {pll.CLOCK_OHMS}

* TOP-LEVEL WIRE LOADS
{loads("ref", "fb", ("pfd_en", "en"), "lock", "pd", *vco.BIAS_NETS, *PUMP_NETS, *CODE_NETS)}"""


def pfd_deck(corner, code, vlock, nodes):
    vdd = corner.vdd
    stop = PFD_STOP
    clock = (f"pulse(0 {vdd} {CLOCK_FIRST:.6e} {pll.CLOCK_EDGE:g} {pll.CLOCK_EDGE:g} "
             f"{0.5 / F_REF - pll.CLOCK_EDGE:.6e} {1 / F_REF:.6e})")
    # ref's ramp is centred on fb's
    ramp = REF_EDGE / 0.6
    start = CLOCK_FIRST + pll.CLOCK_EDGE / 2 - ramp / 2
    reference = f"pulse(0 {vdd} {start:.6e} {ramp:g} {ramp:g} {0.5 / F_REF - ramp:.6e} {1 / F_REF:.6e})"
    return f"""pfd edges with reference and feedback in phase at {vlock:.4f} V, corner {corner.name}
{corner.includes()}

{pfdcp.bias_and_filter(corner, code)}
{fcbench.level("en", True, vdd)}

* CLOCKS IN PHASE
vref_src ref_src 0 {reference}
rref_src ref_src ref {pll.CLOCK_OHMS}
vfb_src fb_src 0 {clock}
rfb_src fb_src fb {pll.CLOCK_OHMS}

* TOP-LEVEL WIRE LOADS
* pfdcp's own piece loads the PFD's and the pump's nets, pd, clamp, the code and ib_cp and ib_vco.
{loads("ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", *BAND_NETS)}

.ic v(vctrl)={vlock:.5f} v(xvco.vtune)={vlock:.5f} v(xlpf.nz)=0
.options {pll.SPUR_OPTIONS}
.control
set num_threads=1
save {" ".join(f"v({node})" for node in nodes)}
tran 1p {stop:.6e} 0 {PFD_TMAX:g}
wrdata pfd_edges.txt {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""


def path_nodes(stages, pins=()):
    nodes = list(pins)
    for path in stages.values():
        for output, _, swept, others in path:
            for node in (*output.split(","), swept, *others):
                if node not in nodes:
                    nodes.append(node)
    return nodes


def pfd_edges(corner, code, vlock):
    nodes = path_nodes(PFD_STAGES, PFD_PINS)
    nodes += [node for node in ("up", "dn") if node not in nodes]
    fcmeas.run_ngspice(pfd_deck(corner, code, vlock, nodes), corner.folder, "pfd_edges", minutes=5)
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, "pfd_edges.txt"), nodes)
    width = pll.pulse_width(wave, corner.vdd, CLOCK_FIRST + 0.5 / F_REF, 1)
    return wave, width


# DIVIDER EDGES

def divider_base(corner, cml=True):
    """The chain and its loads. Without the CML stages, their outputs are left to the decks'
    own sources, as in the stage decks past the second stage, where they are held."""
    vdd = corner.vdd
    cml_lines = f"""xdiv1 vdd 0 ckp ckn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
rsrcp srcp ckp {div.SOURCE_OHMS}
rsrcn srcn ckn {div.SOURCE_OHMS}
{tank_loads()}
{loads("div2p", "div2n")}""" if cml else ""
    return f"""vdd vdd 0 {vdd}
{div.bias_block(corner, "vdd", twin=True)}

* DIVIDER
{cml_lines}
xc2c vdd 0 div4p div4n div4 ib_c2c fc_cml2cmos
xtspc vdd 0 div4 rst fb tap250 fc_tspc_div8
rrst_src rst_src rst 1k

* LOADS
{loads("div4p", "div4n", "div4", "fb", "tap250", ("div_rst", "rst"), "pd", *vco.BIAS_NETS,
       *CODE_NETS)}
{div.twin_load("vdd")}
{div.inverter_load("logic", "tap250", "vdd")}"""


def divider_deck(corner, nodes, swing):
    vdd = corner.vdd
    return f"""divider chain edges at {F_OUT / 1e9:g} GHz, corner {corner.name}
{corner.includes()}

{divider_base(corner)}

* TANK AND RESET
* A sine through the source resistance stands for the tank, at the peak differential swing
* of the oscillator at the lock point.
vsrcp srcp 0 sin({vdd / 2:g} {swing / 2:.5f} {F_OUT:.6e} 0 0 0)
vsrcn srcn 0 sin({vdd / 2:g} {-swing / 2:.5f} {F_OUT:.6e} 0 0 0)
vrst_src rst_src 0 pwl(0 {vdd} {div.RESET_RELEASE:.4e} {vdd} {div.RESET_RELEASE + 50e-12:.4e} 0)

.options method=trap
.control
set num_threads=1
save {" ".join(f"v({node})" for node in nodes)}
tran 1p {DIV_STOP:.4e} 0 {DIV_TMAX:g}
wrdata divider_edges.txt {" ".join(f"v({node})" for node in nodes)}
.endc
.end
"""


def divider_edges(corner, swing):
    nodes = path_nodes({"divider": DIV_STAGES}, DIV_PINS)
    nodes += [node for node in ("fb",) if node not in nodes]
    fcmeas.run_ngspice(divider_deck(corner, nodes, swing), corner.folder, "divider_edges",
                       minutes=5)
    return fcmeas.read_wrdata(os.path.join(corner.folder, "divider_edges.txt"), nodes)


# STAGE NOISE AT THE SWITCHING POINT

def signal(wave, output):
    names = output.split(",")
    return wave[names[0]] - wave[names[1]] if len(names) == 2 else wave[names[0]]


def stage_instants(wave, path, last_edge, vdd, pins, quiet=None):
    """Time, slope and held input values of every stage's switching instant along a path,
    walking back from the last stage's edge before last_edge. The pins' sources are held at
    their values at the same instant."""
    instants = []
    before = last_edge
    for output, sense, swept, others in reversed(path):
        trace = signal(wave, output)
        late = trace[wave["time"] >= 0.5 * wave["time"][-1]]
        level = 0.0 if "," in output else 0.5 * float(late.max() + late.min())
        swing = float(late.max() - late.min())
        senses = ("rise", "fall") if sense == "either" else (sense,)
        edges = np.concatenate([fcmeas.crossings(wave["time"], trace, level, each)
                                for each in senses])
        edges = np.sort(edges[edges <= before])
        if edges.size == 0:
            raise fcmeas.MeasureError(f"{output}: no {sense} edge before {before:.4e} s")
        instant = float(edges[-1])
        step = np.searchsorted(wave["time"], instant)
        window = slice(max(step - 2, 0), min(step + 2, wave["time"].size))
        slope = float(np.polyfit(wave["time"][window], trace[window], 1)[0])
        values = {node: float(np.interp(instant, wave["time"], wave[node]))
                  for node in (*pins, *others) if node != swept}
        values.update(quiet or {})
        instants.append({"output": output, "swept": swept, "time": instant, "slope": slope,
                         "held": values, "level": level, "swing": swing})
        before = instant
    return list(reversed(instants))


def stage_deck(corner, title, base, stage, name):
    vdd = corner.vdd
    lines = [held(f"hold{index}", node, value)
             for index, (node, value) in enumerate(stage["held"].items())]
    output = stage["output"]
    probe = (f"v({output.split(',')[0]}) - v({output.split(',')[1]})" if "," in output
             else f"v({output})")
    ramp = RAMP_TIME
    return f"""{title}
{corner.includes()}

{base}

* INPUTS HELD AT THE SWITCHING INSTANT
{chr(10).join(lines)}
* A slow ramp stands in for a DC sweep, which needs gmin stepping at every point under the
* sign-off run's simulator settings. vsweep is the noise input.
vsweep {stage["swept"]} ramp dc 0 ac 1
vramp ramp 0 pwl(0 0 {ramp:g} {vdd})

* Gear integration, because trap rings on the floating dynamic nodes over the ramp's long steps
* and needs some fifteen iterations a step. .noise needs the Sparse solver; the sign-off header
* asks for KLU.
.options method=gear sparse
.control
set num_threads=1
tran {ramp / RAMP_POINTS:g} {ramp:g}
let out = {probe}
meas tran crossing when out={stage["level"]:g}
let point = crossing / {ramp:g} * {vdd}
set held = "$&point"
echo "stage input=$held"
wrdata {name}_ramp.txt out
alter @vramp[pwl] = [ 0 $held {ramp:g} $held ]
{noise_lines(output, "vsweep", EDGE_NOISE, name)}
.endc
.end
"""


def continuous(out, level, swing, name):
    """The ramped output passes its switching level in steps under a quarter of its swing. A
    latch that flips over has no such point, and its noise there would mean nothing."""
    out = np.asarray(out, dtype=float)
    above = out >= level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    if steps.size == 0:
        raise fcmeas.MeasureError(f"{name}: the output never reaches {level:.3f} V")
    jump = float(np.max(np.abs(out[steps + 1] - out[steps])))
    if jump > 0.25 * swing:
        raise fcmeas.MeasureError(f"{name}: the output jumps {jump:.3f} V across {level:.3f} V, "
                                  f"so the stage has no switching point to hold")


def stage_jitter(corner, title, base, stage, name, rate=F_REF):
    log = fcmeas.run_ngspice(stage_deck(corner, title, base, stage, name), corner.folder, name,
                             minutes=2)
    pll.echoed(log, "stage", ["input"])
    ramp = fcmeas.read_wrdata(os.path.join(corner.folder, f"{name}_ramp.txt"), ["out"])
    continuous(ramp["out"], stage["level"], stage["swing"], name)
    freq, density = read_noise(corner.folder, name)
    sigma = fcbudget.edge_jitter(freq, density, stage["slope"], EDGE_NOISE[0], EDGE_NOISE[1])
    return sigma, fcbudget.aliased(freq, density, rate, OFFSETS) / stage["slope"] ** 2


def path_jitter(pool, corner, title, decks, label, rate=F_REF):
    """rms jitter and edge-time PSD of each stage, from a list of (base netlist, stage), the
    edge read once every 1/rate."""
    jobs = {f"{label}_{index}": pool.submit(stage_jitter, corner, title, base, stage,
                                            f"edge_{label}_{index}", rate)
            for index, (base, stage) in enumerate(decks)}
    return {name: job.result() for name, job in jobs.items()}


def without_cml(stage, wave):
    """A stage past the CML dividers, with their outputs held in their place."""
    stage = dict(stage)
    held = {node: value for node, value in stage["held"].items()
            if node not in ("srcp", "srcn") and not node.startswith("xdiv")}
    for node in ("div4p", "div4n"):
        if node != stage["swept"]:
            held.setdefault(node, float(np.interp(stage["time"], wave["time"], wave[node])))
    stage["held"] = held
    return stage


# OUTPUT BUFFER EDGES

def outbuf_base(corner):
    """The buffer alone on its bias, loaded as at the pins; the tank nodes are left to the
    stage decks' held sources."""
    vdd = corner.vdd
    return f"""vdd vdd 0 {vdd}
{pll.bias(corner, vco.TRIM_CODE, [net for net in vco.BIAS_NETS if net != "ib_buf"])}
xbuf vdd 0 tankp tankn pd outp outn ib_buf fc_outbuf
cload_p outp 0 {vco.OUTBUF_LOAD:g}
cload_n outn 0 {vco.OUTBUF_LOAD:g}

* TOP-LEVEL WIRE LOADS
{loads("outp", "outn", "pd", *vco.BIAS_NETS, *CODE_NETS)}"""


def outbuf_edges(corner, band, vlock):
    """Switching instants of the outp path from bench vco's output-clock deck at the lock
    point, walking back from the last rising edge of outp."""
    nodes = path_nodes({"outbuf": OUTBUF_STAGES}, OUTBUF_PINS)
    wave, _ = vco.outbuf_run(corner, band, vlock, nodes, "outbuf_edges")
    rises = fcmeas.crossings(wave["time"], wave["outp"], corner.vdd / 2, "rise")
    if rises.size == 0:
        raise fcmeas.MeasureError("outbuf: no rising edge on outp")
    return stage_instants(wave, OUTBUF_STAGES, rises[-1] + 1e-12, corner.vdd, OUTBUF_PINS)


# OSCILLATOR

def oscillator_noise(corner, band, vlock):
    try:
        import vconoise
    except ImportError as exc:
        raise fcmeas.MeasureError(f"oscillator noise: {exc}") from exc
    result = vconoise.oscillator_noise(corner, band, vlock, OFFSETS,
                                       os.path.join(corner.folder, "vconoise"))
    sources = result.get("sources") if isinstance(result, dict) else None
    if not sources:
        raise fcmeas.MeasureError("oscillator noise: no sources returned")
    for name, values in sources.items():
        values = np.asarray(values, dtype=float)
        if values.shape != OFFSETS.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
            raise fcmeas.MeasureError(f"oscillator noise: source {name} is not one L(f) an offset")
    return result


# REPORT

def plot(corner, shares, total, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, sphi in shares.items():
        axes.semilogx(OFFSETS, fcbudget.dbc(np.maximum(fcbudget.ssb_from_sphi(sphi), 1e-30)),
                      linewidth=1, label=name)
    axes.semilogx(OFFSETS, fcbudget.dbc(fcbudget.ssb_from_sphi(total)), color="k", linewidth=2,
                  label="total")
    axes.set_xlim(*BAND)
    low = fcbudget.dbc(fcbudget.ssb_from_sphi(total)).min() - 40
    axes.set_ylim(max(low, -180), fcbudget.dbc(fcbudget.ssb_from_sphi(total)).max() + 10)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"frond-clock closed-loop phase noise at {F_OUT / 1e9:g} GHz, corner "
                   f"{corner.name}\nestimate from device noise (.noise, ISF), not a noise transient",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def figure_name(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def main():
    corner = fcbench.Corner()
    vdd = corner.vdd
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        # LOOP AT THE CORNER
        filter_job = pool.submit(pll.filter_parts, corner, 32)
        string_job = pool.submit(pll.string_table, corner)
        comparator_job = pool.submit(pll.comparator_offset, corner)
        parts = filter_job.result()
        lock_job = pool.submit(lock_point, corner, parts["vmid"])
        r_table = string_job.result()
        replica_job = pool.submit(pll.replica_taus, corner, r_table)
        taus, _ = replica_job.result()
        charge_time = pll.replica_timing()[1]
        code = fcloop.sar_code(taus, vdd, vdd, comparator_job.result(), charge_time)
        lock = lock_job.result()
        band, vlock, kvco = lock["band"], lock["vlock"], lock["kvco"]
        divider_job = pool.submit(divider_edges, corner, lock["swing"])
        outbuf_job = pool.submit(outbuf_edges, corner, band, vlock)

        # SOURCES
        oscillator_job = pool.submit(oscillator_noise, corner, band, vlock)
        pump_noise_job = pool.submit(pump_noise, corner, code, vlock)
        pfd_job = pool.submit(pfd_edges, corner, code, vlock)
        pump_job = pool.submit(pump_current, corner, code, vlock)
        pfd_wave, t_reset = pfd_job.result()
        pfd_title = f"pfd stage at its switching point, corner {corner.name}"
        pfd_base_text = pfd_stage_base(corner, code, vlock)
        pfd_edges_noise = {}
        receiver_noise = {}
        for label, stages in PFD_STAGES.items():
            edge = pfd_wave["time"][-1]
            instants = stage_instants(pfd_wave, stages, edge, vdd, PFD_PINS, PFD_QUIET[label])
            decks = [(pfd_base_text, stage) for stage in instants]
            receiver = RECEIVER_SHARES[label]
            receiver_noise[receiver] = path_jitter(pool, corner, pfd_title,
                                                   decks[:RECEIVER_STAGES], receiver)
            pfd_edges_noise.update(path_jitter(pool, corner, pfd_title,
                                               decks[RECEIVER_STAGES:], label))
        div_wave = divider_job.result()
        fb_edges = fcmeas.crossings(div_wave["time"], div_wave["fb"], vdd / 2, "rise")
        if fb_edges.size == 0:
            raise fcmeas.MeasureError("divider: no feedback edge")
        instants = stage_instants(div_wave, DIV_STAGES, fb_edges[-1] + 1e-12, vdd, DIV_PINS)
        div_title = f"divider stage at its switching point, corner {corner.name}"
        decks = [(divider_base(corner), stage) for stage in instants[:CML_STAGES]]
        decks += [(divider_base(corner, cml=False), without_cml(stage, div_wave))
                  for stage in instants[CML_STAGES:]]
        div_edges_noise = path_jitter(pool, corner, div_title, decks, "div")
        outbuf_title = f"output buffer stage at its switching point, corner {corner.name}"
        decks = [(outbuf_base(corner), stage) for stage in outbuf_job.result()]
        outbuf_edges_noise = path_jitter(pool, corner, outbuf_title, decks, "outbuf", F_OUT)
        icp = pump_job.result()
        noise_freq, pump_density = pump_noise_job.result()
        oscillator = oscillator_job.result()

    # LOOP
    resistance = float(r_table[code])
    loop = fcbudget.Loop(icp, resistance, parts["cz"], parts["c2"], kvco, fcbench.N_DIV, pll.DELAY)
    bandwidth, margin = fcloop.crossover(icp, resistance, parts["cz"], parts["c2"], kvco,
                                         fcbench.N_DIV, pll.DELAY)
    duty = t_reset * F_REF

    # SHAPED SOURCES
    reference = loop.reference(OFFSETS)
    shares = {}
    for name, ssb in oscillator["sources"].items():
        shares[figure_name(name)] = fcbudget.sphi_from_ssb(ssb) * loop.oscillator(OFFSETS)
    pump_psd = fcbudget.folded(noise_freq, pump_density, duty, F_REF, OFFSETS)
    shares["pump"] = fcbudget.sphi_from_current(pump_psd, icp) * reference
    shares["resistor"] = fcbudget.thermal_voltage(resistance, corner.temp) * loop.resistor(OFFSETS)
    for name, stages in (("pfd", pfd_edges_noise), ("divider", div_edges_noise),
                         *receiver_noise.items()):
        time_psd = sum(psd for _, psd in stages.values())
        shares[name] = fcbudget.sphi_from_edge_psd(time_psd, F_REF) * reference

    # The buffer follows the loop's output, so its edge noise reaches the pins unfiltered.
    shares["outbuf"] = fcbudget.unfiltered_edge_share(
        [psd for _, psd in outbuf_edges_noise.values()], F_OUT)
    receiver_sigmas = {name: fcbudget.combined([sigma for sigma, _ in stages.values()])
                       for name, stages in receiver_noise.items()}
    sigmas = {name: sigma for name, (sigma, _) in {**pfd_edges_noise, **div_edges_noise,
                                                   **outbuf_edges_noise,
                                                   **receiver_noise["refbuf"],
                                                   **receiver_noise["fbbuf"]}.items()}
    sigma_pfd = fcbudget.combined([sigma for sigma, _ in pfd_edges_noise.values()])
    sigma_div = fcbudget.combined([sigma for sigma, _ in div_edges_noise.values()])
    sigma_outbuf = fcbudget.combined([sigma for sigma, _ in outbuf_edges_noise.values()])
    total = sum(shares.values())

    rj = {name: fcbudget.rms_jitter(fcbudget.integrate(OFFSETS, sphi, *BAND), F_OUT)
          for name, sphi in shares.items()}
    rj_total = fcbudget.rms_jitter(fcbudget.integrate(OFFSETS, total, *BAND), F_OUT)
    oscillator_names = [figure_name(name) for name in oscillator["sources"]]
    rj_vco = fcbudget.rms_jitter(fcbudget.integrate(
        OFFSETS, sum(shares[name] for name in oscillator_names), *BAND), F_OUT)
    plot(corner, shares, total, os.path.join(corner.folder, "phase_noise.png"))

    print("budget: random jitter is an estimate from simulated sensitivities and device noise "
          "(.noise and the oscillator's ISF), shaped by the fitted loop; no noise transient")
    print(f"rj_ps = {rj_total * 1e12:.4f}")
    for name, value in rj.items():
        print(f"rj_{name}_ps = {value * 1e12:.4f}")
    print(f"rj_vco_ps = {rj_vco * 1e12:.4f}")
    dominant, _ = fcbudget.largest(rj)
    print(f"# largest source: {dominant}")
    for label, offset in REPORT.items():
        value = float(fcbudget.interpolate(OFFSETS, total, np.array([offset]))[0])
        print(f"pn_{label}_dbc = {float(fcbudget.dbc(fcbudget.ssb_from_sphi(value))):.2f}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"vmid_v = {parts['vmid']:.4f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"r_kohm = {resistance / 1e3:.3f}")
    print(f"cz_pf = {parts['cz'] * 1e12:.3f}")
    print(f"c2_pf = {parts['c2'] * 1e12:.3f}")
    print(f"n_div = {fcbench.N_DIV}")
    print(f"t_reset_ps = {t_reset * 1e12:.1f}")
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"pfd_edge_fs = {sigma_pfd * 1e15:.2f}")
    for name, sigma in receiver_sigmas.items():
        print(f"{name}_edge_fs = {sigma * 1e15:.2f}")
    print(f"divider_edge_fs = {sigma_div * 1e15:.2f}")
    print(f"outbuf_edge_fs = {sigma_outbuf * 1e15:.2f}")
    print(f"divider_drive_v = {lock['swing']:.3f}")
    for name, value in sigmas.items():
        print(f"edge_{name}_fs = {value * 1e15:.2f}")
    print(f"vco_f0_ghz = {oscillator['f0_hz'] / 1e9:.4f}")
    free = sum(fcbudget.sphi_from_ssb(ssb) for ssb in oscillator["sources"].values())
    value = float(fcbudget.interpolate(OFFSETS, free, np.array([1e6]))[0])
    print(f"vco_free_1mhz_dbc = {float(fcbudget.dbc(fcbudget.ssb_from_sphi(value))):.2f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"budget: {exc}", file=sys.stderr)
        sys.exit(1)
