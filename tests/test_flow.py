import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


SLOW = case("flow_timing_slow.txt")
DRC = case("flow_drc.txt")


def reorder_paths(text, section):
    """The same report with the paths of one section in reverse order."""
    head, rest = text.split(f"FC_SECTION {section}\n", 1)
    body, tail = rest.split("FC_SECTION ", 1)
    paths = ["Startpoint:" + chunk for chunk in body.split("Startpoint:")[1:]]
    return head + f"FC_SECTION {section}\n" + "".join(reversed(paths)) + "FC_SECTION " + tail


# TIMING REPORT

def test_known_report():
    timing = flow.parse_timing(SLOW, "slow")
    assert timing["setup_slack"] == pytest.approx(-0.0126)
    assert timing["setup_clocks"] == ("tap250", "tap250")
    assert timing["hold_slack"] == pytest.approx(0.3499)
    assert timing["hold_clocks"] == ("logic_clk", "logic_clk")
    assert timing["cells"] == 1665
    assert timing["area_um2"] == pytest.approx(18179)
    assert timing["utilisation_pct"] == pytest.approx(47)


@pytest.mark.parametrize("section", ["setup", "hold"])
def test_worst_path_in_either_order(section):
    reordered = reorder_paths(SLOW, section)
    assert reordered != SLOW
    timing = flow.parse_timing(reordered, "slow")
    assert timing["setup_slack"] == pytest.approx(-0.0126)
    assert timing["hold_slack"] == pytest.approx(0.3499)


def test_clock_pair_keeps_launch_first():
    worst_divider = SLOW.replace("5.5895   slack (MET)", "-0.0200   slack (VIOLATED)")
    worst_divider = worst_divider.replace("worst slack max -0.0126", "worst slack max -0.0200")
    timing = flow.parse_timing(worst_divider, "slow")
    assert timing["setup_clocks"] == ("logic_clk", "ref_clk")


def test_swapped_sign_fails():
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.parse_timing(SLOW.replace("-0.0126   slack (VIOLATED)", "0.0126   slack (VIOLATED)"), "slow")


def test_worst_line_with_wrong_sign_fails():
    with pytest.raises(flow.FlowError, match="differs"):
        flow.parse_timing(SLOW.replace("worst slack max -0.0126", "worst slack max 0.0126"), "slow")


def test_setup_and_hold_swapped_fail():
    swapped = SLOW.replace("FC_SECTION setup\n", "FC_SECTION held\n")
    swapped = swapped.replace("FC_SECTION hold\n", "FC_SECTION setup\n").replace("FC_SECTION held\n", "FC_SECTION hold\n")
    with pytest.raises(flow.FlowError, match="type"):
        flow.parse_timing(swapped, "slow")


def test_worst_lines_swapped_fail():
    swapped = SLOW.replace("worst slack max", "worst slack tmp").replace("worst slack min", "worst slack max")
    with pytest.raises(flow.FlowError, match="differs"):
        flow.parse_timing(swapped.replace("worst slack tmp", "worst slack min"), "slow")


@pytest.mark.parametrize("section", ["setup", "hold", "worst", "setup_check", "design", "end"])
def test_missing_section_fails(section):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(SLOW.replace(f"FC_SECTION {section}\n", ""), "slow")


@pytest.mark.parametrize("old, new", [
    ("worst slack max -0.0126", "worst slack max -0.01x6"),
    ("worst slack min 0.3499\n", ""),
    ("FC_REPORT cells 1665", "FC_REPORT cells many"),
    ("Design area 18179 um^2 47% utilization.", "Design area"),
    ("   2.0000    2.0000   clock tap250 (fall edge)\n", ""),
    ("Path Type: min\n", ""),
    ("             0.6246   slack (MET)\n", ""),
])
def test_garbled_report_fails(old, new):
    assert old in SLOW
    with pytest.raises(flow.FlowError):
        flow.parse_timing(SLOW.replace(old, new), "slow")


def test_no_paths_fails():
    head, rest = SLOW.split("FC_SECTION hold\n", 1)
    empty = head + "FC_SECTION hold\nNo paths found.\n" + rest[rest.index("FC_SECTION worst"):]
    with pytest.raises(flow.FlowError, match="no min path"):
        flow.parse_timing(empty, "slow")


def test_unclocked_registers_fail():
    warned = SLOW.replace("FC_SECTION setup_check\n", "FC_SECTION setup_check\n"
                          "Warning: There are 22 unclocked register/latch pins.\n")
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.parse_timing(warned, "slow")


def test_other_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.parse_timing(SLOW, "fast")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", "slow")


# ROUTER

def test_drc_count():
    assert flow.parse_drc(DRC) == 2


def test_clean_drc_report():
    assert flow.parse_drc("") == 0


@pytest.mark.parametrize("text", [
    DRC.replace("violation type: Short", "violations: Short"),
    DRC.replace("\tbbox = (63.2150, 40.4600) - (63.3550, 40.6000) on Layer met2\n", ""),
    "\tsrcs: net:_0694_ net:_0695_\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_drc(text)


def test_route_metrics():
    assert flow.parse_route_metrics('{"detailedroute__route__drc_errors__iter:0": 716, '
                                    '"detailedroute__route__drc_errors": 3}') == 3


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors__iter:0": 716}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": 0',
])
def test_bad_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)
