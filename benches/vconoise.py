import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
sys.path.insert(0, HERE)
import fcisf  # noqa: E402
import fcmeas  # noqa: E402
import vco  # noqa: E402

# KICK TRAIN
STEP = 1.25e-12               # 200 steps a 4 GHz cycle
NOMINAL_PERIOD = 250e-12
SETTLE = 3e-9                 # swing within 0.1 % after 2.5 ns at tt
KICKS = 20
KICK_SPACING = 2 + 3 / 10     # cycles; ten kicks land 36 degrees apart over the cycle
KICK_CHARGE = 25e-15          # C, about 1.5 % of q_max
KICK_EDGE = 2e-12
KICK_FLAT = 4e-12
RING = NOMINAL_PERIOD         # crossings too early to read after a kick
TAUS = np.geomspace(0.2e-9, 5e-9, 15)  # tail time constants tried; the gate bias takes about 1 ns
MAX_SIGN_MISMATCH = 0.25      # between the ISFs from the kicks of either sign
HALF_GAP = np.radians(90)     # widest gap in the kicks of one sign
MAX_KICK_SHARE = 0.04         # of q_max, above which a kick is no longer small
SWING_DRIFT = 0.01            # largest change of the reference swing over the kicks
TAIL = 0.75e-9                # after the last kick

# PUSHING
# The response to a charge kick on the bias input still creeps after 2.5 ns and read 10 % low
# at tt, so the pull is measured at DC in a deck of its own.
PUSH = 2e-6                   # A into and out of the two copies' bias input, 2 % of ib_vco
PUSH_FROM = 8e-9              # pull constant within 0.5 % from 8 to 60 ns at tt
PUSH_STOP = 12e-9

# BIAS POINTS
PHASES = 12                   # 30 degrees apart
HOLD_HENRY = 1e3              # DC hold that leaves the node free above 1 Hz
POINTS_PER_DECADE = 5
OUTPUTS = ("p", "n", "sum", "bias")   # currents into tankp, tankn, both, and the gate bias

# GROUPS
# Top-level instances of the noise deck and the group their generators count in. The loads'
# noise reaches the tank through their input devices, so it is the oscillator's own.
GROUPS = {"xvco": "vco", "xcoil": "vco", "xdiv1": "vco", "xdiv2": "vco", "xbuf": "vco",
          "xbias": "vco_bias"}
BENCH_SHARE = 0.01            # largest share of the total the bench's own parts may add
# Generators that reach the tank through the gate bias node. Their slow noise is taken through
# the measured pushing, because at a frozen bias point the gate bias moves only the pair's
# current and not its capacitance, and that reading fell 3.4 dB short of the pushing at tt.
BIAS_NODE = "pdio"
BIAS_CHAIN = r"\.xbias\.|\.xvco\.(xmb|xmd|xmpd)\."
RCAL = 10e6                   # known source on ib_vco; draws 0.08 % of it
# Devices whose noise must be there. A switch outside these stays under 1e-5 of the total at
# tt, so where the kit's model gives it NaN it is counted as silent.
CORE = r"\.xvco\.(xmn_|xmp_|xvar_|xsw|xmb|xmd|xmpd|xrg_)|\.xcoil\."



# NETLIST

def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise fcmeas.MeasureError(f"unreadable number {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def subckt(text, name):
    """Lines of one subcircuit, .subckt to .ends, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
        if inside:
            if words[0] == "+" or raw.lstrip().startswith("+"):
                lines[-1] += " " + raw.lstrip()[1:]
            else:
                lines.append(raw)
            if words[0].lower() == ".ends":
                return lines
    raise fcmeas.MeasureError(f"netlist: no complete subcircuit {name}")


def device_nodes(line):
    words = line.split(";")[0].split()
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def coil_inductance(text):
    """Sum of the coil's inductors (H), the differential inductance of the tank."""
    total = 0.0
    for line in subckt(text, "fc_coil")[1:-1]:
        words = line.split()
        if words[0].lower().startswith("l"):
            total += spice_number(words[3])
    if total <= 0:
        raise fcmeas.MeasureError("netlist: fc_coil holds no inductance")
    return total


def inner_nodes(text):
    """Every inner node of fc_vco. A DC operating point leaves the AC-coupled ones (gates,
    bank nodes) at rest and pushes the coupling currents through the bias resistors instead,
    so the noise deck holds them all at their level in the cycle."""
    lines = subckt(text, "fc_vco")
    ports = lines[0].split(";")[0].split()[2:]
    nodes = []
    for line in lines[1:-1]:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("x"):
            terminals, _ = device_nodes(line)
        elif words[0].lower()[0] in "crl":
            terminals = words[1:3]
        else:
            raise fcmeas.MeasureError(f"netlist: fc_vco line not understood: {line.strip()}")
        for node in terminals:
            if node not in ports and node != "0" and node not in nodes:
                nodes.append(node)
    if not nodes:
        raise fcmeas.MeasureError("netlist: fc_vco has no inner node")
    return nodes


def held_vco(text, nodes):
    """fc_vco again as fc_vco_held, with the coupled inner nodes brought out as ports."""
    lines = subckt(text, "fc_vco")
    header = lines[0].split(";")[0].split()
    body = "\n".join(lines[1:-1])
    return "\n".join([" ".join(header[:1] + ["fc_vco_held"] + header[2:] + nodes), body,
                      ".ends fc_vco_held"])


# ISF TRANSIENT

def kick_times():
    """Two runs of kicks, each over the whole cycle. The second starts half a phase step on, so
    its kicks fall between the first run's."""
    index = np.arange(KICKS)
    half = KICKS // 2
    cycles = index * KICK_SPACING + np.where(index >= half, 0.5 / half, 0.0)
    return SETTLE + cycles * NOMINAL_PERIOD


def kick_charges():
    """Positive kicks, then negative ones. A kick's settling tail still runs into the next
    kick's reading, and within a run of one sign it hands over about what it takes."""
    return KICK_CHARGE * np.where(np.arange(KICKS) < KICKS // 2, 1.0, -1.0)


def copies(corner, band):
    """The oscillator with its loads and bias as a subcircuit, to place twice."""
    return f""".subckt oscillator_copy tankp tankn vctrl ib_vco
{vco.oscillator(corner, band)}
.ends oscillator_copy"""


def trapezoids(name, node, starts, levels, edge, flat):
    points = ["0 0"]
    for start, level in zip(starts, levels):
        points.append(f"{start:.6e} 0 {start + edge:.6e} {level:.6e} "
                      f"{start + edge + flat:.6e} {level:.6e} {start + 2 * edge + flat:.6e} 0")
    return f"{name} 0 {node} pwl(" + " ".join(points) + ")"


def isf_deck(corner, band, vctrl, name, nodes):
    stop = kick_times()[-1] + TAIL
    levels = kick_charges() / (KICK_FLAT + KICK_EDGE)
    probes = " ".join(f"v(xreference.xvco.{node})" for node in nodes)
    return f"""vco isf, band {band} vctrl {vctrl:g}, corner {corner.name}
{corner.includes()}
.temp {corner.temp:g}
.options method=trap

* TWO COPIES
* Both copies start alike and share every time step, so the kicked copy's crossings less the
* reference's hold the kicks' phase steps alone, free of start-up drift and of the integration
* error.
{copies(corner, band)}
xkicked tankp_kicked tankn_kicked vctrl ib_kicked oscillator_copy
xreference tankp tankn vctrl ib_reference oscillator_copy
vctrl vctrl 0 {vctrl:g}

* CHARGE KICKS
* The kick source is the measuring instrument, so it is an ideal bench source on the tank.
{trapezoids("iisf", "tankp_kicked", kick_times(), levels, KICK_EDGE, KICK_FLAT)}

.control
set num_threads=1
save v(tankp_kicked) v(tankn_kicked) v(tankp) v(tankn) {probes}
tran {STEP:.4e} {stop:.4e} 0 {STEP:.4e}
wrdata {name}.txt v(tankp_kicked) v(tankn_kicked) v(tankp) v(tankn) {probes}
.endc
.end
"""


def run_deck(corner, text, folder, name):
    log = fcmeas.run_ngspice(text, folder, name)
    simulated = vco.simulated_temperature(log, name)
    if abs(simulated - corner.temp) > 1e-6:
        raise fcmeas.MeasureError(f"{name}: ran at {simulated:g} C instead of {corner.temp:g} C")
    return log


def edges(wave, suffix=""):
    tank = wave["tankp" + suffix] - wave["tankn" + suffix]
    return (fcmeas.crossings(wave["time"], tank, 0.0, "rise"),
            fcmeas.crossings(wave["time"], tank, 0.0, "fall"))


def swing(wave, start, stop):
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    return np.ptp(wave["tankp"][inside]) / 2


def reference_cycle(wave):
    """The reference copy's last whole cycle, and its tank amplitude at the first kick and there."""
    rise, _ = edges(wave)
    first = rise[rise < kick_times()[0]]
    if first.size < 2 or rise.size < 2:
        raise vco.NoStart("isf: the tank does not oscillate before the first kick")
    cycle = (rise[-2], rise[-1])
    amplitude = swing(wave, *cycle)
    if 2 * amplitude < vco.MIN_SWING:
        raise vco.NoStart(f"isf: tank swing {2 * amplitude:.3f} V, the oscillator does not run")
    early = swing(wave, first[-2], first[-1])
    if abs(early - amplitude) > SWING_DRIFT * amplitude:
        raise fcmeas.MeasureError(f"isf: tank swing still moving from {early:.3f} to "
                                  f"{amplitude:.3f} V over the kicks")
    return cycle, amplitude


def measure_isf(wave, q_max):
    """ISF of tankp from the kicked copy's crossings against the reference's."""
    kicks = kick_times()
    rise, fall = edges(wave)
    kicked_rise, kicked_fall = edges(wave, "_kicked")
    period = np.median(np.diff(rise[rise > kicks[0]]))

    times, lags = fcisf.crossing_lags((kicked_rise, kicked_fall), (rise, fall))
    steps, _, tau, residual = fcisf.settled_steps(times, lags, kicks, RING, TAUS)
    shifts = fcisf.phase_shifts(steps, period)
    phases = fcisf.kick_phases(kicked_rise, kicks + KICK_EDGE + KICK_FLAT / 2, period)
    charges = kick_charges()
    isf = fcisf.isf_from_kicks(phases, shifts, charges, q_max)
    up, down = charges > 0, charges < 0
    halves = [fcisf.isf_from_kicks(phases[pick], shifts[pick], charges[pick], q_max, HALF_GAP)
              for pick in (up, down)]
    mismatch = fcisf.sign_mismatch(*halves)
    if mismatch > MAX_SIGN_MISMATCH:
        raise fcmeas.MeasureError(f"isf: kicks of the two signs give ISFs {mismatch:.0%} apart, "
                                  "the response is not linear or not read cleanly")
    return isf, 1.0 / period, (mismatch, tau, residual), phases, q_max * shifts / charges


# PUSHING

def push_deck(corner, band, vctrl, name):
    return f"""vco pushing by the bias input, band {band} vctrl {vctrl:g}, corner {corner.name}
{corner.includes()}
.temp {corner.temp:g}
.options method=trap

* TWO COPIES
* One copy's bias input is raised and the other's lowered by PUSH, so the lag between their
* crossings ramps at twice the pull of PUSH, free of the integration error they share.
{copies(corner, band)}
xraised tankp_raised tankn_raised vctrl ib_raised oscillator_copy
xlowered tankp tankn vctrl ib_lowered oscillator_copy
vctrl vctrl 0 {vctrl:g}

* BIAS PUSH
* Bench sources, as the measuring instrument
iraise 0 ib_raised dc {PUSH:g}
ilower ib_lowered 0 dc {PUSH:g}

.control
set num_threads=1
save v(tankp_raised) v(tankn_raised) v(tankp) v(tankn)
tran 1p {PUSH_STOP:.4e} 0 {vco.TMAX:.4e}
wrdata {name}.txt v(tankp_raised) v(tankn_raised) v(tankp) v(tankn)
.endc
.end
"""


def measure_pushing(corner, band, vctrl, folder, tag):
    """Pull of the frequency by a DC current into the bias input (Hz/A)."""
    name = f"vconoise_push_{tag}"
    run_deck(corner, push_deck(corner, band, vctrl, name), folder, name)
    wave = fcmeas.read_wrdata(os.path.join(folder, name + ".txt"),
                              ["tankp_raised", "tankn_raised", "tankp", "tankn"])
    lowered, _ = edges(wave)
    raised, _ = edges(wave, "_raised")
    lag, times = fcisf.paired_lag(raised, lowered)
    window = times >= PUSH_FROM
    if np.count_nonzero(window) < vco.MIN_EDGES:
        raise vco.NoStart(f"{name}: too few tank cycles after {PUSH_FROM:g} s")
    slope = np.polyfit(times[window], lag[window], 1)[0]
    return -slope * fcmeas.frequency(lowered[lowered >= PUSH_FROM]) / (2 * PUSH)


# NOISE AT THE BIAS POINTS

def bias_points(wave, cycle, nodes):
    """Tank and inner-node voltages at PHASES points of one cycle, from its rising crossing."""
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    times = cycle[0] + (cycle[1] - cycle[0]) * phases / (2 * np.pi)
    points = {}
    for node in ("tankp", "tankn") + tuple(nodes):
        points[node] = np.interp(times, wave["time"], wave[node])
    return phases, points


def noise_deck(corner, band, vctrl, text, nodes, points, sweep, name):
    body = vco.oscillator(corner, band)
    vco_line = re.search(r"^xvco .* fc_vco$", body, re.MULTILINE)
    coil_line = re.search(r"^xcoil tankp tankn (\S+) fc_coil$", body, re.MULTILINE)
    if not vco_line or not coil_line:
        raise fcmeas.MeasureError("noise deck: the oscillator's xvco or xcoil line has changed")
    held = " ".join(f"held_{node}" for node in nodes)
    body = body.replace(vco_line.group(0),
                        vco_line.group(0)[:-len(" fc_vco")] + f" {held} fc_vco_held")
    body = body.replace(coil_line.group(0), f"xcoil coil_p coil_n {coil_line.group(1)} fc_coil")

    holds = [f"vhold_p tankp 0 dc {points['tankp'][0]:.6f} ac 1",
             f"vhold_n tankn 0 dc {points['tankn'][0]:.6f}",
             "vcoil_p coil_p 0 0",
             "vcoil_n coil_n 0 0"]
    for node in nodes:
        holds.append(f"vheld_{node} held_{node}_src 0 dc {points[node][0]:.6f}")
        holds.append(f"lheld_{node} held_{node}_src held_{node} {HOLD_HENRY:g}")

    analyses = []
    low, high = sweep
    for index in range(PHASES):
        analyses.append(f"alter vhold_p dc={points['tankp'][index]:.6f}")
        analyses.append(f"alter vhold_n dc={points['tankn'][index]:.6f}")
        for node in nodes:
            analyses.append(f"alter vheld_{node} dc={points[node][index]:.6f}")
        for output in OUTPUTS:
            analyses += [f"noise v(sense_{output}) vhold_p dec {POINTS_PER_DECADE} "
                         f"{low:.4e} {high:.4e} 1",
                         "setplot noise1",
                         f"write {name}_{index:02d}_{output}.raw",
                         "destroy all"]
    analyses = "\n".join(analyses)

    return f"""vco noise at {PHASES} points of the cycle, band {band} vctrl {vctrl:g}, {corner.name}
{corner.includes()}
.temp {corner.temp:g}
.options sparse

{held_vco(text, nodes)}

{body}
vctrl vctrl 0 {vctrl:g}

* HELD TANK AND SENSED CURRENTS
* The tank nodes are held by sources, so every generator's short-circuit current into each
* node flows in them, and noiseless current-controlled sources turn the sums into the output
* voltages (1 V/A). The coil is held at both ends on its own, because across the held tank it
* would carry a large DC current. The inner nodes of fc_vco are held through inductors, at DC
* only.
{chr(10).join(holds)}
* A known source on the bias input calibrates the gate bias node's noise as input current
rcal ib_vco 0 {RCAL:g}
esense_bias sense_bias 0 held_{BIAS_NODE} 0 1
hsense_p sense_p 0 poly(2) vhold_p vcoil_p 0 1 1
hsense_n sense_n 0 poly(2) vhold_n vcoil_n 0 1 1
hsense_sum sense_sum 0 poly(4) vhold_p vcoil_p vhold_n vcoil_n 0 1 1 1 1

.control
set num_threads=1
set filetype=binary
{analyses}
.endc
.end
"""


def read_raw(path):
    """Vectors of a binary raw file of one real noise plot, {name: array}."""
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing noise file {path}")
    with open(path, "rb") as handle:
        content = handle.read()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise fcmeas.MeasureError(f"{path}: not a binary raw file")
    lines = content[:marker].decode("ascii", "replace").splitlines()
    try:
        plot = next(line for line in lines if line.startswith("Plotname:")).split(":", 1)[1].strip()
        flags = next(line for line in lines if line.startswith("Flags:")).split(":", 1)[1].strip()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        rows = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError) as exc:
        raise fcmeas.MeasureError(f"{path}: garbled raw file header") from exc
    if plot != "Noise Spectral Density Curves" or flags != "real":
        raise fcmeas.MeasureError(f"{path}: holds '{plot}' ({flags}), not a noise spectrum")
    body = content[marker + len(b"Binary:\n"):]
    if len(names) != count or len(body) != 8 * count * rows or rows < 2:
        raise fcmeas.MeasureError(f"{path}: {len(body)} bytes for {count} vectors of {rows} points")
    data = np.frombuffer(body, dtype="<f8").reshape(rows, count)

    # NaN is left for the caller to judge: the kit's thermal noise of a fully-on nfet_01v8 is
    # NaN at ff and -40 C.
    if np.any(np.isinf(data)) or not np.all(np.isfinite(data[:, 0])):
        raise fcmeas.MeasureError(f"{path}: infinite value or unreadable frequency")
    return {name: data[:, index] for index, name in enumerate(names)}


def generators(vectors):
    """Names of single noise generators, leaving out every device's and the circuit's totals."""
    names = [name for name in vectors if name.startswith(("onoise.", "onoise_"))
             and name != "onoise_spectrum"]
    totals = set()
    for name in names:
        for cut in re.finditer(r"[._]", name):
            totals.add(name[:cut.start()])
    leaves = [name for name in names if name not in totals]
    if not leaves:
        raise fcmeas.MeasureError("noise: no generator in the spectrum")
    return leaves


def classify(name):
    """(group, flicker, top-level instance) of a generator from its instance path."""
    path = re.sub(r"^onoise[._]", "", name).split(".")
    if len(path) < 3:
        return "bench", False, ""
    return GROUPS.get(path[1], "bench"), path[-1].endswith("1overf"), path[1]


def interpolate(frequency, values, at):
    """Noise densities (columns of values) at the given frequencies, log-log between the
    sweep's points."""
    frequency, at = np.asarray(frequency, dtype=float), np.asarray(at, dtype=float)
    if at.min() < frequency[0] * 0.999 or at.max() > frequency[-1] * 1.001:
        raise fcmeas.MeasureError("noise: an offset lies outside the simulated sweep")
    position = np.interp(np.log(at), np.log(frequency), np.arange(frequency.size))
    index = np.minimum(position.astype(int), frequency.size - 2)
    weight = (position - index)[:, None]
    logs = np.log(np.maximum(values, 1e-40))
    return np.exp((1 - weight) * logs[index] + weight * logs[index + 1])


def load_spectra(folder, name, f0, offsets):
    """{generator: (carrier gains, offset gains, bias node density)}, gains as (p, n, sum) by
    phase, and by offset, the bias node's noise density (V/rtHz) by phase and offset, and the
    generators that the kit left as NaN, which count as silent."""
    names, frequency = None, None
    silent = set()
    carrier = slow = None
    for index in range(PHASES):
        for slot, output in enumerate(OUTPUTS):
            vectors = read_raw(os.path.join(folder, f"{name}_{index:02d}_{output}.raw"))
            if "frequency" not in vectors:
                raise fcmeas.MeasureError(f"{name}: noise file holds no frequency")
            if names is None:
                names, frequency = generators(vectors), vectors["frequency"]
                carrier = np.zeros((len(names), len(OUTPUTS), PHASES))
                slow = np.zeros((len(names), len(OUTPUTS), PHASES, offsets.size))
            elif not np.array_equal(vectors["frequency"], frequency):
                raise fcmeas.MeasureError(f"{name}: noise sweeps differ between runs")
            missing = [generator for generator in names if generator not in vectors]
            if missing:
                raise fcmeas.MeasureError(f"{name}: {missing[0]} missing at point {index}")
            values = np.column_stack([vectors[generator] for generator in names])
            broken = ~np.all(np.isfinite(values), axis=0)
            silent.update(generator for generator, bad in zip(names, broken) if bad)
            values[:, broken] = 0.0
            carrier[:, slot, index] = interpolate(frequency, values, np.array([f0]))[0]
            slow[:, slot, index] = interpolate(frequency, values, offsets).T
    return {generator: (carrier[row, :3], slow[row, :3], slow[row, 3])
            for row, generator in enumerate(names)}, silent


# RESULT

def tank_check(spectra, isf, bias_phases, q_max, offsets, f0, amplitude, inductance, temp):
    """The coil's own phase noise from the ISF, and Leeson's for a tank whose only loss is the
    coil, both at the offsets. For a near-sinusoidal swing the two agree, which checks the ISF's
    scale. Also the coil's parallel resistance and quality factor at f0."""
    coil = [generator for generator in spectra if classify(generator)[2] == "xcoil"]
    if not coil:
        raise fcmeas.MeasureError("noise: the coil's generators are missing")
    # The coil's current into node p alone at f0, summed in power over its generators, is
    # 4kT over its parallel resistance.
    density = sum(np.mean(spectra[generator][0][0] ** 2) for generator in coil)
    resistance = 4 * fcisf.BOLTZMANN * (temp + 273.15) / density
    quality = resistance / (2 * np.pi * f0 * inductance)
    power = (2 * amplitude) ** 2 / (2 * resistance)
    from_isf = sum(fcisf.cyclostationary_phase_noise(isf, bias_phases, q_max, offsets,
                                                     *spectra[generator][:2]) for generator in coil)
    return from_isf, fcisf.leeson(temp, power, f0, quality, offsets), resistance, quality


def oscillator_noise(corner, band, vctrl, offsets, folder):
    """Free-running single-sideband phase noise L(f) of the oscillator at one band and vctrl,
    as linear ratios per Hz over offsets, by source group. This is an estimate from simulated
    sensitivities and device noise (ngspice has no periodic noise analysis): the ISF of tankp
    from charge kicks in one transient, each device's noise current into the tank from .noise
    at PHASES bias points of the cycle, and for the bias chain the frequency's pull by the bias
    current, measured at DC.

    Returns f0_hz, amplitude_v (tankp's own amplitude), q_max_c (tankp's capacitance times that
    amplitude), isf_rms and isf_dc of tankp, kicks, and sources: vco_thermal and vco_flicker
    (fc_vco with its own bias mirror, the coil and the loads), and vco_bias (fc_bias)."""
    offsets = fcisf.check_offsets(offsets)
    os.makedirs(folder, exist_ok=True)
    with open(corner.netlist) as handle:
        text = handle.read()
    nodes = inner_nodes(text)
    if BIAS_NODE not in nodes:
        raise fcmeas.MeasureError(f"netlist: fc_vco has no node {BIAS_NODE}")
    inductance = coil_inductance(text)
    tag = f"b{band:02d}_v{round(vctrl * 1e4):05d}"

    # ISF
    name = f"vconoise_isf_{tag}"
    run_deck(corner, isf_deck(corner, band, vctrl, name, nodes), folder, name)
    wave = fcmeas.read_wrdata(os.path.join(folder, name + ".txt"),
                              ["tankp_kicked", "tankn_kicked", "tankp", "tankn"] + nodes)
    cycle, amplitude = reference_cycle(wave)

    # The tank node sees its share of the differential capacitance against half the coil
    node_capacitance = 2.0 * (cycle[1] - cycle[0]) ** 2 / ((2 * np.pi) ** 2 * inductance)
    q_max = node_capacitance * amplitude
    if KICK_CHARGE > MAX_KICK_SHARE * q_max:
        raise fcmeas.MeasureError(f"isf: a kick is {KICK_CHARGE / q_max:.1%} of q_max, too large "
                                  "to stay linear")
    isf, f0, (mismatch, tau, residual), phases, samples = measure_isf(wave, q_max)
    pushing = measure_pushing(corner, band, vctrl, folder, tag)

    # SOURCES
    name = f"vconoise_noise_{tag}"
    sweep = (min(offsets.min(), f0) / 1.5, max(offsets.max(), f0) * 1.5)
    bias_phases, points = bias_points(wave, cycle, nodes)
    run_deck(corner, noise_deck(corner, band, vctrl, text, nodes, points, sweep, name), folder,
             name)
    spectra, silent = load_spectra(folder, name, f0, offsets)

    # The spectra are about 30 MB a corner, and the breakdown keeps what they gave
    for index in range(PHASES):
        for output in OUTPUTS:
            os.remove(os.path.join(folder, f"{name}_{index:02d}_{output}.raw"))
    core = sorted(generator for generator in silent if re.search(CORE, generator))
    if core:
        raise fcmeas.MeasureError(f"noise: the kit gives no noise for {core[0]}, a device of the "
                                  "oscillator's core")
    if silent:
        print(f"vconoise: {len(silent)} generators of fully-on switches have no noise in the kit "
              f"at corner {corner.name}, counted as none: {', '.join(sorted(silent))}",
              file=sys.stderr)

    sources = {"vco_thermal": np.zeros(offsets.size), "vco_flicker": np.zeros(offsets.size),
               "vco_bias": np.zeros(offsets.size)}
    bench = np.zeros(offsets.size)
    rows = []
    if "onoise_rcal_thermal" not in spectra:
        raise fcmeas.MeasureError("noise: the calibration source's generator is missing")
    calibration = spectra["onoise_rcal_thermal"]
    kt = fcisf.BOLTZMANN * (corner.temp + 273.15)
    transfer = np.mean(calibration[2] ** 2, axis=0) / (4 * kt / RCAL)
    if not np.all(transfer > 0):
        raise fcmeas.MeasureError(f"noise: the calibration source does not reach {BIAS_NODE}")
    bias_check = np.median(fcisf.slow_phase_noise(isf, bias_phases, q_max, offsets, calibration[1])
                           / fcisf.pushed_phase_noise(pushing, np.full(offsets.size, 4 * kt / RCAL),
                                                      offsets))

    for generator, (carrier, slow, at_bias) in spectra.items():
        if not np.any(carrier) and not np.any(slow) and not np.any(at_bias):
            continue
        share = fcisf.folded_phase_noise(isf, bias_phases, q_max, offsets, carrier)
        if re.search(BIAS_CHAIN, generator):
            current = np.mean(at_bias ** 2, axis=0) / transfer
            share = share + fcisf.pushed_phase_noise(pushing, current, offsets)
        else:
            share = share + fcisf.slow_phase_noise(isf, bias_phases, q_max, offsets, slow)
        group, flicker, _ = classify(generator)
        if group == "vco":
            group = "vco_flicker" if flicker else "vco_thermal"
        if group == "bench":
            bench += share
        else:
            sources[group] += share
        rows.append((generator, group, share))
    total = sum(sources.values())
    if np.any(bench > BENCH_SHARE * total):
        raise fcmeas.MeasureError("noise: the bench's own sources reach "
                                  f"{np.max(bench / total):.1%} of the oscillator's")

    # RECORDS
    coil, leeson, resistance, quality = tank_check(spectra, isf, bias_phases, q_max, offsets, f0,
                                                   amplitude, inductance, corner.temp)
    # The 1/f^3 corner counts the bias's flicker with the oscillator's own
    flicker = sum(row[2] for row in rows if row[1] != "bench" and classify(row[0])[1])
    order = np.argsort(offsets)
    corner_hz = fcisf.crossing_frequency(offsets[order], flicker[order], (total - flicker)[order])
    write_breakdown(folder, tag, offsets, rows)
    with open(os.path.join(folder, f"vconoise_isf_{tag}.csv"), "w") as handle:
        handle.write("phase_rad,isf\n")
        for phase, sample in sorted(zip(np.mod(phases, 2 * np.pi), samples)):
            handle.write(f"{phase:.5f},{sample:.5f}\n")
    with open(os.path.join(folder, f"vconoise_{tag}.txt"), "w") as handle:
        handle.write(f"sign_mismatch = {mismatch:.4f}\n"
                     f"tail_tau_ns = {tau * 1e9:.3f}\n"
                     f"tail_fit_residual_fs = {residual * 1e15:.3f}\n"
                     f"node_capacitance_pf = {node_capacitance * 1e12:.4f}\n"
                     f"pushing_mhz_per_ua = {pushing * 1e-12:.4f}\n"
                     f"bias_slow_isf_over_pushing = {bias_check:.3f}\n"
                     f"coil_parallel_ohm = {resistance:.1f}\n"
                     f"coil_q = {quality:.2f}\n"
                     f"coil_over_leeson = {float(np.median(coil / leeson)):.3f}\n"
                     f"total_over_leeson_at_top = {float((total / leeson)[order[-1]]):.2f}\n"
                     f"flicker_corner_hz = {corner_hz:.4e}\n"
                     f"silent_generators = {len(silent)}\n")

    return {"f0_hz": float(f0), "amplitude_v": float(amplitude), "q_max_c": float(q_max),
            "isf_rms": isf.rms, "isf_dc": isf.dc, "kicks": KICKS, "sources": sources}


def write_breakdown(folder, tag, offsets, rows):
    with open(os.path.join(folder, f"vconoise_sources_{tag}.csv"), "w") as handle:
        handle.write("generator,group," + ",".join(f"l_{f:.4g}_hz" for f in offsets) + "\n")
        for generator, group, share in sorted(rows, key=lambda row: -row[2][0]):
            values = ",".join(f"{value:.4e}" for value in share)
            handle.write(f"{generator},{group},{values}\n")
