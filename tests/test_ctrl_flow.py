import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from ctrl_flow import (FlowError, antenna_violations, cell_count, corner_slacks,  # noqa: E402
                       route_violations, worst)

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 2 pin violations.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net _05_ net _06_
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net _07_
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
violation type: Short
\tsrcs: net _05_ net _08_
\tbbox = ( 3.0, 4.0 ) - ( 3.1, 4.1 ) on Layer met1
"""


def test_route_violations_take_the_last_count_and_the_larger():
    assert route_violations(ROUTE_LOG, "") == 2
    assert route_violations(ROUTE_LOG, DRC_REPORT) == 3
    assert route_violations(ROUTE_LOG.replace("= 2.", "= 4."), DRC_REPORT) == 4


def test_antenna_violations_take_the_last_check():
    assert antenna_violations(ROUTE_LOG) == (1, 2)


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = x.\n"])
def test_route_log_without_a_count_fails(log):
    with pytest.raises(FlowError):
        route_violations(log, "")


def test_route_log_without_an_antenna_check_fails():
    with pytest.raises(FlowError):
        antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


STA_LOG = """\
corner slow setup_slack_ns = 23.7201
corner slow hold_slack_ns = 0.2909
"""


def test_corner_slacks_known_answer():
    assert corner_slacks(STA_LOG, "slow") == {"setup": 23.7201, "hold": 0.2909}
    negative = STA_LOG.replace("0.2909", "-0.0150")
    assert corner_slacks(negative, "slow")["hold"] == -0.015


@pytest.mark.parametrize("log", [
    "",
    "corner slow setup_slack_ns = 23.7201\n",
    STA_LOG.replace("0.2909", "nan"),
    STA_LOG.replace("0.2909", "1e+30"),
    STA_LOG.replace("0.2909", "slack"),
    STA_LOG + "corner slow hold_slack_ns = 0.1\n",
])
def test_corner_slacks_missing_garbled_or_untimed_fail(log):
    with pytest.raises(FlowError):
        corner_slacks(log, "slow")


def test_corner_slacks_do_not_take_another_corner():
    with pytest.raises(FlowError):
        corner_slacks(STA_LOG, "fast")


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_smaller_in_either_order(first, second):
    slacks = {first: {"setup": 20.0, "hold": 0.3}, second: {"setup": 24.0, "hold": 0.1}}
    assert worst(slacks, "setup") == 20.0
    assert worst(slacks, "hold") == 0.1


def test_cell_count():
    verilog = """module tank_ctrl (clk);
 sky130_fd_sc_hd__dfrtp_1 \\code[0]$_DFFE_PN0P_  (.CLK(clk));
 sky130_fd_sc_hd__buf_2 place18 (.A(x));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk));
endmodule
"""
    assert cell_count(verilog) == 3
    with pytest.raises(FlowError):
        cell_count("module tank_ctrl (clk);\nendmodule\n")
