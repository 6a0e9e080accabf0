"""Tests of the gate netlist converter."""

import importlib.util

import pytest

from hoypix.spice import ROOT

SPEC = importlib.util.spec_from_file_location("gates", ROOT / "flow" / "gates.py")
gates = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gates)

CELLS = """* two kit cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
.ends
"""

NETLIST = """module top (in_bits,
    out_bits);
 input [1:0] in_bits;
 output [1:0] out_bits;

 wire \\counter[0].due ;
 wire _0_;

 sky130_fd_sc_hd__and2_1 \\gate[0]  (.A(in_bits[1]),
    .B(in_bits[0]),
    .X(\\counter[0].due ));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\\counter[0].due ),
    .Y(out_bits[1]));
 sky130_fd_sc_hd__inv_1 _2_ (.A(in_bits[0]),
    .Y(out_bits[0]));
 sky130_fd_sc_hd__inv_1 clkload0 (.A(in_bits[1]));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF

*NAME_MAP
*1 counter\\[0\\]\\.due
*2 in_bits[0]

*D_NET *1 0.002
*D_NET *2 0.0005
"""


def converted(**options):
    return gates.convert(NETLIST, gates.read_cells(CELLS), **options).splitlines()


def test_ports_come_lowest_bit_first_with_the_supplies_last():
    assert converted()[1] == ".subckt hoypix_logic_gates in_bits_0_ in_bits_1_ out_bits_0_ out_bits_1_ vddd vss"


def test_pins_follow_the_kit_order_with_supplies_and_open_outputs():
    lines = converted()
    assert "xgate_0_ in_bits_1_ in_bits_0_ vss vss vddd vddd counter_0__due sky130_fd_sc_hd__and2_1" in lines
    assert "xclkload0 in_bits_1_ vss vss vddd vddd unconnected_1 sky130_fd_sc_hd__inv_1" in lines


def test_only_used_and_extra_cells_are_copied():
    text = "\n".join(converted())
    assert ".subckt sky130_fd_sc_hd__buf_1" not in text
    assert "\n".join(converted(extra=["sky130_fd_sc_hd__buf_1"])).count(".subckt sky130_fd_sc_hd__") == 3


def test_wire_capacitance_is_scaled_from_picofarads():
    lines = converted(capacitance=gates.read_capacitance(SPEF))
    assert "cw0 counter_0__due vss 2e-15" in lines
    assert "cw1 in_bits_0_ vss 5e-16" in lines


def test_a_net_that_would_become_ground_is_renamed():
    assert gates.node("_0_") == "n_0_"
    assert gates.node("0") == "n0"


def test_missing_or_garbled_inputs_fail():
    with pytest.raises(gates.NetlistError):
        gates.convert(NETLIST.replace("sky130_fd_sc_hd__inv_1 _2_", "sky130_fd_sc_hd__nand9_1 _2_"),
                      gates.read_cells(CELLS))
    with pytest.raises(gates.NetlistError):
        gates.convert(NETLIST.replace("endmodule", ""), gates.read_cells(CELLS))
    with pytest.raises(gates.NetlistError):
        gates.convert(NETLIST.replace(" wire _0_;", " assign out_bits[0] = in_bits[1];"), gates.read_cells(CELLS))
    with pytest.raises(gates.NetlistError):
        gates.read_capacitance(SPEF.replace("*C_UNIT 1 PF", ""))
    with pytest.raises(gates.NetlistError):
        gates.read_cells("* no cells\n")
