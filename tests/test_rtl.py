import glob
import json
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
RTL = os.path.join(ROOT, "rtl")

PORTS = {
    "ref_clk": ("input", 1), "fb": ("input", 1), "tap250": ("input", 1), "rst_n": ("input", 1),
    "spi_csb": ("input", 1), "spi_sclk": ("input", 1), "spi_mosi": ("input", 1),
    "spi_miso": ("output", 1), "band": ("output", 4), "code": ("output", 6),
    "clamp": ("output", 1), "pfd_en": ("output", 1), "div_rst": ("output", 1),
    "cal_en": ("output", 1), "charge": ("output", 1), "discharge": ("output", 1),
    "sample": ("output", 1), "latch": ("output", 1), "cmp": ("input", 1), "pd": ("output", 1),
    "lock": ("output", 1), "lol": ("output", 1), "ref_lost": ("output", 1),
}

LATCH_CELL = re.compile(r"^\$(dlatch|adlatch|dlatchsr|sr|_DLATCH|_DLATCHSR|_SR)")

ALWAYS_LATCH = """module held (input logic enable, input logic d, output logic q);
  always_latch if (enable) q <= d;
endmodule
"""

INCOMPLETE_COMB = """module held (input logic enable, input logic d, output logic q);
  always_comb if (enable) q = d;
endmodule
"""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def sources():
    files = sorted(glob.glob(os.path.join(RTL, "*.sv")))
    if not files:
        pytest.fail("no SystemVerilog files under rtl/")
    return files


def synthesise(files, top, folder):
    """Run Yosys through read_slang and return its exit code, its log and the netlist or None."""
    netlist = os.path.join(folder, f"{top}.json")
    # read_slang lowers an incomplete always_comb to a logic loop rather than a latch, so
    # check -assert runs before synthesis breaks the loop.
    script = (f"read_slang {' '.join(files)}; hierarchy -top {top}; proc; check -assert; "
              f"synth -top {top}; check -assert; write_json {netlist}")
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True,
                         timeout=300)
    log = run.stdout + run.stderr
    if run.returncode != 0 or not os.path.exists(netlist):
        return run.returncode, log, None
    with open(netlist) as handle:
        return run.returncode, log, json.load(handle)["modules"][top]


def latch_cells(module):
    return sorted(cell["type"] for cell in module["cells"].values() if LATCH_CELL.match(cell["type"]))


@pytest.fixture(scope="module")
def fc_ctrl(tmp_path_factory):
    code, log, module = synthesise(sources(), "fc_ctrl", str(tmp_path_factory.mktemp("yosys")))
    assert code == 0 and module is not None, log[-3000:]
    return module


# SYNTHESIS

def test_yosys_synthesises_fc_ctrl_without_latch(fc_ctrl):
    assert latch_cells(fc_ctrl) == []


def test_synthesis_keeps_the_registers(fc_ctrl):
    flops = [cell for cell in fc_ctrl["cells"].values() if cell["type"].startswith("$_DFF")]
    assert len(flops) >= 200


def test_fc_ctrl_ports_match_the_contract(fc_ctrl):
    ports = {name: (port["direction"], len(port["bits"])) for name, port in fc_ctrl["ports"].items()}
    assert ports == PORTS


def test_latch_check_finds_an_always_latch(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text(ALWAYS_LATCH)
    code, log, module = synthesise([str(source)], "held", str(tmp_path))
    assert code == 0 and module is not None, log
    assert latch_cells(module) == ["$_DLATCH_P_"]


def test_check_rejects_an_incomplete_always_comb(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text(INCOMPLETE_COMB)
    code, log, module = synthesise([str(source)], "held", str(tmp_path))
    assert code != 0 and module is None
    assert "logic loop" in log


# SOURCES AND SIMULATION

def test_one_module_a_file():
    for path in sources():
        text = re.sub(r"//[^\n]*", "", open(path).read())
        modules = re.findall(r"^\s*module\s+(\w+)", text, re.MULTILINE)
        assert modules == [os.path.basename(path)[:-3]], path


def test_icarus_compiles_the_rtl(tmp_path):
    run = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "fc_ctrl",
                          "-o", str(tmp_path / "fc_ctrl.vvp")] + sources(),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower()
    assert (tmp_path / "fc_ctrl.vvp").exists()


# LOCK DETECTOR

LOCK_DETECT_TB = """`timescale 1ns/1ps
module lock_detect_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clear = 1'b0;
  logic enable = 1'b0;
  logic holdover = 1'b0;
  logic window_done = 1'b0;
  logic [10:0] count = '0;
  logic window_start, lock, lol;

  fc_lock_detect dut (.clk(clk), .rst_n(rst_n), .clear(clear), .enable(enable),
                      .holdover(holdover), .window_done(window_done), .count(count),
                      .window_start(window_start), .lock(lock), .lol(lol));

  always #8 clk = ~clk;

  task automatic window(input int value);
    repeat (4) @(posedge clk);
    count <= 11'(value);
    window_done <= 1'b1;
    @(posedge clk);
    window_done <= 1'b0;
    @(negedge clk);
    $display("WINDOW %0d %b %b", value, lock, lol);
  endtask

  task automatic restart;
    clear <= 1'b1;
    enable <= 1'b0;
    repeat (2) @(posedge clk);
    clear <= 1'b0;
    enable <= 1'b1;
    @(negedge clk);
    $display("CLEAR 0 %b %b", lock, lol);
  endtask

  initial begin
    #20 rst_n = 1'b1;
    @(posedge clk);
    enable <= 1'b1;
STEPS
    $finish;
  end
endmodule
"""


def lock_detect(tmp_path, steps):
    """(count, lock, lol) after each window, or after a restart with count 0."""
    body = "\n".join("    restart;" if step == "restart" else f"    window({step});"
                     for step in steps)
    bench = tmp_path / "lock_detect_tb.sv"
    bench.write_text(LOCK_DETECT_TB.replace("STEPS", body))
    program = str(tmp_path / "lock_detect.vvp")
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "lock_detect_tb", "-o", program,
                            str(bench), os.path.join(RTL, "fc_lock_detect.sv")],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run([tool("vvp"), "-n", program], capture_output=True, text=True, timeout=60)
    rows = [line.split()[1:] for line in run.stdout.splitlines()
            if line.startswith(("WINDOW ", "CLEAR "))]
    assert run.returncode == 0 and len(rows) == len(steps), run.stdout + run.stderr
    return [(int(count), int(lock), int(lol)) for count, lock, lol in rows]


def test_lol_stays_low_while_the_first_lock_is_acquired(tmp_path):
    steps = [515, 509, 516, 512, 512, 512, 512]
    rows = lock_detect(tmp_path, steps)
    assert [lock for _, lock, _ in rows] == [0, 0, 0, 0, 0, 0, 1]
    assert [lol for _, _, lol in rows] == [0] * 7


def slip_counts(offset_hz, windows, phase=0.5, locked=8):
    """Window counts of an oscillator held in lock, then running offset_hz off."""
    counts, position = [], phase
    for window in range(locked + windows):
        step = 512.0 * (1.0 + (offset_hz / 4.0e9 if window >= locked else 0.0))
        counts.append(int(position + step) - int(position))
        position += step
    return counts


def test_slip_counts_gain_one_count_every_eight_windows_a_megahertz():
    counts = slip_counts(1.0e6, 64)
    assert counts[:8] == [512] * 8
    assert sum(counts[8:]) - 512 * 64 in (8, 9)
    assert set(counts[8:]) == {512, 513}
    assert sum(slip_counts(-1.0e6, 64)[8:]) - 512 * 64 in (-8, -9)


def test_lol_rises_when_a_held_lock_is_lost_either_way(tmp_path):
    steps = [512] * 4 + [513, 513] + [512] * 32 + [510]
    rows = lock_detect(tmp_path, steps)
    assert [(lock, lol) for _, lock, lol in rows] == \
        [(0, 0)] * 3 + [(1, 0), (1, 0), (0, 1)] + [(0, 1)] * 31 + [(1, 0), (0, 1)]


@pytest.mark.parametrize("offset_hz", [1.0e6, -1.0e6])
def test_lock_stays_low_while_a_held_lock_slips_a_megahertz(tmp_path, offset_hz):
    steps = slip_counts(offset_hz, 64)
    rows = lock_detect(tmp_path, steps)
    lol = [lol for _, _, lol in rows]
    assert [lock for _, lock, _ in rows[:8]] == [0, 0, 0, 1, 1, 1, 1, 1]
    first = lol.index(1)
    assert 8 <= first < 8 + 16
    assert rows[first:] == [(count, 0, 1) for count in steps[first:]]


def test_a_bad_window_restarts_the_long_qualification(tmp_path):
    steps = [512] * 4 + [510] + [512] * 20 + [514] + [512] * 32
    rows = lock_detect(tmp_path, steps)
    assert [(lock, lol) for _, lock, lol in rows] == \
        [(0, 0)] * 3 + [(1, 0)] + [(0, 1)] * 53 + [(1, 0)]


def test_first_lock_after_a_restart_takes_four_windows(tmp_path):
    steps = [512] * 4 + [514] + [512] * 4 + ["restart"] + [512] * 4
    rows = lock_detect(tmp_path, steps)
    assert [(lock, lol) for _, lock, lol in rows] == \
        [(0, 0)] * 3 + [(1, 0), (0, 1)] + [(0, 1)] * 4 + [(0, 0)] * 4 + [(1, 0)]


def test_first_lock_after_an_armed_lol_takes_four_windows(tmp_path):
    steps = [516] * 9 + [512] * 4
    rows = lock_detect(tmp_path, steps)
    assert [(lock, lol) for _, lock, lol in rows] == \
        [(0, 0)] * 8 + [(0, 1)] * 4 + [(1, 0)]


def test_lol_arms_after_eight_windows_without_lock_until_a_restart(tmp_path):
    steps = [516] * 10 + ["restart", 516, 508]
    rows = lock_detect(tmp_path, steps)
    assert [lol for _, _, lol in rows] == [0] * 8 + [1, 1] + [0, 0, 0]
    assert all(lock == 0 for _, lock, _ in rows)
