#!/usr/bin/env python3
"""Writes ip/fc_pscount.spice, the program and swallow counter: its devices, their diffusion
geometry and the wire loads by the house rule. The netlist is not edited by hand."""
import sys
from collections import defaultdict

PORTS = "vdd vss ck rst p3 p2 p1 p0 s1 s0 fb mc tap250".split()

SIZES = dict(
    # flop sizes (house TSPC); out = stage-3 devices
    flop=dict(rst=3, p1=3, p2=3, n1=1, nx=1, p3=2, n2=2, n3=2, p4=2, n4=2, n5=2, nq=1),
)
FLOP_OVERRIDE = {}


def fet(name, d, g, s, kind, w, note=None):
    body = "vdd" if kind == "p" else "vss"
    model = "sky130_fd_pr__pfet_01v8" if kind == "p" else "sky130_fd_pr__nfet_01v8"
    area = round(w * 0.29, 4)
    perim = round(2 * (w + 0.29), 4)
    fmt = lambda v: f"{v:g}"
    line = (f"{name} {d} {g} {s} {body} {model} w={fmt(w)} l=0.15 ad={fmt(area)} as={fmt(area)} "
            f"pd={fmt(perim)} ps={fmt(perim)}")
    if note:
        line += f" ; {note}"
    return dict(name=name, d=d, g=g, s=s, kind=kind, w=w, line=line)


def flop(tag, d, q, sizes, notes=None):
    """House TSPC flop, q = not d after ck rises, q low in reset."""
    z = dict(SIZES["flop"])
    z.update(sizes)
    notes = notes or {}
    return [
        fet(f"xrst{tag}", f"pu{tag}", "rst", "vdd", "p", z["rst"], notes.get("rst")),
        fet(f"xp1{tag}", f"pv{tag}", d, f"pu{tag}", "p", z["p1"], notes.get("p1")),
        fet(f"xp2{tag}", f"x{tag}", "ck", f"pv{tag}", "p", z["p2"]),
        fet(f"xn1{tag}", f"x{tag}", d, "vss", "n", z["n1"]),
        fet(f"xnx{tag}", f"x{tag}", "rst", "vss", "n", z["nx"]),
        fet(f"xp3{tag}", f"y{tag}", "ck", "vdd", "p", z["p3"], notes.get("p3")),
        fet(f"xn2{tag}", f"y{tag}", f"x{tag}", f"ny{tag}", "n", z["n2"], notes.get("n2")),
        fet(f"xn3{tag}", f"ny{tag}", "ck", "vss", "n", z["n3"]),
        fet(f"xp4{tag}", q, f"y{tag}", "vdd", "p", z["p4"], notes.get("p4")),
        fet(f"xn4{tag}", q, f"y{tag}", f"nq{tag}", "n", z["n4"], notes.get("n4")),
        fet(f"xn5{tag}", f"nq{tag}", "ck", "vss", "n", z["n5"]),
        fet(f"xnq{tag}", q, "rst", "vss", "n", z["nq"], notes.get("nq")),
    ]


def inv(tag, out, inp, wn, wp, note=None):
    return [fet(f"xi{tag}p", out, inp, "vdd", "p", wp, note),
            fet(f"xi{tag}n", out, inp, "vss", "n", wn)]


def aoi22(tag, out, a, b, c, d, wn, wp, note=None):
    """out = not (a.b + c.d)"""
    return [
        fet(f"x{tag}pa", f"m{tag}", a, "vdd", "p", wp, note),
        fet(f"x{tag}pb", f"m{tag}", b, "vdd", "p", wp),
        fet(f"x{tag}pc", out, c, f"m{tag}", "p", wp),
        fet(f"x{tag}pd", out, d, f"m{tag}", "p", wp),
        fet(f"x{tag}na", out, a, f"n{tag}a", "n", wn),
        fet(f"x{tag}nb", f"n{tag}a", b, "vss", "n", wn),
        fet(f"x{tag}nc", out, c, f"n{tag}c", "n", wn),
        fet(f"x{tag}nd", f"n{tag}c", d, "vss", "n", wn),
    ]


def aoi23(tag, out, a, b, c, d, e, wn2, wn3, wp, note=None):
    """out = not (a.b + c.d.e)"""
    return [
        fet(f"x{tag}pa", f"m{tag}", a, "vdd", "p", wp, note),
        fet(f"x{tag}pb", f"m{tag}", b, "vdd", "p", wp),
        fet(f"x{tag}pc", out, c, f"m{tag}", "p", wp),
        fet(f"x{tag}pd", out, d, f"m{tag}", "p", wp),
        fet(f"x{tag}pe", out, e, f"m{tag}", "p", wp),
        fet(f"x{tag}na", out, a, f"n{tag}a", "n", wn2),
        fet(f"x{tag}nb", f"n{tag}a", b, "vss", "n", wn2),
        fet(f"x{tag}nc", out, c, f"n{tag}c", "n", wn3),
        fet(f"x{tag}nd", f"n{tag}c", d, f"n{tag}d", "n", wn3),
        fet(f"x{tag}ne", f"n{tag}d", e, "vss", "n", wn3),
    ]


def build(s):
    dev = []
    sec = []

    def section(title, items):
        sec.append((title, items))

    # program counter flops
    fl = []
    fl = [{"comment": "* The flops invert and reset clears them, so C0 and T are held inverted (c0b, tb) and reset\n"
                      "* leaves C = 1 with T high."}]
    fl += flop("c0", "dc0", "c0b", s.get("fc0", {}), {"p4": "drives three gates"})
    fl += flop("c1", "dc1", "c1", s.get("fc1", {}), {"p4": "drives five gates"})
    fl += flop("c2", "dc2", "c2", s.get("fc2", {}), {"p4": "drives four gates"})
    fl += flop("c3", "dc3", "c3", s.get("fc3", {}))
    fl += flop("t", "dt", "tb", s.get("ft", {}), {"p4": "drives eight gates"})
    section("PROGRAM COUNTER FLOPS", fl)

    fl = []
    fl += flop("w0", "dw0", "sw0", s.get("fw0", {}))
    fl += flop("w1", "dw1", "sw1", s.get("fw1", {}))
    fl += [{"comment": "* mc leaves its flop with no gate after it, because it goes straight to the prescaler's\n"
                       "* retiming latch. With the house sizes mc drooped by about 0.4 V after each ck rise\n"
                       "* that kept it high, so stage 2 is widened and stage 3 narrowed."}]
    fl += flop("mc", "dmc", "mc", s.get("fmc", {}),
               {"n2": "wide, so ymc falls before mc droops when mc stays high",
                "n4": "narrow for the same reason"})
    fl += flop("fb", "dfb", "fq", s.get("ffb", {}))
    section("SWALLOW COUNTER AND OUTPUT FLOPS", fl)

    g = []
    g += inv("c0", "c0", "c0b", *s["inv_c0"], "drives five gates")
    g += inv("c1", "c1b", "c1", *s["inv_c1"])
    g += inv("c2", "c2b", "c2", *s["inv_c2"])
    g += inv("t", "t", "tb", *s["inv_t"], "drives eight gates")
    g += inv("w0", "sw0b", "sw0", *s["inv_w0"])
    g += inv("p0", "p0b", "p0", *s["inv_p0"])
    section("COMPLEMENTS", g)

    g = []
    g += [{"comment": "* dec1 and dec2 are bits 1 and 2 of C - 1, valid for C from 1 to 9"}]
    g += aoi22("x1", "dec1", "c1", "c0b", "c1b", "c0", *s["dec1"])
    wn3, wn2, wp = s["dec2"]
    g += [
        fet("xx2pa", "mx2", "c2", "vdd", "p", wp),
        fet("xx2pb", "mx2", "c1b", "vdd", "p", wp),
        fet("xx2pc", "mx2", "c0b", "vdd", "p", wp),
        fet("xx2pd", "dec2", "c2b", "mx2", "p", wp),
        fet("xx2pe", "kx2", "c1", "mx2", "p", wp),
        fet("xx2pf", "dec2", "c0", "kx2", "p", wp),
        fet("xx2na", "dec2", "c2", "nx2a", "n", wn3),
        fet("xx2nb", "nx2a", "c1b", "nx2b", "n", wn3),
        fet("xx2nc", "nx2b", "c0b", "vss", "n", wn3),
        fet("xx2nd", "dec2", "c2b", "nx2d", "n", wn2),
        fet("xx2ne", "nx2d", "c1", "vss", "n", wn2),
        fet("xx2nf", "nx2d", "c0", "vss", "n", wn2),
    ]
    g += [{"comment": "* load P at T, else count down; inverted for the flops"}]
    g += aoi22("m0", "dc0", "t", "p0b", "tb", "c0", *s["mux"])
    g += aoi22("m1", "dc1", "t", "p1", "tb", "dec1", *s["mux"])
    g += aoi22("m2", "dc2", "t", "p2", "tb", "dec2", *s["mux"])
    g += aoi23("m3", "dc3", "t", "p3", "tb", "c3", "c0", *s["mux3"])
    g += [{"comment": "* T next, at C = 2 (C = 10 is outside the cycle, so C3 is left out)"}]
    wn, wp = s["nor3"]
    g += [
        fet("xtpa", "ktpa", "c2", "vdd", "p", wp),
        fet("xtpb", "ktpb", "c1b", "ktpa", "p", wp),
        fet("xtpc", "dt", "c0", "ktpb", "p", wp),
        fet("xtna", "dt", "c2", "vss", "n", wn),
        fet("xtnb", "dt", "c1b", "vss", "n", wn),
        fet("xtnc", "dt", "c0", "vss", "n", wn),
    ]
    section("PROGRAM COUNTER LOGIC", g)

    g = []
    g += [{"comment": "* load S at T, else count down to 0 and hold"}]
    g += aoi23("w0", "dw0", "t", "s0", "tb", "sw1", "sw0b", *s["swmux"])
    g += aoi23("w1", "dw1", "t", "s1", "tb", "sw1", "sw0", *s["swmux"])
    g += [{"comment": "* mc next, high for the S cycles after a load"}]
    wn, wp = s["mcmux"]
    g += [
        fet("xmcpa", "kmca", "s1", "vdd", "p", wp),
        fet("xmcpb", "mmc", "s0", "kmca", "p", wp),
        fet("xmcpc", "mmc", "t", "vdd", "p", wp),
        fet("xmcpd", "dmc", "tb", "mmc", "p", wp),
        fet("xmcpe", "dmc", "sw1", "mmc", "p", wp),
        fet("xmcna", "dmc", "t", "nmca", "n", wn),
        fet("xmcnb", "nmca", "s1", "vss", "n", wn),
        fet("xmcnc", "nmca", "s0", "vss", "n", wn),
        fet("xmcnd", "dmc", "tb", "nmcd", "n", wn),
        fet("xmcne", "nmcd", "sw1", "vss", "n", wn),
    ]
    g += [{"comment": "* fb next, high from the load to C = 5"}]
    wn1, wn2, wp = s["fbgate"]
    g += [
        fet("xfgpa", "kfga", "t", "vdd", "p", wp),
        fet("xfgpb", "kfgb", "c3", "kfga", "p", wp),
        fet("xfgpc", "dfb", "c2", "kfgb", "p", wp),
        fet("xfgpd", "dfb", "c1", "kfgb", "p", wp),
        fet("xfgna", "dfb", "t", "vss", "n", wn1),
        fet("xfgnb", "dfb", "c3", "vss", "n", wn1),
        fet("xfgnc", "dfb", "c2", "nfgc", "n", wn2),
        fet("xfgnd", "nfgc", "c1", "vss", "n", wn2),
    ]
    section("SWALLOW COUNTER, MODULUS CONTROL AND FB LOGIC", g)

    g = []
    g += [fet("xt1p", "tapb", "c1", "vdd", "p", 1), fet("xt1n", "tapb", "c1", "vss", "n", 0.5),
          fet("xt2p", "tap250", "tapb", "vdd", "p", 2), fet("xt2n", "tap250", "tapb", "vss", "n", 1),
          fet("xf1p", "fbb", "fq", "vdd", "p", 2), fet("xf1n", "fbb", "fq", "vss", "n", 1),
          fet("xf2p", "fb", "fbb", "vdd", "p", 8, "fb's route and receiver, about 49 fF"),
          fet("xf2n", "fb", "fbb", "vss", "n", 4)]
    section("OUTPUT BUFFERS", g)
    return sec


def wire_loads(devices):
    term = defaultdict(int)
    gate_of = defaultdict(int)
    kinds = defaultdict(set)
    for x in devices:
        for pin in ("d", "g", "s"):
            term[x[pin]] += 1
        gate_of[x["g"]] += 1
        kinds[x["d"]].add(x["kind"])
        kinds[x["s"]].add(x["kind"])
    out = []
    for net in sorted(term):
        if net in PORTS:
            continue
        if gate_of[net] == 0 and len(kinds[net]) == 1:
            continue            # inside a series stack or a parallel group, shared diffusion
        n = term[net]
        route = 10 if n > 6 else 5
        out.append((net, 0.13 * route + 0.3 * n, n))
    return out


def render(sec):
    lines = ["* Written by tools/pscount_netlist.py; edit the sizes there.",
             ".subckt fc_pscount " + " ".join(PORTS), ""]
    devices = []
    for title, items in sec:
        lines.append(f"* {title}")
        for x in items:
            if "comment" in x:
                lines.append(x["comment"])
                continue
            lines.append(x["line"])
            devices.append(x)
        lines.append("")
    lines += ["* WIRE LOADS",
              "* 0.13 fF/um of route and 0.3 fF a device terminal, with 5 um of route a node and 10 um",
              "* where more than six terminals meet. Nodes inside a series stack share a diffusion and",
              "* carry none."]
    for net, c, n in wire_loads(devices):
        lines.append(f"cw_{net} {net} vss {c:.2f}f")
    lines.append(".ends fc_pscount")
    return "\n".join(lines) + "\n", devices


SIZES_AS_BUILT = dict(
    inv_c0=(2, 4), inv_c1=(1, 2), inv_c2=(0.5, 1), inv_t=(2, 4), inv_w0=(0.5, 1), inv_p0=(0.5, 1),
    dec1=(1.5, 3), dec2=(2, 1.5, 4), mux=(1.5, 2), mux3=(1, 1.5, 2), nor3=(1, 3),
    swmux=(1, 1.5, 2), mcmux=(1.5, 3), fbgate=(1, 1.5, 3),
    ft=dict(p4=4, n4=4, n5=4),
    fc0=dict(p4=4, n4=3, n5=3), fc1=dict(p4=4, n4=3, n5=3), fc2=dict(p4=4, n4=3, n5=3),
    fmc=dict(n2=3, n3=3, n4=1, n5=1),
)

if __name__ == "__main__":
    text, devices = render(build(SIZES_AS_BUILT))
    path = sys.argv[1] if len(sys.argv) > 1 else "ip/fc_pscount.spice"
    with open(path, "w") as handle:
        handle.write(text)
    print(path, len(devices), "devices")
