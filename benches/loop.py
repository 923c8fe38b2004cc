#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, "tools")
sys.path.insert(0, "benches")
import fcbench  # noqa: E402
import fcmeas  # noqa: E402

TOP = "ip/fc_pll.spice"
TMAX = 5e-12
WARM_UP = 100e-9
CYCLES = 40
INITIAL_ERROR = 50e-12
SETTLE = 100e-9
SPAN = 40e-9
BAND_SETTLE = 12e-9
BAND_SPAN = 4e-9
LOCK_TOLERANCE_HZ = 0.1e6
KVCO_GUESS = 110e6
LAST_CYCLES = 5
VMID_SHARE = 0.43


def bring_up_options():
    """Presets for loop bring-up on stand-in blocks; the signed-off run takes none."""
    global TOP
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--code", type=int)
    parser.add_argument("--band", type=int)
    parser.add_argument("--offset-ps", type=float)
    options = parser.parse_args()
    TOP = options.top
    return options


def pll_deck(corner, title, band, code, vctrl, stop, ref_first=None, pfd_on=None, save=None,
             clamp=False):
    vdd = corner.vdd
    half = 0.5 / fcbench.REF_HZ
    if ref_first is None:
        ref = "vref_src ref_src 0 0"
    else:
        ref = (f"vref_src ref_src 0 pulse(0 {vdd} {ref_first - 25e-12:.6e} 50p 50p "
               f"{half - 50e-12:.6e} {2 * half:.6e})")
    if pfd_on is None:
        pfd_en = "vpfd_en_src pfd_en_src 0 0"
    else:
        pfd_en = f"vpfd_en_src pfd_en_src 0 pwl(0 0 {pfd_on:.6e} 0 {pfd_on + 100e-12:.6e} {vdd})"
    save = save or ["ref", "fb", "xpll.vctrl", "xpll.tankp", "xpll.tankn"]
    probes = " ".join(f"v({node})" for node in save)
    common = "vdd 0 ref pd clamp pfd_en div_rst " + fcbench.bus_nodes("band", 4) + " " \
        + fcbench.bus_nodes("code", 6) + " cal_en charge discharge sample latch cmp outp outn fb tap250"
    return f"""{title}
{corner.includes(TOP)}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE AND CONTROLS
{ref}
rref_src ref_src ref 100
{pfd_en}
rpfd_en_src pfd_en_src pfd_en 1k
{fcbench.level("pd", False, vdd)}
{fcbench.level("clamp", clamp, vdd)}
{fcbench.level("div_rst", False, vdd)}
{fcbench.levels("band", band, 4, vdd)}
{fcbench.levels("code", code, 6, vdd)}
{fcbench.level("cal_en", False, vdd)}
{fcbench.level("charge", False, vdd)}
{fcbench.level("discharge", True, vdd)}
{fcbench.level("sample", False, vdd)}
{fcbench.level("latch", False, vdd)}

* PLL
xpll {common} fc_pll

* LOADS
cload_p outp 0 20f
cload_n outn 0 20f
cload_fb fb 0 5f
cload_tap tap250 0 5f
cload_cmp cmp 0 5f

.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.tankp)={vdd / 2 + 0.2:.4f} v(xpll.tankn)={vdd / 2 - 0.2:.4f}
.options method=trap
.control
set num_threads=1
tran {TMAX:g} {stop:.6e} 0 {TMAX:g}
wrdata waves.txt {probes} i(vdd)
.endc
.end
"""


def run_pll(corner, name, band, code, vctrl, stop, **kwargs):
    folder = os.path.join(corner.folder, name)
    deck = pll_deck(corner, f"frond-clock {name}", band, code, vctrl, stop, **kwargs)
    fcmeas.run_ngspice(deck, folder, name, minutes=50)
    save = kwargs.get("save") or ["ref", "fb", "vctrl", "tankp", "tankn"]
    names = [node.split(".")[-1] for node in save] + ["ivdd"]
    return fcmeas.read_wrdata(os.path.join(folder, "waves.txt"), names)


def tank_frequency(waves, start):
    keep = waves["time"] >= start
    diff = waves["tankp"][keep] - waves["tankn"][keep]
    edges = fcmeas.crossings(waves["time"][keep], diff, 0.0, "rise")
    return fcmeas.frequency(edges)


def lock_voltage(corner, band, code, v_start):
    """Secant search on the preset control voltage until the tank runs at 4.0 GHz.

    The oscillator's start pulls charge through the varactors and lifts vctrl by tens of mV,
    which C2 hands to Cz through R over about 20 ns. The frequency is therefore read only after
    SETTLE, and the closed loop starts at the same point, so that both see the settled state."""
    points = []
    vctrl = v_start
    for step in range(6):
        waves = run_pll(corner, f"open{step}", band, code, vctrl, SETTLE + SPAN)
        freq = tank_frequency(waves, SETTLE)
        points.append((vctrl, freq, waves))
        print(f"# open loop: vctrl {vctrl:.4f} V, {freq / 1e9:.6f} GHz", file=sys.stderr)
        error = freq - fcbench.F_TARGET
        if abs(error) < LOCK_TOLERANCE_HZ:
            return vctrl, freq, waves
        if len(points) == 1:
            slope = KVCO_GUESS
        else:
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0)
            if slope <= 0:
                raise fcmeas.MeasureError("oscillator frequency does not rise with vctrl")
        vctrl = vctrl - error / slope
        if not 0.2 < vctrl < corner.vdd - 0.2:
            raise fcmeas.MeasureError(f"lock voltage {vctrl:.3f} V is outside the control range")
    raise fcmeas.MeasureError("lock voltage search did not converge in six runs")


def vco_band(corner, code):
    """Binary search over the band bits with vctrl clamped to vmid, then the nearer neighbour.

    Returns the band and vmid as the clamp held it."""
    measured = {}
    held = []

    def freq(band):
        if band not in measured:
            waves = run_pll(corner, f"band{band}", band, code, VMID_SHARE * corner.vdd,
                            BAND_SETTLE + BAND_SPAN, clamp=True)
            measured[band] = tank_frequency(waves, BAND_SETTLE)
            held.append(fcmeas.average(waves["time"], waves["vctrl"], BAND_SETTLE,
                                       BAND_SETTLE + BAND_SPAN))
            print(f"# band {band}: {measured[band] / 1e9:.4f} GHz at vctrl {held[-1]:.4f} V",
                  file=sys.stderr)
        return measured[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if freq(band | bit) > fcbench.F_TARGET:
            band |= bit
    if freq(band) > fcbench.F_TARGET and band < 15:
        neighbour = band + 1
    elif freq(band) < fcbench.F_TARGET and band > 0:
        neighbour = band - 1
    else:
        neighbour = band
    if abs(freq(neighbour) - fcbench.F_TARGET) < abs(freq(band) - fcbench.F_TARGET):
        band = neighbour
    return band, float(np.mean(held))


def main():
    corner = fcbench.Corner()
    options = bring_up_options()

    # TRIM, BAND AND LOCK POINT
    if options.code is not None:
        code = options.code
    else:
        import taucal
        code = taucal.sar_code(corner)
    if options.band is not None:
        band, vmid = options.band, VMID_SHARE * corner.vdd
    else:
        band, vmid = vco_band(corner, code)
    vlock, flock, open_waves = lock_voltage(corner, band, code, vmid)
    if options.offset_ps is not None:
        offset = options.offset_ps * 1e-12
    else:
        import pfdcp
        offset = pfdcp.static_offset(corner, code, vlock)

    # FIRST REFERENCE EDGE
    fb_edges = fcmeas.crossings(open_waves["time"], open_waves["fb"], corner.vdd / 2, "rise")
    fb_edges = fb_edges[fb_edges > WARM_UP]
    if fb_edges.size == 0:
        raise fcmeas.MeasureError("no feedback edge after the warm-up in the open-loop run")
    ref_first = fb_edges[0] + INITIAL_ERROR
    stop = ref_first + (CYCLES + 0.5) / fcbench.REF_HZ

    # CLOSED LOOP
    waves = run_pll(corner, "closed", band, code, vlock, stop, ref_first=ref_first,
                    pfd_on=ref_first - 2e-9)
    half = corner.vdd / 2
    ref_edges = fcmeas.crossings(waves["time"], waves["ref"], half, "rise")
    fb = fcmeas.crossings(waves["time"], waves["fb"], half, "rise")
    ref_edges = ref_edges[ref_edges > ref_first - 1e-9]
    if ref_edges.size < CYCLES:
        raise fcmeas.MeasureError(f"{ref_edges.size} reference edges, {CYCLES} expected")
    ref_edges = ref_edges[:CYCLES]
    errors = fcmeas.phase_errors(ref_edges, fb)
    lock_err = fcmeas.worst(errors[-LAST_CYCLES:] - offset)
    start, end = ref_edges[0], ref_edges[-1]
    power = -fcmeas.average(waves["time"], waves["ivdd"], start, end) * corner.vdd

    np.savetxt(os.path.join(corner.folder, "phase_error.txt"),
               np.column_stack((ref_edges, errors)), header="ref_edge_s error_s")
    print(f"code = {code}")
    print(f"band = {band}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"static_offset_ps = {offset * 1e12:.2f}")
    print(f"initial_err_ps = {errors[0] * 1e12:.2f}")
    print(f"lock_err_ps = {abs(lock_err) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"loop: {exc}", file=sys.stderr)
        sys.exit(1)
