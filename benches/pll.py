#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import sys

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import fcbench  # noqa: E402
import fcloop  # noqa: E402
import fcmeas  # noqa: E402
import fcmodel  # noqa: E402
import div  # noqa: E402
import pfdcp  # noqa: E402
import taucal  # noqa: E402
import vco  # noqa: E402

JOBS = fcbench.jobs(2)
BANDS = 16
CODES = 64
VMID_SHARE = 0.43
DELAY = 0.5 / fcbench.REF_HZ               # PFD sampling delay in the loop gain
COUNT_HZ = fcbench.REF_HZ / 16             # one count of the band search's fine count
TEMP_ENDS = (-40.0, 110.0)

# TUNING TABLE
TABLE_VCTRL = (0.4, 0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.4)
WEIGHT_VCTRL = (0.75, 0.875)
STEPPED_BANDS = (0, 15)
BIT_BANDS = (1, 2, 4, 8)

# BLOCK DECKS
TEST_VOLTS = 0.05                          # across the trimmed string
FILTER_FREQS = (2e4, 5e6, 4)               # start, stop, points a decade
REPLICA_CODES = (16, 40)
DIVIDER_STOP = 42e-9
# 1 mV a latch period. The trip sits within 1 mV of 0.2 vdd at every corner, so a span of
# 8 mV keeps wide room and puts vhold at the same latch levels as a 15 mV span would.
RAMP_SPAN = 0.008                          # V either side of 0.2 vdd
RAMP_PERIODS = 16
LATCH_PERIOD = 6e-9
LATCH_WIDTH = 3e-9
LATCH_FIRST = 4e-9
PUMP_SWEEP = (0.3, 1.45, 0.0125)           # V, first, last and step
PUMP_RAMP = (1e-6, 20e-6)                  # s, hold at the first point, ramp to the last
REF_PERIOD = 1 / fcbench.REF_HZ
CLOCK_EDGE = 40e-12
CLOCK_OHMS = 150
SPUR_FIRST = 2e-9
# Read over cycles 3 to 8 of a 14-cycle run at tt and ff (trtol 3), the ripple came within
# 0.13 %, the reset width within 0.02 ps and the pin offset within 0.03 ps of cycles 6 to 14.
SPUR_CYCLES = 8
SPUR_SKIP = 3                              # cycles before the ripple is read
# The oscillator is in these decks for its control input alone, so the step follows the PFD's
# edges under tight tolerances. With trtol 1 the 125 MHz ripple agreed within 1 % with a 5 ps
# step run; trtol 3 takes about a quarter less time and moved it by 1.0 % at tt and 2.9 % at ff
# (0.25 dB) from trtol 1 (the spur decks of the CI run on 06f7bf0).
SPUR_TMAX = 50e-12
SPUR_OPTIONS = "method=trap trtol=3 reltol=1e-4"

# WHOLE PLL
TOP = "ip/fc_pll.spice"
# Integration, step and tolerance of the open and closed runs, from the convergence runs in
# doc/architecture.md. Gear damps the tank a little at this step and runs it about 4 MHz slow,
# which the open runs take into the lock voltage, since they run at the same settings.
TMAX = 2.5e-12
LOOP_OPTIONS = "method=gear reltol=1e-4"
WARM_UP = 48e-9
# The open runs read the tank and the filter's drain over 8 ns after the warm-up. Against 16 ns
# they took 12 % fewer time points, and agree_pct moved by up to 0.72 %, kvco_open_mhz_v by
# 1.5 % at ff, where the two runs' own slope is taken, oscillator_drain_na by 2.8 nA and
# offset_gap_ps by 0.10 ps (bench loop at tt, ss and ff on 6b7d5bd and with this span,
# outside CI).
SPAN = 8e-9
CYCLES = 40
LAST_CYCLES = 5
# The second open run and the closed run start alike with the filter preset, so the closed run
# turns its PFD on at the first fb edge after 24 ns, where the open runs read the tank after
# 48 ns. Against 48 ns the closed run took 7 % fewer time points, and agree_pct moved by up to
# 0.48 %, initial_err_ps by 0.74 ps and lock_err_ps by 0.10 ps (bench loop at tt, ss and ff on
# c8b4ba3 and with this warm-up, outside CI).
CLOSED_WARM_UP = 24e-9
CLOSED_TAIL = 2e-9                         # after the 41st ref edge's PFD pulses, 4 ns before
# The filter's charge is read mid-cycle, far from the pump's pulses, over four oscillator periods
# so that its ripple averages out. The last ten cycles give the loop's own charge line.
CHARGE_CYCLES = 10
CHARGE_WINDOW = 1e-9
INITIAL_ERROR = 50e-12
SLOPE_SPAN = 0.01                          # V between the open runs for their own slope
MODEL_REF_FIRST = 20e-9
MODEL_CYCLES = 400                         # long enough for the model's own settled value
SETTLED_SPREAD = 0.05e-12                  # over the model's last 20 cycles
DRAIN_POINTS = 32                          # tank phases of the static drain deck

# PUMP CHARGE TABLE
# Nominal ref less fb. The step starts 50 ps out and undershoots by a fraction of that, and the
# zero and the bend of the charge curve sit within about 15 ps of zero, so the points are 10 ps
# apart there and sparse beyond.
CHARGE_OFFSETS = (-30e-12, -15e-12, -5e-12, 5e-12, 25e-12, 50e-12)

# COLD START
COLD_STOP_US = 20.0
RST_RELEASE = 100e-9
LOCK_ERROR = 20e-12


# DECK PIECES

bias = fcbench.bias


BIAS_LINES = ("ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", "ib_cp")


def wire_loads(nets, nodes=None):
    """fc_pll's wire loads on the nets a deck drives into its blocks, a line each."""
    nodes = nodes or nets
    return "\n".join(fcbench.wire_load(net, node) for net, node in zip(nets, nodes))


def bias_loads():
    """fc_pll's wire loads on pd, the code bus and the bias lines, for a deck built on bias()."""
    return wire_loads(["pd", *(f"code{bit}" for bit in reversed(range(6))), *BIAS_LINES])


def code_alters(code, vdd):
    return "\n".join(f"alter vcode{bit}_src dc = {vdd if (code >> bit) & 1 else 0.0}"
                     for bit in reversed(range(6)))


def echoed(log, tag, keys):
    """Rows of 'tag key=value ...' lines; a missing key or value raises."""
    rows = []
    for line in log.splitlines():
        if not line.startswith(tag + " "):
            continue
        row = {}
        for key in keys:
            match = re.search(rf"\b{key}=\s*([-+0-9.eE]+)", line)
            if not match:
                raise fcmeas.MeasureError(f"no {key} in '{line.strip()}'")
            row[key] = float(match.group(1))
        rows.append(row)
    if not rows:
        raise fcmeas.MeasureError(f"no '{tag}' lines in the log")
    return rows


# TRIMMED STRING

def string_deck(corner):
    vdd = corner.vdd
    weights = "\n".join(
        f"  alter vcode{bit}_src dc = (floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}))*{vdd}"
        for bit in reversed(range(6)))
    return f"""trimmed string resistance at every code, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{fcbench.levels("code", 0, 6, vdd)}
{wire_loads([f"code{bit}" for bit in reversed(range(6))])}
vtop top 0 {TEST_VOLTS}
xr vdd top 0 0 {fcbench.bus_nodes("code", 6)} fc_rtrim

.control
set num_threads=1
let code = 0
while code lt {CODES}
{weights}
  op
  let r = {TEST_VOLTS}/(-i(vtop))
  echo "string code=$&code r=$&r"
  let code = code + 1
end
.endc
.end
"""


def string_table(corner):
    log = fcmeas.run_ngspice(string_deck(corner), corner.folder, "string", minutes=5)
    rows = echoed(log, "string", ["code", "r"])
    table = np.array([row["r"] for row in rows])
    if [int(row["code"]) for row in rows] != list(range(CODES)):
        raise fcmeas.MeasureError("string: codes missing from the log")
    if np.any(table <= 0) or np.any(np.diff(table) <= 0):
        raise fcmeas.MeasureError("string: resistance does not rise with the code")
    return table


# FILTER, SHUNT CAPACITANCE AND CLAMP

def filter_deck(corner, code):
    vdd = corner.vdd
    start, stop, points = FILTER_FREQS
    return f"""filter admittance with the oscillator's control input, clamp level, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{bias(corner, code, ["ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp"])}
{bias_loads()}

* PFD HELD IN RESET, PUMP AND FILTER
{fcbench.level("en", False, vdd)}
{fcbench.level("lock", False, vdd)}
{fcbench.level("ref", False, vdd)}
{fcbench.level("fb", False, vdd)}
{fcbench.level("clamp", True, vdd)}
xpfd vdd 0 en lock ref fb up upb dn dnb fc_pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp fc_cp
xlpf vdd 0 vctrl {fcbench.bus_nodes("code", 6)} clamp vmid fc_lpf
{wire_loads(["pfd_en", "lock", "ref", "fb", "clamp", "up", "upb", "dn", "dnb"],
            ["en", "lock", "ref", "fb", "clamp", "up", "upb", "dn", "dnb"])}

* OSCILLATOR
{fcbench.levels("band", 8, 4, vdd)}
{wire_loads([f"band{bit}" for bit in reversed(range(4))])}
xvco vdd 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco
xcoil tankp tankn coil_ct fc_coil

* DRIVE
* Open while the clamp sets the operating point, then it holds vctrl for the admittance.
vdrive drive 0 dc {VMID_SHARE * vdd:.4f} ac 1
rdrive drive vctrl 1e12

.control
set num_threads=1
op
let held = v(vctrl)
let tank_cm = 0.5*(v(tankp) + v(tankn))
echo "clamp vmid=$&held tank_cm=$&tank_cm"
alter vclamp_src dc = 0
alter rdrive = 1e-3
alter vdrive dc = $&held
ac dec {points} {start:g} {stop:g}
let y = -i(vdrive)/v(vctrl)
let y_re = real(y)
let y_im = imag(y)
wrdata filter_ac.txt y_re y_im
.endc
.end
"""


def filter_parts(corner, code):
    log = fcmeas.run_ngspice(filter_deck(corner, code), corner.folder, "filter", minutes=5)
    clamp = echoed(log, "clamp", ["vmid", "tank_cm"])[-1]
    data = fcmeas.read_wrdata(os.path.join(corner.folder, "filter_ac.txt"), ["re", "im"])
    resistance, cz, c2 = fcloop.fit_filter(data["time"], data["re"] + 1j * data["im"])
    return {"vmid": clamp["vmid"], "tank_cm": clamp["tank_cm"], "r_ac": resistance,
            "cz": cz, "c2": c2}


# REPLICA AND COMPARATOR

def replica_timing():
    """Charge time, sources of one calibration period and the next latch edge, from the RTL's
    schedule."""
    schedule = taucal.read_schedule()
    read = taucal.PERIOD + schedule["latch"][0] * taucal.LOGIC_CYCLE
    stop = read + 1e-9
    charge_time = (schedule["charge"][1] - schedule["charge"][0]) * taucal.LOGIC_CYCLE
    return schedule, charge_time, read, stop


def replica_deck(corner, codes):
    vdd = corner.vdd
    schedule, _, read, stop = replica_timing()
    sources = []
    for name in ("charge", "sample", "discharge"):
        shift = taucal.SKEW if name == "sample" else 0.0
        edges = taucal.edge_times(*schedule[name], 2, stop, shift)
        sources.append(f"v{name}_src {name}_src 0 {taucal.pwl(edges, vdd)}")
        sources.append(f"r{name}_src {name}_src {name} {taucal.SOURCE_OHMS}")
    runs = "\n".join(f"""{code_alters(code, vdd)}
tran {taucal.STEP:.3e} {stop:.5e}
meas tran held find v(vhold) at={read:.5e}
echo "replica code={code} vhold=$&held\"""" for code in codes)
    return f"""replica voltage held at two codes, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{bias(corner, codes[0], ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cp"])}
{bias_loads()}

* REGISTER OUTPUTS
{chr(10).join(sources)}
{fcbench.level("en", True, vdd, taucal.SOURCE_OHMS)}
{fcbench.level("latch", False, vdd, taucal.SOURCE_OHMS)}

* CALIBRATOR
xreplica vdd 0 {fcbench.bus_nodes("code", 6)} charge discharge vp fc_cal_replica
xsampler vdd 0 vp sample vhold fc_cal_sampler
xcomp vdd 0 en vhold latch cmp ib_cmp fc_cal_comp
cload_cmp cmp 0 5f
{wire_loads(["charge", "discharge", "sample", "latch", "cal_en", "cmp", "vhold"],
            ["charge", "discharge", "sample", "latch", "en", "cmp", "vhold"])}

.options method=trap
.control
set num_threads=1
save v(vhold)
{runs}
.endc
.end
"""


def replica_taus(corner, r_table):
    log = fcmeas.run_ngspice(replica_deck(corner, REPLICA_CODES), corner.folder, "replica",
                             minutes=5)
    rows = {int(row["code"]): row["vhold"] for row in echoed(log, "replica", ["code", "vhold"])}
    if sorted(rows) != sorted(REPLICA_CODES):
        raise fcmeas.MeasureError("replica: a code is missing from the log")
    held = [rows[code] for code in REPLICA_CODES]
    taus, _, _ = fcloop.fit_replica(REPLICA_CODES, held, r_table, corner.vdd, replica_timing()[1])
    return taus, held


def comparator_deck(corner):
    vdd = corner.vdd
    start = LATCH_FIRST - 1e-9
    stop = LATCH_FIRST + RAMP_PERIODS * LATCH_PERIOD
    low, high = 0.2 * vdd - RAMP_SPAN, 0.2 * vdd + RAMP_SPAN
    edge = 40e-12
    return f"""comparator trip on a slow ramp, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{bias(corner, 32, ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cp"])}
{bias_loads()}

* RAMP THROUGH THE SAMPLER
vvp_src vp_src 0 pwl(0 {low:.5f} {start:.4e} {low:.5f} {stop:.4e} {high:.5f})
rvp_src vp_src vp {taucal.SOURCE_OHMS}
{fcbench.level("sample", True, vdd, taucal.SOURCE_OHMS)}
{fcbench.level("en", True, vdd, taucal.SOURCE_OHMS)}
vlatch_src latch_src 0 pulse(0 {vdd} {LATCH_FIRST:.4e} {edge:g} {edge:g} {LATCH_WIDTH:.4e}
+ {LATCH_PERIOD:.4e})
rlatch_src latch_src latch {taucal.SOURCE_OHMS}
xsampler vdd 0 vp sample vhold fc_cal_sampler
xcomp vdd 0 en vhold latch cmp ib_cmp fc_cal_comp

{wire_loads(["sample", "latch", "cal_en", "cmp", "vhold"], ["sample", "latch", "en", "cmp", "vhold"])}

* LOGIC INPUT ON CMP
xcmp_p cmp_in cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_n cmp_in cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.options method=trap
.control
set num_threads=1
save v(vhold) v(latch) v(cmp)
tran 20p {stop + LATCH_PERIOD:.4e} 0 20p
wrdata comparator.txt v(vhold) v(latch) v(cmp)
.endc
.end
"""


def comparator_offset(corner):
    fcmeas.run_ngspice(comparator_deck(corner), corner.folder, "comparator", minutes=5)
    return read_comparator(os.path.join(corner.folder, "comparator.txt"), corner.vdd)


def read_comparator(path, vdd):
    """Trip point less 0.2 vdd, with vhold taken at each latch edge and cmp just before the
    next one."""
    wave = fcmeas.read_wrdata(path, ["vhold", "latch", "cmp"])
    latches = fcmeas.crossings(wave["time"], wave["latch"], vdd / 2, "rise")
    if latches.size < RAMP_PERIODS:
        raise fcmeas.MeasureError(f"comparator: {latches.size} latch edges, {RAMP_PERIODS} expected")
    vhold = np.interp(latches[:-1], wave["time"], wave["vhold"])
    read = np.interp(latches[1:] - 0.5e-9, wave["time"], wave["cmp"])
    if np.any((read > 0.2 * vdd) & (read < 0.8 * vdd)):
        raise fcmeas.MeasureError("comparator: cmp is no logic level before a latch edge")
    return fcloop.comparator_trip(vhold, read > vdd / 2) - 0.2 * vdd


# PUMP

def pump_deck(corner, code):
    vdd = corner.vdd
    first, last, _ = PUMP_SWEEP
    hold, ramp = PUMP_RAMP
    stop = hold + ramp
    return f"""pump currents against vctrl at code {code}, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
{bias(corner, code, ["ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp"])}
{bias_loads()}

* PUMP ON A FORCED VCTRL
* Static levels on the switch inputs: up alone, then down alone. The forced vctrl makes the
* PFD and the filter irrelevant, and leaving them out cuts the run's time several fold.
* vctrl ramps slowly in place of a DC sweep, which needs gmin stepping at every point in the
* simulator's HSPICE mode and took ten times as long. The ramp's C dV/dt is under 0.05 %.
xcp vdd 0 up upb dn dnb vcp ib_cp fc_cp
vsense vcp vctrl 0
vforce vctrl 0 pwl(0 {first} {hold:.3e} {first} {stop:.3e} {last})
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

.control
set num_threads=1
save v(vctrl) i(vsense)
tran 20n {stop:.3e} 0 20n
wrdata icp_up.txt v(vctrl) i(vsense)
alter vup 0
alter vupb {vdd}
alter vdn {vdd}
alter vdnb 0
tran 20n {stop:.3e} 0 20n
wrdata icp_dn.txt v(vctrl) i(vsense)
.endc
.end
"""


def ramp_currents(path, grid):
    """Pump current on the sweep's grid, read from the settled part of one ramp."""
    wave = fcmeas.read_wrdata(path, ["v", "i"])
    rising = wave["time"] >= PUMP_RAMP[0]
    vctrl, current = wave["v"][rising], wave["i"][rising]
    if vctrl.size < 2 * grid.size or np.any(np.diff(vctrl) < 0):
        raise fcmeas.MeasureError(f"pump: {path} holds no rising ramp")
    if vctrl[0] > grid[0] + 1e-6 or vctrl[-1] < grid[-1] - 1e-6:
        raise fcmeas.MeasureError(f"pump: the ramp misses {grid[0]:g}-{grid[-1]:g} V")
    return np.interp(grid, vctrl, current)


def pump_currents(corner, code):
    fcmeas.run_ngspice(pump_deck(corner, code), corner.folder, "pump", minutes=5)
    first, last, step = PUMP_SWEEP
    grid = np.linspace(first, last, int(round((last - first) / step)) + 1)
    source = ramp_currents(os.path.join(corner.folder, "icp_up.txt"), grid)
    sink = -ramp_currents(os.path.join(corner.folder, "icp_dn.txt"), grid)
    if np.any(source <= 0) or np.any(sink <= 0):
        raise fcmeas.MeasureError("pump: a current has the wrong sign")
    return grid, source, sink


# RIPPLE ON THE OSCILLATOR'S CONTROL NODE

def spur_deck(corner, code, vlock, offset, delays):
    vdd = corner.vdd
    stop = SPUR_FIRST + SPUR_CYCLES * REF_PERIOD
    return f"""pump ripple on the oscillator's varactor node at {vlock:.4f} V, corner {corner.name}
{corner.includes()}

{pfdcp.bias_and_filter(corner, code)}
{fcbench.level("en", True, vdd)}

* CLOCKS AT THE LOCK OFFSET
{pfdcp.clock_lines(corner, SPUR_FIRST, offset, REF_PERIOD, delays)}

.ic v(vctrl)={vlock:.5f} v(xvco.vtune)={vlock:.5f} v(xlpf.nz)=0
.options {SPUR_OPTIONS}
.control
set num_threads=1
save v(xvco.vtune) v(up) v(dn) v(ref) v(fb)
tran {SPUR_TMAX:g} {stop:.6e} 0 {SPUR_TMAX:g}
wrdata spur.txt v(xvco.vtune) v(up) v(dn)
wrdata spur_pins.txt v(ref) v(fb)
.endc
.end
"""


def ripple_and_reset(corner, code, vlock, offset, delays):
    """Ripple amplitude, reset width and the offset the run had between ref and fb."""
    fcmeas.run_ngspice(spur_deck(corner, code, vlock, offset, delays), corner.folder, "spur",
                       minutes=10)
    amplitude, width = read_spur(os.path.join(corner.folder, "spur.txt"), corner.vdd)
    return amplitude, width, spur_pin_offset(corner)


def spur_pin_offset(corner):
    """Mean ref less fb at the receivers' inputs over the cycles the ripple is read from."""
    # The run stops on a ref edge whose fb edge may fall after the end, so the window stops
    # half a cycle short as the ripple's does.
    start = SPUR_FIRST + SPUR_SKIP * REF_PERIOD - REF_PERIOD / 2
    stop = start + (SPUR_CYCLES - SPUR_SKIP) * REF_PERIOD
    offsets = pfdcp.pin_offsets(os.path.join(corner.folder, "spur_pins.txt"), ["ref", "fb"],
                                corner.vdd, start, stop)
    if offsets.size != SPUR_CYCLES - SPUR_SKIP:
        raise fcmeas.MeasureError(f"spur: {offsets.size} ref edges in the read cycles, "
                                  f"{SPUR_CYCLES - SPUR_SKIP} expected")
    return float(np.mean(offsets))


def pulse_width(wave, vdd, start, count):
    """Mean width of up and dn over count cycles from start."""
    keep = wave["time"] >= start
    widths = []
    for name in ("up", "dn"):
        rise = fcmeas.crossings(wave["time"][keep], wave[name][keep], vdd / 2, "rise")
        fall = fcmeas.crossings(wave["time"][keep], wave[name][keep], vdd / 2, "fall")
        if rise.size:
            fall = fall[fall > rise[0]]
        pulses = min(rise.size, fall.size)
        if pulses < count:
            raise fcmeas.MeasureError(f"{pulses} {name} pulses, the PFD does not fire each cycle")
        widths.append(float(np.mean(fall[:pulses] - rise[:pulses])))
    return 0.5 * sum(widths)


def read_spur(path, vdd):
    """Amplitude of the reference tone on vtune, and the mean width of up and dn, once the
    run has settled."""
    wave = fcmeas.read_wrdata(path, ["vtune", "up", "dn"])
    start = SPUR_FIRST + SPUR_SKIP * REF_PERIOD - REF_PERIOD / 2
    stop = start + (SPUR_CYCLES - SPUR_SKIP) * REF_PERIOD
    amplitude = fcloop.ripple(wave["time"], wave["vtune"], fcbench.REF_HZ, start, stop)
    return amplitude, pulse_width(wave, vdd, start, SPUR_CYCLES - SPUR_SKIP - 1)


# TUNING TABLE

def curve_list(curve, points):
    missing = [point for point in points if point not in curve]
    if missing:
        raise fcmeas.MeasureError(f"tuning table: no frequency at {missing} V")
    return [curve[point] for point in points]


def tuning_table(corner):
    stepped = vco.tuning_table(corner, STEPPED_BANDS, TABLE_VCTRL, JOBS)
    bits = vco.tuning_table(corner, BIT_BANDS, WEIGHT_VCTRL, JOBS)
    curves = {band: curve_list(stepped[band], TABLE_VCTRL) for band in STEPPED_BANDS}
    weights = {band: curve_list(stepped[band], WEIGHT_VCTRL) for band in STEPPED_BANDS}
    weights.update({band: curve_list(bits[band], WEIGHT_VCTRL) for band in BIT_BANDS})
    return fcloop.band_table(curves, weights, BANDS)


# MEASUREMENTS AND FIT

class Blocks:
    """Block measurements at one corner and the model parameters fitted from them."""

    def __init__(self, corner):
        self.corner = corner

    def measure(self, transistor_code=False):
        corner = self.corner
        self.freq, self.closure = tuning_table(corner)

        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            string = pool.submit(string_table, corner)
            filter_part = pool.submit(filter_parts, corner, 32)
            comparator = pool.submit(comparator_offset, corner)
            ratio = pool.submit(divide_ratio, corner)
            sar = pool.submit(taucal.sar_code, corner) if transistor_code else None
            self.r_table = string.result()
            replica = pool.submit(replica_taus, corner, self.r_table)
            self.filter = filter_part.result()
            self.cmp_offset = comparator.result()
            self.n_div = ratio.result()
            self.tau_table, _ = replica.result()
            self.sar_code = sar.result() if sar else None

        charge_time = replica_timing()[1]
        self.predicted_code = fcloop.sar_code(self.tau_table, corner.vdd, corner.vdd,
                                              self.cmp_offset, charge_time)
        self.code = self.sar_code if transistor_code else self.predicted_code
        self.pump_vctrl, self.pump_up, self.pump_dn = pump_currents(corner, self.code)

    def pick_band(self):
        """Band nearest the target at vmid, as the model's search reads its table."""
        vmid = self.filter["vmid"]
        at_vmid = [float(np.interp(vmid, TABLE_VCTRL, self.freq[band])) for band in range(BANDS)]
        return int(np.argmin(np.abs(np.array(at_vmid) - fcbench.F_TARGET)))

    def band_at_vmid(self, band):
        return float(np.interp(self.filter["vmid"], TABLE_VCTRL, self.freq[band]))

    def step(self, band):
        """Mean frequency step to the neighbouring bands at vmid."""
        steps = [abs(self.band_at_vmid(band) - self.band_at_vmid(other))
                 for other in (band - 1, band + 1) if 0 <= other < BANDS]
        return float(np.mean(steps))

    def currents(self, vctrl):
        """Source and sink currents at vctrl from the DC sweep."""
        if not self.pump_vctrl[0] <= vctrl <= self.pump_vctrl[-1]:
            raise fcmeas.MeasureError(f"pump: {vctrl:.3f} V is outside the swept range")
        return (float(np.interp(vctrl, self.pump_vctrl, self.pump_up)),
                float(np.interp(vctrl, self.pump_vctrl, self.pump_dn)))

    def icp(self, vctrl):
        return 0.5 * sum(self.currents(vctrl))

    def pump_scales(self, pump, vlock):
        """Charge-table gain over the DC current at the lock voltage, for the source and the
        sink."""
        source, sink = self.currents(vlock)
        return pump["below"] / source, pump["above"] / sink

    def params(self, static_offset, t_reset, pump=None, vlock=None):
        corner = self.corner
        keep = np.linspace(0, self.pump_vctrl.size - 1, 24).round().astype(int)
        up, down = self.pump_up[keep], self.pump_dn[keep]
        if pump is not None:
            up_scale, down_scale = self.pump_scales(pump, vlock)
            up, down = up * up_scale, down * down_scale
        return {
            "vdd": corner.vdd,
            "fref": fcbench.REF_HZ,
            "n_div": self.n_div,
            "icp_vctrl": self.pump_vctrl[keep],
            "icp_up_table": up,
            "icp_dn_table": down,
            "t_reset": t_reset,
            "static_offset": static_offset,
            "r_table": self.r_table,
            "cz": self.filter["cz"],
            "c2": self.filter["c2"],
            "vmid": self.filter["vmid"],
            "vco_vctrl": list(TABLE_VCTRL),
            "vco_freq": [list(row) for row in self.freq],
            "tau_table": self.tau_table,
            "v_a": corner.vdd,
            "cmp_offset": self.cmp_offset,
        }

    def print_blocks(self):
        print(f"vmid_v = {self.filter['vmid']:.4f}")
        print(f"cz_pf = {self.filter['cz'] * 1e12:.3f}")
        print(f"c2_pf = {self.filter['c2'] * 1e12:.3f}")
        print(f"r_ac_kohm = {self.filter['r_ac'] / 1e3:.3f}")
        print(f"r_code32_kohm = {self.r_table[32] / 1e3:.3f}")
        print(f"cmp_offset_mv = {self.cmp_offset * 1e3:.2f}")
        print(f"n_div = {self.n_div:.5f}")
        print(f"bank_closure_pct = {self.closure:.2f}")
        print(f"code_predicted = {self.predicted_code}")


def divide_ratio(corner):
    # Bench div's chain deck, cut short: the ratio needs three fb periods after the settle,
    # not the full run that bench div takes for power and duty. It moves in the seventh digit.
    data = os.path.join(corner.folder, "divider.txt")
    deck = div.chain_deck(corner, fcbench.F_TARGET, data)
    full = f"tran 1p {div.STOP:.4e} "
    if full not in deck:
        raise fcmeas.MeasureError("divider: the chain deck's transient line has changed")
    deck = deck.replace(full, f"tran 1p {DIVIDER_STOP:.4e} ")
    fcmeas.run_ngspice(deck, corner.folder, "divider", minutes=10)
    return div.measure_chain(corner, fcbench.F_TARGET, data)["ratio"]


# LOOP FIGURES

def window_figures(blocks, band, code, drifts, scale=1.0, points=21):
    """Bandwidth and margin over the lock window of the picked band."""
    f_mid = blocks.band_at_vmid(band)
    low, high = fcloop.lock_window(f_mid, blocks.step(band), COUNT_HZ, drifts)
    curve = blocks.freq[band]
    bandwidths, margins, lock_points = [], [], []
    for offset in np.linspace(low, high, points):
        vctrl = fcloop.lock_point(TABLE_VCTRL, curve, f_mid + offset)
        kvco = fcloop.slope_at(TABLE_VCTRL, curve, vctrl)
        bandwidth, margin = fcloop.crossover(blocks.icp(vctrl) * scale, float(blocks.r_table[code]),
                                             blocks.filter["cz"], blocks.filter["c2"], kvco,
                                             blocks.n_div, DELAY)
        bandwidths.append(bandwidth)
        margins.append(margin)
        lock_points.append(vctrl)
    return bandwidths, margins, (min(lock_points), max(lock_points))


def drift_at_ends(corner, band, vmid):
    """Frequency change of the band at vmid from the corner's temperature to each end."""
    temps = sorted({corner.temp, *TEMP_ENDS})
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        runs = dict(zip(temps, pool.map(lambda temp: vco.measure(corner, band, vmid, temp)[0],
                                        temps)))
    return [runs[temp] - runs[corner.temp] for temp in TEMP_ENDS]


def cold_start_cases(blocks, params, band_fit, folder):
    """Lock time of the fitted table and of the target half a step either side of the band."""
    f_mid = blocks.band_at_vmid(band_fit)
    step = blocks.step(band_fit)
    shifts = {"fit": 0.0,
              "above": fcbench.F_TARGET - step / 2 - f_mid,
              "below": fcbench.F_TARGET + step / 2 - f_mid}
    results = {}
    for name, shift in shifts.items():
        case = dict(params, freq_shift=shift)
        result = fcmodel.run_cold_start(case, os.path.join(folder, f"cold_{name}"), COLD_STOP_US,
                                        RST_RELEASE)
        for flag in ("cal_fail", "band_fail"):
            if result[flag]:
                raise fcmeas.MeasureError(f"cold start {name}: {flag} is set")
        result["lock_s"] = fcmodel.lock_time(result["log"], RST_RELEASE, LOCK_ERROR)
        results[name] = result
    return results


# WHOLE PLL ON TRANSISTORS

def pll_deck(corner, title, band, code, vctrl, stop, zero=0.0, ref_first=None, pfd_on=None):
    vdd = corner.vdd
    half = 0.5 / fcbench.REF_HZ
    if ref_first is None:
        ref = "vref_src ref_src 0 0"
    else:
        # bench pfdcp's fast reference edge, so that the charge table's zero and the loop's
        # rest point see one receiver delay
        ramp = pfdcp.REF_EDGE / 0.6
        ref = (f"vref_src ref_src 0 pulse(0 {vdd} {ref_first - ramp / 2:.6e} {ramp:g} {ramp:g} "
               f"{half - ramp:.6e} {2 * half:.6e})")
    if pfd_on is None:
        pfd_en = "vpfd_en_src pfd_en_src 0 0"
    else:
        pfd_en = f"vpfd_en_src pfd_en_src 0 pwl(0 0 {pfd_on:.6e} 0 {pfd_on + 100e-12:.6e} {vdd})"
    ports = ("vdd 0 ref pd clamp pfd_en lock div_rst " + fcbench.bus_nodes("band", 4) + " "
             + fcbench.bus_nodes("code", 6)
             + " cal_en charge discharge sample latch cmp outp outn fb tap250")
    return f"""{title}
{corner.includes(TOP)}

vdd vdd 0 {vdd}

* REFERENCE AND CONTROLS
{ref}
rref_src ref_src ref {pfdcp.REF_OHMS}
{pfd_en}
rpfd_en_src pfd_en_src pfd_en 1k
{fcbench.level("lock", True, vdd)}
{fcbench.level("pd", False, vdd)}
{fcbench.level("clamp", False, vdd)}
{fcbench.level("div_rst", False, vdd)}
{fcbench.levels("band", band, 4, vdd)}
{fcbench.levels("code", code, 6, vdd)}
{fcbench.level("cal_en", False, vdd)}
{fcbench.level("charge", False, vdd)}
{fcbench.level("discharge", True, vdd)}
{fcbench.level("sample", False, vdd)}
{fcbench.level("latch", False, vdd)}

xpll {ports} fc_pll

* LOADS
cload_p outp 0 20f
cload_n outn 0 20f
cload_fb fb 0 5f
cload_tap tap250 0 5f
cload_cmp cmp 0 5f

.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xlpf.nz)={zero:.6f} v(xpll.tankp)={vdd / 2 + 0.2:.4f} v(xpll.tankn)={vdd / 2 - 0.2:.4f}
.options {LOOP_OPTIONS}
.control
set num_threads=1
save v(ref) v(fb) v(xpll.vctrl) v(xpll.tankp) v(xpll.tankn) i(vdd) v(xpll.up) v(xpll.dn) v(xpll.xlpf.nz) v(xpll.xpfd.hold)
tran {TMAX:g} {stop:.6e} 0 {TMAX:g}
wrdata waves.txt v(ref) v(fb) v(xpll.vctrl) v(xpll.tankp) v(xpll.tankn) i(vdd) v(xpll.up) v(xpll.dn) v(xpll.xlpf.nz) v(xpll.xpfd.hold)
.endc
.end
"""


WAVES = ["ref", "fb", "vctrl", "tankp", "tankn", "ivdd", "up", "dn", "vzero", "hold"]


def run_pll(corner, name, band, code, vctrl, stop, **kwargs):
    folder = os.path.join(corner.folder, name)
    deck = pll_deck(corner, f"frond-clock {name}, corner {corner.name}", band, code, vctrl, stop,
                    **kwargs)
    # The closed run takes 16-25 minutes of one core, and on two cores a sign-off run gives it
    # about half of one; the bench's own limit is 120.
    fcmeas.run_ngspice(deck, folder, name, minutes=110)
    return fcmeas.read_wrdata(os.path.join(folder, "waves.txt"), WAVES)


def tank_frequency(waves, start):
    keep = waves["time"] >= start
    diff = waves["tankp"][keep] - waves["tankn"][keep]
    return fcmeas.frequency(fcmeas.crossings(waves["time"][keep], diff, 0.0, "rise"))


def open_loop(corner, band, code, vctrl, name, filter_parts, released=0.0):
    jump = released / filter_parts["c2"]
    waves = run_pll(corner, name, band, code, vctrl - jump, WARM_UP + SPAN, zero=-jump)
    freq = tank_frequency(waves, WARM_UP)
    centres, held_charge = filter_after_warm_up(waves, filter_parts)
    drain = fcloop.drain_current(centres, held_charge)
    fb = fcmeas.crossings(waves["time"], waves["fb"], corner.vdd / 2, "rise")
    fb = fb[fb > CLOSED_WARM_UP]
    if fb.size == 0:
        raise fcmeas.MeasureError(f"{name}: no feedback edge after the closed run's warm-up")
    held = fcmeas.average(waves["time"], waves["vctrl"], WARM_UP, waves["time"][-1])
    given = release(waves, filter_parts, held_charge)
    print(f"# {name}: vctrl {vctrl - jump:.5f} V at the start, {held:.5f} V held, "
          f"{freq / 1e9:.6f} GHz, drain {drain * 1e9:.1f} nA, released {given * 1e15:.2f} fC",
          file=sys.stderr)
    return {"start": vctrl - jump, "vctrl": held, "freq": freq, "fb": fb[0], "drain": drain,
            "released": given, "waves": waves}


def release(waves, filter_parts, held_charge):
    """Charge the oscillator's control input gives the filter as its swing builds up: the
    filter's charge held after the warm-up less its charge at the start.

    It reaches vctrl through the 450 Ohm isolation within the first nanoseconds, so vctrl and
    the zero node jump together and settle back through R in R C2 (about 20 ns), slow enough
    to drift the oscillator through a closed run. Started that much lower, with the zero node
    below ground by the same jump, the filter comes out of the start-up at rest."""
    cz, c2 = filter_parts["cz"], filter_parts["c2"]
    start = cz * (waves["vctrl"][0] - waves["vzero"][0]) + c2 * waves["vctrl"][0]
    return float(np.mean(held_charge) - start)


def filter_after_warm_up(waves, filter_parts):
    """Window centres after the warm-up and the filter's charge held about each. With the PFD
    held off, its falling slope is the current the running oscillator draws from vctrl."""
    centres = WARM_UP + CHARGE_WINDOW * (np.arange(int(round(SPAN / CHARGE_WINDOW)) - 1) + 0.5)
    held = fcloop.filter_charge(waves["time"], waves["vctrl"], waves["vzero"], filter_parts["cz"],
                                filter_parts["c2"], centres, CHARGE_WINDOW)
    return centres, held


def swing(waves, start):
    """Common mode and differential amplitude of the tank after the warm-up."""
    keep = waves["time"] >= start
    diff = 0.5 * (waves["tankp"][keep] - waves["tankn"][keep])
    common = 0.5 * (waves["tankp"][keep] + waves["tankn"][keep])
    return float(np.mean(common)), float(0.5 * np.ptp(diff))


def static_drain_deck(corner, band, vctrl, common, amplitude):
    vdd = corner.vdd
    return f"""static current from vctrl into the oscillator over one cycle of the tank's swing, corner {corner.name}
{corner.includes()}

vdd vdd 0 {vdd}
vtankp tankp 0 {common:.4f}
vtankn tankn 0 {common:.4f}
vvctrl vctrl 0 {vctrl:.5f}
{fcbench.levels("band", band, 4, vdd)}
iib vdd ib_vco 0
xvco vdd 0 tankp tankn vctrl {fcbench.bus_nodes("band", 4)} ib_vco fc_vco

.control
set num_threads=1
let k = 0
let total = 0
while k < {DRAIN_POINTS}
  let phase = 2 * 3.14159265358979 * k / {DRAIN_POINTS}
  let plus = {common:.5f} + {amplitude:.5f} * sin(phase)
  let minus = {common:.5f} - {amplitude:.5f} * sin(phase)
  alter vtankp dc = $&plus
  alter vtankn dc = $&minus
  op
  let total = total - i(vvctrl)
  let k = k + 1
end
let drain = total / {DRAIN_POINTS}
echo "static drain=$&drain"
.endc
.end
"""


def static_drain(corner, band, vctrl, waves):
    """DC current the oscillator's control input draws, averaged over the tank held at each
    point of its own swing by sources. Junction and gate-edge leakage are all a varactor can
    draw at DC, so this is the part of the running oscillator's drain that is the circuit's."""
    common, amplitude = swing(waves, WARM_UP)
    log = fcmeas.run_ngspice(static_drain_deck(corner, band, vctrl, common, amplitude),
                             corner.folder, "static_drain", minutes=5)
    return echoed(log, "static", ["drain"])[-1]["drain"]


def lock_voltage(corner, blocks, band, code):
    """The table's lock voltage, corrected by two open-loop runs; also the slope there."""
    curve = blocks.freq[band]
    target = fcbench.F_TARGET
    first = open_loop(corner, band, code, fcloop.lock_point(TABLE_VCTRL, curve, target), "open0",
                      blocks.filter)
    slope = fcloop.slope_at(TABLE_VCTRL, curve, first["vctrl"])
    vlock = first["vctrl"] - (first["freq"] - target) / slope

    # The first run starts with the filter unset, so its start-up lifts vctrl and its fb edges
    # come early. The second starts as the closed run will, and gives the fb edge.
    second = open_loop(corner, band, code, vlock, "open1", blocks.filter, first["released"])
    if abs(second["vctrl"] - first["vctrl"]) > SLOPE_SPAN:
        slope = (second["freq"] - first["freq"]) / (second["vctrl"] - first["vctrl"])
        if slope <= 0:
            raise fcmeas.MeasureError("open loop: frequency does not rise with vctrl")
    vlock = second["vctrl"] - (second["freq"] - target) / slope
    if not 0.2 < vlock < corner.vdd - 0.2:
        raise fcmeas.MeasureError(f"lock voltage {vlock:.3f} V is outside the control range")
    return vlock, slope, [first, second]


def predicted_fb(run, vlock, slope):
    """First feedback edge after the closed run's warm-up at vlock, from an open-loop run
    started alike.

    Each edge comes later in proportion to the time elapsed when the oscillator runs slower."""
    shift = slope * (vlock - run["vctrl"])
    return run["fb"] * (1 - shift / fcbench.F_TARGET)


def model_step(blocks, params, band, code, vlock, slope, step_error, folder):
    """The model alone, with the band's curve moved to pass through the transistors' lock point
    at their slope, started step_error from its own rest point. A first run finds the value the
    model settles at. Returns the first CYCLES errors of the second, that value and how often
    the second run's dn limiter held."""
    curve = np.array(blocks.freq[band], dtype=float)
    vctrl = np.array(TABLE_VCTRL)
    segment = min(np.searchsorted(vctrl, vlock, side="right") - 1, vctrl.size - 2)
    own_slope = (curve[segment + 1] - curve[segment]) / (vctrl[segment + 1] - vctrl[segment])
    at_lock = float(np.interp(vlock, vctrl, curve))
    curve = curve + (fcbench.F_TARGET - at_lock) + (slope - own_slope) * (vctrl - vlock)
    table = [list(row) for row in blocks.freq]
    table[band] = list(curve)
    equilibrium = fcloop.lock_point(TABLE_VCTRL, curve, fcbench.F_TARGET)
    settled = 0.0
    for name in ("rest", "step"):
        start = dict(params, vco_freq=table, start_vctrl=equilibrium, start_vcz=equilibrium,
                     start_first_fb=MODEL_REF_FIRST - settled - step_error)
        log, holds = fcmodel.run_step(start, os.path.join(folder, name), band, code,
                                      MODEL_REF_FIRST, MODEL_CYCLES)
        tail = log[MODEL_CYCLES - 20:MODEL_CYCLES, 1]
        if np.ptp(tail) > SETTLED_SPREAD:
            raise fcmeas.MeasureError(f"model step: still moving {np.ptp(tail) * 1e12:.3f} ps "
                                      f"over its last 20 of {MODEL_CYCLES} cycles")
        settled = float(np.mean(tail))
    return log[:CYCLES, 1], settled, holds


# BENCHES

def comment(corner, bench):
    return (f"generated by benches/pll.py {bench}, signoff sim signoff/frond_clock.toml {bench} "
            f"--corner {corner.name}")


def search_params(blocks):
    """Parameters for a cold start that only picks the band and the code. The band search and
    the SAR run with the clamp on and the PFD held off, so the pump's fit cannot change them."""
    return blocks.params(0.0, 0.0)


def pump_fit(corner, code, vlock):
    """Zero-charge offset and the pump's gain either side of it, from the transistor PFD and
    pump at the lock voltage, and the clock drivers' delays that placed the edges."""
    delays = pfdcp.driver_delays(corner, code)
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        offsets, charges = pfdcp.charge_table(corner, code, vlock, CHARGE_OFFSETS, pool, delays)
    zero, above, below, overlap = fcloop.pump_charge_fit(offsets, charges)
    np.savetxt(os.path.join(corner.folder, "charge_table.txt"), np.column_stack((offsets, charges)),
               header="pin_offset_s net_charge_c")
    return {"zero": zero, "above": above, "below": below, "overlap": overlap, "delays": delays,
            "offsets": offsets, "charges": charges}


def fitted_params(blocks, pump, vlock, t_reset):
    # The model's reset overlap puts the bend of its charge curve on the table's, and it
    # cannot outlast the reset pulse the transistors show.
    return blocks.params(pump["zero"], min(pump["overlap"], t_reset), pump, vlock)


def check_search(fitted, search):
    for key in ("band", "code"):
        if fitted[key] != search[key]:
            raise fcmeas.MeasureError(f"the fitted model picked {key} {fitted[key]}, the search "
                                      f"run {search[key]}")


def model_bench(corner, bench="model"):
    blocks = Blocks(corner)
    blocks.measure()
    search = fcmodel.run_cold_start(search_params(blocks), os.path.join(corner.folder, "cold_search"),
                                    COLD_STOP_US, RST_RELEASE)
    band = search["band"]
    vlock = fcloop.lock_point(TABLE_VCTRL, blocks.freq[band], fcbench.F_TARGET)
    kvco = fcloop.slope_at(TABLE_VCTRL, blocks.freq[band], vlock)

    # PUMP AND RIPPLE AT THE LOCK POINT
    pump = pump_fit(corner, blocks.code, vlock)
    offset = pump["zero"]
    amplitude, t_reset, spur_offset = ripple_and_reset(corner, blocks.code, vlock, offset,
                                                       pump["delays"])
    params = fitted_params(blocks, pump, vlock, t_reset)
    fcmodel.write_params(params, os.path.join(corner.folder, "model_params.txt"),
                         comment(corner, bench))

    # COLD START
    cases = cold_start_cases(blocks, params, band, corner.folder)
    check_search(cases["fit"], search)
    code = cases["fit"]["code"]

    # LOOP GAIN OVER THE LOCK WINDOW
    # The pump was measured at the code predicted from the replica; Icp R is held by the
    # trim, so another code scales the current by the resistance ratio. The loop gain takes
    # the model's pump, the DC currents scaled to the charge table's gain.
    drifts = drift_at_ends(corner, band, blocks.filter["vmid"])
    scale = blocks.r_table[blocks.code] / blocks.r_table[code]
    gain_scale = float(np.mean(blocks.pump_scales(pump, vlock)))
    bandwidths, margins, span = window_figures(blocks, band, code, drifts, scale * gain_scale)

    blocks.print_blocks()
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"icp_ua = {blocks.icp(vlock) * scale * 1e6:.2f}")
    print(f"icp_small_signal_ua = {blocks.icp(vlock) * scale * gain_scale * 1e6:.2f}")
    print(f"r_kohm = {blocks.r_table[code] / 1e3:.3f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print_pump(blocks, pump, vlock)
    print(f"t_reset_ps = {t_reset * 1e12:.1f}")
    print(f"overlap_ps = {params['t_reset'] * 1e12:.1f}")
    print(f"drift_cold_mhz = {drifts[0] / 1e6:.2f}")
    print(f"drift_hot_mhz = {drifts[1] / 1e6:.2f}")
    print(f"window_low_v = {span[0]:.4f}")
    print(f"window_high_v = {span[1]:.4f}")
    print(f"bw_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"bw_mhz = {fcloop.nearest_limit(bandwidths, 1.4e6, 2.6e6) / 1e6:.3f}")
    print(f"pm_deg = {min(margins):.2f}")
    for name, case in cases.items():
        print(f"lock_{name}_us = {case['lock_s'] * 1e6:.3f}")
    print(f"lock_us = {max(case['lock_s'] for case in cases.values()) * 1e6:.3f}")
    print(f"spur_offset_ps = {spur_offset * 1e12:.2f}")
    print(f"spur_dbc = {fcloop.spur_dbc(kvco, amplitude, fcbench.REF_HZ):.2f}")


def print_pump(blocks, pump, vlock):
    source, sink = blocks.currents(vlock)
    up_scale, down_scale = blocks.pump_scales(pump, vlock)
    print(f"icp_up_dc_ua = {source * 1e6:.2f}")
    print(f"icp_dn_dc_ua = {sink * 1e6:.2f}")
    print(f"pump_up_gain_ua = {pump['below'] * 1e6:.2f}")
    print(f"pump_dn_gain_ua = {pump['above'] * 1e6:.2f}")
    print(f"pump_up_scale = {up_scale:.4f}")
    print(f"pump_dn_scale = {down_scale:.4f}")


def loop_bench(corner):
    blocks = Blocks(corner)
    blocks.measure(transistor_code=True)
    code = blocks.code
    search = fcmodel.run_cold_start(search_params(blocks), os.path.join(corner.folder, "cold_search"),
                                    COLD_STOP_US, RST_RELEASE)
    band = search["band"]

    # LOCK POINT AND PUMP THERE
    vlock, slope, runs = lock_voltage(corner, blocks, band, code)
    pump = pump_fit(corner, code, vlock)
    ref_first = predicted_fb(runs[-1], vlock, slope) + INITIAL_ERROR
    stop = ref_first + CYCLES / fcbench.REF_HZ + CLOSED_TAIL

    # CLOSED LOOP
    second = runs[-1]
    jump = second["released"] / blocks.filter["c2"]
    waves = run_pll(corner, "closed", band, code, vlock - jump, stop, zero=-jump,
                    ref_first=ref_first, pfd_on=ref_first - 2e-9)
    half = corner.vdd / 2
    ref_edges = fcmeas.crossings(waves["time"], waves["ref"], half, "rise")
    fb_edges = fcmeas.crossings(waves["time"], waves["fb"], half, "rise")
    ref_edges = ref_edges[ref_edges > ref_first - 1e-9]
    if ref_edges.size < CYCLES:
        raise fcmeas.MeasureError(f"{ref_edges.size} reference edges, {CYCLES} expected")
    ref_edges = ref_edges[:CYCLES]
    errors = fcmeas.phase_errors(ref_edges, fb_edges)
    power = -fcmeas.average(waves["time"], waves["ivdd"], ref_edges[0], ref_edges[-1]) * corner.vdd

    # FITTED MODEL
    # The reset width comes from the closed run's own last cycles, near lock, so no separate
    # run is needed for it.
    t_reset = pulse_width(waves, corner.vdd, ref_edges[-LAST_CYCLES] - 1e-9, LAST_CYCLES - 1)
    params = fitted_params(blocks, pump, vlock, t_reset)
    fcmodel.write_params(params, os.path.join(corner.folder, "model_params.txt"),
                         comment(corner, "loop"))
    fit = fcmodel.run_cold_start(params, os.path.join(corner.folder, "cold_fit"), COLD_STOP_US,
                                 RST_RELEASE)
    check_search(fit, search)

    # TABLE UNDER THE LOOP'S LOAD
    # The running oscillator draws a steady current from vctrl through its control input, which
    # the charge table's tied tank does not. The loop rests where the pump's charge meets it, so
    # the table's zero is moved by that charge a cycle, from the second open-loop run.
    drain = second["drain"]
    drain_dc = static_drain(corner, band, second["vctrl"], second["waves"])
    offset = fcloop.moved_charge_zero(pump["offsets"], pump["charges"], -drain * REF_PERIOD)

    # REST POINTS AND THE MODEL FROM THE SAME STEP
    # Each response is judged about its own rest point, found apart from the comparison: the
    # transistors' where their net charge a cycle is zero, read from the filter over the last
    # cycles, and the model's where it settles. The model starts as far from its rest point as
    # the transistors started from theirs. The fit of the transistors' errors to the model's
    # shape is printed alone, since it would make the agreement its own objective.
    settled = loop_settled(waves, ref_edges, errors, blocks.filter, pump)
    model_errors, model_settled, model_holds = model_step(
        blocks, params, band, code, vlock, slope, errors[0] - settled,
        os.path.join(corner.folder, "step"))
    settled_fit, gain = fcloop.settled_offset(errors, model_errors, model_settled)
    lock_err = fcmeas.worst(errors[-LAST_CYCLES:] - settled)
    agree = fcloop.agreement(model_errors - model_settled, errors - settled)
    limiter = fcmeas.crossings(waves["time"], waves["hold"], corner.vdd / 2, "rise")
    limiter = limiter[limiter > ref_first - 2e-9]

    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack((ref_edges, errors, model_errors)),
               header=f"ref_edge_s transistor_error_s model_error_s; settled {settled:.6e} s, "
                      f"fitted {settled_fit:.6e} s, model settled {model_settled:.6e} s")
    blocks.print_blocks()
    print(f"code = {code}")
    print(f"code_model = {fit['code']}")
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"vlock_table_v = {runs[0]['start']:.4f}")
    print(f"released_fc = {second['released'] * 1e15:.2f}")
    print(f"open_runs = {len(runs)}")
    print(f"kvco_open_mhz_v = {slope / 1e6:.1f}")
    print_pump(blocks, pump, vlock)
    print(f"t_reset_ps = {t_reset * 1e12:.1f}")
    print(f"overlap_ps = {params['t_reset'] * 1e12:.1f}")
    print(f"static_offset_ps = {pump['zero'] * 1e12:.2f}")
    print(f"oscillator_drain_na = {drain * 1e9:.1f}")
    print(f"static_drain_na = {drain_dc * 1e9:.4f}")
    print(f"loaded_offset_ps = {offset * 1e12:.2f}")
    print(f"model_settled_ps = {model_settled * 1e12:.2f}")
    print(f"settled_offset_ps = {settled * 1e12:.2f}")
    print(f"settled_fit_ps = {settled_fit * 1e12:.2f}")
    print(f"settled_gain = {gain:.4f}")
    print(f"offset_gap_ps = {(settled - offset) * 1e12:.2f}")
    print(f"initial_err_ps = {errors[0] * 1e12:.2f}")
    print(f"final_err_ps = {errors[-1] * 1e12:.2f}")
    print(f"lock_err_ps = {abs(lock_err) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"limiter_events = {limiter.size}")
    print(f"model_limiter_events = {model_holds}")
    print(f"agree_pct = {agree:.2f}")


def loop_settled(waves, ref_edges, errors, filter_parts, pump):
    """Offset at which the closed run's own net charge a cycle is zero, from the charge on the
    filter half a cycle after each of its last reference edges."""
    last = ref_edges[-CHARGE_CYCLES - 1:] + REF_PERIOD / 2
    held = fcloop.filter_charge(waves["time"], waves["vctrl"], waves["vzero"], filter_parts["cz"],
                                filter_parts["c2"], last, CHARGE_WINDOW)
    return fcloop.loop_charge_zero(errors[-CHARGE_CYCLES:], np.diff(held), pump["offsets"],
                                   pump["charges"])


def table_check(corner):
    """The cheap table against every band stepped, once, outside CI."""
    cheap, closure = tuning_table(corner)
    full = vco.tuning_table(corner, range(BANDS), TABLE_VCTRL, JOBS)
    worst = max(abs(cheap[band][index] - full[band][point])
                for band in range(BANDS) for index, point in enumerate(TABLE_VCTRL))
    print(f"bank_closure_pct = {closure:.2f}")
    print(f"table_error_mhz = {worst / 1e6:.3f}")
    print(f"table_error_counts = {worst / COUNT_HZ:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "loop", "table-check"])
    bench = parser.parse_args().bench
    corner = fcbench.Corner()
    {"model": model_bench, "loop": loop_bench, "table-check": table_check}[bench](corner)


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"pll: {exc}", file=sys.stderr)
        sys.exit(1)
