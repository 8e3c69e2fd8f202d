#!/usr/bin/env python3
"""cal_post: the cal bench's calibration, its 32-code sweep and the response at the sensed code."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402
import pick_code  # noqa: E402

CODES = pick_code.CODES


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


def falling(t, v, th, after=-1.0):
    return rising(t, -np.asarray(v), -th, after)


def transient(path):
    d = fm.read_columns(path)
    # wrdata writes a time column before each vector
    t = d[0]
    clk, cal, done, sense_en = d[1], d[3], d[5], d[7]
    bits = [d[9 + 2 * k] for k in range(5)]
    th = 0.5 * max(clk.max(), cal.max())
    cal_up = rising(t, cal, th)
    if not cal_up:
        raise ValueError("CAL never rises")
    done_up = rising(t, done, th, after=cal_up[0])
    if not done_up:
        raise ValueError("DONE never rises after CAL")
    # cal_clocks: the rising clock edges after CAL rises, up to the one that raises DONE (design review R4)
    edges = [x for x in rising(t, clk, th) if cal_up[0] < x <= done_up[0] + 1e-9]
    # SENSED is loaded by the edge that raises DONE: read it a quarter period after
    t_read = done_up[0] + 12.5e-9
    sensed = code_at(bits, t, t_read, th)
    reset_code = code_at(bits, t, cal_up[0] - 10e-9, th)
    # search_restarts: DONE falling and SENSE_EN rising after DONE (F6: a search that starts again would
    # change SENSED only 62 clocks later)
    restarts = len(falling(t, done, th, after=done_up[0])) + len(rising(t, sense_en, th, after=done_up[0]))
    return {"cal_clocks": len(edges), "sensed_code": sensed, "reset_code": reset_code,
            "search_restarts": restarts, "done_us": done_up[0] * 1e6}


def sweep_figures(folder, tr):
    """The 32-code sweep's figures: best code, code error, edge before calibration, code of 1 MHz."""
    best, dropped, edges, peaks = pick_code.choose(folder)
    for c in dropped:
        print(f"note: code {c} dropped: no edge, or its last peak under -0.5 dB")
    for c in CODES:
        e, p = edges[c], peaks[c]
        print(f"note: code {c:2d} edge " + (f"{e / 1e6:.4f} MHz" if e else "undefined")
              + (f", last peak {p:.3f} dB" if p is not None else ""))
    print(f"code_error_lsb = {tr['sensed_code'] - best}")
    print(f"best_code = {best}")
    er = edges[tr["reset_code"]]
    if er is not None:
        print(f"edge_reset_mhz = {er / 1e6:.5f}")
    else:
        print(f"note: the reset code {tr['reset_code']} has no edge: edge_reset_mhz undefined")
    # the continuous code of a 1 MHz edge, between the two codes around it
    cs = sorted(c for c in CODES if edges[c] and c not in dropped)
    for a, b in zip(cs[:-1], cs[1:]):
        if b == a + 1 and edges[a] >= 1e6 > edges[b]:
            print(f"code_1mhz = {a + (edges[a] - 1e6) / (edges[a] - edges[b]):.3f}")
            break


def main(folder):
    tr = transient(os.path.join(folder, "cal_tran.dat"))
    s = tr["sensed_code"]
    d = fm.read_columns(os.path.join(folder, "cal_ac_sensed.dat"))
    at = fm.summary(d[0], d[1])
    if at["edge_hz"] is None:
        raise ValueError(f"the sensed code {s} has no edge")
    print(f"edge_mhz = {at['edge_hz'] / 1e6:.5f}")
    print(f"ripple_db = {at['ripple_db']:.4f}")
    print(f"atten_db = {at['atten_db']:.3f}")
    print(f"last_peak_db = {at['last_peak_db']:.4f}")
    print(f"cal_clocks = {tr['cal_clocks']}")
    print(f"sensed_code = {s}")
    print(f"reset_code = {tr['reset_code']}")
    print(f"search_restarts = {tr['search_restarts']}")
    # a mismatch sample skips the sweep (benches/sweep32.inc) and says so in sweep_skipped.dat
    skipped = os.path.join(folder, "sweep_skipped.dat")
    if os.path.exists(skipped):
        if fm.read_columns(skipped)[1][0] != 1:
            raise ValueError("sweep_skipped.dat does not hold the mismatch flag")
        print("note: mismatch sample: no 32-code sweep (cal_code is judged at the corners)")
    else:
        sweep_figures(folder, tr)


if __name__ == "__main__":
    fm.run_post(main)
