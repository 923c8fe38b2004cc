#!/usr/bin/env python3
import concurrent.futures
import csv
import os
import re
import sys

import numpy as np

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

TAU_TARGET = 318.3e-9
RESET_CODE = 32
BITS = 6
SKEW = 0.3e-9  # worst register output skew of sample against charge
EDGE = 40e-12
SOURCE_OHMS = 150
CODE_OHMS = 200
STEP = 100e-12
TMAX = 1e-9
EDGES_CSV = "benches/cal_edges.csv"
SIGNALS = ("charge", "sample", "latch", "discharge")

# CALIBRATION PERIOD
LOGIC_CYCLE = 16e-9
PERIOD_CYCLES = 8
PERIOD = PERIOD_CYCLES * LOGIC_CYCLE
DECIDE_CYCLE = 2                  # cmp read and code changed on this edge
PERIODS = BITS + 1                # the last period only reads the LSB's comparison
STOP = ((PERIODS - 1) * PERIOD_CYCLES + DECIDE_CYCLE) * LOGIC_CYCLE + 1e-9
WINDOW = (3e-9, 8e-9)             # span before and after a closing charge edge for the openings

AC_FREQUENCY = 500e3
PROBES = ("sg", "chgb", "cmp", "vhold")


# EDGE SCHEDULE

def read_schedule(path=EDGES_CSV):
    """Rise and fall cycle of every calibration signal, checked against the period."""
    if not os.path.exists(path):
        raise fcmeas.MeasureError(f"missing {path}")
    schedule = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [cell.strip() for cell in rows[0]] != ["signal", "rise", "fall"]:
        raise fcmeas.MeasureError(f"{path}: header is not signal,rise,fall")
    for row in rows[1:]:
        if not row or not "".join(row).strip():
            continue
        if len(row) != 3:
            raise fcmeas.MeasureError(f"{path}: unreadable row {row}")
        name = row[0].strip()
        try:
            rise, fall = int(row[1]), int(row[2])
        except ValueError as exc:
            raise fcmeas.MeasureError(f"{path}: unreadable row {row}") from exc
        if name in schedule or not 0 <= rise < fall <= PERIOD_CYCLES:
            raise fcmeas.MeasureError(f"{path}: bad or repeated row {row}")
        schedule[name] = (rise, fall)
    if sorted(schedule) != sorted(SIGNALS):
        raise fcmeas.MeasureError(f"{path}: signals {sorted(schedule)}, expected {sorted(SIGNALS)}")
    return schedule


def edge_times(rise, fall, periods, stop, shift=0.0):
    """(time, rising) of every edge of a signal high from cycle rise to cycle fall of each period."""
    edges = []
    for period in range(periods):
        start = period * PERIOD + shift
        edges.append((start + rise * LOGIC_CYCLE, True))
        edges.append((start + fall * LOGIC_CYCLE, False))
    return [(time, rising) for time, rising in edges if time + EDGE < stop]


def pwl(edges, vdd):
    points = ["0 0"]
    for time, rising in edges:
        before, after = (0, vdd) if rising else (vdd, 0)
        points.append(f"{time:.5e} {before:g} {time + EDGE:.5e} {after:g}")
    return "pwl(" + " ".join(points) + ")"


def decide_times(periods=PERIODS):
    return [(period * PERIOD_CYCLES + DECIDE_CYCLE) * LOGIC_CYCLE for period in range(1, periods)]


# DECK

def deck(corner, schedule, skew, picks):
    vdd = corner.vdd
    high = f"{vdd:.4f}"
    codes = fcbench.bus_nodes("code", BITS)
    sources = []
    for name in SIGNALS:
        shift = skew if name == "sample" else 0.0
        edges = edge_times(*schedule[name], PERIODS, STOP, shift)
        sources.append(f"v{name} {name}_src 0 {pwl(edges, vdd)}")
        sources.append(f"r{name} {name}_src {name} {SOURCE_OHMS}")
    set_code = "\n".join(
        f"  alter vcode{bit}_src dc = (floor(trial/{2 ** bit}) - 2*floor(trial/{2 ** (bit + 1)}))*vhigh"
        for bit in reversed(range(BITS)))
    stops = "\n".join(f"stop when time = {time:.5e}" for time in decide_times())
    filters = "\n".join(
        f"let trial = {pick}\n{set_code}\nac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}\n"
        f"let ratio = v(xlpf.nz)/v(vctrl)\nlet branch = ratio/(1 - ratio)\n"
        f"let tau = imag(branch)/(2*pi*frequency)\necho \"filter code=$&trial tau=$&tau\""
        for pick in picks)

    return f"""taucal: tau SAR over back-to-back calibration periods, sample skew {skew * 1e9:+.2f} ns
{corner.includes()}

* SUPPLY AND CODE
vdd vdd 0 {high}
{fcbench.levels("code", RESET_CODE, BITS, vdd, resistance=CODE_OHMS)}

* REGISTER OUTPUTS
{chr(10).join(sources)}
{fcbench.level("en", True, vdd, SOURCE_OHMS)}
{fcbench.level("pd", False, vdd, SOURCE_OHMS)}

* BIAS
xbias vdd 0 pd {codes} ib_vco ib_div1 ib_div2 ib_c2c ib_buf ib_cmp ib_cp ib_refbuf ib_fbbuf fc_bias
{fcbench.idle_receiver_bias()}
xload_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_div1 ib_div1 ib_div1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_div2 ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CALIBRATOR
xreplica vdd 0 {codes} charge discharge vp fc_cal_replica
xsampler vdd 0 vp sample vhold fc_cal_sampler
xcomp vdd 0 en vhold latch cmp ib_cmp fc_cal_comp

* TOP-LEVEL WIRE LOADS
{wire_loads()}

* LOGIC INPUT ON CMP
xcmp_p cmp_in cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_n cmp_in cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FILTER UNDER TEST
* vctrl is held at mid-supply by the ac source, clamp off.
vctrl vctrl 0 dc {vdd / 2:.4f} ac 1
{fcbench.level("clamp", False, vdd, SOURCE_OHMS)}
xlpf vdd 0 vctrl {codes} clamp vmid fc_lpf

* A tight truncation limit lets the step grow to TMAX between edges. It holds vhold within
* 0.1 mV and the holdoff within 2 ps of a run at a fixed 50 ps step, in a third of the time.
.options method=trap trtol=1
.control
set num_threads=1
let vhigh = {high}
let half = {vdd / 2:.4f}
save v(xsampler.sg) v(xreplica.chgb) v(cmp) v(vhold) v(xlpf.nz) v(vctrl)

* SAR
* The run halts on each decision edge, where the comparator's held result is read and the next
* trial goes onto the code sources, then resumes, so every period starts from the state the
* previous one left.
{stops}
let code = 0
let weight = {2 ** (BITS - 1)}
let trial = code + weight
tran {STEP:.3e} {STOP:.5e} 0 {TMAX:.3e}
let period = 1
while period le {BITS}
  let last = length(time) - 1
  let now = time[last]
  let level = v(cmp)[last]
  echo "step period=$&period time=$&now trial=$&trial cmp=$&level"
  if level lt half
    let code = trial
  end
  let weight = weight/2
  if weight lt 1
    let weight = 0
  end
  let trial = code + weight
  if weight ge 1
{set_code}
  end
  let period = period + 1
  resume
end
echo "sar code=$&code"
delete all
wrdata taucal.txt v(xsampler.sg) v(xreplica.chgb) v(cmp) v(vhold)

* FILTER TIME CONSTANT
{filters}
.endc
.end
"""


def wire_loads():
    nets = ["pd", *[f"code{bit}" for bit in range(BITS)], *SIGNALS, ("cal_en", "en"), "clamp",
            "cmp", "vhold", "ib_vco", "ib_div1", "ib_div2", "ib_c2c", "ib_buf", "ib_cmp", "ib_cp"]
    pairs = [(net, net) if isinstance(net, str) else net for net in nets]
    return "\n".join(fcbench.wire_load(net, node) for net, node in pairs)


# LOG AND WAVEFORM

def number(text, key):
    match = re.search(rf"\b{key}=\s*([-+0-9.eE]+)", text)
    if not match:
        raise fcmeas.MeasureError(f"no {key} in '{text.strip()}'")
    return float(match.group(1))


def check_sar(log, vdd, reads=None):
    """Replay the SAR from the logged decisions, so that a stale or missing read fails.

    reads, when given, are cmp levels taken from the waveform at the decision edges."""
    steps = [line for line in log.splitlines() if line.startswith("step period=")]
    if len(steps) != BITS:
        raise fcmeas.MeasureError(f"{len(steps)} SAR steps in the log, not {BITS}")
    times = decide_times()
    code = 0
    for index, line in enumerate(steps):
        weight = 2 ** (BITS - 1) >> index
        trial = int(round(number(line, "trial")))
        if trial != code + weight:
            raise fcmeas.MeasureError(f"step {index} tried {trial}, not {code + weight}")
        if abs(number(line, "time") - times[index]) > 1e-12:
            raise fcmeas.MeasureError(f"step {index} read at {number(line, 'time'):.4e} s, "
                                      f"not on its edge at {times[index]:.4e} s")
        level = number(line, "cmp")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise fcmeas.MeasureError(f"cmp {level:.3f} V is no logic level at code {trial}")
        if reads is not None and (reads[index] < 0.5 * vdd) != (level < 0.5 * vdd):
            raise fcmeas.MeasureError(f"step {index}: the deck read cmp {level:.3f} V, "
                                      f"the waveform holds {reads[index]:.3f} V")
        if level < 0.5 * vdd:
            code = trial
    sar = [line for line in log.splitlines() if line.startswith("sar code=")]
    if len(sar) != 1 or int(round(number(sar[0], "code"))) != code:
        raise fcmeas.MeasureError("the deck's SAR disagrees with its own decisions")
    return code


def holdoffs(wave, vdd, periods=BITS):
    """Charge switch opening less sampler opening, for each period's closing charge edge."""
    result = []
    for period in range(periods):
        edge = (period + 1) * PERIOD
        keep = (wave["time"] > edge - WINDOW[0]) & (wave["time"] < edge + WINDOW[1])
        time = wave["time"][keep]
        sample_open = fcmeas.crossings(time, wave["sg"][keep], vdd / 2, "fall")
        charge_open = fcmeas.crossings(time, wave["chgb"][keep], vdd / 2, "rise")
        if sample_open.size != 1 or charge_open.size != 1:
            raise fcmeas.MeasureError(f"period {period}: {sample_open.size} sampler and "
                                      f"{charge_open.size} charge switch openings near {edge:.4e} s")
        result.append(float(charge_open[0] - sample_open[0]))
    return result


def cmp_reads(wave):
    return [float(np.interp(time, wave["time"], wave["cmp"])) for time in decide_times()]


def filter_taus(log):
    taus = {}
    for line in log.splitlines():
        if line.startswith("filter code="):
            taus[int(round(number(line, "code")))] = number(line, "tau")
    for code, tau in taus.items():
        if not 50e-9 < tau < 2e-6:
            raise fcmeas.MeasureError(f"filter tau {tau:.3e} s at code {code} is no measurement")
    return taus


# RUNS

def run_sar(corner, folder, skew, picks):
    name = "sar_late" if skew > 0 else "sar_early"
    log = fcmeas.run_ngspice(deck(corner, read_schedule(), skew, picks), folder, name, minutes=10)
    wave = fcmeas.read_wrdata(os.path.join(folder, "taucal.txt"), list(PROBES))
    code = check_sar(log, corner.vdd, cmp_reads(wave))
    taus = filter_taus(log)
    if code not in taus:
        raise fcmeas.MeasureError(f"no filter time constant at the SAR's code {code}")
    return code, min(holdoffs(wave, corner.vdd)), taus


def sar_code(corner):
    """The code the SAR finds with sample late against charge; an end code fails."""
    code, _, _ = run_sar(corner, os.path.join(corner.folder, "taucal_late"), SKEW, ["code"])
    if code in (0, 2 ** BITS - 1):
        raise fcmeas.MeasureError(f"SAR ended at code {code}, the trim is out of range")
    return code


def main():
    corner = fcbench.Corner()
    runs = ((SKEW, "late", ["code", str(RESET_CODE)]), (-SKEW, "early", ["code"]))
    with concurrent.futures.ThreadPoolExecutor(fcbench.jobs(2)) as pool:
        results = list(pool.map(
            lambda run: run_sar(corner, os.path.join(corner.folder, run[1]), run[0], run[2]), runs))
    (code_late, holdoff_late, taus_late), (code_early, holdoff_early, taus_early) = results
    errors = {code: 100 * (tau / TAU_TARGET - 1)
              for code, tau in ((code_late, taus_late[code_late]), (code_early, taus_early[code_early]))}
    worst_code = code_late if abs(errors[code_late]) >= abs(errors[code_early]) else code_early
    tau = taus_late[code_late] if worst_code == code_late else taus_early[code_early]
    untrimmed = 100 * (taus_late[RESET_CODE] / TAU_TARGET - 1)
    holdoff = min(holdoff_late, holdoff_early)

    print(f"code = {worst_code}")
    print(f"code_sample_late = {code_late}")
    print(f"code_sample_early = {code_early}")
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"tau_err_pct = {errors[worst_code]:.3f}")
    print(f"tau_err_untrimmed_pct = {untrimmed:.3f}")
    print(f"holdoff_ns = {holdoff * 1e9:.3f}")

    # A code at either end means the trim ran out of range. Row cal_range judges it, so that
    # the filter's time constant at that code is still printed and judged as well.
    railed = [code for code in (code_late, code_early) if code in (0, 2 ** BITS - 1)]
    print(f"railed = {1 if railed else 0}")
    if holdoff <= 0:
        print("taucal: the charge switch opened before the sampler", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except fcmeas.MeasureError as error:
        print(f"taucal: {error}", file=sys.stderr)
        sys.exit(1)
