#!/usr/bin/env python3
import concurrent.futures
import os
import sys
import typing

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402
import pump  # noqa: E402

RESET_CODE = 0b100000
# The lock window reaches about 0.39 V at ss when a part sits half a step and a count below
# its band and then heats up, so the lowest point lies under the pump's 0.5 V.
VCTRL_POINTS = (0.4, 0.6375, 0.875, 1.0625, 1.25)
MID_VCTRL = 0.875
# A mismatch sample runs two pair decks: the shortest-delay edge at the window's bottom and the
# longest-delay edge at its top. The zero of charge falls by 4 to 13 ps from 0.4 to 1.25 V and
# mismatch shifts the whole curve, so the worst point is an end (the 20 samples at tt run at all
# five points on 4cadb76 had it there, at least 0.71 ps beyond the worst inner point), and a
# shorter receiver delay moves the zero up one-for-one. The 20 samples at ss run with both edges
# at both ends on ff17387 had their highest figure at the first pair and their lowest at the
# second, every one.
SAMPLE_CASES = ((0, VCTRL_POINTS[0]), (1, VCTRL_POINTS[-1]))   # (index into extreme_edges, vctrl)
OFFSET_SPAN_PS = 60.0                        # ref minus fb, second point beside 0
PERIOD = 8e-9
FIRST_EDGE = 2e-9

# CLOCK DRIVERS
# The reference input takes 20-80 % edges from 50 ps to 1 ns. The receiver's delay is not
# monotonic in the edge (it peaked near 200 ps at tt and 500 ps at ss on df65339), so the static
# phase error is held at the edges of its shortest and longest delay, read from the
# receiver deck of the same run. The model and the spur decks take the fast edge.
REF_OHMS = 100
REF_EDGES = (50e-12, 1e-9)
REF_EDGE = REF_EDGES[0]

# REFERENCE ON ITS OWN RAIL
# The receiver's threshold is a share of the IP's vdd. A reference whose high level sits at the
# other end of 1.8 V +-5 % is run on the slowest edge, where the threshold weighs most, at mid
# vctrl, and printed beside the row.
RAIL = 1.8
RAIL_SPAN = 0.05
LEVEL_EDGE = REF_EDGES[-1]
DIVIDE = 8                                   # fc_tspc_div8, div4 in, fb out
# fc_cml2cmos gives div4 edges of about 42 ps rising and 32 ps falling (20-80 %) into the
# divider at tt (bench div's chain deck at 4 GHz), which these ramps through the source
# resistance give within 1 ps.
DIV_CLOCK_OHMS = 300
DIV_CLOCK_RISE = 70e-12
DIV_CLOCK_FALL = 53e-12
REF_ROOM = OFFSET_SPAN_PS * 1e-12            # ref's td, so that a run can move it either way
RESET_LEAD = 0.5e-9                          # div_rst falls this long before the first div4 edge
LOGIC_INPUT = "5f"                           # fc_ctrl's input on fb and on tap250
# The first fb edge after reset comes about 19 ps early, because the first two stages start
# from their reset state, and every later edge repeats within 0.02 ps. The charge in the
# counted cycle still moves by about 0.13 fC with the first cycle's offset, so ref's first edge
# follows the early fb edge, and delays are read on both.
DELAY_STOP = FIRST_EDGE + PERIOD + 1.5e-9
# The pair deck at mid vctrl is placed with the driver delays that driver_delays() reads at the
# run's own corner and sample, and its own edges then give the delays for the other points. It
# runs again with those when either edge pair lands further than PLACE_TOLERANCE from zero
# offset. In mismatch samples at tt, a pair kept 5.3 ps from zero moved the zero by 0.58 ps, and
# one kept 0.9 ps away moved it by 0.01 ps. Placed with tt nominal's delays instead, 18 of the
# 23 runs of the clean-clone CI run on 06f7bf0 landed too far and ran their pair deck twice; the
# delay deck is one transient of about the length of one of the pair deck's two.
PLACE_TOLERANCE = 1e-12

# TIME STEP
# The tight relative tolerance lets the step grow to 50 ps between edges. The default
# tolerances need a 5 ps step and still err by 0.2 fC. Against runs of the same decks at a 1 ps
# step and reltol 1e-5 (the five vctrl points at tt, ss and ff of the CI run on 06f7bf0), the
# zero of net charge came within 0.41 ps with trtol 3 and within 0.24 ps with trtol 1, which
# took about a third more time; qerr_fc within 0.10 fC with either.
TMAX = 50e-12
TMAX_WAVEFORM = 5e-12
SPICE_OPTIONS = "method=trap trtol=3 reltol=1e-4"

COUNT_START = 4.0e-9                         # after the first edge pair settles, before fb falls
STOP_MARGIN = 0.1e-9
# Once settled, one cycle's net charge is within 0.005 fC of the next, so the offset search
# counts one cycle and the charge error waveform two.
OFFSET_CYCLES = 1
ERROR_CYCLES = 2
MATCH_LIMIT_PCT = 4.0
SWEEP_LOW = 0.3
SWEEP_HIGH = 1.45


class Delays(typing.NamedTuple):
    ref: float                               # ref source's mid-edge to the ref pin at vdd/2
    fb: float                                # launching div4 source mid-edge to the fb pin
    fb_first: float                          # the same for the first fb edge after reset
    ref_edge: float = REF_EDGE               # 20-80 % time of the ref source's edges
    ref_high: float = 0.0                    # ref's high level, 0 for the IP's own vdd

    @property
    def tag(self):
        level = f"_r{self.ref_high:g}".replace(".", "p") if self.ref_high else ""
        return f"e{self.ref_edge * 1e12:.0f}{level}"

    def ref_level(self, vdd):
        return self.ref_high or vdd


def oscillator_input(vdd):
    # The oscillator is instanced for its control input alone. Its tank nodes are tied together
    # through small resistors, so the pair sits at its own common mode and cannot oscillate.
    return f"""{fcbench.levels("band", 0, 4, vdd)}
xvco vdd 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
rtie_p tankp tank_cm 10
rtie_n tankn tank_cm 10"""


def bias_and_filter(corner, code=RESET_CODE):
    # Instance order is the same in every deck, so a mismatch seed draws the same devices.
    loads = ["ref", "fb", "up", "upb", "dn", "dnb", "ib_cp", "ib_vco", "pd", "clamp", "lock"]
    loads += [f"code{bit}" for bit in reversed(range(6))]
    wire_loads = [fcbench.wire_load(net) for net in loads] + [fcbench.wire_load("pfd_en", "en")]
    return f"""vdd vdd 0 {corner.vdd}
{fcbench.level("pd", False, corner.vdd)}
{fcbench.levels("code", code, 6, corner.vdd)}
{fcbench.level("lock", True, corner.vdd)}
xbias vdd 0 pd {fcbench.bus_nodes("code", 6)} ib_vco ib_div1 ib_div2 ib_c2c ib_buf
+ ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.receivers()}
xpfd vdd 0 en lock refin fbin up upb dn dnb fc_pfd
xcp vdd 0 up upb dn dnb vcp ib_cp fc_cp
vsense vcp vctrl 0
xlpf vdd 0 vctrl {fcbench.bus_nodes("code", 6)} clamp vmid fc_lpf
{fcbench.level("clamp", False, corner.vdd)}

* OSCILLATOR CONTROL INPUT
{oscillator_input(corner.vdd)}

* TOP-LEVEL WIRE LOADS
{chr(10).join(wire_loads)}"""


def reference_wave(first_edge, period, first_shift, vdd, edge=REF_EDGE):
    """PWL of ref with its first rising edge moved by first_shift, then repeating, each edge a
    ramp of edge (20-80 %)."""
    # The points sit REF_ROOM early and td puts them back, so a run can move ref either way.
    start = first_edge - REF_ROOM
    repeat = start + period * 3 / 4
    ramp = edge / 0.6

    def pulse(centre):
        return [(centre - ramp / 2, 0), (centre + ramp / 2, vdd),
                (centre + period / 2 - ramp / 2, vdd), (centre + period / 2 + ramp / 2, 0)]

    points = [(0.0, 0), *pulse(start + first_shift), (repeat, 0), *pulse(start + period),
              (repeat + period, 0)]
    if points[1][0] <= 0:
        raise fcmeas.MeasureError(f"reference_wave: first edge {first_edge:.3e} s is too early")
    values = " ".join(f"{time:.6e} {level:g}" for time, level in points)
    return f"pwl({values}) r={repeat:.6e} td={REF_ROOM:g}"


def clock_lines(corner, first_ref_edge, offset, period, delays, fb_edges=None):
    """Deck lines of ref and of fb from fc_tspc_div8, for offset (s) at ref and fb, the
    receivers' inputs."""
    # delays come from driver_delays(). With fb_edges, div4 stops once it has launched that
    # many rising fb edges, which saves the divider's time steps after the last one.
    vdd = corner.vdd
    clock_period = period / DIVIDE
    pulses = "" if fb_edges is None else f" {(fb_edges - 1) * DIVIDE + 1}"
    launch = first_ref_edge - offset - delays.fb
    clock_start = launch - DIV_CLOCK_RISE / 2
    release = clock_start - RESET_LEAD
    if release < 100e-12:
        raise fcmeas.MeasureError(f"clock_lines: first ref edge {first_ref_edge:.3e} s leaves "
                                  "no time to release the divider's reset")
    high = clock_period / 2 - (DIV_CLOCK_RISE + DIV_CLOCK_FALL) / 2
    div4 = (f"0 {vdd} {clock_start:.6e} {DIV_CLOCK_RISE:g} {DIV_CLOCK_FALL:g} {high:.6e} "
            f"{clock_period:.6e}{pulses}")
    ref = reference_wave(first_ref_edge - delays.ref, period, delays.fb_first - delays.fb,
                         delays.ref_level(vdd), delays.ref_edge)
    return f"""* REFERENCE
vref_src ref_src 0 {ref}
rref_src ref_src ref {REF_OHMS}

* FEEDBACK DIVIDER
vdiv4_src div4_src 0 pulse({div4})
rdiv4_src div4_src div4 {DIV_CLOCK_OHMS}
vdiv_rst_src div_rst_src 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 100e-12:.6e} 0)
rdiv_rst_src div_rst_src div_rst 1k
xtspc vdd 0 div4 div_rst fb tap250 fc_tspc_div8
{fcbench.wire_load("div4")}
{fcbench.wire_load("div_rst")}
{fcbench.wire_load("tap250")}
cload_fb fb 0 {LOGIC_INPUT}
cload_tap250 tap250 0 {LOGIC_INPUT}"""


def pin_offsets(path, columns, vdd, start=0.0, stop=np.inf, ref_high=None):
    """Ref less fb at the receivers' inputs (s), one value a ref rising edge in [start, stop],
    from a wrdata file whose columns include ref and fb. Each pin is read at half its own high
    level (ref_high, or vdd)."""
    for name in ("ref", "fb"):
        if name not in columns:
            raise fcmeas.MeasureError(f"pin_offsets: no {name} column in {path}")
    wave = fcmeas.read_wrdata(path, columns)
    ref = fcmeas.crossings(wave["time"], wave["ref"], (ref_high or vdd) / 2, "rise")
    fb = fcmeas.crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    ref = ref[(ref >= start) & (ref <= stop)]
    if ref.size == 0 or fb.size == 0:
        raise fcmeas.MeasureError(f"pin_offsets: {ref.size} ref and {fb.size} fb edges in {path}")
    offsets = fcmeas.phase_errors(ref, fb)
    if np.any(np.abs(offsets) > 1e-9):
        raise fcmeas.MeasureError(f"pin_offsets: an fb edge lies over 1 ns from its ref edge "
                                  f"in {path}")
    return offsets


def charge_deck(corner, vctrl, offset, delays, waveform, code=RESET_CODE, tmax=TMAX,
                cycles=OFFSET_CYCLES, side=None, stop=None):
    stop = stop or COUNT_START + cycles * PERIOD + STOP_MARGIN
    window = f"from={COUNT_START:.6e} to={COUNT_START + cycles * PERIOD:.6e}"
    second = ""
    if side is not None:
        # The second run moves ref alone, towards the zero of charge that the first run shows.
        second = f"""
if qnet > 0
  alter @vref_src[td] = {REF_ROOM + side:g}
else
  alter @vref_src[td] = {REF_ROOM - side:g}
end
tran {tmax:g} {stop:.6e} 0 {tmax:g}
meas tran qside integ i(vsense) {window}
wrdata {side_file(waveform)} v(ref) v(fb) i(vsense) v(refin) v(fbin)"""
    return f"""pfd and pump charge at {vctrl:g} V, offset {offset * 1e12:g} ps, corner {corner.name}
{corner.includes()}

{bias_and_filter(corner, code)}
{fcbench.level("en", True, corner.vdd)}

{clock_lines(corner, FIRST_EDGE, offset, PERIOD, delays, fb_edges=cycles + 1)}

.ic v(vctrl)={vctrl}
.options {SPICE_OPTIONS}
.control
set num_threads=1
save v(ref) v(fb) i(vsense) v(refin) v(fbin)
tran {tmax:g} {stop:.6e} 0 {tmax:g}
meas tran qnet integ i(vsense) {window}
wrdata {waveform} v(ref) v(fb) i(vsense) v(refin) v(fbin){second}
.endc
.end
"""


def side_file(waveform):
    return waveform.replace(".txt", "_side.txt")


WAVE_COLUMNS = ["ref", "fb", "i", "refin", "fbin"]


def driver_delays(corner, code=RESET_CODE, ref_edge=REF_EDGE):
    """Ref and fb drivers' delays at the corner from one short run of this bench's deck.

    A caller runs it once at its corner in its own bench, with the code of its decks, and
    passes the result to clock_lines() or to static_offset()."""
    placed = Delays(0.0, 0.0, 0.0, ref_edge)
    name = f"delays_c{code}_{placed.tag}"
    waveform = f"{corner.folder}/{name}.txt"
    deck = charge_deck(corner, MID_VCTRL, 0.0, placed, waveform, code=code, stop=DELAY_STOP)
    fcmeas.run_ngspice(deck, corner.folder, name)
    return measured_delays(waveform, corner.vdd, placed)


def measured_delays(waveform, vdd, placed):
    """Driver delays from the pin edges of a run at zero offset whose sources were placed with
    the delays placed."""
    wave = fcmeas.read_wrdata(waveform, WAVE_COLUMNS)
    launches = {"ref": FIRST_EDGE - placed.ref, "fb": FIRST_EDGE - placed.fb}
    levels = {"ref": placed.ref_level(vdd), "fb": vdd}
    edges = {}
    for pin in ("ref", "fb"):
        rising = fcmeas.crossings(wave["time"], wave[pin], levels[pin] / 2, "rise")
        if rising.size != 2:
            raise fcmeas.MeasureError(f"{waveform}: {rising.size} rising {pin} edges, "
                                      "two expected")
        edges[pin] = rising - launches[pin] - np.array([0.0, PERIOD])
    return Delays(float(edges["ref"][1]), float(edges["fb"][1]), float(edges["fb"][0]),
                  placed.ref_edge, placed.ref_high)


def window_offset(waveform, vdd, ref_high=None):
    """Pin offset (s) of the edge pair inside the counted cycle."""
    offsets = pin_offsets(waveform, WAVE_COLUMNS, vdd, COUNT_START, COUNT_START + PERIOD,
                          ref_high)
    if offsets.size != 1:
        raise fcmeas.MeasureError(f"{waveform}: {offsets.size} ref edges in the counted cycle")
    return float(offsets[0])


def charge_point(corner, vctrl, offset, code, delays):
    """Measured pin offset (s) and net charge a cycle (C) at a nominal offset (s)."""
    name = f"q_c{code}_{delays.tag}_{vctrl:g}_{offset * 1e12:+.2f}".replace(".", "p")
    waveform = f"{corner.folder}/{name}.txt"
    deck = charge_deck(corner, vctrl, offset, delays, waveform, code=code)
    log = fcmeas.run_ngspice(deck, corner.folder, name)
    charge = fcmeas.read_figures(log, ["qnet"])["qnet"] / OFFSET_CYCLES
    return window_offset(waveform, corner.vdd, delays.ref_level(corner.vdd)), charge


def charge_table(corner, code, vctrl, offsets, pool=None, delays=None):
    """Pin offsets (s) and net charges a cycle (C), sorted, one run a nominal offset (s)."""
    delays = delays or driver_delays(corner, code)
    run = lambda offset: charge_point(corner, vctrl, offset, code, delays)
    points = sorted(pool.map(run, offsets) if pool else map(run, offsets))
    return np.array([point[0] for point in points]), np.array([point[1] for point in points])


def net_charge(corner, vctrl, offset_ps, code=RESET_CODE, delays=None):
    """Net pump charge a cycle (C) with ref less fb near offset_ps at the pins."""
    delays = delays or driver_delays(corner, code)
    return charge_point(corner, vctrl, offset_ps * 1e-12, code, delays)[1]


def pair_waveform(corner, vctrl, code, delays, offset=0.0):
    name = f"q_c{code}_{delays.tag}_{vctrl:g}".replace(".", "p")
    if offset:
        name += f"_at{offset * 1e12:+.0f}"
    return f"{corner.folder}/{name}.txt"


def offset_pair(corner, vctrl, code, delays, offset=0.0):
    """Pin offsets (ps) and net charges (C) of the run at offset (s) and of the run beside it."""
    waveform = pair_waveform(corner, vctrl, code, delays, offset)
    name = os.path.basename(waveform)[:-len(".txt")]
    deck = charge_deck(corner, vctrl, offset, delays, waveform, code=code,
                       side=OFFSET_SPAN_PS * 1e-12)
    log = fcmeas.run_ngspice(deck, corner.folder, name)
    figures = fcmeas.read_figures(log, ["qnet", "qside"])
    level = delays.ref_level(corner.vdd)
    return [(window_offset(waveform, corner.vdd, level) * 1e12, figures["qnet"] / OFFSET_CYCLES),
            (window_offset(side_file(waveform), corner.vdd, level) * 1e12,
             figures["qside"] / OFFSET_CYCLES)]


def lock_offset(corner, vctrl, pool=None, code=RESET_CODE, delays=None, points=None):
    # Net charge bends where up and down swap as the longer pulse, near zero offset, and is
    # straight on either side. The run at zero picks the side, so both runs share one deck and
    # a caller's pool spreads vctrl points instead.
    if points is None:
        delays = delays or driver_delays(corner, code)
        points = offset_pair(corner, vctrl, code, delays)
    points = sorted(points)
    return fcmeas.zero_crossing([point[0] for point in points], [point[1] for point in points])


def placed_pair(corner, delays, code=RESET_CODE, vctrl=MID_VCTRL):
    """Driver delays measured in the pair deck at vctrl (mid vctrl by default), first placed
    with delays, and that deck's two points."""
    for _ in range(2):
        points = offset_pair(corner, vctrl, code, delays)
        waveform = pair_waveform(corner, vctrl, code, delays)
        first = pin_offsets(waveform, WAVE_COLUMNS, corner.vdd, 0.0, COUNT_START,
                            delays.ref_level(corner.vdd))
        if first.size != 1:
            raise fcmeas.MeasureError(f"{waveform}: {first.size} ref edges before the "
                                      "counted cycle")
        landing = max(abs(points[0][0] * 1e-12), abs(float(first[0])))
        delays = measured_delays(waveform, corner.vdd, delays)
        if landing <= PLACE_TOLERANCE:
            return delays, points
    raise fcmeas.MeasureError(f"{waveform}: lands {landing * 1e12:.2f} ps from zero offset "
                              "with its own measured delays")


def rail_offset(corner, delays):
    """Zero-charge offset (ps) at mid vctrl of a reference on its own rail."""
    # The threshold stays a share of the IP's vdd while ref's mid-level moves with its own
    # rail, which moved the zero by about 75 ps at ss and ff, past the side run. A pair whose
    # charges share a sign runs again from the zero the two point to, on the straight side.
    delays, pair = placed_pair(corner, delays)
    (near, q_near), (far, q_far) = sorted(pair)
    if q_near * q_far > 0:
        guess = near - q_near * (far - near) / (q_far - q_near)
        pair = offset_pair(corner, MID_VCTRL, RESET_CODE, delays, guess * 1e-12)
    return lock_offset(corner, MID_VCTRL, points=pair)


def static_offset(corner, code, vctrl, delays=None):
    """Reference minus feedback offset of zero net pump charge, in seconds, at one vctrl."""
    return lock_offset(corner, vctrl, code=code, delays=delays) * 1e-12


def charge_error(corner, offset_ps, delays):
    path = f"{corner.folder}/qerr.txt"
    deck = charge_deck(corner, MID_VCTRL, offset_ps * 1e-12, delays, path, tmax=TMAX_WAVEFORM,
                       cycles=ERROR_CYCLES)
    fcmeas.run_ngspice(deck, corner.folder, "qerr")
    wave = fcmeas.read_wrdata(path, WAVE_COLUMNS)
    worst_span = 0.0
    for cycle in range(ERROR_CYCLES):
        start = COUNT_START + cycle * PERIOD
        keep = (wave["time"] >= start) & (wave["time"] <= start + PERIOD)
        time, current = wave["time"][keep], wave["i"][keep]
        if time.size < 100:
            raise fcmeas.MeasureError("qerr: too few samples in a cycle")
        charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
        worst_span = max(worst_span, float(charge.max() - charge.min()))
    return worst_span, pin_edges(wave, corner.vdd)


def pin_edges(wave, vdd):
    """Slowest 20-80 % rise and fall (s) after the first cycle of ref and fb at the receivers'
    inputs and of refin and fbin at the PFD's."""
    keep = wave["time"] >= COUNT_START
    edges = {}
    for pin in ("ref", "fb", "refin", "fbin"):
        for sense in ("rise", "fall"):
            times = fcmeas.transition_times(wave["time"][keep], wave[pin][keep], 0.2 * vdd,
                                            0.8 * vdd, sense)
            edges[f"{pin}_{sense}"] = float(np.max(times))
    return edges


def pump_currents(corner):
    # The pump bench's deck, swept wider to find the matched window.
    deck = pump.deck(corner, pump.support_includes(corner.netlist), SWEEP_LOW, SWEEP_HIGH)
    fcmeas.run_ngspice(deck, corner.folder, "currents")
    up = fcmeas.read_wrdata(f"{corner.folder}/pump_up.txt", ["i"])
    down = fcmeas.read_wrdata(f"{corner.folder}/pump_dn.txt", ["i"])
    vctrl = up["time"]
    if vctrl.size != down["time"].size or not np.allclose(vctrl, down["time"]):
        raise fcmeas.MeasureError("currents: sweeps differ")
    i_up = up["i"]
    i_down = -down["i"]
    if np.any(i_up <= 0) or np.any(i_down <= 0):
        raise fcmeas.MeasureError("currents: a pump current has the wrong sign")
    mismatch = 100 * (i_up - i_down) / (0.5 * (i_up + i_down))
    return vctrl, i_up, i_down, mismatch


def matched_window(vctrl, mismatch):
    # Widest run of sweep points around the middle of the window where up and down match.
    centre = int(np.argmin(np.abs(vctrl - MID_VCTRL)))
    inside = np.abs(mismatch) <= MATCH_LIMIT_PCT
    if not inside[centre]:
        raise fcmeas.MeasureError("currents: up and down do not match at mid vctrl")
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < vctrl.size - 1 and inside[high + 1]:
        high += 1
    return vctrl[low], vctrl[high]


# REFERENCE RECEIVER ALONE
# One transient drives the receiver with a rising and a falling edge of each 20-80 % time in
# turn, a reference period apart, into the PFD's ref input held in reset.
RECEIVER_EDGES = (50e-12, 100e-12, 200e-12, 500e-12, 1e-9)
RECEIVER_FIRST = 2e-9
# Against a 5 ps step, a 10 ps step moved the five delays by 0.23 to 0.42 ps and their range
# from 10.75 to 10.92 ps, in half the time (scratch runs of this deck at ss on ff17387).
RECEIVER_TMAX = 10e-12


def receiver_wave(vdd):
    points = [(0.0, 0.0)]
    for index, edge in enumerate(RECEIVER_EDGES):
        ramp = edge / 0.6
        rise = RECEIVER_FIRST + index * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (fall - ramp / 2, vdd),
                   (fall + ramp / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:g}" for time, level in points)


def receiver_deck(corner):
    vdd = corner.vdd
    stop = RECEIVER_FIRST + len(RECEIVER_EDGES) * PERIOD
    first = RECEIVER_FIRST - PERIOD / 4
    measures = []
    for index, edge in enumerate(RECEIVER_EDGES, start=1):
        measures += [f"meas tran tin{index} when v(ref)={vdd / 2:g} rise={index}",
                     f"meas tran tout{index} when v(refin)={vdd / 2:g} rise={index}"]
    unused = ("ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", "ib_cp")
    return f"""reference receiver with edges of {RECEIVER_EDGES[0] * 1e12:g} ps to {RECEIVER_EDGES[-1] * 1e9:g} ns, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
vrx vdd vdd_rx 0
{fcbench.bias(corner, RESET_CODE, (), kept=fcbench.RECEIVER_BIAS)}

* RECEIVERS INTO THE PFD HELD IN RESET
* The receivers follow fc_bias as in the charge decks, so that a mismatch seed draws the same
* devices for them here and there. vin reads the current into the receiver's pin alone.
xrefbuf vdd_rx 0 pd pin refin ib_refbuf fc_refbuf
xfbbuf vdd 0 pd fb fbin ib_fbbuf fc_refbuf
{fcbench.bias_loads(unused)}
vref_src ref_src 0 pwl({receiver_wave(vdd)})
rref_src ref_src ref {REF_OHMS}
vin ref pin 0
xpfd vdd 0 en lock refin fbin up upb dn dnb fc_pfd
{fcbench.level("en", False, vdd)}
{fcbench.level("lock", False, vdd)}
{fcbench.level("fb", False, vdd)}
{chr(10).join(fcbench.wire_load(net) for net in ("ref", "refin", "fbin", "pd", "fb", "lock", *fcbench.RECEIVER_BIAS))}
{fcbench.wire_load("pfd_en", "en")}

.options {SPICE_OPTIONS}
.control
set num_threads=1
save v(ref) v(refin) i(vrx) i(vin)
tran {RECEIVER_TMAX:g} {stop:.6e} 0 {RECEIVER_TMAX:g}
{chr(10).join(measures)}
meas tran supply avg i(vrx) from={first:.6e} to={first + PERIOD:.6e}
meas tran charge integ i(vin) from={first:.6e} to={first + PERIOD / 2:.6e}
alter vpd_src dc = {vdd}
op
let off = i(vrx)
print off
.endc
.end
"""


def receiver(corner):
    """Delay (s) from the pin's vdd/2 crossing to refin's for each of RECEIVER_EDGES, the
    receiver's supply current at 125 MHz with the fastest edge and in power-down (A), and
    its input capacitance (F) from the charge a rising edge draws."""
    log = fcmeas.run_ngspice(receiver_deck(corner), corner.folder, "receiver", minutes=5)
    count = len(RECEIVER_EDGES)
    names = [f"{pin}{index}" for index in range(1, count + 1) for pin in ("tin", "tout")]
    figures = fcmeas.read_figures(log, names + ["supply", "charge", "off"])
    delays = {edge: figures[f"tout{index}"] - figures[f"tin{index}"]
              for index, edge in enumerate(RECEIVER_EDGES, start=1)}
    return delays, figures["supply"], figures["off"], figures["charge"] / corner.vdd


def extreme_edges(receiver_delays):
    """The edges of the receiver's shortest and longest delay, in that order."""
    if len(receiver_delays) < 2:
        raise fcmeas.MeasureError("extreme_edges: fewer than two receiver edges")
    shortest = min(receiver_delays, key=receiver_delays.get)
    longest = max(receiver_delays, key=receiver_delays.get)
    if shortest == longest:
        raise fcmeas.MeasureError("extreme_edges: every edge gives the same delay")
    return shortest, longest


def edge_label(edge, point):
    return f"{edge * 1e12:.0f}ps_{point:g}v".replace(".", "p")


def rail_levels(vdd):
    """High levels of a reference on its own supply at the other end of RAIL +-RAIL_SPAN from
    the IP's vdd (both ends when the IP runs at RAIL)."""
    low, high = RAIL * (1 - RAIL_SPAN), RAIL * (1 + RAIL_SPAN)
    if vdd < RAIL - 1e-6:
        return [high]
    if vdd > RAIL + 1e-6:
        return [low]
    return [low, high]


def edge_offsets(corner, delays, cases):
    """Zero-charge offsets (ps) {(edge, point): offset} at each (edge, vctrl point) of cases,
    each pair deck placed from delays."""
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(2)) as pool:
        def at(case):
            edge, point = case
            _, pair = placed_pair(corner, delays._replace(ref_edge=edge), vctrl=point)
            return lock_offset(corner, point, points=pair)

        return dict(zip(cases, pool.map(at, cases)))


def main():
    corner = fcbench.Corner()

    # Receiver first: its shortest and longest delays pick the reference edges. One delay deck
    # places every edge, since fb's delay does not depend on the reference and ref's own moved
    # by 0.3 ps from 50 ps to 1 ns edges at tt, inside PLACE_TOLERANCE.
    receiver_delays, supply, off, capacitance = receiver(corner)
    edges = extreme_edges(receiver_delays)
    delays = driver_delays(corner)

    # Mismatch samples are judged on spe_ps alone
    if corner.seed:
        offsets = edge_offsets(corner, delays, [(edges[index], point)
                                                for index, point in SAMPLE_CASES])
        print(f"edge_shortest_delay_ps = {edges[0] * 1e12:.0f}")
        print(f"edge_longest_delay_ps = {edges[1] * 1e12:.0f}")
        for (edge, point), offset in offsets.items():
            print(f"spe_{edge_label(edge, point)}_ps = {offset:.3f}")
        print(f"spe_ps = {fcmeas.worst(list(offsets.values())):.3f}")
        return

    offsets = edge_offsets(corner, delays, [(edge, point) for edge in edges
                                            for point in VCTRL_POINTS])
    print(f"edge_shortest_delay_ps = {edges[0] * 1e12:.0f}")
    print(f"edge_longest_delay_ps = {edges[1] * 1e12:.0f}")
    for edge in edges:
        for point in VCTRL_POINTS:
            print(f"spe_{edge_label(edge, point)}_ps = {offsets[edge, point]:.3f}")
        print(f"spe_{edge * 1e12:.0f}ps_ps = "
              f"{fcmeas.worst([offsets[edge, point] for point in VCTRL_POINTS]):.3f}")
    print(f"spe_ps = {fcmeas.worst(list(offsets.values())):.3f}")

    for edge, delay in receiver_delays.items():
        print(f"refbuf_delay_{edge * 1e12:.0f}ps_ps = {delay * 1e12:.2f}")
    ends = receiver_delays[RECEIVER_EDGES[-1]] - receiver_delays[RECEIVER_EDGES[0]]
    print(f"refbuf_delay_spread_ps = {ends * 1e12:.2f}")
    spread = max(receiver_delays.values()) - min(receiver_delays.values())
    print(f"refbuf_delay_range_ps = {spread * 1e12:.2f}")
    print(f"refbuf_supply_ua = {supply * 1e6:.1f}")
    print(f"refbuf_off_na = {off * 1e9:.2f}")
    print(f"refbuf_input_ff = {capacitance * 1e15:.1f}")

    # Reference on its own rail, against the same edge and point on the IP's rail
    same = offsets.get((LEVEL_EDGE, MID_VCTRL))
    if same is None:
        same = edge_offsets(corner, delays, [(LEVEL_EDGE, MID_VCTRL)])[LEVEL_EDGE, MID_VCTRL]
    shifts = []
    for level in rail_levels(corner.vdd):
        offset = rail_offset(corner, delays._replace(ref_edge=LEVEL_EDGE, ref_high=level))
        label = f"{level:g}".replace(".", "p")
        print(f"spe_ref_{label}v_ps = {offset:.3f}")
        shifts.append(offset - same)
    print(f"spe_{edge_label(LEVEL_EDGE, MID_VCTRL)}_own_rail_ps = {same:.3f}")
    print(f"spe_ref_rail_shift_ps = {fcmeas.worst(shifts):.3f}")

    vctrl, i_up, i_down, mismatch = pump_currents(corner)
    at = lambda value, data: float(np.interp(value, vctrl, data))
    window_low, window_high = matched_window(vctrl, mismatch)
    qerr, pins = charge_error(corner, offsets[edges[0], MID_VCTRL],
                              delays._replace(ref_edge=edges[0]))

    print(f"icp_up_ua = {at(MID_VCTRL, i_up) * 1e6:.2f}")
    print(f"icp_dn_ua = {at(MID_VCTRL, i_down) * 1e6:.2f}")
    ends = [at(VCTRL_POINTS[0], mismatch), at(VCTRL_POINTS[-1], mismatch)]
    print(f"mismatch_low_pct = {ends[0]:.3f}")
    print(f"mismatch_high_pct = {ends[1]:.3f}")
    print(f"mismatch_pct = {fcmeas.worst(ends):.3f}")
    print(f"match_window_low_v = {window_low:.4f}")
    print(f"match_window_high_v = {window_high:.4f}")
    print(f"qerr_fc = {qerr * 1e15:.3f}")
    for name, value in pins.items():
        print(f"{name}_ps = {value * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"pfdcp: {exc}", file=sys.stderr)
        sys.exit(1)
