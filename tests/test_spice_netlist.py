"""Tests of the gate-level Verilog to SPICE conversion."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import spice_netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic_gates.v"
LIBRARY = """* two cells in the kit's pin order
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def test_cells_follow_the_library_pin_order():
    text, count = spice_netlist.convert(CASE.read_text(), LIBRARY)
    lines = text.splitlines()
    assert count == 2
    assert lines[0] == ".subckt pair clk d_1 d_0 q vdd vss"
    assert "x_1_ _0_ d_0 d_1 vdd vss sg13g2_nand2_1" in lines
    assert "xstage_reg q clk _0_ vdd vdd vss sg13g2_dfrbpq_1" in lines
    assert lines[-1] == ".ends pair"


def test_swapped_inputs_stay_swapped():
    verilog = CASE.read_text().replace(".A(d[0])", ".A(d[9])").replace(".B(d[1])", ".B(d[0])").replace(".A(d[9])", ".A(d[1])")
    text, _ = spice_netlist.convert(verilog, LIBRARY)
    assert "x_1_ _0_ d_1 d_0 vdd vss sg13g2_nand2_1" in text.splitlines()


def test_constant_low_goes_to_vss():
    text, _ = spice_netlist.convert(CASE.read_text().replace("1'h1", "1'h0"), LIBRARY)
    assert "xstage_reg q clk _0_ vss vdd vss sg13g2_dfrbpq_1" in text.splitlines()


def test_cell_missing_from_the_library_fails():
    with pytest.raises(spice_netlist.NetlistError, match="not in the library"):
        spice_netlist.convert(CASE.read_text().replace("sg13g2_nand2_1", "sg13g2_nand3_1"), LIBRARY)


def test_open_pin_fails():
    with pytest.raises(spice_netlist.NetlistError, match="open"):
        spice_netlist.convert(CASE.read_text().replace("    .B(d[1]),\n", ""), LIBRARY)


def test_assign_fails():
    verilog = CASE.read_text().replace("endmodule", "  assign q = _0_;\nendmodule")
    with pytest.raises(spice_netlist.NetlistError, match="assign"):
        spice_netlist.convert(verilog, LIBRARY)


def test_garbled_net_fails():
    with pytest.raises(spice_netlist.NetlistError, match="cannot read the net"):
        spice_netlist.convert(CASE.read_text().replace(".D(_0_)", ".D({_0_, q})"), LIBRARY)


def test_empty_library_fails():
    with pytest.raises(spice_netlist.NetlistError, match="no .subckt"):
        spice_netlist.convert(CASE.read_text(), "* nothing\n")


def test_missing_netlist_file_exits(tmp_path):
    with pytest.raises(SystemExit, match="spice_netlist"):
        spice_netlist.main([str(tmp_path / "absent.v"), "--cells", str(CASE), "--out", str(tmp_path / "out.spice")])


GATED = ROOT / "tests" / "cases" / "logic_gated.v"
GATED_LIBRARY = LIBRARY + """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
"""


def test_cosimulation_keeps_the_clock_up_to_its_gate():
    text, count = spice_netlist.cosimulation(GATED.read_text(), GATED_LIBRARY, "/run/gated.vvp")
    lines = text.splitlines()
    kept = sorted(line.split()[0] for line in lines if line.startswith("x"))
    assert kept == ["xfeedback", "xgate", "xstop", "xtoggle"]
    assert count == 4
    assert "xtoggle half clk half_n en vdd vss sg13g2_dfrbpq_1" in lines
    assert "xstop ready_n ready vdd vss sg13g2_inv_1" in lines
    assert "abridge [clk en] [clk_d en_d] gated_adc" in lines
    assert "adigital [clk_d en_d] [ready_d] gated_rtl" in lines
    assert "aoutput [ready_d] [ready] gated_dac" in lines
    assert '.model gated_rtl d_cosim simulation="ivlng" sim_args=["/run/gated.vvp"] delay=1p' in lines


def test_cosimulation_without_a_clocked_cell_fails():
    verilog = GATED.read_text().replace(".CLK(clk)", ".CLK(en)")
    with pytest.raises(spice_netlist.NetlistError, match="no cell"):
        spice_netlist.cosimulation(verilog, GATED_LIBRARY, "/run/gated.vvp")


def test_cosimulation_refuses_a_clocked_cell_on_an_output():
    # A counter clocked straight from clk would drive ready against the RTL's own output
    verilog = GATED.read_text().replace(".CLK(gated_clk)", ".CLK(clk)")
    with pytest.raises(spice_netlist.NetlistError, match="drive its outputs ready"):
        spice_netlist.cosimulation(verilog, GATED_LIBRARY, "/run/gated.vvp")


def test_cosimulation_needs_its_compiled_rtl(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        spice_netlist.main([str(GATED), "--cells", str(CASE), "--out", str(tmp_path / "out.spice"),
                            "--cosim", str(tmp_path / "absent.vvp")])


def test_clock_load_keeps_the_same_cells_and_holds_ready_high():
    load, count = spice_netlist.clock_load(GATED.read_text(), GATED_LIBRARY)
    cosim, _ = spice_netlist.cosimulation(GATED.read_text(), GATED_LIBRARY, "/run/gated.vvp")
    cells = [line for line in cosim.splitlines() if line.startswith("x")]
    lines = load.splitlines()
    assert count == 4
    assert [line for line in lines if line.startswith("x")] == cells
    assert "rhold_ready ready vdd 1meg" in lines
    assert not any(line.startswith(("a", ".model")) for line in lines)
    assert lines[0] == ".subckt gated clk en ready vdd vss" and lines[-1] == ".ends gated"


def test_clock_load_without_a_clocked_cell_fails():
    verilog = GATED.read_text().replace(".CLK(clk)", ".CLK(en)")
    with pytest.raises(spice_netlist.NetlistError, match="no cell"):
        spice_netlist.clock_load(verilog, GATED_LIBRARY)


def test_cosim_and_load_views_exclude_each_other(tmp_path):
    with pytest.raises(SystemExit):
        spice_netlist.main([str(GATED), "--cells", str(CASE), "--out", str(tmp_path / "out.spice"),
                            "--cosim", str(tmp_path / "gated.vvp"), "--load"])
