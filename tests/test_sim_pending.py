import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(REPO, "tools"))
import datasheet  # noqa: E402
import sim_pending  # noqa: E402

CASES = os.path.join(HERE, "cases", "sim_run")
TEMPLATE = os.path.join(REPO, "doc", "datasheet.in.md")
MISSED_LOCK = ("| largest phase error over the last 5 cycles | at most 20 | 7.81 | ps | tt | 7.81 | 7.81 "
               "| met on the schematic |\n| power")


@pytest.fixture
def root(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(CASES, project)
    return project


def run_folder(root):
    return root / "runs" / "demo.sim.loop"


def report(root, status=1):
    return sim_pending.report(str(run_folder(root)), str(root), status)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def spec(root, part):
    return run_folder(root) / "spec" / part


def miss_lock_all(root, value="25.3"):
    edit(spec(root, "table.md"), MISSED_LOCK,
         f"| largest phase error over the last 5 cycles | at most 20 | {value} | ps | tt | {value} | {value} "
         "| missed on the schematic |\n| power")
    edit(spec(root, "values.csv"), "lock_all,tt,7.81", f"lock_all,tt,{value}")


# ROWS AGAINST THE PENDING LIST

def test_pending_row_without_figure_passes_and_is_named_with_its_reason(root):
    lines, failed = report(root)
    assert not failed
    assert lines[0] == "bench loop at tt, rows: 4 met, 1 pending, 0 failed"
    assert ("pending: frac_lock (not measured): fractional mode not built yet: bench loop's fractional run"
            in lines)
    assert "note: agreement_stretch: not measured (stretch) (a stretch row gates nothing)" in lines
    assert not any(line.startswith("failed") for line in lines)


def test_row_without_figure_that_is_not_pending_fails(root):
    edit(root / "signoff" / "pending", "demo:spec:frac_lock ", "demo:spec:frac_loop ")
    lines, failed = report(root)
    assert failed
    assert "failed: frac_lock: not measured, and signoff/pending does not list it" in lines


def test_built_row_without_figure_fails(root):
    edit(spec(root, "table.md"), "| power | at most 20 | 18.53 | mW | tt | 18.53 | 18.53 | met on the schematic |",
         "| power | at most 20 |  | mW |  |  |  | not measured |")
    edit(spec(root, "values.csv"), "power,tt,18.53,mW,schematic\n", "")
    lines, failed = report(root)
    assert failed
    assert any(line.startswith("failed: power: not measured") for line in lines)


def test_row_outside_its_limits_fails(root):
    miss_lock_all(root)
    lines, failed = report(root)
    assert failed
    assert "failed: lock_all: missed on the schematic, 25.3 ps at tt (at most 20)" in lines


def test_pending_row_outside_its_limits_stays_pending(root):
    edit(spec(root, "table.md"), "| fractional lock on transistors | at most 20 |  | ps |  |  |  | not measured |",
         "| fractional lock on transistors | at most 20 | 31.2 | ps | tt | 31.2 | 31.2 | missed on the schematic |")
    edit(spec(root, "values.csv"), "agreement,tt,10.45,%,schematic\n",
         "agreement,tt,10.45,%,schematic\nfrac_lock,tt,31.2,ps,schematic\n")
    lines, failed = report(root)
    assert not failed
    assert "pending: frac_lock (missed on the schematic): fractional mode not built yet: bench loop's fractional run" \
        in lines


def test_row_held_at_tt_alone_is_not_failed_at_ss(root):
    text = spec(root, "table.md").read_text().replace("| tt |", "| ss |")
    text = text.replace("| power | at most 20 | 18.53 | mW | ss | 18.53 | 18.53 | met on the schematic |",
                        "| power | at most 20 | 21.24 | mW | ss | 21.24 | 21.24 | missed on the schematic |")
    spec(root, "table.md").write_text(text)
    values = spec(root, "values.csv").read_text().replace(",tt,", ",ss,").replace("18.53", "21.24")
    spec(root, "values.csv").write_text(values)
    lines, failed = report(root)
    assert not failed
    assert "note: power: missed on the schematic, 21.24 mW at ss (at most 20), a row held at tt alone" in lines


def test_row_held_at_every_corner_fails_at_ss(root):
    miss_lock_all(root)
    spec(root, "table.md").write_text(spec(root, "table.md").read_text().replace("| tt |", "| ss |"))
    spec(root, "values.csv").write_text(spec(root, "values.csv").read_text().replace(",tt,", ",ss,"))
    lines, failed = report(root)
    assert failed
    assert "failed: lock_all: missed on the schematic, 25.3 ps at ss (at most 20)" in lines


def test_unknown_status_fails(root):
    edit(spec(root, "table.md"), "| 10.45 | met on the schematic |", "| 10.45 | waived |")
    lines, failed = report(root)
    assert failed
    assert "failed: agreement: unknown status 'waived'" in lines


@pytest.mark.parametrize("key, covered", [
    ("demo:spec:frac_*", True),
    ("demo:spec", True),
    ("d*:spec:frac_lock", True),
    ("other:spec:frac_lock", False),
    ("demo:goals:frac_lock", False),
    ("frac_lock", False),
])
def test_pending_keys_that_cover_the_row(root, key, covered):
    edit(root / "signoff" / "pending", "demo:spec:frac_lock ", f"{key} ")
    assert report(root)[1] is not covered


# A BENCH THAT FAILED

def test_crashed_bench_fails(root):
    # a bench that exits non-zero leaves every row not measured and no values
    lines = spec(root, "table.md").read_text().splitlines()
    cleared = lines[:2]
    for line in lines[2:]:
        cells = line.split(" | ")
        cleared.append(" | ".join(cells[:2] + ["", cells[3], "", "", ""]) + " | not measured"
                       + " (stretch)" * line.endswith("(stretch) |") + " |")
    spec(root, "table.md").write_text("\n".join(cleared) + "\n")
    spec(root, "values.csv").write_text("row,where,value,unit,netlist\n")
    lines, failed = report(root)
    assert failed
    assert any(line.startswith("failed: no row of the bench has a figure") for line in lines)
    assert any(line.startswith("failed: lock_all: not measured") for line in lines)


def test_bench_of_pending_rows_alone_that_printed_nothing_fails(root):
    table = spec(root, "table.md").read_text().splitlines()
    spec(root, "table.md").write_text("\n".join(table[:2] + [line for line in table if "fractional" in line]) + "\n")
    spec(root, "values.csv").write_text("row,where,value,unit,netlist\n")
    lines, failed = report(root)
    assert failed
    assert any(line.startswith("failed: no row of the bench has a figure") for line in lines)


@pytest.mark.parametrize("status", [2, 124, -9])
def test_other_exit_of_signoff_fails(root, status):
    lines, failed = report(root, status)
    assert failed
    assert lines == [f"failed: signoff sim exited with {status}, which is not the exit of a bench run "
                     "that signoff judged"]


# MISSING AND GARBLED FILES

@pytest.mark.parametrize("part", ["runs/demo.sim.loop/spec/table.md", "runs/demo.sim.loop/spec/values.csv",
                                  "signoff/pending", "signoff/demo.toml", "signoff/demo.limits.toml"])
def test_missing_file_fails(root, part):
    os.remove(root / part)
    lines, failed = report(root)
    assert failed
    assert lines[0].startswith("failed: ") and "missing" in lines[0]


@pytest.mark.parametrize("part, old, new", [
    ("table.md", "| Row | Limit |", "| Row | Bound |"),
    ("table.md", "| power | at most 20 |", "power at most 20 |"),
    ("table.md", "| model against transistors on the same phase step |", "| model against the transistors |"),
    ("values.csv", "power,tt,18.53", "power,tt,18.5.3"),
    ("values.csv", "power,tt,18.53", "power,tt,nan"),
    ("values.csv", "power,tt,18.53", "power,sf,18.53"),
    ("values.csv", "power,tt,18.53,mW,schematic", "power,tt,18.53,mW"),
    ("values.csv", "agreement,tt,10.45", "agreement,tt,12.45"),
    ("values.csv", "power,tt,18.53,mW,schematic\n", ""),
    ("values.csv", "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\nghost,tt,1.0,,schematic\n"),
])
def test_garbled_file_fails(root, part, old, new):
    edit(spec(root, part), old, new)
    lines, failed = report(root)
    assert failed
    assert lines[0].startswith("failed: ")


def test_pending_item_without_reason_fails(root):
    with open(root / "signoff" / "pending", "a") as stream:
        stream.write("fc_frac_mod\n")
    lines, failed = report(root)
    assert failed
    assert "reason" in lines[0]


# COMMAND LINE AND MAKE

def test_command_line_exit(root):
    command = [sys.executable, os.path.join(REPO, "tools", "sim_pending.py"), "--root", str(root)]
    passed = subprocess.run(command + ["--exit", "1", str(run_folder(root))], capture_output=True, text=True)
    assert passed.returncode == 0
    assert "pending: frac_lock" in passed.stdout
    miss_lock_all(root)
    failed = subprocess.run(command + [str(run_folder(root))], capture_output=True, text=True)
    assert failed.returncode == 1
    assert "failed: lock_all" in failed.stdout


FAKE_SIGNOFF = """#!/bin/sh
# stands in for signoff sim: leaves the case's run as bench $3's folder and exits as asked
name=$(basename "$2" .toml)
mkdir -p build/signoff
cp -r runs/demo.sim.loop "build/signoff/$name.sim.$3"
exit "$FAKE_EXIT"
"""


@pytest.mark.parametrize("exit_status, missed, passes", [
    (1, False, True),
    (0, False, True),
    (1, True, False),
    (2, False, False),
])
def test_make_target_reads_the_run(root, exit_status, missed, passes):
    shutil.copy(os.path.join(REPO, "Makefile"), root / "Makefile")
    (root / "tools").mkdir()
    for tool in ["datasheet.py", "sim_pending.py"]:
        shutil.copy(os.path.join(REPO, "tools", tool), root / "tools" / tool)
    bin_folder = root / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(FAKE_SIGNOFF)
    (bin_folder / "signoff").chmod(0o755)
    if missed:
        miss_lock_all(root)
    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}", FAKE_EXIT=str(exit_status))
    done = subprocess.run(["make", "--no-print-directory", "logic", "CONFIG=signoff/demo.toml",
                           f"PYTHON={sys.executable}"], cwd=root, env=environment, capture_output=True, text=True)
    assert (done.returncode == 0) is passes, done.stdout + done.stderr
    assert "bench logic" in done.stdout or exit_status == 2


# DATASHEET OF ONE BENCH

@pytest.fixture
def project(root):
    for part in ["rtl/fc_ctrl.sv", "rtl/fc_spi_regs.sv", "ip/fc_pll.spice"]:
        (root / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(REPO, part), root / part)
    (root / "doc").mkdir()
    return root


def generate(root):
    output = root / "build" / "datasheet.md"
    output.parent.mkdir(exist_ok=True)
    datasheet.generate([str(run_folder(root))], str(output), root=str(root), template=TEMPLATE, commit="abc1234")
    return output.read_text()


def test_datasheet_of_one_bench(project):
    text = generate(project)
    assert "from `signoff sim signoff/demo.toml loop` in runs/demo.sim.loop, which gives no verdict." in text
    assert ("| `lock_all` | at most 20 | ps | 7.81 |  |  | met on the schematic | schematic, pump extracted "
            "| signoff sim signoff/demo.toml loop, bench loop at tt |") in text
    assert "| `frac_lock` | at most 20 | ps |  |  |  | not measured |  | " in text
    assert "- `demo:spec:frac_lock`: fractional mode not built yet: bench loop's fractional run" in text
    assert "divide_ratio" not in text


def test_datasheet_of_one_bench_fails_on_a_missing_figure(project):
    edit(project / "signoff" / "pending", "demo:spec:frac_lock ", "demo:spec:frac_loop ")
    with pytest.raises(datasheet.DatasheetError, match="frac_lock"):
        generate(project)


def test_datasheet_of_one_bench_gives_a_missed_row_as_the_run_did(project):
    miss_lock_all(project)
    assert "| `lock_all` | at most 20 | ps | 25.3 |  |  | missed on the schematic |" in generate(project)
