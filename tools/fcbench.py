"""Corner settings and deck pieces shared by the frond-clock command benches."""

import os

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

    def includes(self, top=None):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if top:
            lines.append(f".include {os.path.abspath(top)}")
        return "\n".join(lines)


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
