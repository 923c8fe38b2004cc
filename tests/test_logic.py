import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fcmeas  # noqa: E402
import logic  # noqa: E402

VMID = 0.774


def tuning(offsets, points=(0.4, 0.774, 1.4), slope=100e6):
    """Bands whose frequency at vmid is 4.0 GHz plus the given offsets, in band order."""
    table = [[4.0e9 + offset + slope * (v - VMID) for v in points] for offset in offsets]
    return {"fref": 125e6, "n_div": 32, "vmid": VMID, "vco_vctrl": list(points),
            "vco_freq": table}


def stepped(nearest_offset, step=45e6, picked=7):
    return tuning([nearest_offset - (band - picked) * step for band in range(16)])


# CASE AND RESET LINES

def test_pass_line():
    assert logic.case_result("  miss: none\nCASE cold_tt PASS\n", "cold_tt") == (True, "")


def test_miss_line_keeps_its_reason():
    passed, reason = logic.case_result("CASE forced MISS band 3, expected 7 (1 misses)\n", "forced")
    assert not passed and reason == "band 3, expected 7 (1 misses)"


@pytest.mark.parametrize("output", [
    "",
    "CASE cold_ss PASS\n",
    "CASE cold_tt PASS\nCASE cold_tt PASS\n",
    "CASE cold_tt PAS\n",
    "FATAL: unknown case\n",
])
def test_missing_or_garbled_case_line_fails(output):
    passed, reason = logic.case_result(output, "cold_tt")
    assert not passed and reason


def test_reset_count():
    assert logic.reset_unknown("  band[2] is x at the end of reset\nRESET_UNKNOWN 3\n") == 3


@pytest.mark.parametrize("output", ["", "RESET_UNKNOWN x\n", "RESET_UNKNOWN 0\nRESET_UNKNOWN 0\n"])
def test_missing_or_garbled_reset_count_fails(output):
    with pytest.raises(fcmeas.MeasureError):
        logic.reset_unknown(output)


# TUNING TABLE

def test_frequency_interpolates_clamps_and_shifts():
    params = tuning([0.0] * 16)
    assert logic.frequency_at(params, 3, 1.087) == pytest.approx(4.0e9 + 100e6 * (1.087 - VMID))
    assert logic.frequency_at(params, 3, 2.0) == logic.frequency_at(params, 3, 1.4)
    assert logic.frequency_at(params, 3, 0.0) == logic.frequency_at(params, 3, 0.4)
    params["freq_shift"] = -3e6
    assert logic.frequency_at(params, 3, VMID) == pytest.approx(3.997e9)


def test_nearest_band_clear():
    assert logic.expected_bands(stepped(12e6)) == (7, -1)
    assert logic.expected_bands(stepped(-12e6)) == (7, -1)


def test_nearest_band_with_a_neighbour_within_two_counts():
    # band 7 3 MHz fast, band 8 5 MHz slow: within two counts of each other
    params = tuning([3e6 - (band - 7) * 8e6 for band in range(16)])
    assert logic.expected_bands(params) == (7, 8)
    params = tuning([5e6 - (band - 7) * 8e6 for band in range(16)])
    assert logic.expected_bands(params) == (8, 7)


def test_end_band_shift_places_the_target_beyond_the_end():
    params = stepped(12e6)
    for end_band, sign in ((0, -1), (15, 1)):
        shifted = dict(params, freq_shift=logic.end_band_shift(params, end_band))
        gap = logic.frequency_at(shifted, end_band, VMID) - 4.0e9
        assert gap == pytest.approx(sign * logic.END_MARGIN)


def test_boundary_shift_puts_the_target_midway():
    for offset, across in ((12e6, 8), (-12e6, 6)):
        params = stepped(offset)
        shift, band, neighbour = logic.boundary_shift(params)
        assert (band, neighbour) == (7, across)
        shifted = dict(params, freq_shift=shift)
        near = logic.frequency_at(shifted, 7, VMID) - 4.0e9
        far = logic.frequency_at(shifted, across, VMID) - 4.0e9
        assert near == pytest.approx(-far) and abs(near) == pytest.approx(22.5e6)


def test_band_off_keeps_a_neighbour_already_out_of_reach():
    # 40 MHz/V over 0.4-1.4 V: band 6 at +57 MHz reaches down to +42 MHz, band 8 at -33 MHz
    # up to -8 MHz
    narrow = tuning([12e6 - (band - 7) * 45e6 for band in range(16)], slope=40e6)
    assert logic.band_off_shift(narrow, 7) == (6, 0.0)
    narrow = tuning([-12e6 - (band - 7) * 45e6 for band in range(16)], slope=40e6)
    assert logic.band_off_shift(narrow, 7) == (8, 0.0)


def test_band_off_shifts_a_neighbour_in_reach_out_of_it():
    # 100 MHz/V: band 6 at +32 MHz reaches down to -5.4 MHz, band 8 at -28 MHz up to +34.6 MHz
    params = stepped(2e6, step=30e6)
    band, shift = logic.band_off_shift(params, 7)
    assert band == 6
    shifted = dict(params, freq_shift=shift)
    lowest = min(logic.frequency_at(shifted, 6, v) for v in params["vco_vctrl"])
    assert lowest - 4.0e9 == pytest.approx(logic.OFF_MARGIN)
    # band 6 at +10 MHz reaches down to -27.4 MHz, band 8 at -50 MHz up to +12.6 MHz
    params = stepped(-20e6, step=30e6)
    band, shift = logic.band_off_shift(params, 7)
    assert band == 8
    shifted = dict(params, freq_shift=shift)
    highest = max(logic.frequency_at(shifted, 8, v) for v in params["vco_vctrl"])
    assert 4.0e9 - highest == pytest.approx(logic.OFF_MARGIN)


# SAR END CODE

def replica(tau_of_code, offset=0.0):
    return {"v_a": 1.8, "cmp_offset": offset,
            "tau_table": [tau_of_code(code) for code in range(64)]}


def test_sar_keeps_the_longest_tau_under_the_threshold():
    # threshold tau = 64 ns / ln 5 = 39.77 ns, so codes up to 32 read short
    params = replica(lambda code: 30e-9 + 0.3e-9 * code)
    assert logic.expected_code(params) == 32


def test_comparator_offset_moves_the_code_up():
    # an offset of +10 mV raises the threshold, so tau up to 39.99 ns reads short
    tau_limit = 64e-9 / math.log(1.8 / (0.36 + 0.010))
    params = replica(lambda code: 30e-9 + 0.3e-9 * code, offset=0.010)
    assert logic.expected_code(params) == math.floor((tau_limit - 30e-9) / 0.3e-9)


def test_sar_end_codes():
    assert logic.expected_code(replica(lambda code: 80e-9)) == 0
    assert logic.expected_code(replica(lambda code: 10e-9)) == 63


# CASE ARGUMENTS

def test_table_shift_reaches_the_model_and_the_expected_band(tmp_path):
    arguments = logic.case_arguments(str(tmp_path), "cold_tt_plus20", "tt", 40)
    values = dict(argument[1:].split("=", 1) for argument in arguments)
    shifted = logic.fcmodel.read_params(values["model_params"])
    fitted = logic.fcmodel.read_params(logic.PARAMS["tt"])
    assert shifted["freq_shift"] - fitted.get("freq_shift", 0.0) == pytest.approx(20e6)
    assert int(values["expect_band"]) == logic.expected_bands(shifted)[0]
    assert int(values["expect_code"]) == logic.expected_code(fitted)


# MISSING PARAMETERS

def test_missing_parameter_file_fails_the_case(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.PARAMS, "tt", str(tmp_path / "absent.txt"))
    passed, reason = logic.run_case(str(tmp_path / "never_run.vvp"), str(tmp_path), "cold_tt",
                                    "tt", 40)
    assert not passed and "absent.txt" in reason


# RUNS THAT CRASH OR SAY NOTHING

def stand_in(tmp_path, body):
    """A vvp program in place of the bench, built from one initial block."""
    source = tmp_path / "stand_in.sv"
    source.write_text(f"module fc_logic_tb;\n  initial begin\n{body}\n  end\nendmodule\n")
    return logic.compile_top(str(tmp_path), "fc_logic_tb", [str(source)])


@pytest.mark.parametrize("body, passes", [
    ('    $display("CASE cold_tt PASS");\n    $finish;', True),
    ('    $display("CASE cold_tt PASS");\n    $fatal(1, "after the verdict");', False),
    ('    $display("  nothing decided");\n    $finish;', False),
    ('    $display("CASE cold_tt MISS band 3, expected 7 (1 misses)");\n    $finish;', False),
])
def test_run_case_needs_a_clean_pass(tmp_path, body, passes):
    program = stand_in(tmp_path, body)
    passed, reason = logic.run_case(program, str(tmp_path), "cold_tt", "tt", 1)
    assert passed == passes and (passes or reason)


def test_compile_error_fails_the_build(tmp_path):
    with pytest.raises(fcmeas.MeasureError):
        stand_in(tmp_path, "    this is not verilog;")
