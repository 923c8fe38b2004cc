import itertools
import os
import sys
from collections import defaultdict

import pytest

sys.path.insert(0, "benches")
import div  # noqa: E402

# The counter's logic at switch level, read from its netlist: a static gate's output is the rail
# its conducting network reaches, and each TSPC flop gives q = not d at ck's rising edge and
# q = 0 in reset.
PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "ip",
                    "fc_pscount.spice")
PROGRAMS = (7, 8, 9)
SWALLOWS = (0, 1, 2, 3)
INPUTS = list(itertools.product(PROGRAMS, SWALLOWS))
STATE = ("c0b", "c1", "c2", "c3", "tb", "sw0", "sw1")
OUTPUTS = ("mc", "fq")


def read(path):
    devices = []
    with open(path) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if words and words[0].lower().startswith("x"):
                devices.append({"d": words[1], "g": words[2], "s": words[3],
                                "kind": "p" if "pfet" in words[5] else "n"})
    return devices


def split(devices):
    tags = {device["s"][2:] for device in devices
            if device["kind"] == "p" and device["g"] == "ck" and device["s"].startswith("pv")}
    internal = {f"{prefix}{tag}" for tag in tags for prefix in ("pu", "pv", "x", "y", "ny", "nq")}
    flops = {}
    for tag in tags:
        data = [d["g"] for d in devices
                if d["kind"] == "p" and d["s"] == f"pu{tag}" and d["d"] == f"pv{tag}"]
        out = [d["d"] for d in devices if d["kind"] == "p" and d["g"] == f"y{tag}"]
        flops[out[0]] = data[0]
    logic = [d for d in devices
             if d["g"] not in ("ck", "rst") and not {d["d"], d["s"], d["g"]} & internal]
    return flops, logic


class Gates:
    def __init__(self, devices):
        self.devices = devices
        kinds = defaultdict(set)
        for device in devices:
            for pin in ("d", "s"):
                kinds[device[pin]].add(device["kind"])
        self.outputs = sorted(net for net, kind in kinds.items()
                              if kind == {"n", "p"} and net not in ("vdd", "vss"))

    def reaches(self, net, rail, kind, values):
        seen, stack = {net}, [net]
        while stack:
            node = stack.pop()
            for device in self.devices:
                on = values.get(device["g"])
                if device["kind"] != kind or on is None or on != (kind == "n"):
                    continue
                for here, there in ((device["d"], device["s"]), (device["s"], device["d"])):
                    if here != node or there in seen:
                        continue
                    if there == rail:
                        return True
                    if there not in self.outputs and there not in ("vdd", "vss"):
                        seen.add(there)
                        stack.append(there)
        return False

    def evaluate(self, inputs):
        values = dict(inputs, vdd=1, vss=0)
        for _ in range(len(self.outputs) + 2):
            changed = False
            for net in self.outputs:
                up = self.reaches(net, "vdd", "p", values)
                if up != self.reaches(net, "vss", "n", values) and values.get(net) != int(up):
                    values[net] = int(up)
                    changed = True
            if not changed:
                break
        for net in self.outputs:
            if self.reaches(net, "vdd", "p", values) == self.reaches(net, "vss", "n", values):
                raise AssertionError(f"{net} is floating or driven both ways at {inputs}")
        return values


class Counter:
    def __init__(self, path=PATH):
        self.flops, devices = split(read(path))
        self.gates = Gates(devices)
        self.cache = {}
        assert set(STATE + OUTPUTS) <= set(self.flops)

    def step(self, state, program, swallow):
        key = (tuple(state[q] for q in STATE + OUTPUTS), program, swallow)
        if key not in self.cache:
            pins = {f"p{bit}": program >> bit & 1 for bit in range(4)}
            pins.update({f"s{bit}": swallow >> bit & 1 for bit in range(2)})
            values = self.gates.evaluate({**dict(zip(STATE + OUTPUTS, key[0])), **pins})
            self.cache[key] = {q: 1 - values[self.flops[q]] for q in STATE + OUTPUTS}
        return dict(self.cache[key])


def decode(state):
    count = (1 - state["c0b"]) | state["c1"] << 1 | state["c2"] << 2 | state["c3"] << 3
    return count, 1 - state["tb"], state["sw0"] | state["sw1"] << 1


def encode(count, terminal, swallow, mc=0, fb=0):
    return {"c0b": 1 - (count & 1), "c1": count >> 1 & 1, "c2": count >> 2 & 1,
            "c3": count >> 3 & 1, "tb": 1 - terminal, "sw0": swallow & 1,
            "sw1": swallow >> 1 & 1, "mc": mc, "fq": fb}


RESET = {q: 0 for q in STATE + OUTPUTS}


@pytest.fixture(scope="module")
def counter():
    return Counter()


def test_gates_give_the_next_state_logic(counter):
    for count, terminal, swallow in itertools.product(range(16), (0, 1), range(4)):
        bits = [count >> bit & 1 for bit in range(4)]
        less = (1 - bits[0]) | (1 - (bits[1] ^ bits[0])) << 1 \
            | (bits[2] ^ ((1 - bits[1]) & (1 - bits[0]))) << 2 | (bits[3] & bits[0]) << 3
        for program, loaded in INPUTS:
            after = counter.step(encode(count, terminal, swallow), program, loaded)
            want = (program if terminal else less,
                    (1 - bits[2]) & bits[1] & (1 - bits[0]),
                    loaded if terminal else max(swallow - 1, 0))
            assert decode(after) == want
            assert after["mc"] == (int(loaded > 0) if terminal else swallow >> 1)
            assert after["fq"] == int(terminal or bits[3] or (bits[2] and bits[1]))


def test_p_and_s_load_only_at_the_terminal_count(counter):
    for count, swallow in itertools.product(range(16), range(4)):
        state = encode(count, 0, swallow)
        assert len({tuple(counter.step(state, *pins).items()) for pins in INPUTS}) == 1


def test_every_state_joins_the_count_within_three_edges(counter):
    legal, frontier = set(), [tuple(RESET[q] for q in STATE)]
    while frontier:
        key = frontier.pop()
        if key not in legal:
            legal.add(key)
            for pins in INPUTS:
                after = counter.step({**dict(zip(STATE, key)), "mc": 0, "fq": 0}, *pins)
                frontier.append(tuple(after[q] for q in STATE))
    assert sorted({decode(dict(zip(STATE, key)))[0] for key in legal}) == list(range(1, 10))
    for bits in itertools.product((0, 1), repeat=len(STATE)):
        states = {bits}
        for _ in range(3):
            states = {tuple(counter.step({**dict(zip(STATE, key)), "mc": 0, "fq": 0},
                                         *pins)[q] for q in STATE)
                      for key in states for pins in INPUTS}
        assert states <= legal


def test_every_pair_of_moduli_holds_its_cycles(counter):
    # Each period holds P clock cycles, mc high in the first S and fb high in all but the last
    # four, with P and S changed after every load as the logic on fb changes them.
    plan = [div.split(modulus) for modulus in (32, 32) + div.de_bruijn(div.MODULI)]
    state, loads, history = dict(RESET), [], []
    for edge in range(sum(program for program, _ in plan) + 1):
        index = len(loads)
        if decode(state)[1]:
            loads.append(edge)
        state = counter.step(state, *plan[min(index, len(plan) - 1)])
        history.append((state["mc"], state["fq"]))
    assert loads[0] == 0
    assert len(loads) == len(plan) + 1
    for (program, swallow), start, end in zip(plan, loads, loads[1:]):
        assert end - start == program
        assert [mc for mc, _ in history[start:end]] == [1] * swallow + [0] * (program - swallow)
        assert [fb for _, fb in history[start:end]] == [1] * (program - 4) + [0] * 4


def test_netlist_is_the_generator_output(tmp_path):
    sys.path.insert(0, "tools")
    import pscount_netlist
    text, _ = pscount_netlist.render(pscount_netlist.build(pscount_netlist.SIZES_AS_BUILT))
    with open(PATH) as handle:
        assert handle.read() == text
