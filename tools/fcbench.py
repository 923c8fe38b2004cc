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


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def capacitance(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpnu]?)f?", text.strip().lower())
    if not match:
        raise fcmeas.MeasureError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def netlist_summary(text):
    """One line a subcircuit: its devices, and its capacitors split into estimated wire loads
    (cw_*) and extracted parasitics (any other C element)."""
    lines = []
    cell = None
    for raw in text.splitlines():
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = {"name": words[1], "devices": 0, "estimated": 0, "extracted": 0, "farads": 0.0}
        elif keyword == ".ends":
            if cell is None:
                raise fcmeas.MeasureError("netlist: .ends without .subckt")
            source = "extracted layout" if cell["extracted"] else "schematic"
            lines.append(f"netlist {cell['name']}: {source}, {cell['devices']} devices, "
                         f"{cell['extracted']} extracted capacitors "
                         f"({cell['farads'] * 1e15:.1f} fF), {cell['estimated']} estimated wire loads")
            cell = None
        elif cell is not None and keyword[0] in "xm":
            cell["devices"] += 1
        elif cell is not None and keyword[0] == "c":
            if keyword.startswith("cw_"):
                cell["estimated"] += 1
            else:
                cell["extracted"] += 1
                cell["farads"] += capacitance(words[3])
    if cell is not None:
        raise fcmeas.MeasureError(f"netlist: {cell['name']} has no .ends")
    return lines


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
