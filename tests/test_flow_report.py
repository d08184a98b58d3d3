import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

# a report of a routed run of the controller with PARK a half-cycle path: worst setup at slow (RDY, 2.2703), worst hold
# at fast (0.1067)
REPORT = (CASES / "flow_corners_n5.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def edit(text, header, old, new):
    """Replace old by new inside the section under header only."""
    start = text.index(f"== {header}\n")
    end = text.index("\n== ", start + 1)
    part = text[start:end]
    assert old in part
    return text[:start] + part.replace(old, new, 1) + text[end:]


def drop(text, header):
    start = text.index(f"== {header}\n")
    end = text.index("\n== ", start + 1)
    return text[:start] + text[end + 1:]


def test_worst_slacks_of_the_routed_report():
    figures = flow.timing(REPORT)
    assert figures["setup"] == pytest.approx(2.2703)
    assert figures["hold"] == pytest.approx(0.1067)
    assert figures["rdy"][("setup", "slow")] == pytest.approx(2.2703)
    assert figures["rdy"][("setup", "fast")] == pytest.approx(2.5867)
    assert figures["rdy"][("hold", "fast")] == pytest.approx(5.1319)
    assert figures["ports"][("park", "slow")] == pytest.approx(3.9727)
    assert figures["ports"][("slp", "slow")] == pytest.approx(3.4771)
    assert figures["ports"][("park", "fast")] == pytest.approx(4.2902)


def test_negative_slack_at_the_other_corner_wins():
    text = edit(REPORT, "setup fast", "clk                                     2.5867",
                "clk                                    -0.4321")
    text = edit(text, "hold slow", "asynchronous                            0.3153",
                "asynchronous                           -0.0500")
    figures = flow.timing(text)
    assert figures["setup"] == pytest.approx(-0.4321)
    assert figures["hold"] == pytest.approx(-0.0500)


def test_violated_rdy_path_keeps_its_sign():
    text = edit(REPORT, "rdy setup slow", "2.2703   slack (MET)", "-1.2500   slack (VIOLATED)")
    assert flow.timing(text)["rdy"][("setup", "slow")] == pytest.approx(-1.25)


def test_rdy_launched_at_the_rise_fails():
    text = edit(REPORT, "rdy setup fast", "   5.0000    5.0000   clock clk' (rise edge)",
                "   0.0000    0.0000   clock clk (rise edge)")
    with pytest.raises(flow.FlowError, match="CLK fall"):
        flow.timing(text)


def test_rdy_given_a_full_cycle_fails():
    text = edit(REPORT, "rdy setup slow", "  10.0000   10.0000   clock clk (rise edge)",
                "  20.0000   20.0000   clock clk (rise edge)")
    with pytest.raises(flow.FlowError, match="captured"):
        flow.timing(text)


def test_period_read_twice_as_long_fails():
    with pytest.raises(flow.FlowError, match="CLK fall"):
        flow.timing(REPORT.replace("== period 10.000000", "== period 20.000000"))


@pytest.mark.parametrize("header", ["hold fast", "setup slow", "rdy hold slow", "check_setup", "park setup fast",
                                    "slp setup slow"])
def test_missing_section_fails(header):
    with pytest.raises(flow.FlowError, match="no section"):
        flow.timing(drop(REPORT, header))


def test_cut_short_report_fails():
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.timing(REPORT[: REPORT.index("== rdy setup fast")])


def test_no_paths_fails():
    start = REPORT.index("== setup fast\n") + len("== setup fast\n")
    end = REPORT.index("== hold fast")
    with pytest.raises(flow.FlowError, match="no paths"):
        flow.timing(REPORT[:start] + "No paths found.\n\n" + REPORT[end:])


def test_unconstrained_endpoint_fails():
    text = REPORT.replace("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.timing(text)


def test_route_violations_counted():
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 1}), DRC) == 1
    assert flow.route_violations(json.dumps({"detailedroute__route__drc_errors": 2}), DRC + DRC) == 2


@pytest.mark.parametrize("metrics, drc", [
    (json.dumps({"detailedroute__route__drc_errors": 0}), DRC),
    (json.dumps({"detailedroute__route__wirelength": 500}), ""),
    (json.dumps({"detailedroute__route__drc_errors": "0"}), ""),
    ('{"detailedroute__route__drc_errors": ', ""),
])
def test_route_violations_unread_fail(metrics, drc):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, drc)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "6_corners.rpt")


PLATFORM_CONFIG = """export DONT_USE_CELLS += \\
sg13g2_lgcp_1 \\
sg13g2_sighold \\
sg13g2_slgcp_1 \\
sg13g2_dfrbp_2

export FILL_CELLS ?= sg13g2_fill_1 sg13g2_fill_2
"""

FINAL = """module vhr_ctrl (clk, rdy);
 input clk;
 output rdy;
 wire _04_;
 sg13g2_inv_1 _17_ (.A(clk),
    .Y(_04_));
 sg13g2_dfrbpq_1 _31_ (.CLK(_04_),
    .D(_04_),
    .Q(rdy),
    .RESET_B(clk));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
"""


def test_dont_use_list_read_from_the_platform():
    assert flow.dont_use_cells(PLATFORM_CONFIG) == ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1",
                                                    "sg13g2_dfrbp_2"]
    # a later plain assignment replaces the list, += adds to it
    assert flow.dont_use_cells(PLATFORM_CONFIG + "DONT_USE_CELLS = a b\nDONT_USE_CELLS += c\n") == ["a", "b", "c"]


def test_the_platforms_own_list_reads():
    config = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "config.mk"
    assert "sg13g2_dfrbp_2" in flow.dont_use_cells(config.read_text())


def test_dont_use_cell_in_the_final_netlist_found():
    cells = flow.dont_use_cells(PLATFORM_CONFIG)
    assert flow.dont_use_found(FINAL, cells) == []
    bad = FINAL.replace("sg13g2_dfrbpq_1 _31_", "sg13g2_dfrbp_2 _31_")
    assert flow.dont_use_found(bad, cells) == [("_31_", "sg13g2_dfrbp_2")]


@pytest.mark.parametrize("config", ["", "export FILL_CELLS ?= sg13g2_fill_1\n", "export DONT_USE_CELLS = \\\n\n"])
def test_missing_dont_use_list_fails(config):
    with pytest.raises(flow.FlowError):
        flow.dont_use_cells(config)


def test_netlist_without_cells_fails_the_dont_use_check():
    with pytest.raises(flow.FlowError):
        flow.dont_use_found("module vhr_ctrl (clk);\n input clk;\nendmodule\n", ["sg13g2_dfrbp_2"])


def test_park_given_a_full_cycle_fails():
    text = edit(REPORT, "park setup slow", "   5.0000    5.0000   clock clk (fall edge)",
                "  10.0000   10.0000   clock clk (rise edge)")
    with pytest.raises(flow.FlowError, match="captured"):
        flow.timing(text)


def test_slp_given_half_a_cycle_fails():
    text = edit(REPORT, "slp setup fast", "  10.0000   10.0000   clock clk (rise edge)",
                "   5.0000    5.0000   clock clk (fall edge)")
    with pytest.raises(flow.FlowError, match="captured"):
        flow.timing(text)


def test_park_launched_at_the_fall_fails():
    text = edit(REPORT, "park setup fast", "   0.0000    0.0000   clock clk (rise edge)",
                "   5.0000    5.0000   clock clk' (rise edge)")
    with pytest.raises(flow.FlowError, match="CLK rise"):
        flow.timing(text)


def test_violated_park_keeps_its_sign():
    text = edit(REPORT, "park setup slow", "3.9727   slack (MET)", "-0.4100   slack (VIOLATED)")
    assert flow.timing(text)["ports"][("park", "slow")] == pytest.approx(-0.41)
