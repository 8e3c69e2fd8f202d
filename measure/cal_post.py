#!/usr/bin/env python3
"""Post script of the cal bench: reads cal_tran.dat, cal_ac_<code>.dat (the 32-code sweep, edges
only) and cal_ac_sensed.dat (the sensed code, full band) in $SIGNOFF_DIR (or the directory given) and
prints the cal figures as `name = number`.

cal_clocks counts rising clock edges after CAL rises up to and including the edge that raises DONE
(design review R4). SENSED is read when DONE rises; sensed_moves counts its changes after that.
The best code is the forced code whose edge lies nearest 1 MHz; codes without an edge are dropped by
name (R5). Exits non-zero when anything it needs is missing or unreadable.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

CODES = range(32)


def rising(t, v, th, after=-1.0):
    """Times where v crosses th upward, after `after` (linear interpolation)."""
    out = []
    for i in range(len(v) - 1):
        if v[i] < th <= v[i + 1] and t[i + 1] > after:
            out.append(t[i] + (th - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]))
    return out


def code_at(bits, t, when, th):
    """Code of the SENSED bits (LSB first) at time `when`."""
    return sum((1 << k) for k, b in enumerate(bits) if np.interp(when, t, b) > th)


def transient(path):
    d = fm.read_columns(path)
    # wrdata writes a time column before each vector
    t = d[0]
    clk, cal, done = d[1], d[3], d[5]
    bits = [d[7 + 2 * k] for k in range(5)]
    th = 0.5 * max(clk.max(), cal.max())
    cal_up = rising(t, cal, th)
    if not cal_up:
        raise ValueError("CAL never rises")
    done_up = rising(t, done, th, after=cal_up[0])
    if not done_up:
        raise ValueError("DONE never rises after CAL")
    edges = [x for x in rising(t, clk, th) if cal_up[0] < x <= done_up[0] + 1e-9]
    # SENSED is loaded by the edge that raises DONE: read it a quarter period after
    t_read = done_up[0] + 12.5e-9
    sensed = code_at(bits, t, t_read, th)
    reset_code = code_at(bits, t, cal_up[0] - 10e-9, th)
    later = t[t > t_read]
    moves = sum(1 for a, b in zip(later[:-1], later[1:])
                if code_at(bits, t, a, th) != code_at(bits, t, b, th))
    return {"cal_clocks": len(edges), "sensed_code": sensed, "reset_code": reset_code,
            "sensed_moves": moves, "done_us": done_up[0] * 1e6}


def main(folder):
    tr = transient(os.path.join(folder, "cal_tran.dat"))
    edges = {}
    for c in CODES:
        d = fm.read_columns(os.path.join(folder, f"cal_ac_{c}.dat"))
        edges[c] = fm.edge_hz(d[0], d[1])
    best, dropped = fm.best_code(edges)
    for c in dropped:
        print(f"note: code {c} has no edge (no -0.5 dB crossing before -20 dB): dropped")
    for c in CODES:
        e = edges[c]
        print(f"note: code {c:2d} edge " + (f"{e / 1e6:.4f} MHz" if e else "undefined"))
    s = tr["sensed_code"]
    d = fm.read_columns(os.path.join(folder, "cal_ac_sensed.dat"))
    at = fm.summary(d[0], d[1])
    if at["edge_hz"] is None:
        raise ValueError(f"the sensed code {s} has no edge")
    print(f"edge_mhz = {at['edge_hz'] / 1e6:.5f}")
    print(f"ripple_db = {at['ripple_db']:.4f}")
    print(f"atten_db = {at['atten_db']:.3f}")
    print(f"code_error_lsb = {s - best}")
    print(f"cal_clocks = {tr['cal_clocks']}")
    print(f"sensed_code = {s}")
    print(f"best_code = {best}")
    print(f"reset_code = {tr['reset_code']}")
    print(f"sensed_moves = {tr['sensed_moves']}")
    er = edges[tr["reset_code"]]
    if er is not None:
        print(f"edge_reset_mhz = {er / 1e6:.5f}")
    else:
        print(f"note: the reset code {tr['reset_code']} has no edge: edge_reset_mhz undefined")
    # continuous code of a 1 MHz edge (interpolated between the two codes around it): t0 for the record
    cs = sorted(c for c in CODES if edges[c])
    for a, b in zip(cs[:-1], cs[1:]):
        if b == a + 1 and edges[a] >= 1e6 > edges[b]:
            print(f"code_1mhz = {a + (edges[a] - 1e6) / (edges[a] - edges[b]):.3f}")
            break


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
    except (OSError, ValueError, KeyError) as e:
        sys.exit(f"cal_post: {e}")
