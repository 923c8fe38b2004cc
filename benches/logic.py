#!/usr/bin/env python3
import glob
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import fcmeas  # noqa: E402
import fcmodel  # noqa: E402

EDGES = os.path.join(ROOT, "benches", "cal_edges.csv")
CASE_DIR = os.path.join(ROOT, "tests", "cases")
PARAMS = {corner: os.path.join(CASE_DIR, f"model_params_{corner}.txt")
          for corner in ("tt", "ss", "ff")}

COUNT_WINDOW = 128 / 125e6      # s, the fine count's window
COUNT_RATIO = 8                 # oscillator cycles a fine count (tap250 on both edges)
END_MARGIN = 40e6               # Hz beyond the end band for the band_fail cases
OFF_MARGIN = 25e6               # Hz at least between the target and a band forced off
HALF_CHARGE = 64e-9             # s, the replica's charge time
WALL_LIMIT = 300                # s of wall clock a vvp run, behind the bench's simulated limit

# name, corner of the parameters, simulated limit (us)
CASES = (
    ("cold_tt", "tt", 40),
    ("cold_ss", "ss", 40),
    ("cold_ff", "ff", 40),
    ("cal_stuck_high", "tt", 50),
    ("cal_stuck_low", "tt", 50),
    ("cold_tt_minus20", "tt", 40),
    ("cold_tt_minus10", "tt", 40),
    ("cold_tt_plus10", "tt", 40),
    ("cold_tt_plus20", "tt", 40),
    ("band_boundary", "tt", 40),
    ("band_low_end", "tt", 40),
    ("band_high_end", "tt", 40),
    ("ref_stop", "tt", 80),
    ("ref_stop_high", "tt", 80),
    ("reset_mid_search", "tt", 40),
    ("forced", "tt", 40),
    ("spi_phase", "tt", 150),
    ("railed", "tt", 600),
    ("band_off", "tt", 40),
    ("fb_align", "tt", 80),
    ("ref_absent_reset", "tt", 40),
    ("ref_stop_wait", "tt", 40),
    ("ref_stop_settle", "tt", 40),
)

# Hz added to the whole tuning table, so the target falls elsewhere within a band step
TABLE_SHIFTS = {
    "cold_tt_minus20": -20e6,
    "cold_tt_minus10": -10e6,
    "cold_tt_plus10": 10e6,
    "cold_tt_plus20": 20e6,
}

CASE_LINE = re.compile(r"^CASE (\S+) (PASS|MISS)(?: (.*))?$")
RESET_LINE = re.compile(r"^RESET_UNKNOWN (\d+)$")


# EXPECTED VALUES FROM THE PARAMETERS

def target_frequency(params):
    return params["fref"] * params["n_div"]


def frequency_at(params, band, vctrl):
    """The model's tuning: linear in the table, flat beyond its ends, plus freq_shift."""
    points = params["vco_vctrl"]
    table = params["vco_freq"][band]
    shift = params.get("freq_shift", 0.0)
    if vctrl <= points[0]:
        return table[0] + shift
    if vctrl >= points[-1]:
        return table[-1] + shift
    for index in range(len(points) - 1):
        if vctrl < points[index + 1]:
            share = (vctrl - points[index]) / (points[index + 1] - points[index])
            return table[index] + share * (table[index + 1] - table[index]) + shift
    raise fcmeas.MeasureError("vco_vctrl is not ascending")


def expected_bands(params):
    """The band nearest the target at vmid, and a neighbour within two counts of it or -1.

    Each count the search compares may be one off, so two bands that close can go either way.
    """
    target = target_frequency(params)
    count_step = COUNT_RATIO / COUNT_WINDOW
    errors = sorted((abs(frequency_at(params, band, params["vmid"]) - target), band)
                    for band in range(fcmodel.BANDS))
    nearest = errors[0][1]
    runner_up = errors[1]
    alternative = runner_up[1] if runner_up[0] - errors[0][0] < 2 * count_step \
        and abs(runner_up[1] - nearest) == 1 else -1
    return nearest, alternative


def expected_code(params):
    """The SAR's end code: each bit is kept when the comparator reads tau short."""
    threshold = 0.2 * params["v_a"] + params["cmp_offset"]
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        held = params["v_a"] * math.exp(-HALF_CHARGE / params["tau_table"][trial])
        if held <= threshold:
            code = trial
    return code


def end_band_shift(params, end_band):
    """freq_shift that leaves the target END_MARGIN beyond the end band at vmid."""
    unshifted = dict(params, freq_shift=0.0)
    edge = frequency_at(unshifted, end_band, params["vmid"])
    if end_band == 0:
        return target_frequency(params) - END_MARGIN - edge
    if end_band == fcmodel.BANDS - 1:
        return target_frequency(params) + END_MARGIN - edge
    raise ValueError(f"band {end_band} is not an end band")


def boundary_shift(params):
    """freq_shift that puts the target midway between the nearest band and the one across it."""
    target = target_frequency(params)
    band, _ = expected_bands(params)
    vmid = params["vmid"]
    near = frequency_at(params, band, vmid)
    across = band + 1 if near > target else band - 1
    if not 0 <= across < fcmodel.BANDS:
        raise fcmeas.MeasureError(f"band {band} has no neighbour across the target")
    middle = (near + frequency_at(params, across, vmid)) / 2
    return params.get("freq_shift", 0.0) + target - middle, band, across


def band_off_shift(params, band):
    """The neighbour of the picked band that misses the target by more, and the freq_shift that
    leaves it at least OFF_MARGIN beyond its reach."""
    target = target_frequency(params)
    gaps = []
    for neighbour in (band - 1, band + 1):
        if not 0 <= neighbour < fcmodel.BANDS:
            continue
        reach = [frequency_at(params, neighbour, v) for v in params["vco_vctrl"]]
        if neighbour < band:
            gaps.append((min(reach) - target, neighbour, target + OFF_MARGIN - min(reach)))
        else:
            gaps.append((target - max(reach), neighbour, target - OFF_MARGIN - max(reach)))
    gap, neighbour, move = max(gaps)
    shift = params.get("freq_shift", 0.0)
    return neighbour, shift if gap >= OFF_MARGIN else shift + move


# OUTPUT OF A RUN

def case_result(output, name):
    """(passed, reason) from the one CASE line of the named case."""
    lines = [CASE_LINE.match(line.strip()) for line in output.splitlines()]
    found = [match for match in lines if match and match.group(1) == name]
    if len(found) != 1:
        return False, f"{len(found)} CASE lines for {name}"
    if found[0].group(2) == "PASS":
        return True, ""
    return False, found[0].group(3) or "MISS without a reason"


def reset_unknown(output):
    counts = [RESET_LINE.match(line.strip()) for line in output.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if len(counts) != 1:
        raise fcmeas.MeasureError(f"{len(counts)} RESET_UNKNOWN lines in the reset test")
    return counts[0]


# BUILD AND RUN

def compile_top(folder, top, sources):
    output = os.path.join(folder, top + ".vvp")
    if os.path.exists(output):
        os.remove(output)
    code, stdout, stderr, user, system = fcmeas.run_child(
        ["iverilog", "-g2012", "-s", top, "-o", output] + sources)
    with open(os.path.join(folder, f"{top}_compile.log"), "w") as handle:
        handle.write(fcmeas.with_cpu(stdout + stderr, user, system))
    if code != 0 or not os.path.exists(output):
        raise fcmeas.MeasureError(f"iverilog failed on {top}:\n{stdout}{stderr}")
    return output


def build(folder):
    rtl = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv")))
    if not rtl:
        raise fcmeas.MeasureError("no RTL under rtl/")
    model = os.path.join(ROOT, "model", "fc_pll_model.sv")
    bench = [os.path.join(ROOT, "tb", name) for name in
             ("fc_tb_clocks.sv", "fc_tb_spi.sv", "fc_logic_tb.sv")]
    logic = compile_top(folder, "fc_logic_tb", rtl + [model] + bench)
    reset = compile_top(folder, "fc_reset_tb", rtl + [os.path.join(ROOT, "tb", "fc_reset_tb.sv")])
    return logic, reset


def run_vvp(program, arguments, log_path):
    code, stdout, stderr, user, system = fcmeas.run_child(
        ["vvp", "-n", program] + arguments, cwd=os.path.dirname(program), timeout=WALL_LIMIT)
    output = stdout + stderr
    if code is None:
        output += f"\nvvp ran past {WALL_LIMIT} s\n"
    failed = code != 0
    with open(log_path, "w") as handle:
        handle.write(fcmeas.with_cpu(output, user, system))
    return output, failed


def case_arguments(folder, name, corner, limit_us):
    params = fcmodel.read_params(PARAMS[corner])
    path = PARAMS[corner]
    if name in TABLE_SHIFTS:
        params["freq_shift"] = params.get("freq_shift", 0.0) + TABLE_SHIFTS[name]
        path = os.path.join(folder, f"{name}_params.txt")
        fcmodel.write_params(params, path, f"{PARAMS[corner]} with the tuning table moved "
                                           f"{TABLE_SHIFTS[name] / 1e6:+g} MHz")
    band, alternative = expected_bands(params)
    arguments = [f"+case={name}", f"+cal_edges={EDGES}", f"+limit_us={limit_us}",
                 f"+expect_code={expected_code(params)}"]
    if name in ("band_low_end", "band_high_end"):
        end_band = 0 if name == "band_low_end" else fcmodel.BANDS - 1
        shifted = dict(params, freq_shift=end_band_shift(params, end_band))
        path = os.path.join(folder, f"{name}_params.txt")
        fcmodel.write_params(shifted, path, f"{PARAMS[corner]} with the target beyond band "
                                            f"{end_band}")
        band, alternative = end_band, -1
    if name == "band_boundary":
        shift, band, alternative = boundary_shift(params)
        path = os.path.join(folder, f"{name}_params.txt")
        fcmodel.write_params(dict(params, freq_shift=shift), path,
                             f"{PARAMS[corner]} with the target midway between bands {band} "
                             f"and {alternative}")
    if name == "band_off":
        off_band, shift = band_off_shift(params, band)
        path = os.path.join(folder, f"{name}_params.txt")
        fcmodel.write_params(dict(params, freq_shift=shift), path,
                             f"{PARAMS[corner]} with band {off_band} at least "
                             f"{OFF_MARGIN / 1e6:g} MHz from the target at every vctrl")
        arguments.append(f"+off_band={off_band}")
    arguments += [f"+model_params={path}", f"+expect_band={band}",
                  f"+expect_band_alt={alternative}"]
    return arguments


def run_case(program, folder, name, corner, limit_us):
    try:
        arguments = case_arguments(folder, name, corner, limit_us)
    except (fcmeas.MeasureError, OSError, KeyError, ValueError) as exc:
        return False, f"parameters: {exc}"
    output, failed = run_vvp(program, arguments, os.path.join(folder, f"{name}.log"))
    passed, reason = case_result(output, name)
    if failed:
        return False, "vvp failed, " + ("after its PASS line" if passed else reason)
    return passed, reason


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise fcmeas.MeasureError("give a build folder or set SIGNOFF_DIR")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    logic, reset = build(folder)

    results = {}
    for name, corner, limit_us in CASES:
        passed, reason = run_case(logic, folder, name, corner, limit_us)
        results[name] = passed
        print(f"{name}: {'PASS' if passed else 'MISS ' + reason}", file=sys.stderr)

    output, failed = run_vvp(reset, [], os.path.join(folder, "reset.log"))
    try:
        unknown = None if failed else reset_unknown(output)
    except fcmeas.MeasureError as exc:
        print(f"reset: {exc}", file=sys.stderr)
        unknown = None

    print(f"failures = {sum(not passed for passed in results.values())}")
    print(f"cases = {len(results)}")
    for name, passed in results.items():
        print(f"case_{name} = {int(passed)}")
    if unknown is None:
        raise fcmeas.MeasureError("the reset test did not run to its end, see reset.log")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except fcmeas.MeasureError as exc:
        print(f"logic: {exc}", file=sys.stderr)
        sys.exit(1)
