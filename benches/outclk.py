#!/usr/bin/env python3
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import fcbench  # noqa: E402
import fcclock  # noqa: E402
import fcmeas  # noqa: E402
import div  # noqa: E402

# OPERATING POINT
# The band that bench vco picks at each process holds 4.0 GHz near vctrl 0.85 V, and the tank
# stays within 3.97-4.04 GHz over every crossing of supply and temperature there.
BANDS = {"tt": 6, "ss": 2, "ff": 12}
VCTRL = 0.85
TRIM_CODE = 32
TANK_RANGE = (3.90e9, 4.10e9)
SOURCE_OHMS = 100
LOAD = 20e-15                 # the converter's clock input

# RUNS
# Against runs at a 1 ps step at all 27 crossings from the operating point, a 5 ps step moved
# the duty cycle by at most 0.07 points and read the slowest edge 0.24-0.67 ps slower, in about
# a quarter of the time.
TMAX = 5e-12
COUNT_CYCLES = 16
SETTLE = 18e-9                # the tank takes about 14 ns to settle at ss, 1.71 V and -40 C
STEADY_STOP = 22e-9
# The bias starts about 100 ns after the supply or pd, and the tank about 30 ns later; with no
# kick the tank starts from the solver's own asymmetry.
START_STOP = 250e-9
RAMP = 20e-9
PD_FALL = 10e-9
EDGE = 50e-12

MIN_SWING_SHARE = 0.9         # of vdd, for a cycle that counts as a full clock
TANK_DRIFT = 0.02             # largest change of the tank swing over the count
DUTY_DRIFT = 0.2              # % points between the two halves of the count
PROBES = ("tankp", "tankn", "outp", "outn", "ibuf")
WIRED_NETS = div.BIAS_NETS + tuple(f"band{bit}" for bit in range(4)) \
    + (("div_rst", "rst"), "div2p", "div2n", "div4p", "div4n", "div4", "fb", "tap250", "outp", "outn")


# DECK

def tied(prefix, value, width):
    """A static bus, MSB first, each bit tied to vdd or vss through 1 kOhm, so that it follows
    a ramped supply as the logic's outputs would."""
    return "\n".join(f"r{prefix}{bit}_tie {'vdd' if (value >> bit) & 1 else '0'} {prefix}{bit} 1k"
                     for bit in reversed(range(width)))


def sources(vdd, start):
    """Supply, pd and vctrl for a run from the operating point, a supply ramp or pd."""
    if start == "supply":
        return (f"vdd vdd 0 pwl(0 0 {RAMP:.4e} {vdd})", "rpd_tie 0 pd 1k",
                f"vctrl_src vctrl_src 0 pwl(0 0 {RAMP:.4e} {VCTRL:g})")
    pd = "rpd_tie 0 pd 1k"
    if start == "pd":
        pd = (f"vpd_src pd_src 0 pwl(0 {vdd} {PD_FALL:.4e} {vdd} {PD_FALL + EDGE:.4e} 0)\n"
              "rpd_src pd_src pd 1k")
    return f"vdd vdd 0 {vdd}", pd, f"vctrl_src vctrl_src 0 {VCTRL:g}"


def deck(corner, process, start, name):
    vdd = corner.vdd
    band = BANDS[process]
    supply, pd, vctrl = sources(vdd, start)
    stop = START_STOP if start else STEADY_STOP
    # A steady run starts from the operating point, where a 100 ps kick breaks the tank's
    # symmetry as in bench vco.
    kick = "" if start else "ikick tankn tankp pulse(0 1m 20p 20p 20p 100p 1)"
    return f"""outclk {start or 'steady'}, band {band} vctrl {VCTRL:g}, corner {corner.name}
{corner.includes()}
.options method=trap

* SUPPLIES
{supply}
vbuf vdd vdd_buf 0

* BIAS
{pd}
{tied("code", TRIM_CODE, 6)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
{fcbench.bias_loads(("ib_cmp", "ib_cp"))}

* OSCILLATOR
{tied("band", band, 4)}
xvco vdd 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
xcoil tankp tankn coil_ct fc_coil
{vctrl}
rctrl_src vctrl_src vctrl {SOURCE_OHMS}
{kick}

* OUTPUT BUFFER
xbuf vdd_buf 0 tankp tankn pd outp outn ib_buf fc_outbuf
cload_p outp 0 {LOAD:g}
cload_n outn 0 {LOAD:g}

* DIVIDER
rrst_tie 0 rst 1k
xdiv1 vdd 0 tankp tankn div2p div2n ib_div1 fc_cml_div2
xdiv2 vdd 0 div2p div2n div4p div4n ib_div2 fc_cml_div2
xc2c vdd 0 div4p div4n div4 ib_c2c fc_cml2cmos
xtspc vdd 0 div4 rst fb tap250 fc_tspc_div8

* LOADS AS IN THE LOOP
{div.wire_loads(WIRED_NETS)}

.control
set num_threads=1
save v(tankp) v(tankn) v(outp) v(outn) i(vbuf)
tran 1p {stop:.4e} 0 {TMAX:.4e}
wrdata {name}.txt v(tankp) v(tankn) v(outp) v(outn) i(vbuf)
.endc
.end
"""


def run(corner, process, start):
    name = f"outclk_{start or 'steady'}"
    log = fcmeas.run_ngspice(deck(corner, process, start, name), corner.folder, name)
    found = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if not found or abs(float(found[-1]) - corner.temp) > 1e-6:
        raise fcmeas.MeasureError(f"{name}: the log does not show a run at {corner.temp:g} C")
    wave = fcmeas.read_wrdata(os.path.join(corner.folder, name + ".txt"), list(PROBES))
    step = np.diff(wave["time"]).max()
    if step > TMAX * 1.001:
        raise fcmeas.MeasureError(f"{name}: time step {step:.3g} s")
    return wave


# COUNT

def count_window(wave, stop):
    """The last COUNT_CYCLES whole tank cycles before stop, from rising edge to rising edge,
    once the tank's swing has settled."""
    time_axis = wave["time"]
    tank = wave["tankp"] - wave["tankn"]
    edges = fcmeas.crossings(time_axis, tank, 0.0, "rise")
    edges = edges[edges <= stop]
    if edges.size < COUNT_CYCLES + 1:
        raise fcmeas.MeasureError(f"{edges.size} tank cycles, the tank does not run")
    edges = edges[-(COUNT_CYCLES + 1):]
    swings = [np.ptp(tank[(time_axis >= first) & (time_axis < last)])
              for first, last in zip(edges[:-1], edges[1:])]
    if abs(swings[-1] - swings[0]) > TANK_DRIFT * swings[-1]:
        raise fcmeas.MeasureError(f"tank swing still moving from {swings[0]:.3f} to "
                                  f"{swings[-1]:.3f} V before {stop:g} s")
    return edges


def pin_figures(wave, edges, vdd):
    """Swing (share of vdd) and rising edges at vdd/2 of each output pin over the count. The
    edges are found over the whole run, so that one lying a step from the count's ends is not
    lost."""
    time_axis = wave["time"]
    inside = (time_axis >= edges[0]) & (time_axis < edges[-1])
    figures = {}
    for pin in ("outp", "outn"):
        rises = fcmeas.crossings(time_axis, wave[pin], vdd / 2, "rise")
        counted = np.count_nonzero((rises >= edges[0]) & (rises < edges[-1]))
        figures[pin] = (np.ptp(wave[pin][inside]) / vdd, counted)
    return figures


def clock_figures(wave, edges, vdd):
    """Duty and slowest edge over the count, whose two halves must agree on the duty."""
    middle = edges[COUNT_CYCLES // 2]
    first = fcclock.measure(wave, vdd, edges[0], middle)
    second = fcclock.measure(wave, vdd, middle, edges[-1])
    for pin in ("outp", "outn"):
        drift = second[f"duty_{pin}"] - first[f"duty_{pin}"]
        if abs(drift) > DUTY_DRIFT:
            raise fcmeas.MeasureError(f"duty of {pin} still moving by {drift:.2f} % at {edges[0]:g} s")
    return fcclock.measure(wave, vdd, edges[0], edges[-1])


def clock_start(wave, event, period, vdd):
    """Time from event to the first rising edge of the weaker pin after which every cycle to
    the end of the run swings fully and lasts within a tenth of the tank's period, or None."""
    time_axis = wave["time"]
    starts = []
    for pin in ("outp", "outn"):
        late = time_axis >= event
        rises = fcmeas.crossings(time_axis[late], wave[pin][late], vdd / 2, "rise")
        if rises.size < 2:
            return None
        good = [abs(last - first - period) < 0.1 * period
                and np.ptp(wave[pin][(time_axis >= first) & (time_axis < last)]) >= MIN_SWING_SHARE * vdd
                for first, last in zip(rises[:-1], rises[1:])]
        if not good[-1]:
            return None
        bad = [index for index, ok in enumerate(good) if not ok]
        starts.append(rises[bad[-1] + 1] if bad else rises[0])
    return max(starts) - event


def start_of(ramp_ns):
    """The run that ramp_ns asks for: none from the operating point, a supply ramp of RAMP
    for 20, or pd falling with the supply up for 0."""
    if ramp_ns is None:
        return ""
    try:
        ramp = float(ramp_ns) * 1e-9
    except ValueError:
        raise fcmeas.MeasureError(f"ramp_ns {ramp_ns!r} is not a number") from None
    if ramp == 0:
        return "pd"
    if abs(ramp - RAMP) < 1e-12:
        return "supply"
    raise fcmeas.MeasureError(f"ramp_ns must be 0 or {RAMP * 1e9:g}, not {ramp_ns}")


def main():
    started = time.time()
    corner = fcbench.Corner()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in BANDS:
        raise fcmeas.MeasureError(f"no band for process {process!r}")
    start = start_of(os.environ.get("SIGNOFF_RAMP_NS"))
    vdd = corner.vdd

    wave = run(corner, process, start)
    stop = START_STOP if start else STEADY_STOP
    edges = count_window(wave, stop)
    tank_hz = fcmeas.frequency(edges)
    if not TANK_RANGE[0] <= tank_hz <= TANK_RANGE[1]:
        raise fcmeas.MeasureError(f"tank at {tank_hz / 1e9:.4f} GHz, outside the output range")
    pins = pin_figures(wave, edges, vdd)
    swing = min(share for share, _ in pins.values())
    missed = fcmeas.worst([COUNT_CYCLES - rises for _, rises in pins.values()])
    current = fcmeas.average(wave["time"], wave["ibuf"], edges[0], edges[-1])

    print(f"band = {BANDS[process]}")
    print(f"tank_ghz = {tank_hz / 1e9:.4f}")
    for pin, (share, rises) in pins.items():
        print(f"swing_{pin}_pct = {share * 100:.1f}")
        print(f"rises_{pin} = {rises}")
    print(f"swing_pct = {swing * 100:.1f}")
    print(f"edges_missed = {missed:.0f}")
    print(f"current_ma = {current * 1e3:.3f}")
    if start == "pd":
        down = fcmeas.average(wave["time"], wave["ibuf"], 0.2 * PD_FALL, 0.9 * PD_FALL)
        print(f"pd_current_na = {down * 1e9:.2f}")

    # A pin that misses edges or stops short of the rails has no duty or edge to read, so
    # those rows stay unmeasured.
    if swing >= MIN_SWING_SHARE and missed == 0:
        clock = clock_figures(wave, edges, vdd)
        print(f"duty_outp_pct = {clock['duty_outp']:.2f}")
        print(f"duty_outn_pct = {clock['duty_outn']:.2f}")
        print(f"duty_pct = {clock['duty']:.2f}")
        print(f"edge_ps = {clock['edge'] * 1e12:.2f}")
    if start:
        event = RAMP if start == "supply" else PD_FALL
        delay = clock_start(wave, event, 1 / tank_hz, vdd)
        if delay is not None:
            print(f"start_ns = {delay * 1e9:.1f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"outclk bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
