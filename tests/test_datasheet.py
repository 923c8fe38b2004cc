import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(REPO, "tools"))
import datasheet  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet_run")
TEMPLATE = os.path.join(REPO, "doc", "datasheet.in.md")
PUMP_EXTRACTED = ("netlist fc_cp: extracted layout, 95 devices, 88 extracted capacitors (684.4 fF), "
                  "0 estimated wire loads")
PUMP_SCHEMATIC = "netlist fc_cp: schematic, 26 devices, 0 extracted capacitors (0.0 fF), 0 estimated wire loads"


@pytest.fixture
def root(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(CASES, project)
    for part in ["rtl/fc_ctrl.sv", "rtl/fc_spi_regs.sv", "ip/fc_pll.spice"]:
        (project / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(os.path.join(REPO, part), project / part)
    (project / "doc").mkdir()
    return project


def rows(root, name="demo"):
    run = datasheet.read_run(str(root / "runs" / name), str(root))
    return {row["name"]: row for row in run["rows"]}


def generate(root):
    output = root / "doc" / "datasheet.md"
    datasheet.generate([str(root / "runs" / "demo"), str(root / "runs" / "demo_cp")], str(output),
                       root=str(root), template=TEMPLATE, commit="abc1234")
    return output.read_text()


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ROWS AND FIGURES

def test_each_corner_gets_its_own_figure(root):
    found = rows(root)
    assert found["vco_reach_low"]["figures"] == {"tt": "3.6445", "ss": "3.458", "ff": "3.8511"}
    assert found["divide_ratio"]["figures"] == {"tt": "32.000029", "ss": "31.999928", "ff": "32.000011"}
    assert found["logic_bench"]["figures"] == {"tt": "0.0", "ss": "", "ff": ""}
    assert found["vco_reach_low"]["limit"] == "at most 3.9"
    assert found["vco_reach_low"]["unit"] == "GHz"


def test_mismatch_row_gives_range_and_worst_sample(root):
    row = rows(root)["spe_mismatch"]
    assert row["figures"] == {"tt": "-19.958 to 12.852 (3 samples, worst at sample 2)", "ss": "", "ff": ""}
    assert row["run"] == "signoff run signoff/demo.toml, bench vco at tt, 3 samples"


def test_status_is_copied_word_for_word(root):
    found = rows(root)
    assert found["ref_spur"]["status"] == "met on the schematic"
    assert found["ref_spur_stretch"]["status"] == "met on the schematic (stretch)"
    assert found["logic_bench"]["status"] == "met"
    assert found["jitter"]["status"] == "not measured"
    assert found["jitter"]["figures"] == {"tt": "", "ss": "", "ff": ""}
    assert found["jitter"]["run"] == "signoff run signoff/demo.toml, bench budget: no figure"


def test_rows_of_one_description_keep_their_own_figures(root):
    found = rows(root)
    assert found["lock_typical"]["figures"] == {"tt": "7.56", "ss": "", "ff": ""}
    assert found["lock_all"]["figures"] == {"tt": "7.56", "ss": "0.85", "ff": "16.84"}


def test_values_in_reverse_order_fill_the_same_columns(root):
    path = root / "runs" / "demo" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    found = rows(root)
    assert found["vco_reach_low"]["figures"] == {"tt": "3.6445", "ss": "3.458", "ff": "3.8511"}
    assert found["bandwidth"]["figures"] == {"tt": "2.244", "ss": "1.595", "ff": "2.189"}


def test_swapped_corner_values_follow_their_corner(root):
    spec = root / "runs" / "demo" / "spec"
    edit(spec / "values.csv", "vco_reach_low,tt,3.6445", "vco_reach_low,tt,3.8511")
    edit(spec / "values.csv", "vco_reach_low,ff,3.8511", "vco_reach_low,ff,3.6445")
    edit(spec / "table.md", "| 3.8511 | GHz | ff |", "| 3.8511 | GHz | tt |")
    assert rows(root)["vco_reach_low"]["figures"] == {"tt": "3.8511", "ss": "3.458", "ff": "3.6445"}


def test_table_worst_at_another_corner_fails(root):
    edit(root / "runs" / "demo" / "spec" / "table.md", "| 3.8511 | GHz | ff |", "| 3.8511 | GHz | tt |")
    with pytest.raises(datasheet.DatasheetError, match="vco_reach_low"):
        rows(root)


def test_crossing_row_gives_range_and_worst_point_at_each_corner(root):
    row = rows(root)["clock_duty"]
    assert row["figures"] == {"tt": "49.54 to 51.52 (4 points)",
                              "ss": "50.06 to 53.55 (4 points, worst at temp=-40 vdd=1.71)",
                              "ff": "48.07 to 51.58 (4 points)"}
    assert row["run"] == "signoff run signoff/demo.toml, bench outclk at tt, ss, ff, 4 points of each"


def test_crossing_row_missing_a_point_fails(root):
    path = root / "runs" / "demo" / "spec" / "values.csv"
    edit(path, "clock_duty,tt temp=110 vdd=1.89,50.03,%,schematic\n", "")
    with pytest.raises(datasheet.DatasheetError, match="clock_duty needs values at tt, ss, ff, 4 points each"):
        rows(root)


def test_crossing_row_with_a_point_twice_fails(root):
    path = root / "runs" / "demo" / "spec" / "values.csv"
    edit(path, "clock_duty,tt temp=110 vdd=1.89,50.03", "clock_duty,tt temp=110 vdd=1.71,50.03")
    with pytest.raises(datasheet.DatasheetError, match="clock_duty needs values"):
        rows(root)


def test_unknown_corner_of_a_crossing_fails(root):
    path = root / "runs" / "demo" / "spec" / "values.csv"
    edit(path, "clock_duty,tt temp=110 vdd=1.89", "clock_duty,typ temp=110 vdd=1.89")
    with pytest.raises(datasheet.DatasheetError, match="unknown corner 'typ temp=110 vdd=1.89'"):
        rows(root)


# SOURCES

def test_source_of_each_kind_of_row(root):
    found = rows(root)
    assert found["vco_reach_low"]["source"] == "schematic, pump extracted"
    assert found["spe_mismatch"]["source"] == "schematic, pump extracted"
    assert found["divide_ratio"]["source"] == "schematic"
    assert found["bandwidth"]["source"] == "model (fitted from block simulations at the corner)"
    assert found["ref_spur"]["source"] == "model, pump ripple simulated on the extracted layout"
    assert found["logic_bench"]["source"] == "RTL simulation (Icarus)"
    assert rows(root, "demo_cp")["pump_match"]["source"] == "extracted layout"


def test_logs_of_the_schematic_pump_give_schematic(root):
    for run in (root / "runs" / "demo" / "spec").glob("*/*/command.log"):
        edit(run, PUMP_EXTRACTED, PUMP_SCHEMATIC)
    found = rows(root)
    assert found["vco_reach_low"]["source"] == "schematic"
    assert found["ref_spur"]["source"] == "model, pump ripple simulated on the schematic"
    assert found["bandwidth"]["source"] == "model (fitted from block simulations at the corner)"


def test_log_without_the_pump_netlist_fails(root):
    edit(root / "runs" / "demo" / "spec" / "vco" / "ss" / "command.log", PUMP_EXTRACTED + "\n", "")
    with pytest.raises(datasheet.DatasheetError, match="netlist fc_cp"):
        rows(root)


def test_missing_sample_log_fails(root):
    shutil.rmtree(root / "runs" / "demo" / "spec" / "vco" / "tt_sample_3")
    with pytest.raises(datasheet.DatasheetError, match="tt_sample_3"):
        rows(root)


def test_runs_of_both_netlists_fail(root):
    edit(root / "runs" / "demo" / "spec" / "vco" / "ff" / "command.log", PUMP_EXTRACTED, PUMP_SCHEMATIC)
    with pytest.raises(datasheet.DatasheetError, match="some runs"):
        rows(root)


# ONE FILE AGAINST THE OTHER

@pytest.mark.parametrize("part, old, new", [
    ("values.csv", "bandwidth,tt,2.244,MHz,schematic\nbandwidth,ss,1.595,MHz,schematic\n"
                   "bandwidth,ff,2.189,MHz,schematic\n", ""),
    ("values.csv", "bandwidth,ff,2.189,MHz,schematic\n", ""),
    ("values.csv", "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\nghost,tt,1.0,,schematic\n"),
    ("values.csv", "row,where,value,unit,netlist\n", "row,where,value,unit,netlist\njitter,tt,1.1,ps rms,schematic\n"),
    ("table.md", "| bandwidth | at least 1.4, at most 2.6 | 1.595 | MHz | ss | 1.595 | 2.244 "
                 "| met on the schematic |\n", ""),
    ("values.csv", "ref_spur,tt,-91.21,dBc,schematic", "ref_spur,tt,-91.21,dB,schematic"),
])
def test_row_in_one_file_only_fails(root, part, old, new):
    edit(root / "runs" / "demo" / "spec" / part, old, new)
    with pytest.raises(datasheet.DatasheetError):
        rows(root)


@pytest.mark.parametrize("part, old, new", [
    ("table.md", "| ref_spur | at most -40 | -91.21 | dBc | tt |", "| ref_spur | at most -40 | -91.21 | dBc |"),
    ("table.md", "| Row | Limit |", "| Row | Bound |"),
    ("table.md", "| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met |", "logic_bench at most 0"),
    ("values.csv", "bandwidth,ss,1.595,MHz", "bandwidth,ss,1.5.95,MHz"),
    ("values.csv", "bandwidth,ss,1.595,MHz", "bandwidth,ss,nan,MHz"),
    ("values.csv", "bandwidth,ss,1.595,MHz,schematic", "bandwidth,ss,1.595,MHz"),
    ("values.csv", "bandwidth,ss,", "bandwidth,sf,"),
    ("values.csv", "row,where,value,unit,netlist", "row,where,value,netlist"),
])
def test_garbled_line_fails(root, part, old, new):
    edit(root / "runs" / "demo" / "spec" / part, old, new)
    with pytest.raises(datasheet.DatasheetError):
        rows(root)


@pytest.mark.parametrize("part", ["runs/demo/spec/table.md", "runs/demo/spec/values.csv",
                                  "runs/demo/report.json", "signoff/demo.toml", "signoff/demo.limits.toml"])
def test_missing_file_fails(root, part):
    os.remove(root / part)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        rows(root)


def test_row_missing_from_the_configuration_fails(root):
    edit(root / "signoff" / "demo.toml", 'name = "divide_ratio"', 'name = "ratio"')
    with pytest.raises(datasheet.DatasheetError, match="divide_ratio"):
        rows(root)


# WHOLE DOCUMENT

def test_document_has_every_part(root):
    text = generate(root)
    assert text.startswith("<!-- generated by tools/datasheet.py from ")
    assert text.splitlines()[0].endswith("; do not edit -->")
    assert ("| `vco_reach_low` | at most 3.9 | GHz | 3.6445 | 3.458 | 3.8511 | met on the schematic "
            "| schematic, pump extracted | signoff run signoff/demo.toml, bench vco at tt, ss, ff |") in text
    assert ("| `pump_match` | at least -4, at most 4 | % | -2.743 | -2.903 | -2.963 | met | extracted layout "
            "| signoff run signoff/demo_cp.toml, bench pump at tt, ss, ff |") in text
    assert "whose verdict line was SIGNOFF OPEN" in text
    assert "whose verdict line was SIGNOFF PASS" in text
    assert "on commit abc1234" in text
    assert "| ss | ss | 1.71 | 110 | high R, high C |" in text
    assert "- `demo:spec:jitter`: the jitter budget is not built yet" in text
    assert "- `budget`: not built yet: the random-jitter estimate" in text
    assert "{{" not in text and "}}" not in text


def test_missing_plot_is_named_and_present_plot_is_linked(root):
    (root / "doc" / "img").mkdir()
    (root / "doc" / "img" / "vco_tuning.png").write_bytes(b"")
    text = generate(root)
    assert "![tuning curves of the bands at tt](img/vco_tuning.png)" in text
    assert "The plot of phase noise by source (doc/img/phase_noise.png) is not made yet." in text
    assert "lock_transient.png) is not made yet." in text


def test_corners_that_differ_between_configurations_fail(root):
    edit(root / "signoff" / "demo_cp.toml", "vdd = 1.71", "vdd = 1.62")
    with pytest.raises(datasheet.DatasheetError, match="corner ss"):
        generate(root)


def test_pending_item_without_reason_fails(root):
    with open(root / "signoff" / "pending", "a") as stream:
        stream.write("fault_circuit\n")
    with pytest.raises(datasheet.DatasheetError, match="reason"):
        generate(root)


@pytest.mark.parametrize("part, old, new", [
    ("rtl/fc_ctrl.sv", "  output logic       ref_lost\n",
     "  output logic       ref_lost,\n  output logic       ready\n"),
    ("rtl/fc_ctrl.sv", "output logic [5:0] code", "output logic [6:0] code"),
    ("rtl/fc_ctrl.sv", "input  logic       cmp", "output logic       cmp"),
    ("ip/fc_pll.spice", "+ outp outn fb tap250", "+ outp outn fb"),
    ("ip/fc_pll.spice", "band3 band2 band1 band0", "band2 band1 band0"),
    ("rtl/fc_spi_regs.sv", "ADDR_COUNT    = 4'd6", "ADDR_COUNT    = 4'd7"),
    ("rtl/fc_spi_regs.sv", "ADDR_CODE_SET: code_set <= frame_data[5:0];", ""),
])
def test_pin_and_register_tables_follow_the_design(root, part, old, new):
    generate(root)
    edit(root / part, old, new)
    with pytest.raises(datasheet.DatasheetError, match="template"):
        generate(root)


def test_commit_says_when_the_tree_has_local_changes(root):
    def git(*words):
        subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *words],
                       cwd=root, check=True, capture_output=True)

    git("init", "-q")
    git("add", "-A")
    git("commit", "-q", "-m", "cases")
    clean = datasheet.git_commit(str(root))
    assert clean and "local changes" not in clean
    edit(root / "signoff" / "pending", "budget ", "flow   ")
    assert datasheet.git_commit(str(root)) == clean + " with local changes"


def test_folder_outside_a_repository_fails(root, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(root.parent))
    with pytest.raises(datasheet.DatasheetError, match="commit"):
        datasheet.git_commit(str(root))
