"""Tests of logic/routed_netlist.py: the flow's physical cells dropped, every logic cell kept."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "logic"))
import routed_netlist  # noqa: E402

with open(os.path.join(ROOT, "tests", "cases", "routed_netlist_physical_cells.v")) as fh:
    NETLIST = fh.read()


def test_physical_cells_dropped():
    text, dropped = routed_netlist.drop_physical(NETLIST)
    assert dict(dropped) == {"sky130_fd_sc_hd__tapvpwrvgnd_1": 1, "sky130_fd_sc_hd__fill_8": 1,
                             "sky130_fd_sc_hd__decap_4": 1, "sky130_fd_sc_hd__diode_2": 1}
    for name in ("TAP_1", "FILLER_0_1", "FILLER_0_2", "ANTENNA_1"):
        assert name not in text


def test_logic_cells_kept_whole():
    text, _ = routed_netlist.drop_physical(NETLIST)
    assert "sky130_fd_sc_hd__dfrtp_1 \\q$_DFF_PN0_  (.CLK(clk),\n    .D(d)," in text
    assert "sky130_fd_sc_hd__clkdlybuf4s15_1 hold1 (.A(\\x[0] ),\n    .X(q));" in text
    assert text.rstrip().endswith("endmodule")
