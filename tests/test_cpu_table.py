import concurrent.futures
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import cpu_table  # noqa: E402
import fcmeas  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "cpu_table")
BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < {}: pass\n" \
       "print(time.process_time())"


# CHILD CPU TIME

def test_busy_child_reports_its_own_cpu_time():
    code, stdout, _, user, system = fcmeas.run_child([sys.executable, "-c", BUSY.format(0.4)])
    assert code == 0
    assert user + system == pytest.approx(float(stdout), abs=0.08)
    assert 0.35 < user + system < 0.6


def test_sleeping_child_takes_no_cpu_time():
    code, _, _, user, system = fcmeas.run_child([sys.executable, "-c",
                                                 "import time; time.sleep(0.5)"])
    assert code == 0
    assert user + system < 0.15


def test_children_in_threads_each_get_their_own_time():
    commands = [[sys.executable, "-c", BUSY.format(0.5)],
                [sys.executable, "-c", "import time; time.sleep(0.6)"]]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        busy, idle = pool.map(fcmeas.run_child, commands)
    assert busy[3] + busy[4] > 0.45
    assert idle[3] + idle[4] < 0.15


def test_child_past_its_time_is_killed():
    code, _, _, _, _ = fcmeas.run_child(["sleep", "5"], timeout=0.3)
    assert code is None


def test_exit_code_is_kept():
    assert fcmeas.run_child([sys.executable, "-c", "import sys; sys.exit(3)"])[0] == 3


# CPU LINES

def test_cpu_line_reads_back():
    text = "No. of Data Rows : 1\n" + fcmeas.cpu_line(12.25, 0.5) + "\n"
    assert fcmeas.read_cpu(text) == pytest.approx(12.75)


def test_output_without_a_last_newline_keeps_its_cpu_line_apart():
    text = fcmeas.with_cpu("compiled, no newline", 1.5, 0.25)
    assert text.splitlines()[0] == "compiled, no newline"
    assert fcmeas.read_cpu(text) == pytest.approx(1.75)
    assert fcmeas.read_cpu(fcmeas.with_cpu("", 2.0, 0.0)) == pytest.approx(2.0)


def test_log_of_two_runs_adds_both():
    text = "first\n" + fcmeas.cpu_line(3.0, 1.0) + "\nsecond\n" + fcmeas.cpu_line(5.0, 0.0)
    assert fcmeas.read_cpu(text) == pytest.approx(9.0)


@pytest.mark.parametrize("text", ["", "Note: Simulation executed\n",
                                  "child cpu: user 3.000 s, system 1.000 s\ntrailing output\n",
                                  "child cpu: user 3.0 s, system 1.000 s\n",
                                  "child cpu: user 3.000 s\n",
                                  "child cpu: user 3.000 s, system x s\n"
                                  "child cpu: user 1.000 s, system 0.000 s\n"])
def test_missing_or_garbled_cpu_line_fails(text):
    with pytest.raises(fcmeas.MeasureError):
        fcmeas.read_cpu(text)


def test_ngspice_log_ends_with_its_cpu_line(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset num_threads=1\nop\n" \
           "print v(b)\n.endc\n.end\n"
    log = fcmeas.run_ngspice(deck, str(tmp_path), "divider")
    assert "v(b) = 5.000000e-01" in log
    with open(tmp_path / "divider.log") as handle:
        lines = handle.read().strip().splitlines()
    assert fcmeas.CPU_LINE.fullmatch(lines[-1])
    assert 0 <= fcmeas.read_cpu_file(str(tmp_path / "divider.log")) < 5


# TABLE

def test_table_of_known_logs():
    rows, faults, walls = cpu_table.collect(CASES)
    seconds = {(bench, point): (logs, value) for _, bench, point, logs, value in rows}
    assert seconds[("vco", "tt")] == (2, pytest.approx(52.0))
    assert seconds[("vco", "ss")] == (1, pytest.approx(42.0))
    assert seconds[("pfdcp", "tt_sample_2")] == (1, pytest.approx(16.0))
    assert seconds[("model", "tt")] == (2, pytest.approx(63.0))
    assert seconds[("flow", "tt")] == (1, pytest.approx(300.0))
    assert seconds[("logic", "tt")] == (1, pytest.approx(2.0))
    assert [row[2] for row in rows if row[1] == "pfdcp"] == ["tt_sample_2", "tt_sample_10"]
    assert faults == [("frond_clock", "fault_circuit", "taucal", "ff", 1, pytest.approx(12.0))]
    assert walls[("frond_clock", "fault_circuit")] == pytest.approx(41.5)
    assert walls[("frond_clock_cp", "fault_layout")] == pytest.approx(23.0)

    text = cpu_table.table(CASES)
    assert "band 0 staircase at tt): 21.0 CPU-s" in text
    assert "total: 8.23 CPU-min" in text
    assert "no bench run folder kept" in text


def test_garbled_log_fails_the_table(tmp_path):
    root = tmp_path / "signoff"
    shutil.copytree(CASES, root)
    with open(root / "frond_clock" / "spec" / "vco" / "ss" / "vco_b00_stairs.log", "w") as handle:
        handle.write("Circuit: vco band 0\nchild cpu: user 40.000 s\n")
    with pytest.raises(fcmeas.MeasureError):
        cpu_table.table(str(root))


def test_log_without_cpu_line_fails_the_table(tmp_path):
    root = tmp_path / "signoff"
    shutil.copytree(CASES, root)
    (root / "frond_clock" / "spec" / "vco" / "ss" / "extra.log").write_text("ngspice output\n")
    with pytest.raises(fcmeas.MeasureError):
        cpu_table.table(str(root))


def test_flow_without_its_cpu_figure_fails(tmp_path):
    root = tmp_path / "signoff"
    shutil.copytree(CASES, root)
    (root / "frond_clock" / "spec" / "flow" / "tt" / "command.log").write_text("cells = 400\n")
    with pytest.raises(fcmeas.MeasureError):
        cpu_table.table(str(root))
