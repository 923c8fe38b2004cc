#!/usr/bin/env python3
import os
import re
import sys

sys.path.insert(0, "tools")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

TAU_TARGET = 318.3e-9
RESET_CODE = 32
SKEW = 0.3e-9  # worst register output skew of sample against charge
EDGE = 40e-12
SOURCE_OHMS = 150
STEP = 50e-12

# CALIBRATION PERIOD, ONE PER BIT
# discharge falls, charge is high for 64 ns, sample falls on the same edge as charge,
# latch rises one logic cycle later and cmp is read before the run ends.
DISCHARGE_FALL = 8e-9
CHARGE_RISE = 24e-9
CHARGE_FALL = CHARGE_RISE + 64e-9
LATCH_RISE = CHARGE_FALL + 16e-9
READ = LATCH_RISE + 13e-9
STOP = READ + 1e-9

AC_FREQUENCY = 500e3


def edge(time_at, before, after):
    return f"{time_at:.5e} {before} {time_at + EDGE:.5e} {after}"


def deck(corner):
    vdd = corner.vdd
    high = f"{vdd:.4f}"
    code_sources = "\n".join(
        f"vcode{bit} code{bit}_src 0 0\nrcode{bit} code{bit}_src code{bit} 200" for bit in range(5, -1, -1))
    codes = " ".join(f"code{bit}" for bit in range(5, -1, -1))
    set_code = "\n".join(
        f"  alter vcode{bit} dc = (floor(trial/{2 ** bit}) - 2*floor(trial/{2 ** (bit + 1)}))*vhigh"
        for bit in range(5, -1, -1))
    set_final = set_code.replace("trial", "final")

    return f"""taucal: tau SAR on the calibrator, then the trimmed filter zero
{corner.includes()}
.param skew={SKEW:.4e}

* SUPPLY AND CODE
vdd vdd 0 {high}
{code_sources}

* REGISTER OUTPUTS
vdischarge discharge_src 0 pwl({edge(DISCHARGE_FALL, high, 0)})
vcharge charge_src 0 pwl(0 0 {edge(CHARGE_RISE, 0, high)} {edge(CHARGE_FALL, high, 0)})
vsample sample_src 0 pwl(0 {high} {{{CHARGE_FALL:.5e}+skew}} {high} {{{CHARGE_FALL + EDGE:.5e}+skew}} 0)
vlatch latch_src 0 pwl(0 0 {edge(LATCH_RISE, 0, high)})
ven en_src 0 {high}
vpd pd_src 0 0
rdischarge discharge_src discharge {SOURCE_OHMS}
rcharge charge_src charge {SOURCE_OHMS}
rsample sample_src sample {SOURCE_OHMS}
rlatch latch_src latch {SOURCE_OHMS}
ren en_src en {SOURCE_OHMS}
rpd pd_src pd {SOURCE_OHMS}

* BIAS
xbias vdd 0 pd {codes} ib_vco ib_div1 ib_div2 ib_c2c ib_buf ib_cmp ib_cp fc_bias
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

* LOGIC INPUT ON CMP
xcmp_p cmp_in cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_n cmp_in cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FILTER UNDER TEST
* vctrl is held at mid-supply by the ac source, clamp off.
vctrl vctrl 0 dc {vdd / 2:.4f} ac 1
vclamp clamp 0 0
xlpf vdd 0 vctrl {codes} clamp vmid fc_lpf

.options method=trap
.control
set num_threads=1
let vhigh = {high}
let half = {vdd / 2:.4f}

foreach order 1 2
  if $order eq 2
    alterparam skew=-{SKEW:.4e}
    reset
  end
  let code = 0
  let weight = 32
  while weight ge 1
    let trial = code + weight
{set_code}
    tran {STEP:.3e} {STOP:.5e}
    meas tran cmp_read find v(cmp) at={READ:.5e}
    meas tran vhold_held find v(vhold) at={LATCH_RISE:.5e}
    meas tran vth_held find v(xcomp.vth) at={LATCH_RISE:.5e}
    meas tran sample_open when v(xsampler.sg)={vdd / 2:.4f} fall=1
    meas tran charge_open when v(xreplica.chgb)={vdd / 2:.4f} rise=1 td={CHARGE_RISE + 1e-9:.5e}
    echo "step order=$order trial=$&trial cmp=$&cmp_read vhold=$&vhold_held vth=$&vth_held sample_open=$&sample_open charge_open=$&charge_open"
    if cmp_read lt half
      let code = trial
    end
    let weight = weight/2
    if weight lt 1
      let weight = 0
    end
  end
  echo "sar order=$order code=$&code"
  if $order eq 1
    set code_late = $&code
  else
    set code_early = $&code
  end
end

foreach pick 1 2 3
  if $pick eq 1
    let final = $code_late
  end
  if $pick eq 2
    let final = $code_early
  end
  if $pick eq 3
    let final = {RESET_CODE}
  end
{set_final}
  set final_code = $&final
  ac lin 1 {AC_FREQUENCY:.4e} {AC_FREQUENCY:.4e}
  let ratio = v(xlpf.nz)/v(vctrl)
  let branch = ratio/(1 - ratio)
  let tau = imag(branch)/(2*pi*frequency)
  echo "filter pick=$pick code=$final_code tau=$&tau"
end
.endc
.end
"""


def number(text, key):
    match = re.search(rf"\b{key}=\s*([-+0-9.eE]+)", text)
    if not match:
        raise fcmeas.MeasureError(f"no {key} in '{text.strip()}'")
    return float(match.group(1))


def check_sar(log, vdd):
    """Replay the SAR from the logged decisions, so that a stale or missing read fails."""
    codes = {}
    for order in (1, 2):
        steps = [line for line in log.splitlines() if line.startswith(f"step order={order} ")]
        if len(steps) != 6:
            raise fcmeas.MeasureError(f"order {order}: {len(steps)} SAR steps in the log, not 6")
        code = 0
        holdoff = []
        for index, line in enumerate(steps):
            weight = 32 >> index
            trial = int(round(number(line, "trial")))
            if trial != code + weight:
                raise fcmeas.MeasureError(f"order {order}: step {index} tried {trial}, not {code + weight}")
            level = number(line, "cmp")
            if 0.2 * vdd < level < 0.8 * vdd:
                raise fcmeas.MeasureError(f"order {order}: cmp {level:.3f} V is no logic level at code {trial}")
            if level < 0.5 * vdd:
                code = trial
            holdoff.append(number(line, "charge_open") - number(line, "sample_open"))
        sar = [line for line in log.splitlines() if line.startswith(f"sar order={order} ")]
        if len(sar) != 1 or int(round(number(sar[0], "code"))) != code:
            raise fcmeas.MeasureError(f"order {order}: the deck's SAR disagrees with its own decisions")
        codes[order] = (code, min(holdoff))
    return codes


def filter_taus(log):
    taus = {}
    for line in log.splitlines():
        if line.startswith("filter pick="):
            taus[int(number(line, "pick"))] = (int(round(number(line, "code"))), number(line, "tau"))
    if sorted(taus) != [1, 2, 3]:
        raise fcmeas.MeasureError("filter time constants missing from the log")
    for code, tau in taus.values():
        if not 50e-9 < tau < 2e-6:
            raise fcmeas.MeasureError(f"filter tau {tau:.3e} s at code {code} is no measurement")
    return taus


def run_sar(corner, folder):
    log = fcmeas.run_ngspice(deck(corner), folder, "taucal", minutes=10)
    return log, check_sar(log, corner.vdd)


def sar_code(corner):
    """The code the SAR finds with sample late against charge; an end code fails."""
    log, codes = run_sar(corner, os.path.join(corner.folder, "taucal"))
    code = codes[1][0]
    if code in (0, 63):
        raise fcmeas.MeasureError(f"SAR ended at code {code}, the trim is out of range")
    return code


def main():
    corner = fcbench.Corner()
    log, codes = run_sar(corner, corner.folder)
    taus = filter_taus(log)
    errors = {}
    for pick in (1, 2):
        code, tau = taus[pick]
        if code != codes[pick][0]:
            raise fcmeas.MeasureError(f"filter measured at code {code}, SAR ended at {codes[pick][0]}")
        errors[pick] = 100 * (tau / TAU_TARGET - 1)
    worst_pick = 1 if abs(errors[1]) >= abs(errors[2]) else 2
    code, tau = taus[worst_pick]
    untrimmed = 100 * (taus[3][1] / TAU_TARGET - 1)

    print(f"code = {code}")
    print(f"code_sample_late = {codes[1][0]}")
    print(f"code_sample_early = {codes[2][0]}")
    print(f"tau_ns = {tau * 1e9:.3f}")
    print(f"tau_err_pct = {errors[worst_pick]:.3f}")
    print(f"tau_err_untrimmed_pct = {untrimmed:.3f}")
    print(f"holdoff_ns = {1e9 * min(codes[1][1], codes[2][1]):.3f}")

    # A code at either end means the trim ran out of range.
    railed = [codes[order][0] for order in (1, 2) if codes[order][0] in (0, 63)]
    if railed:
        print(f"taucal: SAR ended at code {railed[0]}, the trim is out of range", file=sys.stderr)
        return 1
    if min(codes[1][1], codes[2][1]) <= 0:
        print("taucal: the charge switch opened before the sampler", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except fcmeas.MeasureError as error:
        print(f"taucal: {error}", file=sys.stderr)
        sys.exit(1)
