import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fcbench  # noqa: E402
import fcloop  # noqa: E402
import budget  # noqa: E402
import chain  # noqa: E402
import clamp  # noqa: E402
import div  # noqa: E402
import fcmeas  # noqa: E402
import pfdcp  # noqa: E402
import pll  # noqa: E402
import pump  # noqa: E402
import taucal  # noqa: E402
import vco  # noqa: E402


# BAND OVERLAP

def tuning_table(step, span):
    """Bands 45 MHz apart, each spanning the given frequency around its mid point."""
    table = {}
    for band in vco.BANDS:
        mid = 4.3e9 - band * step
        table[band] = {0.5: mid - span / 2, 0.875: mid, 1.25: mid + span / 2}
    return table


def linear_staircase(calls, centre_band=7.5, step=40e6):
    """Staircase records of bands step apart that cross 4.0 GHz between centre_band's
    neighbours at 0.78 V, rising 150 MHz/V."""
    def run(corner, band, points, temp=None, tag=""):
        calls.append((band, tuple(points)))
        return {v: (4.0e9 + (centre_band - band) * step + 150e6 * (v - 0.78), 8e-3, 3.0, 0.0)
                for v in points}
    return run


@pytest.mark.parametrize("centre, steep", [(7.5, {7, 8}), (14.4, {14, 15}), (0.6, {0, 1})])
def test_band_sweep_runs_every_point_where_it_is_needed(monkeypatch, centre, steep):
    calls = []
    monkeypatch.setattr(vco, "staircase", linear_staircase(calls, centre))
    results = vco.band_sweep(None, 0.78, jobs=2)
    full = {band for band, points in results.items() if tuple(points) == vco.VCTRL_POINTS}
    assert full == steep | set(vco.FULL_BANDS)
    assert sorted(results) == list(vco.BANDS)
    for band in set(vco.BANDS) - full:
        assert tuple(results[band]) == vco.COARSE_POINTS
    assert sorted(band for band, points in calls if points == vco.VCTRL_POINTS) == sorted(full)


def test_overlap_of_bands_twice_a_step_wide():
    shares, steps = vco.overlaps(tuning_table(45e6, 90e6), 0.875)
    assert np.allclose(shares, 100.0)
    assert np.allclose(steps, 45e6)


def narrowed(table, band, span):
    mid = table[band][0.875]
    table[band] = {0.5: mid - span / 2, 0.875: mid, 1.25: mid + span / 2}
    return table


def test_overlap_finds_the_narrow_band_at_either_end():
    shares, _ = vco.overlaps(narrowed(tuning_table(45e6, 90e6), 3, 60e6), 0.875)
    assert min(shares) == pytest.approx(100 * 30 / 45)
    assert shares[2] == pytest.approx(shares[3])
    shares, _ = vco.overlaps(narrowed(tuning_table(45e6, 90e6), 12, 40e6), 0.875)
    assert min(shares) == pytest.approx(100 * 20 / 45)
    assert np.argmin(shares) in (11, 12)


def test_bands_in_the_wrong_order_fail():
    table = tuning_table(-45e6, 90e6)
    with pytest.raises(fcmeas.MeasureError):
        vco.overlaps(table, 0.875)


# STAIRCASE

def test_staircase_counts_after_each_step_settles():
    windows = vco.staircase_windows(3)
    assert windows[0] == pytest.approx((0.0, vco.SETTLE, vco.SETTLE + vco.STEP_COUNT))
    for previous, (start, count_from, count_to) in zip(windows, windows[1:]):
        assert start == pytest.approx(previous[2])
        assert count_from - start == pytest.approx(vco.STEP_SETTLE)
        assert count_to - count_from == pytest.approx(vco.STEP_COUNT)


def stepped_tank(first_hz, second_hz, step_at):
    time = np.arange(0.0, 20e-9, 1e-12)
    phase = np.where(time < step_at, 2 * np.pi * first_hz * time,
                     2 * np.pi * (first_hz * step_at + second_hz * (time - step_at)))
    return {"time": time, "tankp": 0.9 + 0.7 * np.sin(phase), "tankn": 0.9 - 0.7 * np.sin(phase),
            "core": np.full(time.size, 5e-3)}


def test_settled_tone_reads_the_level_it_counts():
    wave = stepped_tank(3.95e9, 4.05e9, 10e-9)
    assert vco.settled_tone(wave, 4e-9, 9e-9, 1.8, "first")[0] == pytest.approx(3.95e9, rel=1e-5)
    assert vco.settled_tone(wave, 12e-9, 17e-9, 1.8, "second")[0] == pytest.approx(4.05e9, rel=1e-5)


def test_settled_tone_across_a_step_fails():
    wave = stepped_tank(3.95e9, 4.05e9, 10e-9)
    with pytest.raises(fcmeas.MeasureError):
        vco.settled_tone(wave, 8e-9, 12e-9, 1.8, "straddle")


# STEEP MARGIN

ICP = 250e-6
R_LOOP = 14e3


def kvco_for(bandwidth):
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = np.sqrt(low * high)
        found = fcloop.crossover(ICP, R_LOOP, vco.CZ, vco.C2, middle, 32, vco.PFD_DELAY)[0]
        low, high = (middle, high) if found < bandwidth else (low, middle)
    return np.sqrt(low * high)


def sloped_curve(kvco_mid, fall, vmid=0.8, f_mid=4.0e9):
    """Kvco(v) = kvco_mid - fall (v - vmid), sampled at the bench's points."""
    return {v: f_mid + kvco_mid * (v - vmid) - 0.5 * fall * (v - vmid) ** 2
            for v in vco.VCTRL_POINTS}


def expected_span(kvco_mid, fall, kvco_end, vmid=0.8):
    end = vmid + (kvco_mid - kvco_end) / fall
    return abs(kvco_mid * (end - vmid) - 0.5 * fall * (end - vmid) ** 2)


def test_steep_spans_end_where_the_bandwidth_leaves_its_row():
    # Kvco falls with vctrl, so the bandwidth reaches 2.6 MHz below vmid and 1.4 MHz above.
    kvco_mid, fall = 125e6, 150e6
    below, above = vco.steep_spans(sloped_curve(kvco_mid, fall), 0.8, ICP, R_LOOP)
    assert below == pytest.approx(expected_span(kvco_mid, fall, kvco_for(2.6e6)), abs=0.5e6)
    assert above == pytest.approx(expected_span(kvco_mid, fall, kvco_for(1.4e6)), abs=0.5e6)


def test_steep_spans_follow_a_rising_slope_to_the_other_side():
    kvco_mid, fall = 125e6, -150e6
    below, above = vco.steep_spans(sloped_curve(kvco_mid, fall), 0.8, ICP, R_LOOP)
    assert below == pytest.approx(expected_span(kvco_mid, fall, kvco_for(1.4e6)), abs=0.5e6)
    assert above == pytest.approx(expected_span(kvco_mid, fall, kvco_for(2.6e6)), abs=0.5e6)


def test_steep_margin_takes_off_step_count_and_drift_on_each_side():
    curve = sloped_curve(125e6, 150e6)
    below, above = vco.steep_spans(curve, 0.8, ICP, R_LOOP)
    margins = vco.steep_margin(curve, 0.8, ICP, R_LOOP, (40e6, 50e6), (3e6, 5e6))
    assert margins[0] == pytest.approx(below - 20e6 - vco.COUNT_HZ - 3e6)
    assert margins[1] == pytest.approx(above - 25e6 - vco.COUNT_HZ - 5e6)


def test_twice_the_kvco_leaves_no_steep_span():
    curve = sloped_curve(250e6, 300e6)
    assert vco.steep_spans(curve, 0.8, ICP, R_LOOP) == (0.0, 0.0)
    margins = vco.steep_margin(curve, 0.8, ICP, R_LOOP, (40e6, 40e6), (0.0, 0.0))
    assert margins == pytest.approx((-20e6 - vco.COUNT_HZ, -20e6 - vco.COUNT_HZ))


def test_a_flat_curve_runs_to_the_last_point():
    curve = sloped_curve(125e6, 0.0)
    below, above = vco.steep_spans(curve, 0.8, ICP, R_LOOP)
    assert below == pytest.approx(125e6 * (0.8 - min(vco.VCTRL_POINTS)))
    assert above == pytest.approx(125e6 * (max(vco.VCTRL_POINTS) - 0.8))


def test_steep_margin_with_missing_points_fails():
    curve = sloped_curve(125e6, 150e6)
    with pytest.raises(fcmeas.MeasureError):
        vco.steep_spans({v: curve[v] for v in (0.4, 0.875)}, 0.6, ICP, R_LOOP)
    curve[1.0] = float("nan")
    with pytest.raises(fcmeas.MeasureError):
        vco.steep_spans(curve, 0.8, ICP, R_LOOP)
    with pytest.raises(fcmeas.MeasureError):
        vco.steep_spans(sloped_curve(125e6, 150e6), 1.5, ICP, R_LOOP)


def test_drifts_follow_the_temperature_end_that_moves_each_way():
    assert vco.follow_drifts(4.0e9, [3.99e9, 4.012e9]) == pytest.approx((12e6, 10e6))
    assert vco.follow_drifts(4.0e9, [4.012e9, 3.99e9]) == pytest.approx((12e6, 10e6))
    assert vco.follow_drifts(4.0e9, [4.0e9, 4.003e9]) == pytest.approx((3e6, 0.0))


def banded_table(steep_falls, step=40e6, vmid=0.8):
    """16 bands a step apart, band 7 at 4.01 GHz and band 8 at 3.97 GHz at vmid."""
    table = {}
    for band in vco.BANDS:
        fall = steep_falls.get(band, 0.0)
        table[band] = sloped_curve(125e6, fall, vmid, 4.01e9 - (band - 7) * step)
    return table


def test_band_margins_pick_the_worst_band_in_either_order():
    ends = {7: {25.0: 4.0e9, -40.0: 3.995e9, 110.0: 4.006e9},
            8: {25.0: 4.0e9, -40.0: 3.995e9, 110.0: 4.006e9}}
    assert vco.steep_bands(banded_table({}), 0.8) == [7, 8]
    for worse, better in ((7, 8), (8, 7)):
        table = banded_table({worse: 300e6, better: 100e6})
        margins, kvco = vco.band_margins(table, 0.8, ICP, R_LOOP, ends, 25.0)
        assert min(margins[worse]) < min(margins[better])
        assert margins[worse][0] == pytest.approx(
            expected_span(125e6, 300e6, kvco_for(2.6e6)) - 20e6 - vco.COUNT_HZ - 6e6, abs=0.5e6)
        assert margins[worse][1] == pytest.approx(
            expected_span(125e6, 300e6, kvco_for(1.4e6)) - 20e6 - vco.COUNT_HZ - 5e6, abs=0.5e6)
        assert min(kvco) < 125e6 < max(kvco)


def test_bands_rising_with_the_code_fail_the_steps():
    table = banded_table({}, step=-40e6)
    with pytest.raises(fcmeas.MeasureError):
        vco.neighbour_steps(table, 7, 0.8)


# PUMP MATCH WINDOW

def test_match_window_around_the_middle():
    vctrl = np.linspace(0.3, 1.5, 13)
    mismatch = np.array([9.0, 5.0, 3.0, 1.0, 0.5, 0.0, 0.2, 0.8, 2.0, 3.9, 4.5, 8.0, 12.0])
    assert pfdcp.matched_window(vctrl, mismatch) == pytest.approx((0.5, 1.2))
    assert pfdcp.matched_window(vctrl, -mismatch[::-1]) == pytest.approx((0.6, 1.3))


def test_match_window_needs_a_match_at_mid_vctrl():
    vctrl = np.linspace(0.3, 1.5, 13)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.matched_window(vctrl, np.full(13, 6.0))


# SAR REPLAY

def sar_log(decisions, vdd=1.8, claimed=None, late_read=0.0):
    lines = []
    code = 0
    for index, cmp_high in enumerate(decisions):
        trial = code + (32 >> index)
        level = vdd if cmp_high else 0.0
        time = taucal.decide_times()[index] + (late_read if index == 2 else 0.0)
        lines.append(f"step period={index + 1} time={time:.6e} trial={trial} cmp={level}")
        if not cmp_high:
            code = trial
    lines.append(f"sar code={claimed if claimed is not None else code}")
    return "\n".join(lines)


def test_sar_keeps_a_bit_when_cmp_is_low():
    assert taucal.check_sar(sar_log([True, False, False, True, True, False]), 1.8) == 16 + 8 + 1


def test_sar_clears_every_bit_when_cmp_stays_high():
    assert taucal.check_sar(sar_log([True] * 6), 1.8) == 0
    assert taucal.check_sar(sar_log([False] * 6), 1.8) == 63


def test_sar_disagreeing_with_its_decisions_fails():
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(sar_log([False] * 6, claimed=5), 1.8)


def test_sar_with_a_missing_step_fails():
    log = "\n".join(sar_log([False] * 6).splitlines()[1:])
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(log, 1.8)


def test_sar_with_no_logic_level_fails():
    log = sar_log([False] * 6).replace("cmp=0.0", "cmp=0.9", 1)
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(log, 1.8)


def test_sar_read_off_its_edge_fails():
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(sar_log([False] * 6, late_read=16e-9), 1.8)


def test_sar_read_against_the_waveform():
    decisions = [True, False, False, True, True, False]
    reads = [1.8 if high else 0.0 for high in decisions]
    assert taucal.check_sar(sar_log(decisions), 1.8, reads) == 25
    reads[3] = 0.0
    with pytest.raises(fcmeas.MeasureError):
        taucal.check_sar(sar_log(decisions), 1.8, reads)


# CALIBRATION EDGES

def test_schedule_from_the_contract_file():
    schedule = taucal.read_schedule(os.path.join(ROOT, "benches", "cal_edges.csv"))
    assert schedule == {"charge": (4, 8), "sample": (2, 8), "latch": (1, 2), "discharge": (2, 3)}


@pytest.mark.parametrize("text", [
    "signal,rise,fall\ncharge,4,8\nsample,2,8\nlatch,1,2\n",
    "signal,rise,fall\ncharge,8,4\nsample,2,8\nlatch,1,2\ndischarge,2,3\n",
    "signal,rise,fall\ncharge,4,9\nsample,2,8\nlatch,1,2\ndischarge,2,3\n",
    "signal,rise,fall\ncharge,four,8\nsample,2,8\nlatch,1,2\ndischarge,2,3\n",
    "signal,rise,fall\ncharge,4,8\ncharge,4,8\nsample,2,8\nlatch,1,2\ndischarge,2,3\n",
    "name,start,stop\ncharge,4,8\nsample,2,8\nlatch,1,2\ndischarge,2,3\n",
    "",
])
def test_garbled_schedule_fails(tmp_path, text):
    path = tmp_path / "edges.csv"
    path.write_text(text)
    with pytest.raises(fcmeas.MeasureError):
        taucal.read_schedule(str(path))


def test_missing_schedule_fails(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        taucal.read_schedule(str(tmp_path / "none.csv"))


def test_edges_of_back_to_back_periods():
    edges = taucal.edge_times(4, 8, 2, 1e-6)
    assert [time for time, _ in edges] == pytest.approx([64e-9, 128e-9, 192e-9, 256e-9])
    assert [rising for _, rising in edges] == [True, False, True, False]
    late = taucal.edge_times(2, 8, 2, 1e-6, shift=0.3e-9)
    assert late[1][0] == pytest.approx(128.3e-9)
    assert len(taucal.edge_times(4, 8, 2, 200e-9)) == 3


def test_decisions_fall_on_cycle_two():
    times = taucal.decide_times()
    assert len(times) == taucal.BITS
    assert times[0] == pytest.approx(160e-9)
    assert np.diff(times) == pytest.approx(np.full(taucal.BITS - 1, 128e-9))
    assert taucal.STOP > times[-1]


def gate_waves(sample_lead, vdd=1.8, step=10e-12):
    """sg falls and chgb rises once a period, chgb sample_lead after sg."""
    time = np.arange(0.0, 7 * taucal.PERIOD, step)
    sg = np.full(time.size, vdd)
    chgb = np.full(time.size, vdd)
    for period in range(1, 7):
        edge = period * taucal.PERIOD
        sg[(time > edge - 0.2e-9) & (time < edge + 20e-9)] = 0.0
        chgb[(time > edge - 64e-9) & (time < edge - 0.2e-9 + sample_lead)] = 0.0
    return {"time": time, "sg": sg, "chgb": chgb}


def test_holdoff_of_the_charge_switch_after_the_sampler():
    assert taucal.holdoffs(gate_waves(2e-9), 1.8) == pytest.approx([2e-9] * 6, abs=20e-12)
    assert taucal.holdoffs(gate_waves(-0.5e-9), 1.8) == pytest.approx([-0.5e-9] * 6, abs=20e-12)


def test_holdoff_with_a_missing_edge_fails():
    waves = gate_waves(2e-9)
    waves["sg"][:] = 1.8
    with pytest.raises(fcmeas.MeasureError):
        taucal.holdoffs(waves, 1.8)


# PUMP MATCH

def test_pump_match_is_the_worst_signed_point():
    vctrl = np.arange(0.3, 1.45, 0.0125)
    up = np.full(vctrl.size, 260e-6)
    down = -np.full(vctrl.size, 260e-6)
    down[vctrl > 1.26] = -300e-6              # outside the range, never judged
    down[np.isclose(vctrl, 0.875)] = -262e-6
    down[np.isclose(vctrl, 1.25)] = -266e-6
    down[np.isclose(vctrl, 0.5)] = -257e-6
    result = pump.figures(vctrl, up, down)
    assert result["match_pct"] == pytest.approx(100 * (260 - 266) / 263)
    assert result["icp_up_ua"] == pytest.approx(260)
    assert result["icp_dn_ua"] == pytest.approx(262)
    swapped = pump.figures(vctrl, -down, -up)
    assert swapped["match_pct"] == pytest.approx(100 * (266 - 260) / 263)
    assert swapped["icp_up_ua"] == pytest.approx(262)
    down[np.isclose(vctrl, 0.5)] = -240e-6
    assert pump.figures(vctrl, up, down)["match_pct"] == pytest.approx(100 * (260 - 240) / 250)


def test_pump_with_a_current_of_the_wrong_sign_fails():
    vctrl = np.arange(0.5, 1.26, 0.0125)
    with pytest.raises(fcmeas.MeasureError):
        pump.figures(vctrl, np.full(vctrl.size, 260e-6), np.full(vctrl.size, 250e-6))


def test_pump_sweep_short_of_the_range_fails():
    vctrl = np.arange(0.5, 1.1, 0.0125)
    with pytest.raises(fcmeas.MeasureError):
        pump.figures(vctrl, np.full(vctrl.size, 260e-6), -np.full(vctrl.size, 250e-6))


def test_pump_includes_only_the_cells_the_netlist_lacks(tmp_path):
    (tmp_path / "ip").mkdir()
    for cell in ("fc_bias", "fc_rtrim"):
        (tmp_path / "ip" / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fc_cp vdd vss\n.ends\n")
    lines = pump.support_includes(str(netlist), str(tmp_path)).splitlines()
    assert [line.rsplit("/", 1)[1] for line in lines] == ["fc_rtrim.spice", "fc_bias.spice"]
    netlist.write_text(".SUBCKT fc_bias a b\n.ends\n.subckt fc_rtrim a b\n.ends\n")
    assert pump.support_includes(str(netlist), str(tmp_path)) == ""


def test_pump_without_the_bias_file_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt fc_cp vdd vss\n.ends\n")
    with pytest.raises(fcmeas.MeasureError):
        pump.support_includes(str(netlist), str(tmp_path))


# STATIC PHASE OFFSET

def kinked_charge(zero_ps, left=0.41e-15, right=0.51e-15):
    """Net charge against pin offset, falling with two slopes that meet at zero offset."""
    at_zero = left * zero_ps if zero_ps < 0 else right * zero_ps

    def charge(offset_ps):
        slope = left if offset_ps < 0 else right
        return at_zero - slope * offset_ps
    return charge


def kinked_pair(zero_ps, centre_ps=0.0):
    """The two runs of one deck: one near zero offset, then one 60 ps towards the zero."""
    charge = kinked_charge(zero_ps)

    def pair(corner, vctrl, code, delays):
        side = centre_ps + (60.0 if charge(centre_ps) > 0 else -60.0)
        return [(centre_ps, charge(centre_ps)), (side, charge(side))]
    return pair


NO_DELAYS = pfdcp.Delays(0.0, 0.0, 0.0)


@pytest.mark.parametrize("zero_ps", [-7.0, -0.4, 12.5, 55.0])
def test_lock_offset_on_the_side_of_the_zero(monkeypatch, zero_ps):
    monkeypatch.setattr(pfdcp, "offset_pair", kinked_pair(zero_ps))
    assert pfdcp.lock_offset(None, 0.875, delays=NO_DELAYS) == pytest.approx(zero_ps, abs=1e-9)


def test_lock_offset_interpolates_on_the_pin_offsets(monkeypatch):
    monkeypatch.setattr(pfdcp, "offset_pair", kinked_pair(-7.0, centre_ps=-1.5))
    assert pfdcp.lock_offset(None, 0.875, delays=NO_DELAYS) == pytest.approx(-7.0, abs=1e-9)


def test_lock_offset_beyond_the_span_fails(monkeypatch):
    monkeypatch.setattr(pfdcp, "offset_pair", kinked_pair(75.0))
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.lock_offset(None, 0.875, delays=NO_DELAYS)


def edge_ramp(time, start, width, vdd, rising=True):
    """A linear edge from start, width long, 0 to vdd or vdd to 0."""
    share = np.clip((time - start) / width, 0.0, 1.0)
    return vdd * share if rising else vdd * (1.0 - share)


def pin_wave_file(path, order, ref_edge, fb_edge, vdd=1.8):
    time = np.arange(0.0, 20e-9, 1e-12)
    waves = {"ref": edge_ramp(time, ref_edge - 25e-12, 50e-12, vdd),
             "fb": edge_ramp(time, fb_edge - 30e-12, 60e-12, vdd),
             "i": np.zeros_like(time)}
    columns = [column for name in order for column in (time, waves[name])]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def test_pin_offset_of_known_edges(tmp_path):
    path = pin_wave_file(tmp_path / "pins.txt", ["ref", "fb", "i"], 10e-9, 10e-9 - 12e-12)
    offsets = pfdcp.pin_offsets(path, ["ref", "fb", "i"], 1.8)
    assert offsets == pytest.approx([12e-12], abs=0.01e-12)


def test_pin_offset_with_ref_and_fb_swapped_flips_sign(tmp_path):
    path = pin_wave_file(tmp_path / "pins.txt", ["fb", "ref"], 10e-9, 10e-9 - 12e-12)
    assert pfdcp.pin_offsets(path, ["ref", "fb"], 1.8) == pytest.approx([-12e-12], abs=0.01e-12)


def test_pin_offset_counts_only_the_window(tmp_path):
    path = pin_wave_file(tmp_path / "pins.txt", ["ref", "fb"], 10e-9, 10e-9 + 8e-12)
    offsets = pfdcp.pin_offsets(path, ["ref", "fb"], 1.8, 6e-9, 14e-9)
    assert offsets == pytest.approx([-8e-12], abs=0.01e-12)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.pin_offsets(path, ["ref", "fb"], 1.8, 11e-9, 14e-9)


def test_pin_offset_needs_both_columns(tmp_path):
    path = pin_wave_file(tmp_path / "pins.txt", ["ref", "i"], 10e-9, 10e-9)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.pin_offsets(path, ["ref", "i"], 1.8)


def test_pin_offset_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "pins.txt"
    path.write_text("0 0.0 0 0.0\n1e-9 nan\n")
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.pin_offsets(str(path), ["ref", "fb"], 1.8)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.pin_offsets(str(tmp_path / "absent.txt"), ["ref", "fb"], 1.8)


class FolderCorner:
    def __init__(self, folder):
        self.name, self.vdd, self.folder = "tt", 1.8, str(folder)

    def includes(self, top=None):
        return ".include header.spice"


def fake_delay_run(fb_first, fb_second, ref_delay=2.5e-12):
    """Writes the delay run's waveform with known pin edges in place of ngspice."""
    def run(deck, folder, name, minutes=30):
        ref_centres = [pfdcp.FIRST_EDGE + ref_delay, pfdcp.FIRST_EDGE + pfdcp.PERIOD + ref_delay]
        fb_centres = [pfdcp.FIRST_EDGE + fb_first]
        if fb_second is not None:
            fb_centres.append(pfdcp.FIRST_EDGE + pfdcp.PERIOD + fb_second)
        pin_edge_file(os.path.join(folder, name + ".txt"), ref_centres, fb_centres)
        return ""
    return run


def test_driver_delays_of_known_edges(monkeypatch, tmp_path):
    monkeypatch.setattr(fcmeas, "run_ngspice", fake_delay_run(466e-12, 485e-12))
    delays = pfdcp.driver_delays(FolderCorner(tmp_path))
    assert delays.ref == pytest.approx(2.5e-12, abs=0.01e-12)
    assert delays.fb == pytest.approx(485e-12, abs=0.01e-12)
    assert delays.fb_first == pytest.approx(466e-12, abs=0.01e-12)


def test_driver_delays_without_the_second_fb_edge_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(fcmeas, "run_ngspice", fake_delay_run(466e-12, None))
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.driver_delays(FolderCorner(tmp_path))


def pin_edge_file(path, ref_centres, fb_centres, stop=pfdcp.DELAY_STOP):
    time = np.arange(0.0, stop, 1e-12)
    waves = []
    for centres in (ref_centres, fb_centres):
        value = np.zeros_like(time)
        for centre in centres:
            value = np.maximum(value, np.minimum(edge_ramp(time, centre - 20e-12, 40e-12, 1.8),
                                                 edge_ramp(time, centre + 4e-9, 40e-12, 1.8,
                                                           rising=False)))
        waves.append(value)
    # ref, fb, the sensed current, and the receivers' outputs as copies of their inputs
    columns = [column for wave in (*waves, np.zeros_like(time), *waves)
               for column in (time, wave)]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def placed_edges(placed, true, first_offset=0.0):
    """Ref and fb pin edges of a run placed with delays placed in a circuit whose delays are
    true, with the first pair first_offset apart."""
    ref_launch = pfdcp.FIRST_EDGE - placed.ref
    fb_launch = pfdcp.FIRST_EDGE - placed.fb
    fb = [fb_launch + true.fb_first, fb_launch + pfdcp.PERIOD + true.fb]
    ref = [ref_launch + placed.fb_first - placed.fb + true.ref + first_offset,
           ref_launch + pfdcp.PERIOD + true.ref]
    return ref, fb


TRUE_DELAYS = pfdcp.Delays(3.5e-12, 470e-12, 452e-12)
# Driver delays a pair deck is first placed with in these tests: tt nominal's, read off a run
# of bench pfdcp's delay deck.
GUESS_DELAYS = (2.477e-12, 484.81e-12, 466.39e-12)
GUESS = pfdcp.Delays(*GUESS_DELAYS)


def test_measured_delays_of_a_placed_run(tmp_path):
    placed = pfdcp.Delays(2.0e-12, 480e-12, 460e-12)
    path = pin_edge_file(tmp_path / "pair.txt", *placed_edges(placed, TRUE_DELAYS))
    delays = pfdcp.measured_delays(path, 1.8, placed)
    assert delays.ref == pytest.approx(TRUE_DELAYS.ref, abs=0.01e-12)
    assert delays.fb == pytest.approx(TRUE_DELAYS.fb, abs=0.01e-12)
    assert delays.fb_first == pytest.approx(TRUE_DELAYS.fb_first, abs=0.01e-12)


def test_measured_delays_without_a_second_ref_edge_fail(tmp_path):
    ref, fb = placed_edges(TRUE_DELAYS, TRUE_DELAYS)
    path = pin_edge_file(tmp_path / "pair.txt", ref[:1], fb)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.measured_delays(path, 1.8, TRUE_DELAYS)
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.measured_delays(str(tmp_path / "absent.txt"), 1.8, TRUE_DELAYS)


def fake_pair_run(true, calls, first_offset=0.0, side_ps=60.0):
    """Writes a mid vctrl pair deck's first waveform in place of ngspice and returns the
    counted cycle's pin offset as the deck would."""
    def pair(corner, vctrl, code, delays):
        calls.append(delays)
        ref, fb = placed_edges(delays, true, first_offset)
        pin_edge_file(pfdcp.pair_waveform(corner, vctrl, code, delays), ref, fb, stop=12.1e-9)
        landing = (ref[1] - fb[1]) * 1e12
        return [(landing, 1e-15 * np.sign(side_ps)), (landing + side_ps, -1e-14 * np.sign(side_ps))]
    return pair


def test_placed_pair_keeps_a_run_that_lands_near_zero(monkeypatch, tmp_path):
    calls = []
    true = pfdcp.Delays(GUESS_DELAYS[0], GUESS_DELAYS[1] + 0.8e-12,
                        GUESS_DELAYS[2] + 0.7e-12)
    monkeypatch.setattr(pfdcp, "offset_pair", fake_pair_run(true, calls))
    delays, points = pfdcp.placed_pair(FolderCorner(tmp_path), GUESS)
    assert len(calls) == 1
    assert delays.fb == pytest.approx(true.fb, abs=0.01e-12)
    assert points[0][0] == pytest.approx(-0.8, abs=0.01)


@pytest.mark.parametrize("late_ps, side_ps", [(5.3, -60.0), (-5.3, 60.0)])
def test_placed_pair_runs_again_on_one_side_of_the_bend(monkeypatch, tmp_path, late_ps,
                                                        side_ps):
    calls = []
    true = pfdcp.Delays(GUESS_DELAYS[0], GUESS_DELAYS[1] + late_ps * 1e-12,
                        GUESS_DELAYS[2] + late_ps * 1e-12)
    monkeypatch.setattr(pfdcp, "offset_pair", fake_pair_run(true, calls, side_ps=side_ps))
    delays, points = pfdcp.placed_pair(FolderCorner(tmp_path), GUESS)
    assert len(calls) == 2
    assert delays.fb == pytest.approx(true.fb, abs=0.01e-12)
    assert points[0][0] == pytest.approx(0.0, abs=0.01)


def test_placed_pair_runs_again_with_its_own_delays(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(pfdcp, "offset_pair", fake_pair_run(TRUE_DELAYS, calls, side_ps=-60.0))
    delays, points = pfdcp.placed_pair(FolderCorner(tmp_path), GUESS)
    assert len(calls) == 2
    assert calls[1].fb == pytest.approx(TRUE_DELAYS.fb, abs=0.01e-12)
    assert delays.ref == pytest.approx(TRUE_DELAYS.ref, abs=0.01e-12)
    assert points[0][0] == pytest.approx(0.0, abs=0.01)


def test_placed_pair_that_never_lands_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(pfdcp, "offset_pair", fake_pair_run(TRUE_DELAYS, calls, first_offset=5e-12))
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.placed_pair(FolderCorner(tmp_path), GUESS)
    assert len(calls) == 2


def window_end_pair(zeros, true, calls):
    """Pair decks at the lock window's ends of a circuit whose delays are true, whose zero of
    charge sits at zeros[vctrl] (ps)."""
    def pair(corner, vctrl, code, delays):
        calls.append(vctrl)
        ref, fb = placed_edges(delays, true[vctrl])
        pin_edge_file(pfdcp.pair_waveform(corner, vctrl, code, delays), ref, fb, stop=12.1e-9)
        landing = (ref[1] - fb[1]) * 1e12
        charge = kinked_charge(zeros[vctrl] - landing)
        side = 60.0 if charge(0.0) > 0 else -60.0
        return [(landing, charge(0.0)), (landing + side, charge(side))]
    return pair


def sample_cases(edges):
    return [(edges[index], point) for index, point in pfdcp.SAMPLE_CASES]


@pytest.mark.parametrize("low, high", [(6.0, -3.0), (-2.0, 7.5)])
def test_sample_runs_the_bottom_at_the_shortest_edge_and_the_top_at_the_longest(
        monkeypatch, tmp_path, low, high):
    calls = []
    true = {0.4: GUESS, 1.25: GUESS}
    monkeypatch.setattr(pfdcp, "offset_pair", window_end_pair({0.4: low, 1.25: high}, true, calls))
    shortest, longest = pfdcp.REF_EDGES
    offsets = pfdcp.edge_offsets(FolderCorner(tmp_path), GUESS, sample_cases(pfdcp.REF_EDGES))
    assert sorted(calls) == [0.4, 1.25]
    assert sorted(offsets) == sorted([(shortest, 0.4), (longest, 1.25)])
    assert offsets[(shortest, 0.4)] == pytest.approx(low, abs=1e-6)
    assert offsets[(longest, 1.25)] == pytest.approx(high, abs=1e-6)


def test_sample_end_that_lands_far_runs_again(monkeypatch, tmp_path):
    calls = []
    late = pfdcp.Delays(GUESS.ref, GUESS.fb + 5e-12, GUESS.fb_first + 5e-12)
    true = {0.4: GUESS, 1.25: late}
    monkeypatch.setattr(pfdcp, "offset_pair", window_end_pair({0.4: 4.0, 1.25: -6.0}, true, calls))
    offsets = pfdcp.edge_offsets(FolderCorner(tmp_path), GUESS, sample_cases(pfdcp.REF_EDGES))
    assert sorted(calls) == [0.4, 1.25, 1.25]
    assert offsets[(pfdcp.REF_EDGES[-1], 1.25)] == pytest.approx(-6.0, abs=1e-6)


def test_rail_offset_runs_a_second_pair_where_the_zero_lies_beyond_the_side_run(monkeypatch):
    # Straight charge of 0.2 fC/ps with its zero 72 ps late: the first pair at 0 and +60 ps
    # keeps one sign, and the second starts from the zero the first two point to.
    runs = []

    def placed(corner, delays, code=pfdcp.RESET_CODE, vctrl=pfdcp.MID_VCTRL):
        runs.append(0.0)
        return delays, [(0.0, 14.4e-15), (60.0, 2.4e-15)]

    def pair(corner, vctrl, code, delays, offset=0.0):
        runs.append(offset * 1e12)
        start = offset * 1e12
        return [(start, (72.0 - start) * 0.2e-15), (start - 60.0, (72.0 - start + 60.0) * 0.2e-15)]

    monkeypatch.setattr(pfdcp, "placed_pair", placed)
    monkeypatch.setattr(pfdcp, "offset_pair", pair)
    assert pfdcp.rail_offset(None, GUESS) == pytest.approx(72.0, abs=1e-6)
    assert runs == pytest.approx([0.0, 72.0])


@pytest.mark.parametrize("delays, picked", [
    ({50e-12: 213.5e-12, 200e-12: 219.1e-12, 1e-9: 205.0e-12}, (1e-9, 200e-12)),
    ({50e-12: 205.0e-12, 200e-12: 199.1e-12, 1e-9: 213.5e-12}, (200e-12, 1e-9)),
])
def test_extreme_edges_give_the_shortest_then_the_longest_delay(delays, picked):
    assert pfdcp.extreme_edges(delays) == picked


@pytest.mark.parametrize("delays", [{50e-12: 2e-10}, {50e-12: 2e-10, 1e-9: 2e-10}])
def test_extreme_edges_need_two_different_delays(delays):
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.extreme_edges(delays)


@pytest.mark.parametrize("vdd, levels", [(1.71, [1.89]), (1.8, [1.71, 1.89]), (1.89, [1.71])])
def test_rail_levels_take_the_other_end_of_the_supply_range(vdd, levels):
    assert pfdcp.rail_levels(vdd) == pytest.approx(levels)


def test_pin_offsets_read_ref_at_half_its_own_level(tmp_path):
    # ref swings to 1.5 V in 150 ps from 9.9 ns, so it crosses 0.75 V at 9.975 ns and 0.9 V at
    # 9.99 ns; fb crosses 0.9 V at 10.0 ns.
    path = tmp_path / "levels.txt"
    time = np.arange(0.0, 12e-9, 1e-12)
    ref = np.clip((time - 9.9e-9) / 150e-12, 0.0, 1.0) * 1.5
    fb = np.clip((time - 9.95e-9) / 100e-12, 0.0, 1.0) * 1.8
    np.savetxt(path, np.column_stack([time, ref, time, fb]))
    assert pfdcp.pin_offsets(str(path), ["ref", "fb"], 1.8, ref_high=1.5) == \
        pytest.approx([-25e-12], abs=0.1e-12)
    assert pfdcp.pin_offsets(str(path), ["ref", "fb"], 1.8) == pytest.approx([-10e-12],
                                                                             abs=0.1e-12)


def two_cycle_wave(first_rise, second_rise, fall, vdd=1.8):
    time = np.arange(0.0, 24e-9, 1e-12)
    wave = {"time": time}
    for pin, shift in (("ref", 0.0), ("fb", 0.3e-9)):
        value = np.zeros_like(time)
        for start, rise in ((8e-9, first_rise), (16e-9, second_rise)):
            high = edge_ramp(time, start + shift, rise, vdd)
            low = edge_ramp(time, start + shift + 4e-9, fall, vdd, rising=False)
            window = (time >= start - 2e-9) & (time < start + 6e-9)
            value[window] = np.minimum(high, low)[window]
        wave[pin] = value
    wave["refin"], wave["fbin"] = wave["ref"], wave["fb"]
    return wave


@pytest.mark.parametrize("first, second", [(50e-12, 100e-12), (100e-12, 50e-12)])
def test_pin_edges_give_the_slowest_edge(first, second):
    edges = pfdcp.pin_edges(two_cycle_wave(first, second, 200e-12), 1.8)
    assert edges["ref_rise"] == pytest.approx(60e-12, abs=0.5e-12)
    assert edges["fb_rise"] == pytest.approx(60e-12, abs=0.5e-12)
    assert edges["ref_fall"] == pytest.approx(120e-12, abs=0.5e-12)
    assert edges["fb_fall"] == pytest.approx(120e-12, abs=0.5e-12)


def test_pin_edges_without_an_edge_fail():
    wave = two_cycle_wave(50e-12, 50e-12, 100e-12)
    wave["fb"] = np.zeros_like(wave["time"])
    with pytest.raises(fcmeas.MeasureError):
        pfdcp.pin_edges(wave, 1.8)


# DROOP

def holdover_wave(step, slope, stop=1.35e-6, vdd=1.8, vz_at_loss=-0.01):
    # vctrl holds its charge level until the loss, steps by step once en falls and then
    # drifts at slope; vz carries the last lock pulse's kick at the loss.
    time = np.arange(0.0, stop, 0.5e-9)
    fall = clamp.HOLDOVER
    en = np.where(time < fall, vdd, 0.0)
    share = clamp.CZ / (clamp.CZ + clamp.C2)
    vz = np.where(time < fall, vz_at_loss, 0.0)
    vctrl = np.where(time < fall, 0.875 + share * vz,
                     0.875 + step + slope * np.clip(time - fall - clamp.STEP_SETTLE, 0.0, None))
    dn = np.where(np.abs(time - clamp.LOSS - 0.3e-9) < 0.3e-9, vdd, 0.0)
    return {"time": time, "en": en, "vctrl": vctrl, "vz": vz, "dn": dn}


def test_holdover_step_from_the_locked_charge_level_and_droop_after_it():
    step, droop = clamp.holdover_reading(holdover_wave(-5e-3, -2e3), 1.8)
    assert step == pytest.approx(-5e-3 - 2e3 * clamp.STEP_SPAN / 2, abs=1e-6)
    assert droop == pytest.approx(-2e-3, rel=1e-3)


def test_holdover_reading_needs_one_fall_the_whole_hold_and_a_dn_pulse():
    wave = holdover_wave(-5e-3, 0.0)
    wave["en"][:] = 1.8
    with pytest.raises(fcmeas.MeasureError):
        clamp.holdover_reading(wave, 1.8)
    with pytest.raises(fcmeas.MeasureError):
        clamp.holdover_reading(holdover_wave(-5e-3, 0.0, stop=1.0e-6), 1.8)
    wave = holdover_wave(-5e-3, 0.0)
    wave["dn"][:] = 0.0
    with pytest.raises(fcmeas.MeasureError):
        clamp.holdover_reading(wave, 1.8)


# LOOP AND MODEL BENCHES

def test_tank_frequency_from_the_differential_swing():
    time = np.arange(0.0, 20e-9, 1e-12)
    phase = 2 * np.pi * 4.01e9 * time
    waves = {"time": time, "tankp": 0.9 + 0.7 * np.sin(phase), "tankn": 0.9 - 0.7 * np.sin(phase)}
    assert pll.tank_frequency(waves, 5e-9) == pytest.approx(4.01e9, rel=1e-6)


def test_tank_frequency_of_a_dead_tank_fails():
    time = np.arange(0.0, 20e-9, 1e-12)
    waves = {"time": time, "tankp": np.full(time.size, 0.9), "tankn": np.full(time.size, 0.9)}
    with pytest.raises(fcmeas.MeasureError):
        pll.tank_frequency(waves, 5e-9)


def test_release_is_the_filter_charge_gained_after_the_start():
    # 60 fC given at 2 ns lifts vctrl and the zero node together, then R lets the zero node back
    cz, c2 = 24e-12, 1.75e-12
    time = np.arange(0.0, pll.WARM_UP + pll.SPAN, 5e-12)
    jump = 60e-15 / c2
    settle = np.where(time > 2e-9, np.exp(-(time - 2e-9) / 20e-9), 1.0)
    vzero = np.where(time > 2e-9, jump * settle, 0.0)
    vctrl = 0.75 + vzero + np.where(time > 2e-9, 60e-15 * (1 - settle) / (cz + c2), 0.0)
    waves = {"time": time, "vctrl": vctrl, "vzero": vzero}
    parts = {"cz": cz, "c2": c2}
    _, held = pll.filter_after_warm_up(waves, parts)
    assert pll.release(waves, parts, held) == pytest.approx(60e-15, rel=1e-3)


def test_swing_reads_the_tank_common_mode_and_amplitude():
    time = np.arange(0.0, pll.WARM_UP + pll.SPAN, 2e-12)
    phase = 2 * np.pi * 4e9 * time
    waves = {"time": time, "tankp": 0.92 + 0.8 * np.sin(phase), "tankn": 0.92 - 0.8 * np.sin(phase)}
    common, amplitude = pll.swing(waves, pll.WARM_UP)
    assert common == pytest.approx(0.92, abs=1e-6)
    assert amplitude == pytest.approx(0.8, rel=1e-3)


def test_feedback_edge_moves_earlier_when_the_lock_voltage_runs_faster():
    run = {"vctrl": 0.76, "freq": 4.0000e9, "fb": 47.99e-9}
    # 2 mV above the run at 150 MHz/V is 0.3 MHz fast, 75 ppm of 48 ns
    assert pll.predicted_fb(run, 0.762, 150e6) == pytest.approx(47.99e-9 * (1 - 0.3e6 / 4e9))
    assert pll.predicted_fb(run, 0.758, 150e6) > 47.99e-9


def test_echoed_rows_and_a_missing_value():
    log = "string code=0 r=8853.6\nnoise\nstring code=1 r=8992.0\n"
    assert pll.echoed(log, "string", ["code", "r"]) == [{"code": 0, "r": 8853.6},
                                                         {"code": 1, "r": 8992.0}]
    with pytest.raises(fcmeas.MeasureError):
        pll.echoed(log + "string code=2 r=\n", "string", ["code", "r"])
    with pytest.raises(fcmeas.MeasureError):
        pll.echoed(log, "replica", ["code"])


def write_waves(path, time, columns):
    data = []
    for column in columns:
        data += [time, column]
    np.savetxt(path, np.column_stack(data))


def comparator_run(path, trip, vdd=1.8, invert=False):
    """Latch every 8 ns from 4 ns; cmp follows vhold against the trip at each latch edge."""
    time = np.arange(0.0, 4e-9 + 31 * 8e-9, 10e-12)
    vhold = 0.2 * vdd - 0.015 + 0.030 * time / time[-1]
    phase = (time - 4e-9) % 8e-9
    latch = np.where((time >= 4e-9) & (phase < 3e-9), vdd, 0.0)
    last = np.floor((time - 4e-9) / 8e-9) * 8e-9 + 4e-9
    decided = np.interp(last, time, vhold) > trip
    cmp = np.where((time >= 4e-9 + 0.3e-9) & (decided != invert), vdd, 0.0)
    write_waves(path, time, [vhold, latch, cmp])


def test_comparator_offset_from_a_ramp(tmp_path):
    path = tmp_path / "comparator.txt"
    comparator_run(path, 0.36 + 0.004)
    assert pll.read_comparator(str(path), 1.8) == pytest.approx(0.004, abs=0.6e-3)
    comparator_run(path, 0.36 - 0.004)
    assert pll.read_comparator(str(path), 1.8) == pytest.approx(-0.004, abs=0.6e-3)


def test_comparator_with_its_output_inverted_or_missing_fails(tmp_path):
    path = tmp_path / "comparator.txt"
    comparator_run(path, 0.362, invert=True)
    with pytest.raises(fcmeas.MeasureError):
        pll.read_comparator(str(path), 1.8)
    with pytest.raises(fcmeas.MeasureError):
        pll.read_comparator(str(tmp_path / "none.txt"), 1.8)


def spur_run(path, up_width, dn_width, amplitude, vdd=1.8):
    time = np.arange(0.0, 2e-9 + 14 * 8e-9, 5e-12)
    phase = (time - 2e-9) % 8e-9
    started = time >= 2e-9
    up = np.where(started & (phase < up_width), vdd, 0.0)
    dn = np.where(started & (phase < dn_width), vdd, 0.0)
    vtune = 0.75 + 1e4 * time + amplitude * np.cos(2 * np.pi * 125e6 * time)
    write_waves(path, time, [vtune, up, dn])


def test_spur_run_gives_the_tone_and_the_mean_reset_width(tmp_path):
    path = tmp_path / "spur.txt"
    spur_run(path, 200e-12, 180e-12, 50e-6)
    amplitude, width = pll.read_spur(str(path), 1.8)
    assert amplitude == pytest.approx(50e-6, rel=0.02)
    assert width == pytest.approx(190e-12, abs=5e-12)
    spur_run(path, 400e-12, 400e-12, 100e-6)
    amplitude, width = pll.read_spur(str(path), 1.8)
    assert amplitude == pytest.approx(100e-6, rel=0.02)
    assert width == pytest.approx(400e-12, abs=5e-12)


def test_spur_run_without_dn_pulses_fails(tmp_path):
    path = tmp_path / "spur.txt"
    spur_run(path, 200e-12, 0.0, 50e-6)
    with pytest.raises(fcmeas.MeasureError):
        pll.read_spur(str(path), 1.8)


# CLAMP FROM A DISCHARGED FILTER

def ramp(rate, vmid=0.72, stop=3.3e-6):
    time = np.linspace(0.0, stop, 6601)
    return {"time": time, "vctrl": np.minimum(rate * time, vmid), "vref": np.full_like(time, vmid)}


def test_first_count_offset_of_a_known_ramp():
    # 0.72 V at 0.3 V/us reaches vmid at 2.4 us: over 2.0-3.0 us the mean shortfall is
    # 0.3 V/us x 0.4 us / 2 x 0.4 / 1.0 = 24 mV
    assert clamp.first_count_offset(ramp(0.3e6), 2.0e-6, 1.0e-6) == pytest.approx(-0.024, abs=1e-4)
    assert clamp.first_count_offset(ramp(1e6), 2.0e-6, 1.0e-6) == pytest.approx(0.0, abs=1e-9)


def test_first_count_offset_keeps_its_sign():
    wave = ramp(1e6)
    wave["vctrl"] = wave["vctrl"] + 0.01
    assert clamp.first_count_offset(wave, 2.0e-6, 1.0e-6) == pytest.approx(0.01, abs=1e-6)


def test_first_count_outside_the_run_fails():
    with pytest.raises(fcmeas.MeasureError):
        clamp.first_count_offset(ramp(1e6), 3.0e-6, 1.0e-6)


# NETLIST IN EACH LOG

NETLIST = """* fc_cp
.subckt fc_cp vdd vss up
X0 a up vss vss sky130_fd_pr__nfet_01v8 w=3 l=2
+ ad=0.87 as=0.87
X1 a up vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5
C0 a vss 12.5f
C1 up vss 0.5p
.ends
.subckt fc_vco vdd vss tank
xl tank vdd fc_coil
cw_tank tank vss 20f
.ends fc_vco
.subckt fc_coil tank vdd
l1 tank mid 0.75n
cox mid vdd 30f
.ends fc_coil
"""

SCHEMATICS = {
    "fc_cp": """.subckt fc_cp vdd vss up
x1 a up vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1.5 ; the pull-up
x0 a up vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87
.ends
""",
    "fc_vco": """* oscillator
.subckt fc_vco vdd vss tank
xl tank vdd fc_coil
cw_tank tank vss 20f ; tank wiring
.ends fc_vco
""",
    "fc_coil": """.subckt fc_coil tank vdd
l1 tank mid 0.75n
cox mid vdd 30f
.ends fc_coil
""",
}


@pytest.fixture
def schematics(tmp_path):
    for name, text in SCHEMATICS.items():
        (tmp_path / f"{name}.spice").write_text(text)
    return str(tmp_path)


def test_summary_tells_extracted_from_schematic(schematics):
    lines = fcbench.netlist_summary(NETLIST, schematics)
    assert lines[0] == ("netlist fc_cp: extracted layout, 2 devices, 2 other capacitors "
                        "(512.5 fF), 0 estimated wire loads")
    assert lines[1] == ("netlist fc_vco: schematic, 1 devices, 0 other capacitors "
                        "(0.0 fF), 1 estimated wire loads")
    assert lines[2] == ("netlist fc_coil: schematic, 0 devices, 1 other capacitors "
                        "(30.0 fF), 0 estimated wire loads")


def test_summary_of_a_changed_schematic_without_capacitors_fails(schematics, tmp_path):
    (tmp_path / "fc_vco.spice").write_text(SCHEMATICS["fc_vco"].replace("20f", "25f"))
    with pytest.raises(fcmeas.MeasureError, match="fc_vco"):
        fcbench.netlist_summary(NETLIST, schematics)


@pytest.mark.parametrize("text", [NETLIST.replace("12.5f", "twelve"),
                                  NETLIST.replace(".ends fc_coil\n", ""),
                                  NETLIST.replace("fc_vco", "fc_nothing")])
def test_summary_of_a_garbled_netlist_fails(text, schematics):
    with pytest.raises(fcmeas.MeasureError):
        fcbench.netlist_summary(text, schematics)


# SIMULATIONS AT ONCE

def test_jobs_follow_the_environment(monkeypatch):
    monkeypatch.delenv("FC_BENCH_JOBS", raising=False)
    assert fcbench.jobs(3) == 3
    monkeypatch.setenv("FC_BENCH_JOBS", "1")
    assert fcbench.jobs(3) == 1


@pytest.mark.parametrize("text", ["0", "two", "-1"])
def test_jobs_from_a_garbled_environment_fail(monkeypatch, text):
    monkeypatch.setenv("FC_BENCH_JOBS", text)
    with pytest.raises(fcmeas.MeasureError):
        fcbench.jobs(2)


# PUMP CURRENTS FROM A RAMP

def write_ramp(path, times, vctrl, current):
    np.savetxt(path, np.column_stack((times, vctrl, times, current)))


def test_ramp_currents_land_on_the_sweep_grid(tmp_path):
    times = np.linspace(0, 21e-6, 2101)
    vctrl = np.interp(times, [0, 1e-6, 21e-6], [0.3, 0.3, 1.45])
    current = 250e-6 + 10e-6 * (vctrl - 0.3)
    write_ramp(tmp_path / "up.txt", times, vctrl, current)
    grid = np.linspace(0.3, 1.45, 93)
    read = pll.ramp_currents(str(tmp_path / "up.txt"), grid)
    assert read == pytest.approx(250e-6 + 10e-6 * (grid - 0.3), rel=1e-9)
    assert read[-1] > read[0]


@pytest.mark.parametrize("stop", [1.2, None])
def test_a_short_or_falling_ramp_fails(tmp_path, stop):
    times = np.linspace(0, 21e-6, 2101)
    if stop is None:
        vctrl = np.interp(times, [0, 1e-6, 21e-6], [1.45, 1.45, 0.3])
    else:
        vctrl = np.interp(times, [0, 1e-6, 21e-6], [0.3, 0.3, stop])
    write_ramp(tmp_path / "up.txt", times, vctrl, np.full(times.size, 250e-6))
    with pytest.raises(fcmeas.MeasureError):
        pll.ramp_currents(str(tmp_path / "up.txt"), np.linspace(0.3, 1.45, 93))


# DIVIDER DRIVE

VCO_TEXT = """.subckt fc_vco vdd vss tankp tankn
xmn tankp tankn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
cw_tankp tankp vss 19.4f ; route
cw_tankn tankn vss 21.3f
.ends
"""


class FakeCorner:
    name = "tt"
    vdd = 1.8

    def includes(self, top=None):
        return ".include header.spice\n.include cells.spice"


def test_tank_wire_load_from_the_oscillator(tmp_path):
    path = tmp_path / "fc_vco.spice"
    path.write_text(VCO_TEXT)
    assert div.vco_wire_load("tankp", "ckp", str(path)) == "cw_ckp ckp 0 19.4f"
    assert div.vco_wire_load("tankn", "ckn", str(path)) == "cw_ckn ckn 0 21.3f"


def test_tank_wire_load_of_the_real_oscillator():
    assert div.vco_wire_load("tankp", "ckp").startswith("cw_ckp ckp 0 ")
    assert div.vco_wire_load("tankn", "ckn").startswith("cw_ckn ckn 0 ")


@pytest.mark.parametrize("text", [VCO_TEXT.replace("cw_tankn", "cx_tankn"),
                                  VCO_TEXT.replace("21.3f", "wide"),
                                  VCO_TEXT.replace("fc_vco", "fc_osc")])
def test_garbled_tank_wire_load_fails(tmp_path, text):
    path = tmp_path / "fc_vco.spice"
    path.write_text(text)
    with pytest.raises(fcmeas.MeasureError):
        div.vco_wire_load("tankn", "ckn", str(path))


def test_missing_oscillator_schematic_fails(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        div.vco_wire_load("tankp", "ckp", str(tmp_path / "none.spice"))


def tank_wave(peaks, common=0.9, freq=4.0e9, stop=12e-9, step=1e-12):
    """A differential tank whose peak moves linearly from peaks[0] to peaks[1]."""
    time = np.arange(0.0, stop, step)
    peak = np.interp(time, [0.0, stop], peaks)
    half = 0.5 * peak * np.sin(2 * np.pi * freq * time)
    return {"time": time, "tankp": common + half, "tankn": common - half,
            "core": np.full(time.size, -5e-3)}


def test_settled_swing_is_the_peak_differential():
    freq, swing, common = div.settled_swing(tank_wave((1.2, 1.2), 0.93), 8e-9, 12e-9, 1.8, "t")
    assert freq == pytest.approx(4.0e9, rel=1e-4)
    assert swing == pytest.approx(1.2, rel=2e-3)
    assert common == pytest.approx(0.93, abs=1e-3)


@pytest.mark.parametrize("peaks", [(1.21, 1.20), (1.20, 1.21)])
def test_settled_swing_keeps_the_least_cycle(peaks):
    _, swing, _ = div.settled_swing(tank_wave(peaks), 8e-9, 12e-9, 1.8, "t")
    ends = np.interp([8e-9, 12e-9], [0.0, 12e-9], peaks)
    assert swing == pytest.approx(ends.min(), abs=1e-3)


def test_settled_swing_of_a_dead_tank_fails():
    with pytest.raises(fcmeas.MeasureError):
        div.settled_swing(tank_wave((0.05, 0.05)), 8e-9, 12e-9, 1.8, "t")


def test_drive_point_takes_the_smaller_tank_in_either_order():
    tanks = {0: (4.27e9, 1.70, 0.93), 15: (3.68e9, 1.54, 0.92)}
    assert div.drive_point(tanks) == (1.54, 0.92, 1.70)
    tanks = {0: (4.27e9, 1.40, 0.93), 15: (3.68e9, 1.54, 0.92)}
    assert div.drive_point(tanks) == (1.40, 0.93, 1.54)
    with pytest.raises(fcmeas.MeasureError):
        div.drive_point({})


def test_sweep_starts_at_the_tank_ends():
    swings = div.sweep_swings(1.17, 1.83)
    assert swings[:2] == [1.83, 1.17]
    assert swings[2:] == sorted(div.SWEEP, reverse=True)
    assert div.sweep_swings(0.8, 0.8) == sorted(div.SWEEP, reverse=True)
    with pytest.raises(fcmeas.MeasureError):
        div.sweep_swings(1.83, 1.17)


def test_chain_deck_drives_at_the_given_swing_with_the_wire_loads():
    deck = div.chain_deck(FakeCorner(), 4.0e9, "chain.txt", 1.54, 0.917)
    assert "vsrcp srcp 0 sin(0.9170 0.77 4.000000e+09" in deck
    assert "vsrcn srcn 0 sin(0.9170 -0.77 4.000000e+09" in deck
    assert div.vco_wire_load("tankp", "ckp") in deck.splitlines()
    assert div.vco_wire_load("tankn", "ckn") in deck.splitlines()
    for net, node in (("div_rst", "rst"), ("ib_div1", "ib_div1"), ("ib_c2c", "ib_c2c"),
                      ("fb", "fb"), ("tap250", "tap250"), ("div2n", "div2n")):
        assert fcbench.wire_load(net, node) in deck.splitlines()
    assert "sin({vdd/2} 0.4 " in div.chain_deck(FakeCorner(), 4.0e9, "chain.txt")


# WIRE LOADS OF THE BLOCK BENCHES

def test_clamp_loads_every_driven_net_and_leaves_vctrl_to_the_oscillator():
    lines = clamp.wire_loads().splitlines()
    for net, node in (("pfd_en", "en"), ("clamp", "clamp"), ("ref", "ref"), ("fb", "fb"),
                      ("upb", "upb"), ("dn", "dn"), ("ib_cp", "ib_cp"), ("code0", "code0")):
        assert fcbench.wire_load(net, node) in lines
    assert not any(line.split()[1] == "vctrl" for line in lines)


def test_taucal_loads_every_driven_net():
    lines = taucal.wire_loads().splitlines()
    for net, node in (("cal_en", "en"), ("charge", "charge"), ("discharge", "discharge"),
                      ("sample", "sample"), ("latch", "latch"), ("ib_cmp", "ib_cmp"),
                      ("vhold", "vhold"), ("code5", "code5")):
        assert fcbench.wire_load(net, node) in lines


def test_pump_loads_every_driven_net():
    lines = pump.wire_loads().splitlines()
    for net in ("up", "upb", "dn", "dnb", "ib_cp", "pd", "code3"):
        assert fcbench.wire_load(net) in lines


# ONE ELEMENT A NAME IN EVERY DECK

class DeckCorner(FakeCorner):
    temp = 27.0
    folder = "build/signoff/frond_clock.sim.pfdcp/spec/pfdcp/tt"


def element_names(deck):
    names = []
    control = False
    for line in deck.splitlines():
        words = line.strip().lower().split()
        if not words:
            continue
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif not control and words[0][0] not in ".*+":
            names.append(words[0])
    return names


DELAYS = pfdcp.Delays(*GUESS_DELAYS)
DECKS = {
    "div tank": lambda corner: div.tank_deck(corner, 0, 0.78, "tank", ""),
    "div chain": lambda corner: div.chain_deck(corner, 4e9, "chain.txt", 1.5, 0.9),
    "div sweep": lambda corner: div.sweep_deck(corner, {(3.6e9, 0.8): "sweep.txt"}),
    "budget pfd": lambda corner: budget.pfd_deck(corner, 28, 0.78, ["ref"]),
    "budget pump noise": lambda corner: budget.pump_noise_deck(corner, 28, 0.78),
    "budget pump current": lambda corner: budget.pump_current_deck(corner, 28, 0.78),
    "budget divider": lambda corner: budget.divider_deck(corner, ["fb"], 1.5),
    "pfdcp charge": lambda corner: pfdcp.charge_deck(corner, 0.8, 0.0, DELAYS, "q.txt",
                                                     side=6e-11),
    "pfdcp receiver": lambda corner: pfdcp.receiver_deck(corner),
    "budget pfd stage": lambda corner: budget.pfd_stage_base(corner, 28, 0.78),
    "pll string": lambda corner: pll.string_deck(corner),
    "pll filter": lambda corner: pll.filter_deck(corner, 28),
    "pll replica": lambda corner: pll.replica_deck(corner, [20, 40]),
    "pll comparator": lambda corner: pll.comparator_deck(corner),
    "pll pump": lambda corner: pll.pump_deck(corner, 28),
    "pll spur": lambda corner: pll.spur_deck(corner, 28, 0.78, 0.0, DELAYS),
    "pll closed": lambda corner: pll.pll_deck(corner, "closed", 6, 28, 0.78, 1e-7, zero=-0.03),
    "pll static drain": lambda corner: pll.static_drain_deck(corner, 6, 0.78, 0.92, 0.8),
    "vco": lambda corner: vco.deck(corner, 6, 0.78, "vco", 27, 1e-8),
    "vco outbuf": lambda corner: vco.outbuf_deck(corner, 6, 0.78, "outbuf", vco.OUTBUF_NODES),
    "vco staircase": lambda corner: vco.staircase_deck(corner, 6, [0.4, 0.8], "stairs", 27),
    "vco vmid": lambda corner: vco.vmid_deck(corner),
    "vco loop parts": lambda corner: vco.loop_parts_deck(corner),
    "clamp": lambda corner: clamp.clamp_deck(corner),
    "clamp droop": lambda corner: clamp.droop_deck(corner),
    "clamp droop stopped high": lambda corner: clamp.droop_deck(corner, True),
    "clamp start": lambda corner: clamp.start_deck(corner),
    "chain": lambda corner: chain.chain_deck(corner, 6, 0.78, "chain"),
}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_no_element_is_named_twice_in_a_deck(name):
    # ngspice stops at a second element of one name, so two benches' wire loads on one net fail
    names = element_names(DECKS[name](DeckCorner()))
    assert len(names) > 3
    assert sorted({element for element in names if names.count(element) > 1}) == []


def test_pair_waveform_keeps_a_dotted_folder():
    path = pfdcp.pair_waveform(DeckCorner(), 0.875, 32, DELAYS._replace(ref_edge=1e-9))
    assert path == f"{DeckCorner.folder}/q_c32_e1000_0p875.txt"
