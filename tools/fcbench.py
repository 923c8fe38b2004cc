"""Corner settings and deck pieces shared by the frond-clock command benches."""

import os
import re

import fcmeas

REF_HZ = 125e6
N_DIV = 32
F_TARGET = REF_HZ * N_DIV


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
        except KeyError as exc:
            raise fcmeas.MeasureError(f"signoff variable {exc} is not set") from exc
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not os.path.exists(path):
                raise fcmeas.MeasureError(f"missing {path}")

        # Every bench log names the netlist of each block it simulates
        with open(self.netlist) as handle:
            for line in netlist_summary(handle.read()):
                print(line)

    def includes(self, top=None):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {os.path.abspath(top)}")
        return "\n".join(lines)


def jobs(default):
    """Simulations a bench runs at once; FC_BENCH_JOBS overrides the bench's own choice, so a
    sign-off run that already fills every core can run each bench one simulation at a time."""
    text = os.environ.get("FC_BENCH_JOBS", "")
    if not text:
        return default
    if not text.isdigit() or int(text) < 1:
        raise fcmeas.MeasureError(f"FC_BENCH_JOBS must be a whole number of 1 or more, not {text!r}")
    return int(text)


SCHEMATICS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "ip")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def capacitance(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)f?", text.strip().lower())
    if not match:
        raise fcmeas.MeasureError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def element_lines(text):
    """Element lines of each subcircuit, continuations joined, comments dropped, in a set order."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    cells, name, body = {}, None, []
    for line in joined:
        words = line.lower().split()
        if words[0] == ".subckt":
            name, body = words[1], []
        elif words[0] == ".ends":
            if name is None:
                raise fcmeas.MeasureError("netlist: .ends without .subckt")
            cells[name] = sorted(" ".join(element) for element in body)
            name = None
        elif name is not None:
            body.append(words)
    if name is not None:
        raise fcmeas.MeasureError(f"netlist: {name} has no .ends")
    return cells


def netlist_summary(text, schematics=SCHEMATICS):
    """One line a subcircuit: whether it is the schematic under ip/ or an extraction, its
    devices, and its capacitors split into estimated wire loads (cw_*) and the rest."""
    simulated = element_lines(text)
    lines = []
    for name, body in simulated.items():
        devices = sum(1 for line in body if line[0] in "xm")
        estimated = [line for line in body if line.startswith("cw_")]
        others = [line for line in body if line[0] == "c" and not line.startswith("cw_")]
        farads = sum(capacitance(line.split()[3]) for line in others)
        path = os.path.join(schematics, f"{name}.spice")
        if not os.path.exists(path):
            raise fcmeas.MeasureError(f"netlist: {name} has no schematic {path}")
        with open(path) as handle:
            drawn = element_lines(handle.read()).get(name)
        if drawn == body:
            source = "schematic"
        elif others:
            source = "extracted layout"
        else:
            raise fcmeas.MeasureError(f"netlist: {name} differs from {path} and holds no "
                                      "extracted capacitor")
        lines.append(f"netlist {name}: {source}, {devices} devices, {len(others)} other "
                     f"capacitors ({farads * 1e15:.1f} fF), {len(estimated)} estimated wire loads")
    return lines


def top_wire_loads(path=os.path.join(SCHEMATICS, "fc_pll.spice")):
    """The estimated wire load of every net between blocks, {net: value}, from fc_pll's cw_*
    lines."""
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing {path}")
    with open(path) as handle:
        body = element_lines(handle.read()).get("fc_pll")
    if body is None:
        raise fcmeas.MeasureError(f"{path} holds no fc_pll")
    loads = {}
    for line in body:
        words = line.split()
        if words[0].startswith("cw_"):
            loads[words[1]] = words[3]
    return loads


def wire_load(net, node=None):
    """The deck line that puts fc_pll's wire load of net on node (the net's own name by
    default), for a bench that drives a block alone."""
    loads = top_wire_loads()
    if net not in loads:
        raise fcmeas.MeasureError(f"fc_pll has no wire load on {net}")
    node = node or net
    return f"cw_{node} {node} 0 {loads[net]}"


RECEIVER_BIAS = ("ib_refbuf", "ib_fbbuf")


def receivers():
    """fc_pll's reference receiver and its feedback twin, from the pins ref and fb to the PFD's
    refin and fbin, with fc_pll's wire loads on the nets they add."""
    lines = ["xrefbuf vdd 0 pd ref refin ib_refbuf fc_refbuf",
             "xfbbuf vdd 0 pd fb fbin ib_fbbuf fc_refbuf"]
    lines += [wire_load(net) for net in ("refin", "fbin", *RECEIVER_BIAS)]
    return "\n".join(lines)


def idle_receiver_bias(kept=()):
    """Diode loads in place of the receivers' bias inputs, with fc_pll's wire loads, for a deck
    without the receivers; a line in kept feeds a receiver the deck holds."""
    lines = [f"xload_{net[3:]} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 "
             "ad=1.16 as=1.16 pd=8.58 ps=8.58" for net in RECEIVER_BIAS if net not in kept]
    return "\n".join(lines + [wire_load(net) for net in RECEIVER_BIAS])


def bias(corner, code, loads, kept=()):
    """fc_bias at the trim code, with diode loads on the lines in loads and on the receivers'
    lines but those in kept, which feed receivers that the deck holds."""
    vdd = corner.vdd
    lines = [level("pd", False, vdd), levels("code", code, 6, vdd),
             f"xbias vdd 0 pd {bus_nodes('code', 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf",
             "+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias"]
    if set(kept) != set(RECEIVER_BIAS):
        lines.append(idle_receiver_bias(kept))
    if loads:
        lines.append(bias_loads(loads))
    return "\n".join(lines)


def bias_loads(names):
    """Diode loads on fc_bias's output lines in names."""
    return "\n".join(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 "
                     f"ad=1.16 as=1.16 pd=8.58 ps=8.58" for name in names)


def levels(prefix, value, width, vdd, node_prefix=None, resistance=1e3):
    """Static logic levels for a bus, MSB first, each through a source resistance."""
    node_prefix = node_prefix or prefix
    lines = []
    for bit in reversed(range(width)):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"v{prefix}{bit}_src {node_prefix}{bit}_src 0 {level}")
        lines.append(f"r{prefix}{bit}_src {node_prefix}{bit}_src {node_prefix}{bit} {resistance:g}")
    return "\n".join(lines)


def level(name, high, vdd, resistance=1e3):
    return (f"v{name}_src {name}_src 0 {vdd if high else 0.0}\n"
            f"r{name}_src {name}_src {name} {resistance:g}")


def bus_nodes(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))
