#!/usr/bin/env python3
"""cal_post: the cal bench's calibration, its 32-code sweep and the response at the sensed code."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402
import pick_code  # noqa: E402

CODES = pick_code.CODES
PREFIX_2MHZ = "sweep2_"
TARGET_2MHZ = 2e6
REP_HALF_LSB = 0.5     # the replica bank's FIX, 0.70 - 0.65/62, against the filter's 0.70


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
            "search_restarts": restarts, "done_us": done_up[0] * 1e6, "t_cal": cal_up[0], "t_done": done_up[0]}


def decisions(path, t_from, t_to):
    """Each decision of the search between t_from and t_to: the trial code REP and the replica's output
    CTP-CTN where CMP_CLK rises. Columns as cal.sp writes them: time and value of the replica, CMP,
    CMP_CLK and REP0..REP4."""
    d = fm.read_columns(path)
    if len(d) != 16:
        raise ValueError(f"{path}: {len(d)} columns, not the 16 of replica, CMP, CMP_CLK and REP0..REP4")
    t, ramp, clk = d[0], d[1], d[5]
    reps = [d[7 + 2 * k] for k in range(5)]
    th = 0.5 * clk.max()
    out = []
    for tc in rising(t, clk, th):
        if t_from < tc <= t_to:
            # the trial code was applied clocks before; read it just ahead of the decision
            out.append((code_at(reps, t, tc - 1e-9, th), float(np.interp(tc, t, ramp))))
    return out


def crossing_code(trials):
    """The trial code at which the replica's output crosses zero at the decision: linear between the last
    trial that read above zero and the last that read below, which bracket it closest in a binary search."""
    above = [c for c in trials if c[1] > 0]
    below = [c for c in trials if c[1] <= 0]
    if not above or not below:
        raise ValueError("no two trials bracket zero: the replica crosses outside the trial codes")
    (ca, va), (cb, vb) = above[-1], below[-1]
    if ca == cb:
        raise ValueError(f"code {ca} read both above and below zero")
    return ca + va / (va - vb) * (cb - ca)


def code_from_edge(code, edge_hz):
    """Continuous code of a 1 MHz edge from one code's edge, by the trim law t(c) = 0.70 + c*0.65/31 that
    scales every capacitor, the edge going as 1/t."""
    t = (0.70 + code * 0.65 / 31) * edge_hz / 1e6
    return (t - 0.70) * 31 / 0.65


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
    # the continuous code of a 1 MHz edge
    code_1mhz = code_of_edge(edges, sorted(c for c in CODES if edges[c] and c not in dropped), 1e6)
    if code_1mhz is not None:
        print(f"code_1mhz = {code_1mhz:.3f}")
    return code_1mhz


def code_of_edge(edges, codes, target):
    """The continuous code whose edge is target, between two neighbouring codes of the sorted list around it;
    None where no such pair was swept."""
    for a, b in zip(codes[:-1], codes[1:]):
        if b == a + 1 and edges[a] and edges[b] and edges[a] >= target > edges[b]:
            return a + (edges[a] - target) / (edges[a] - edges[b])
    return None


def response_figures(folder, record, sensed, suffix="", att_band=fm.ATT_BAND):
    """Edge, ripple, attenuation and last peak of the sensed code's AC record, printed with the mode's
    suffix ("" or "2")."""
    d = fm.read_columns(os.path.join(folder, record))
    at = fm.summary(d[0], d[1], att_band)
    if at["edge_hz"] is None:
        raise ValueError(f"the sensed code {sensed} has no edge" + (" in the 2 MHz mode" if suffix else ""))
    print(f"edge{suffix}_mhz = {at['edge_hz'] / 1e6:.5f}")
    print(f"ripple{suffix}_db = {at['ripple_db']:.4f}")
    print(f"atten{suffix}_db = {at['atten_db']:.3f}")
    print(f"last_peak{suffix}_db = {at['last_peak_db']:.4f}")
    return at


def main(folder):
    tr = transient(os.path.join(folder, "cal_tran.dat"))
    s = tr["sensed_code"]
    at = response_figures(folder, "cal_ac_sensed.dat", s)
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
        code_1mhz = code_from_edge(s, at["edge_hz"])
        print(f"note: code_1mhz {code_1mhz:.3f} from the sensed code's edge by the trim law")
    else:
        code_1mhz = sweep_figures(folder, tr)
    replica_figures(folder, tr, code_1mhz)
    mode2_figures(folder, s, sample=os.path.exists(skipped))


def mode2_figures(folder, sensed, sample):
    """The 2 MHz mode (BW2 high) at the sensed code, and at the corners its best code by bisection."""
    response_figures(folder, "cal_ac_sensed2.dat", sensed, "2", fm.ATT_BAND_2MHZ)
    if sample:
        return
    codes = pick_code.swept(folder, PREFIX_2MHZ)
    if not codes:
        raise ValueError("no AC of the 2 MHz mode's bisection on record")
    edges, peaks = pick_code.edges_and_peaks(folder, codes, PREFIX_2MHZ)
    for c in codes:
        print(f"note: 2 MHz mode, code {c:2d} edge " + (f"{edges[c] / 1e6:.4f} MHz" if edges[c] else "undefined"))
    nxt, best = pick_code.bisect(edges, peaks, TARGET_2MHZ)
    if best is None:
        if len(codes) < len(CODES):
            raise ValueError(f"the 2 MHz mode's bisection stopped short: codes {codes}, next {nxt}")
        best = pick_code.choose(folder, PREFIX_2MHZ, TARGET_2MHZ)[0]
    print(f"best2_code = {best}")
    print(f"code_error2_lsb = {sensed - best}")
    code_2mhz = code_of_edge(edges, sorted(codes), TARGET_2MHZ)
    if code_2mhz is not None:
        print(f"code_2mhz = {code_2mhz:.3f}")


def replica_figures(folder, tr, code_1mhz):
    """code_rep, the replica's crossing in the filter's codes, and its offset from the 1 MHz code."""
    trials = decisions(os.path.join(folder, "cal_replica.dat"), tr["t_cal"], tr["t_done"])
    for k, (c, v) in enumerate(trials):
        print(f"note: trial {k + 1} code {c:2d}, replica at the decision {v * 1e3:+.2f} mV")
    if len(trials) != 5:
        raise ValueError(f"{len(trials)} decisions between CAL and DONE, not 5")
    try:
        x = crossing_code(trials)
    except ValueError:
        # a search that keeps or drops every bit ends at the range's end, where no crossing lies inside
        if tr["sensed_code"] in (0, 31):
            print(f"note: the search ended at code {tr['sensed_code']}: no trials bracket the replica's "
                  "crossing, code_rep undefined")
            return
        raise
    # the replica's bank sits half an LSB below the filter's (spice/sensor.spice, FIX)
    code_rep = x - REP_HALF_LSB
    print(f"code_rep = {code_rep:.3f}")
    if code_1mhz is None:
        raise ValueError("no code of the 1 MHz edge to set code_rep against")
    print(f"code_offset_lsb = {code_rep - code_1mhz:+.3f}")


if __name__ == "__main__":
    fm.run_post(main)
