import sys
from pathlib import Path

import pytest

from kowhai.flow import leakage_power, route_violations, worst

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from spice import convert, node  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 2.
"""
MARKERS = """\
violation type: Short
    srcs: net1 net2
violation type: Metal Spacing
    srcs: net3
"""
POWER = """\
Group                  Internal  Switching    Leakage      Total
----------------------------------------------------------------
Sequential             2.58e-06   3.15e-08   1.31e-06   3.92e-06  50.9%
Total                  3.00e-06   1.00e-06   4.00e-06   8.00e-06 100.0%
"""
PINS = {"sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
        "sky130_fd_sc_hd__dfrtn_1": ["CLK_N", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}
VERILOG = """\
module top(clk, a, q);
  input clk;
  wire clk;
  input [1:0] a;
  wire [1:0] a;
  output q;
  wire q;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[1]),
    .B(a[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtn_1 \\q$_DFF_ (
    .CLK_N(clk),
    .D(_0_),
    .Q(q),
    .RESET_B(a[0])
  );
endmodule
"""


def test_route_violations_take_the_last_count():
    assert route_violations(ROUTE_LOG, MARKERS) == 2
    assert route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


@pytest.mark.parametrize("log, markers", [("", ""), (ROUTE_LOG, ""), ("Number of violations = 2\n", MARKERS)])
def test_route_violations_missing_or_disagreeing_fail(log, markers):
    with pytest.raises(ValueError):
        route_violations(log, markers)


def test_leakage_is_the_third_column():
    assert leakage_power(POWER) == pytest.approx(4.0e-6)


@pytest.mark.parametrize("text", ["", POWER.replace("4.00e-06   8.00e-06", "x   8.00e-06"),
                                  POWER.replace("8.00e-06", "9.00e-06"), POWER + POWER.splitlines()[-1] + "\n"])
def test_missing_or_garbled_power_fails(text):
    with pytest.raises(ValueError):
        leakage_power(text)


def test_worst_is_the_smaller_in_both_orders():
    assert worst({"slow": {"hold": 0.8}, "fast": {"hold": 0.1}}, "hold") == 0.1
    assert worst({"slow": {"hold": 0.1}, "fast": {"hold": 0.8}}, "hold") == 0.1
    with pytest.raises(ValueError):
        worst({}, "hold")


ISOLATED = VERILOG.replace("  wire _0_;", "  wire _0_;\n  wire [1:0] b;").replace(
    "endmodule", """  \\hold$top.u_hold  u_hold (
    .d(a),
    .y(b)
  );
endmodule

module \\hold$top.u_hold (d, y);
  input [1:0] d;
  wire [1:0] d;
  output [1:0] y;
  wire [1:0] y;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(d[0]),
    .B(d[1]),
    .Y(y[1])
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(d[1]),
    .B(d[0]),
    .Y(y[0])
  );
endmodule""")


def test_netlist_pins_in_kit_order_with_supplies():
    lines, count = convert(VERILOG, "top", PINS)
    assert count == 2
    assert lines[0] == ".subckt top_cells clk a_1 a_0 q vdd vdd_on vss"
    assert lines[1] == "x_1_ a_1 a_0 vss vss vdd vdd _0_ sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "xq__dff_ clk _0_ a_0 vss vss vdd vdd q sky130_fd_sc_hd__dfrtn_1"
    assert lines[-1] == ".ends top_cells"


def test_always_on_module_takes_the_other_rail():
    lines, count = convert(ISOLATED, "top", PINS, ["hold"])
    assert count == 5
    assert "xu_hold a_1 a_0 b_1 b_0 vdd_on vdd_on vss hold_top_u_hold_cells" in lines
    assert ".subckt hold_top_u_hold_cells d_1 d_0 y_1 y_0 vdd vdd_on vss" in lines
    lines, _ = convert(ISOLATED, "top", PINS)
    assert "xu_hold a_1 a_0 b_1 b_0 vdd vdd_on vss hold_top_u_hold_cells" in lines


@pytest.mark.parametrize("text", ["", VERILOG.replace("nand2_1", "nand9_1"), VERILOG.replace(".Y(_0_)", ".Y(_0_),\n    .Z(x)"),
                                  VERILOG.replace("  wire _0_;", "  assign q = clk;"),
                                  VERILOG.replace(".B(a[0])", ".B(1'b0)"), ISOLATED.replace(".d(a)", ".d(clk)")])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        convert(text, "top", PINS)


def test_supply_names_are_refused():
    with pytest.raises(ValueError):
        node("vdd")
