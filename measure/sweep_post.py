#!/usr/bin/env python3
"""sweep_post: the sweep bench's best code and its response."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

CODES = range(32)


def response(folder, c):
    """One code's two sweeps joined into one ascending record (frequency, gain in dB)."""
    lo = fm.read_columns(os.path.join(folder, f"sweep_lo_{c}.dat"))
    hi = fm.read_columns(os.path.join(folder, f"sweep_hi_{c}.dat"))
    f = np.concatenate((lo[0], hi[0]))
    g = np.concatenate((lo[1], hi[1]))
    f, i = np.unique(f, return_index=True)
    return f, g[i]


def figures(f, g):
    """edge, ripple and last peak of one code (the sweep stops at 3 MHz: no attenuation)."""
    e = fm.edge_hz(f, g)
    return {"edge_hz": e, "ripple_db": fm.ripple_db(f, g, e), "last_peak_db": fm.last_peak_db(f, g)}


def target_hz(folder):
    """The edge sought: 1 MHz, or 2 MHz where the deck ran the 2 MHz mode (sweep_target.txt)."""
    with open(os.path.join(folder, "sweep_target.txt")) as fh:
        t = float(fh.read().split()[0])
    if t not in (1e6, 2e6):
        raise ValueError(f"sweep_target.txt holds {t}, neither 1 nor 2 MHz")
    return t


def main(folder):
    target = target_hz(folder)
    name = f"code_{target / 1e6:.0f}mhz"
    at = {c: figures(*response(folder, c)) for c in CODES}
    edges = {c: at[c]["edge_hz"] for c in CODES}
    peaks = {c: at[c]["last_peak_db"] for c in CODES}
    for c in CODES:
        e, p = edges[c], peaks[c]
        print(f"note: code {c:2d} edge " + (f"{e / 1e6:.4f} MHz" if e else "undefined")
              + (f", last peak {p:+.3f} dB" if p is not None else ""))
    best, dropped = fm.best_code(edges, target, peaks=peaks)
    for c in dropped:
        why = "no edge" if edges[c] is None else "last peak under -0.5 dB"
        print(f"note: code {c} dropped ({why})")
    s = at[best]
    print(f"best_code = {best}")
    print(f"edge_mhz = {s['edge_hz'] / 1e6:.5f}")
    print(f"edge_err_pct = {100 * (s['edge_hz'] - target) / target:.3f}")
    print(f"ripple_db = {s['ripple_db']:.4f}")
    print(f"last_peak_db = {s['last_peak_db']:.4f}")
    # continuous code of the target edge, between the two kept neighbour codes around it
    kept = sorted(c for c in CODES if c not in dropped)
    for a, b in zip(kept[:-1], kept[1:]):
        if b == a + 1 and edges[a] >= target > edges[b]:
            print(f"{name} = {a + (edges[a] - target) / (edges[a] - edges[b]):.3f}")
            break
    else:
        print(f"note: no two neighbour codes bracket the target edge: {name} undefined")


if __name__ == "__main__":
    fm.run_post(main)
