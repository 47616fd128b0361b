import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("netlist_spice", ROOT / "logic" / "netlist_spice.py")
netlist_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_spice)

CELLS = """\
.SUBCKT inv Y A VDD VSS
.ends
.subckt nand2 Y A
+ B VDD VSS
.ends
.subckt tiehi L_HI VDD VSS
.ends
"""

VERILOG = """\
module top(a, b, y, z);
  input [1:0] a;
  input b;
  output [1:0] y;
  output z;
  wire _0_;
  wire \\n[3] ;
  nand2 _1_ (.A(a[1]), .B(b), .Y(_0_));
  inv _2_ (.A(_0_), .Y(\\n[3] ));
  inv _3_ (.A(\\n[3] ), .Y(y[0]));
  tiehi _4_ (.L_HI(y[1]));
  assign z = _0_;
endmodule
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return netlist_spice.read_cell_pins(path)


def convert(text, cells):
    return netlist_spice.convert(netlist_spice.parse(text, "top"), cells, "top.v")


# pins and ports

def test_cell_pins_follow_continuation_lines(cells):
    assert cells["nand2"] == ["Y", "A", "B", "VDD", "VSS"]
    assert cells["inv"] == ["Y", "A", "VDD", "VSS"]


def test_ports_are_listed_bit_by_bit_lowest_first(cells):
    subckt = convert(VERILOG, cells).splitlines()[2]
    assert subckt == ".subckt top a_0 a_1 b y_0 y_1 z vddd vssd"


# instances

def test_pins_are_connected_in_the_library_order(cells):
    lines = convert(VERILOG, cells).splitlines()
    assert "x_1_ z a_1 b vddd vssd nand2" in lines
    assert "x_4_ y_1 vddd vssd tiehi" in lines


def test_an_assigned_port_takes_over_the_internal_net(cells):
    lines = convert(VERILOG, cells).splitlines()
    assert "x_2_ n_3 z vddd vssd inv" in lines
    assert "x_3_ y_0 n_3 vddd vssd inv" in lines


# faults

def test_a_constant_on_a_pin_fails(cells):
    text = VERILOG.replace(".B(b)", ".B(1'b0)")
    with pytest.raises(netlist_spice.NetlistError, match="constant"):
        convert(text, cells)


def test_a_cell_missing_from_the_library_fails(cells):
    text = VERILOG.replace("inv _3_", "buf _3_")
    with pytest.raises(netlist_spice.NetlistError, match="not in the SPICE library"):
        convert(text, cells)


def test_two_joined_ports_fail(cells):
    text = VERILOG.replace("assign z = _0_;", "assign z = b;")
    with pytest.raises(netlist_spice.NetlistError, match="joined"):
        convert(text, cells)


def test_a_truncated_netlist_fails(cells):
    with pytest.raises(netlist_spice.NetlistError):
        convert(VERILOG[:VERILOG.index("inv _3_") + 20], cells)


# wire loads

def test_every_net_gets_a_wire_load_by_its_pin_count(cells):
    lines = convert(VERILOG, cells).splitlines()
    assert "cw_z z vssd 2.5f" in lines
    assert "cw_a_0 a_0 vssd 1.5f" in lines
    assert not any(line.startswith("cw_vddd") or line.startswith("cw_vssd") for line in lines)


# a module of the netlist on the switched supply

HIERARCHY = """\
module top(a, b, y);
  input [1:0] a;
  input b;
  output [1:0] y;
  wire _0_;
  inv _1_ (.A(b), .Y(_0_));
  pair core (.d({ a[0], _0_ }), .q(y));
endmodule

module pair(d, q);
  input [1:0] d;
  output [1:0] q;
  inv _1_ (.A(d[0]), .Y(q[0]));
  inv _2_ (.A(d[1]), .Y(q[1]));
endmodule
"""


def convert_hierarchy(text, cells, switched=("pair",)):
    modules = netlist_spice.parse_modules(text)
    return netlist_spice.convert(modules["top"], cells, "top.v", modules, switched)


def test_a_switched_module_gets_its_own_subcircuit_on_vdds(cells):
    lines = convert_hierarchy(HIERARCHY, cells).splitlines()
    assert ".subckt pair d_0 d_1 q_0 q_1 vddd vssd" in lines
    assert ".subckt top a_0 a_1 b y_0 y_1 vddd vssd vdds" in lines
    assert "xcore _0_ a_0 y_0 y_1 vdds vssd pair" in lines
    assert lines.index(".ends pair") < lines.index(".subckt top a_0 a_1 b y_0 y_1 vddd vssd vdds")


def test_a_module_not_switched_stays_on_vddd(cells):
    lines = convert_hierarchy(HIERARCHY, cells, switched=()).splitlines()
    assert ".subckt top a_0 a_1 b y_0 y_1 vddd vssd" in lines
    assert "xcore _0_ a_0 y_0 y_1 vddd vssd pair" in lines


def test_a_switched_module_that_is_not_instantiated_fails(cells):
    with pytest.raises(netlist_spice.NetlistError, match="not instantiated"):
        convert_hierarchy(HIERARCHY, cells, switched=("pear",))


def test_a_module_port_of_the_wrong_width_fails(cells):
    text = HIERARCHY.replace(".d({ a[0], _0_ })", ".d(_0_)")
    with pytest.raises(netlist_spice.NetlistError, match="1 bits for a port of 2"):
        convert_hierarchy(text, cells)
