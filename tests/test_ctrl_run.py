import importlib.util
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("ctrl_run", BENCHES / "ctrl_run.py")
ctrl_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_run)

PASSED = """check orders_sequence: 791210 evaluated, 0 failed
check rdy_slp: 795942 evaluated, 0 failed
failures = 0
/work/tb/vhr_ctrl_tb.sv:19: $finish called at 3973669998 (1ps)
"""

FAILED = """FAIL first_read: light sleep: SLEEP low seen at 3000000 ps, the read at 3010000 ps: RDY 0
FAIL wake_early: deep sleep: the access at 1590000 ps: RDY 1 RWL 0200 WWL 0000
FAIL first_read: deep sleep: SLEEP low seen at 1580000 ps, the read at 1600000 ps: RDY 1
check first_read: 4 evaluated, 3 failed
check wake_early: 4 evaluated, 2 failed
failures = 5
"""


def test_known_counts():
    assert ctrl_run.parse_log(PASSED) == (0, [])
    failures, fails = ctrl_run.parse_log(FAILED)
    assert failures == 5
    assert [check for check, _ in fails] == ["first_read", "wake_early", "first_read"]
    assert ctrl_run.parse_count("reset_unknowns = 12\nfailures = 0\n", "reset_unknowns") == 12


def test_missing_final_line_fails():
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log(PASSED.replace("failures = 0\n", ""))
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log("")
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_count("failures = 0\n", "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 3.0", "failures 3",
                                  "failures = 3 4"])
def test_garbled_count_fails(line):
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log(PASSED.replace("failures = 0", line))


def test_repeated_count_fails():
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log(PASSED + "failures = 0\n")


def test_garbled_fail_line_fails():
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log(FAILED.replace("FAIL wake_early:", "FAIL wake early"))


def test_count_must_agree_with_fail_lines():
    # FAIL lines under a zero count, and a count with no FAIL line, are both out of order
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log(FAILED.replace("failures = 5", "failures = 0"))
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.parse_log(PASSED.replace("failures = 0", "failures = 2"))


NETLIST = """module vhr_ctrl(clk, rst_n, sleep, deep, rdy, slp, light_n, park);
  sg13g2_inv_1 _17_ (
    .A(clk),
    .Y(_04_)
  );
  sg13g2_dfrbpq_1 _31_ (
    .CLK(_04_),
    .D(_01_),
    .Q(rdy),
    .RESET_B(rst_sync_n)
  );
  sg13g2_dfrbp_1 \\u_state.q_reg[0] (
    .CLK(clk),
    .D(next[0]),
    .Q(state[0]),
    .Q_N(_09_),
    .RESET_B(rst_pipe[1])
  );
  sg13g2_dfrbpq_1 _36_ (
    .CLK(clk),
    .D(_14_),
    .Q(rst_pipe[0]),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 _37_ (
    .CLK(clk),
    .D(rst_pipe[0]),
    .Q(rst_pipe[1]),
    .RESET_B(rst_n)
  );
  assign rst_sync_n = rst_pipe[1];
endmodule
"""


def test_state_flops_leave_out_the_synchroniser():
    flops = ctrl_run.state_flops(NETLIST)
    assert [name for name, _, _ in flops] == ["_31_", "\\u_state.q_reg[0]"]
    assert flops[0][2]["RESET_B"] == "rst_pipe[1]"


def test_without_a_synchroniser_every_flop_is_state():
    netlist = NETLIST.replace(".RESET_B(rst_sync_n)", ".RESET_B(rst_n)").replace(".RESET_B(rst_pipe[1])",
                                                                                    ".RESET_B(rst_n)")
    assert len(ctrl_run.state_flops(netlist)) == 4


def test_flops_include_names_each_flop():
    text = ctrl_run.flops_include(ctrl_run.state_flops(NETLIST), {"sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"})
    assert "localparam int N_FLOPS = 2;" in text
    assert "localparam int N_UNRESET = 0;" in text
    assert "0: force dut._31_.int_fwire_r = 1'b1;" in text
    assert "1: release dut.\\u_state.q_reg[0] .int_fwire_r;" in text
    assert "0: wait (dut.rst_pipe[1] === 1'b1);" in text
    assert "0: @(posedge dut._31_.CLK);" in text
    # a flop whose model cannot be held counts as one that cannot be held in reset
    text = ctrl_run.flops_include(ctrl_run.state_flops(NETLIST), {"sg13g2_dfrbpq_1"})
    assert "localparam int N_FLOPS = 1;" in text
    assert "localparam int N_UNRESET = 1;" in text


def test_cell_resets_reads_the_kit_models():
    cells = """module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	not (int_fwire_r, delayed_RESET_B);
endmodule
module sg13g2_dfxbp_1 (Q, CLK, D);
	buf (Q, int_fwire_IQ);
endmodule
"""
    assert ctrl_run.cell_resets(cells) == {"sg13g2_dfrbpq_1"}


def test_flops_include_powers_every_flop_down():
    netlist = NETLIST
    text = ctrl_run.flops_include(ctrl_run.state_flops(netlist), {"sg13g2_dfrbpq_1", "sg13g2_dfrbp_1"},
                                  ctrl_run.netlist_flops(netlist))
    down = text[text.index("task automatic vddp_down();"):text.index("task automatic vddp_up();")]
    up = text[text.index("task automatic vddp_up();"):]
    # the synchroniser's two flops too: four in all
    assert down.count("= 1'bx;") == 8
    assert "force dut._37_.int_fwire_IQ = 1'bx;" in down
    assert "force dut.\\u_state.q_reg[0] .int_fwire_r = 1'bx;" in down
    assert "dut._36_.notifier = dut._36_.notifier !== 1'b1;" in down
    assert up.count("release ") == 8


PLATFORM_CONFIG = """# Dont use cells to ease congestion
export DONT_USE_CELLS += \\
sg13g2_lgcp_1 \\
sg13g2_sighold \\
sg13g2_slgcp_1 \\
sg13g2_dfrbp_2


export FILL_CELLS ?= sg13g2_fill_1 sg13g2_fill_2
"""


def test_dont_use_cell_counted():
    assert ctrl_run.dont_use_failures(NETLIST, PLATFORM_CONFIG) == 0
    # the kit's two-drive flop is the platform's dont_use: each instance is one failure
    one = NETLIST.replace("sg13g2_dfrbp_1 \\u_state", "sg13g2_dfrbp_2 \\u_state")
    assert one != NETLIST
    assert ctrl_run.dont_use_failures(one, PLATFORM_CONFIG) == 1
    two = one.replace("sg13g2_dfrbpq_1 _36_", "sg13g2_dfrbp_2 _36_")
    assert ctrl_run.dont_use_failures(two, PLATFORM_CONFIG) == 2
    # a pattern in the list matches too
    assert ctrl_run.dont_use_failures(NETLIST, PLATFORM_CONFIG.replace("sg13g2_sighold", "sg13g2_inv*")) == 1


@pytest.mark.parametrize("config", ["", "export FILL_CELLS = sg13g2_fill_1\n", "export DONT_USE_CELLS =\n",
                                    "export DONT_USE_CELL += sg13g2_dfrbp_2\n"])
def test_unreadable_dont_use_list_fails(config):
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.dont_use_failures(NETLIST, config)


def test_netlist_without_cells_fails():
    with pytest.raises(ctrl_run.BenchError):
        ctrl_run.dont_use_failures("module vhr_ctrl(clk);\nendmodule\n", PLATFORM_CONFIG)
