"""Tests of logic/to_spice.py: gate netlist to the kit's cell subcircuits, pins mapped by name.

Uses a small cell file of tests/cases/ (same form as the kit's: pins in the .subckt line, continuation
lines) and, when it has been built, the real build/logic/trim_sar.v against the kit's cell SPICE.
"""
import os
import re
import sys
import tempfile

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "logic"))
import to_spice  # noqa: E402

# cells whose SPICE pin order differs from any port order a netlist would use
CELLS = os.path.join(ROOT, "tests", "cases", "cells_pin_order.spice")

HEADER = """module trim_sar(clk, rst_n, cal, test_en, force_code, cmp, trim, sensed, rep, reset, cmp_clk,
  sense_en, done);
  input clk; input rst_n; input cal; input test_en; input [4:0] force_code; input cmp;
  output [4:0] trim; output [4:0] sensed; output [4:0] rep; output reset; output cmp_clk;
  output sense_en; output done;
  wire _0_;
"""


def netlist(body, header=HEADER):
    return header + body + "\nendmodule\n"


def convert(body, header=HEADER):
    with tempfile.TemporaryDirectory() as d:
        v = os.path.join(d, "n.v")
        with open(v, "w") as f:
            f.write(netlist(body, header))
        return to_spice.to_spice(to_spice.read_netlist(v), to_spice.read_cell_ports(CELLS))


def refused(body, words, header=HEADER):
    try:
        convert(body, header)
    except to_spice.NetlistError as e:
        assert words in str(e), f"error '{e}' does not say '{words}'"
        return
    raise AssertionError(f"netlist accepted, expected an error saying '{words}'")


def instance_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_ports_in_fixed_order():
    text = convert("")
    sub = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert sub == [".subckt trim_sar " + " ".join(to_spice.PORTS)]
    assert text.rstrip().endswith(".ends trim_sar")


def test_pins_mapped_by_name_in_cell_order():
    # pins given in an order unlike the cell's; force_code becomes FORCE
    text = convert("sky130_fd_sc_hd__dfrtp_1 ff (.Q(sensed[3]), .RESET_B(rst_n), .D(_0_), .CLK(clk));\n"
                   "sky130_fd_sc_hd__mux2_1 m (.X(trim[2]), .S(test_en), .A1(force_code[2]), "
                   ".A0(sensed[2]));")
    ff, m = instance_lines(text)
    assert ff == ["Xff", "CLK", "n_0", "RST_N", "VSS", "VSS", "VDD", "VDD", "SENSED3",
                  "sky130_fd_sc_hd__dfrtp_1"]
    assert m == ["Xm", "SENSED2", "FORCE2", "TEST_EN", "VSS", "VSS", "VDD", "VDD", "TRIM2",
                 "sky130_fd_sc_hd__mux2_1"]


def test_assign_gives_inner_net_the_port_name():
    text = convert("sky130_fd_sc_hd__buf_1 b (.A(cmp), .X(_0_));\nassign done = _0_;")
    (b,) = instance_lines(text)
    assert b[1] == "CMP" and b[-2] == "DONE"


def test_unconnected_output_gets_its_own_node():
    text = convert("sky130_fd_sc_hd__buf_1 b (.A(cmp), .X());")
    (b,) = instance_lines(text)
    assert b[-2] == "nc_b_X"


def test_feedthrough_is_a_wire():
    # an output port wired to an input port: a 0 V source between the two nodes, no cell
    text = convert("assign trim[0] = force_code[0];")
    assert "VTRIM0_FORCE0 TRIM0 FORCE0 0" in text.splitlines()
    assert instance_lines(text) == []


def test_refusals():
    refused("sky130_fd_sc_hd__buf_1 b (.A(1'b1), .X(done));", "constant")
    refused("sky130_fd_sc_hd__inv_1 i (.A(cmp), .Y(done));", "not in the kit")
    refused("sky130_fd_sc_hd__buf_1 b (.X(done));", "unconnected")
    refused("sky130_fd_sc_hd__buf_1 b (.A(cmp), .X(done), .Z(_0_));", "has no pin")
    refused("", "missing ['DONE']", header=HEADER.replace("output done;", "wire done;"))


def test_built_netlist_against_kit():
    """The real synthesis result (`make logic`, which `make pytest` runs first): each instance has one node
    per kit pin, named by pin."""
    v = os.path.join(ROOT, "build", "logic", "trim_sar.v")
    kit = os.path.join(os.environ.get("PDK_ROOT", ""),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    assert os.path.isfile(v), "build/logic/trim_sar.v is missing: run make logic"
    assert os.path.isfile(kit), "the kit's cell SPICE is missing under PDK_ROOT"
    cells = to_spice.read_cell_ports(kit)
    ports, insts, assigns = to_spice.read_netlist(v)
    text = to_spice.to_spice((ports, insts, assigns), cells)
    lines = {line[0]: line for line in instance_lines(text)}
    assert len(lines) == len(insts)
    for cell, inst, pins in insts:
        line = lines["X" + re.sub(r"[^A-Za-z0-9]+", "_", inst).strip("_")]
        assert line[-1] == cell and len(line) == len(cells[cell]) + 2
        for pin, node in zip(cells[cell], line[1:-1]):
            if pin in to_spice.SUPPLY:
                assert node == to_spice.SUPPLY[pin]
