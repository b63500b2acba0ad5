import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "netlist_spice.py"
CASES = ROOT / "tests" / "cases"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
sys.path.insert(0, str(SCRIPT.parent))
from netlist_spice import NetlistError, cell_ports, read_netlist, subcircuit  # noqa: E402

SMALL = (CASES / "netlist_small.v").read_text()
CELLS = cell_ports((CASES / "netlist_cells.spice").read_text())


def lines_of(text, **options):
    return subcircuit(read_netlist(text), CELLS, **options)


def test_small_netlist_known_answer():
    assert lines_of(SMALL) == [
        ".subckt small clk rst_n data_0 data_1 q_0 q_1 flag vdd vss",
        "x_1_ clk data_1 rst_n vss vss vdd vdd q_1 tcell_dff",
        "x_2_ clk _0_ rst_n vss vss vdd vdd q_0 tcell_dff",
        "x_3_ vdd data_0 vdd vss vdd vss _0_ tcell_nand2",
        "x_4_ q_0 vss vss vdd vdd flag tcell_inv",
        ".ends small",
    ]


def test_supply_names_follow_the_options():
    lines = lines_of(SMALL, supply="vlogic", ground="gnd")
    assert lines[0].endswith(" vlogic gnd")
    assert lines[4] == "x_4_ q_0 gnd gnd vlogic vlogic flag tcell_inv"


def test_continuation_lines_in_the_library():
    assert CELLS["tcell_dff"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_kit_port_order():
    ports = cell_ports(KIT_CELLS.read_text())
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__buf_2"] == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_command_writes_the_subcircuit(tmp_path):
    out = tmp_path / "small.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), "--verilog", str(CASES / "netlist_small.v"),
                             "--cells", str(CASES / "netlist_cells.spice"), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "cells = 4"
    text = out.read_text().splitlines()
    assert text[0].startswith("* small")
    assert text[1:] == lines_of(SMALL)


@pytest.mark.parametrize("old, new, message", [
    (".RESET_B(rst_n)\n  );\n  tcell_dff _2_", ");\n  tcell_dff _2_", "no connection to RESET_B"),
    ("tcell_inv _4_", "tcell_buf _4_", "not in the cell library"),
    (".B(1'h1)", ".B(1'hx)", "unknown or floating"),
    ("assign q[0] = \\state[0] ;", "assign q[0] = rst_n;", "are one net"),
    ("assign q[0] = \\state[0] ;", "assign q[0] = 1'h0;", "tied to a constant"),
    (".D(data[1])", ".D(data[2])", "outside its declaration"),
    (".Y(flag)", ".Y(flag), .Z(flag)", "pins the cell lacks"),
    ("wire _0_;", "", "not declared"),
    ("endmodule", "", "ends early"),
    ("  tcell_inv _4_ (", "  tcell_inv _4_ ((", "expected '.'"),
    ("tcell_dff _2_", "tcell_dff 2", "expected a name"),
])
def test_broken_netlists_fail(old, new, message):
    assert old in SMALL
    with pytest.raises(NetlistError, match=message):
        lines_of(SMALL.replace(old, new))


def test_two_modules_fail():
    with pytest.raises(NetlistError, match="one flat module"):
        lines_of(SMALL + SMALL.replace("module small", "module other"))


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--verilog", str(tmp_path / "none.v"),
                             "--cells", str(CASES / "netlist_cells.spice"), "--out", str(tmp_path / "x.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.spice").exists()


def test_empty_library_fails():
    with pytest.raises(NetlistError, match="no .subckt"):
        cell_ports("* nothing here\n")
