#!/usr/bin/env python3
"""trim_sar as a transistor-level subcircuit of the kit's cells.

Pins are mapped by name in the order of each cell's `.subckt` line in the kit's cell SPICE, which is not
Liberty's order.
"""
import argparse
import os
import re
import sys
from collections import Counter

MODULE = "trim_sar"
# SPICE port order; a bus bit `name[i]` becomes NAMEi (index 0 = LSB)
PORTS = ("VDD VSS CLK RST_N CAL TEST_EN FORCE0 FORCE1 FORCE2 FORCE3 FORCE4 CMP "
         "TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SENSED0 SENSED1 SENSED2 SENSED3 SENSED4 "
         "REP0 REP1 REP2 REP3 REP4 RESET CMP_CLK SENSE_EN DONE").split()
RENAME = {"force_code": "FORCE"}  # `force` is a reserved word in Verilog
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# output pins of sky130_fd_sc_hd cells: the only pins that may be left unconnected
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK", "Z"}


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    """{cell: [pins in .subckt order]} from the kit's cell SPICE (continuation lines joined)."""
    cells = {}
    with open(path) as f:
        text = re.sub(r"\n\+", " ", f.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    return cells


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


_ID = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_BIT = re.compile(r"^\s*(" + _ID + r")\s*(?:\[\s*(\d+)\s*\])?\s*$")
_CONST = re.compile(r"^\s*\d*'[bBhHdDoO]")


def _signal(expr, where):
    """(name, bit or None) of a one-bit connection; constants and concatenations are refused."""
    if _CONST.match(expr):
        raise NetlistError(f"{where}: constant {expr.strip()} (tie cells should drive constants)")
    m = _BIT.match(expr)
    if not m:
        raise NetlistError(f"{where}: cannot read connection '{expr.strip()}'")
    name = m.group(1)
    if name.startswith("\\"):
        name = name[1:]
    return name, (int(m.group(2)) if m.group(2) is not None else None)


def read_netlist(path, module=MODULE):
    """Ports {name: (direction, width)}, instances [(cell, name, {pin: (net, bit)})], assigns [(lhs, rhs)]."""
    with open(path) as f:
        text = _strip_comments(f.read())
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\b(.*?)\bendmodule\b", text, flags=re.S)
    if not m:
        raise NetlistError(f"{path}: no module {module}")
    body = m.group(1)
    body = body[body.index(";") + 1:]  # drop the header's port list
    ports, insts, assigns = {}, [], []
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        if not stmt:
            continue
        head = stmt.split()[0]
        if head in ("input", "output", "inout"):
            d = re.match(r"(\w+)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(" + _ID + r")$", stmt)
            if not d:
                raise NetlistError(f"cannot read declaration '{stmt}'")
            width = abs(int(d.group(2)) - int(d.group(3))) + 1 if d.group(2) else 1
            if d.group(2) and min(int(d.group(2)), int(d.group(3))) != 0:
                raise NetlistError(f"port {d.group(4)}: bus must end at bit 0")
            ports[d.group(4).lstrip("\\")] = (d.group(1), width)
        elif head in ("wire", "reg"):
            continue
        elif head == "assign":
            a = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", stmt)
            lhs = _signal(a.group(1), "assign")
            rhs = _signal(a.group(2), "assign")
            assigns.append((lhs, rhs))
        else:
            c = re.match(r"(" + _ID + r")\s+(" + _ID + r")\s*\((.*)\)$", stmt)
            if not c:
                raise NetlistError(f"cannot read statement '{stmt[:80]}'")
            cell, inst = c.group(1), c.group(2).lstrip("\\")
            pins = {}
            for pin, expr in re.findall(r"\.(\w+)\s*\(([^()]*)\)", c.group(3)):
                if expr.strip():
                    pins[pin] = _signal(expr, f"{inst}.{pin}")
            insts.append((cell, inst, pins))
    return ports, insts, assigns


def _port_node(name, bit):
    base = RENAME.get(name, name).upper()
    return base if bit is None else f"{base}{bit}"


def _inner_node(name, bit):
    full = name if bit is None else f"{name}_{bit}"
    return "n_" + re.sub(r"[^A-Za-z0-9]+", "_", full).strip("_")


def to_spice(netlist, cells, source="", generator=""):
    ports, insts, assigns = netlist
    # the netlist's port bits must be exactly the subcircuit's signal ports
    bits = {(n, (None if w == 1 else i)) for n, (_, w) in ports.items() for i in range(w)}
    names = {_port_node(*b) for b in bits}
    want = set(PORTS) - {"VDD", "VSS"}
    if names != want:
        raise NetlistError(f"ports differ: missing {sorted(want - names)}, extra {sorted(names - want)}")

    # assign joins two nets: an inner net takes the other's node. Two ports cannot share a node: the
    # routed netlist's feedthrough (an output wired to an input, left unbuffered by the flow) becomes a
    # 0 V source, the wire itself.
    alias, wires = {}, []

    def node(sig):
        while sig in alias:
            sig = alias[sig]
        return _port_node(*sig) if sig in bits else _inner_node(*sig)

    for lhs, rhs in assigns:
        a, b = lhs, rhs
        while a in alias:
            a = alias[a]
        while b in alias:
            b = alias[b]
        if a == b:
            continue
        if a in bits and b in bits:
            wires.append((node(a), node(b)))
            continue
        if a in bits:
            a, b = b, a
        alias[a] = b

    lines, seen_inst, seen_node = [], set(), {}
    for cell, inst, pins in insts:
        if cell not in cells:
            raise NetlistError(f"{inst}: cell {cell} is not in the kit's cell SPICE")
        name = "X" + re.sub(r"[^A-Za-z0-9]+", "_", inst).strip("_")
        if name.lower() in seen_inst:
            raise NetlistError(f"instance name {name} occurs twice")
        seen_inst.add(name.lower())
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{inst}: {cell} has no pin {sorted(unknown)}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in pins:
                n = node(pins[pin])
                key = n.lower()  # ngspice node names are case-insensitive
                if seen_node.setdefault(key, pins[pin]) != pins[pin] and not n.isupper():
                    raise NetlistError(f"node {n} stands for two nets")
                nodes.append(n)
            elif pin in OUTPUT_PINS:
                nodes.append(f"nc_{name[1:]}_{pin}")
            else:
                raise NetlistError(f"{inst}: input or supply pin {pin} of {cell} is unconnected")
        lines.append(f"{name} " + " ".join(nodes) + f" {cell}")

    count = Counter(cell for cell, _, _ in insts)
    out = [f"* {MODULE}: 5-bit trim search of colter-ladder, sky130_fd_sc_hd gates",
           f"* Generated by logic/to_spice.py from {source}{' (' + generator + ')' if generator else ''}; "
           "do not edit.",
           "* Cell subcircuits are the kit's: include "
           "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
           f"* {len(insts)} cells: " + ", ".join(f"{n} {c.replace('sky130_fd_sc_hd__', '')}"
                                              for c, n in sorted(count.items())),
           ".subckt " + MODULE + " " + " ".join(PORTS)]
    out += lines
    out += [f"V{a}_{b} {a} {b} 0" for a, b in wires]
    out.append(".ends " + MODULE)
    return "\n".join(out) + "\n"


def main(argv=None):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", help="gate netlist (OpenROAD's or Yosys's write_verilog)")
    ap.add_argument("-o", "--output", required=True)
    ap.add_argument("--cells", default=kit, help="the kit's cell SPICE (default: %(default)s)")
    args = ap.parse_args(argv)
    with open(args.netlist) as f:
        first = f.readline()
    g = re.match(r"/\*\s*Generated by (Yosys \S+|OpenROAD-flow-scripts)", first)
    try:
        text = to_spice(read_netlist(args.netlist), read_cell_ports(args.cells),
                        source=os.path.relpath(args.netlist), generator=g.group(1) if g else "")
    except NetlistError as e:
        sys.exit(f"to_spice.py: {e}")
    with open(args.output, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main()
