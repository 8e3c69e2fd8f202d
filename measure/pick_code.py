#!/usr/bin/env python3
"""pick_code: the next code for benches/sweep32.inc to sweep, and at the end the code it forces

Run inside ngspice (`shell`) in the run's folder, after each code's AC: ngspice reads no number from a
text file, so the answer goes back as pick.raw, a one-point ASCII rawfile of `code`, `final` and `best`.
"""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

CODES = range(32)
TARGET = 1e6
PREFIX = "sweep_"


def response(folder, code, prefix=PREFIX):
    """Frequencies and gain (dB) of one code."""
    d = fm.read_columns(os.path.join(folder, f"{prefix}{code}.dat"))
    return d[0], d[1]


def swept(folder, prefix=PREFIX):
    """The codes whose AC is on record."""
    found = (re.fullmatch(re.escape(prefix) + r"(\d+)\.dat", n) for n in os.listdir(folder))
    return sorted(int(m.group(1)) for m in found if m)


def edges_and_peaks(folder, codes=CODES, prefix=PREFIX):
    """{code: edge in Hz or None} and {code: last peak in dB or None}."""
    edges, peaks = {}, {}
    for c in codes:
        f, g = response(folder, c, prefix)
        edges[c], peaks[c] = fm.edge_hz(f, g), fm.last_peak_db(f, g)
    return edges, peaks


def choose(folder, prefix=PREFIX, target=TARGET):
    """The best of all 32 codes, the codes dropped by name, and the edges and last peaks."""
    edges, peaks = edges_and_peaks(folder, prefix=prefix)
    best, dropped = fm.best_code(edges, target, peaks=peaks)
    return best, dropped, edges, peaks


def usable(edge, peak):
    """A code that filtermeas.best_code keeps: an edge, and a last peak of -0.5 dB or more."""
    return (edge is not None and math.isfinite(edge) and peak is not None and math.isfinite(peak)
            and peak >= fm.PEAK_MIN_DB)


def bisect(edges, peaks, target=TARGET):
    """The next code of a bisection for the target edge, or (None, best) once it is bracketed.

    The edge falls as the code rises, so the best code is one of the two codes around the target. A swept code
    with no edge or a collapsed last peak, or edges out of order, leave the bisection to the full sweep:
    (None, None)."""
    if any(not usable(edges[c], peaks[c]) for c in edges):
        return None, None
    lo = max((c for c, e in edges.items() if e >= target), default=-1)
    hi = min((c for c, e in edges.items() if e < target), default=32)
    if lo > hi:
        return None, None
    if hi - lo > 1:
        return (lo + hi) // 2, None
    around = {c: edges[c] for c in (lo, hi) if c in edges}
    return None, fm.best_code(around, target)[0]


def next_step(folder, mode, sensed, prefix=PREFIX, target=TARGET):
    """(code, final, best): the code to sweep next (final 0), or the code to force at the end (final 1)."""
    if mode == "none":
        with open(os.path.join(folder, "sweep_skipped.dat"), "w") as fh:
            fh.write(" 0.00000000e+00  1.00000000e+00\n")
        return sensed, 1, -1
    done = swept(folder, prefix)
    if mode == "search":
        code, best = bisect(*edges_and_peaks(folder, done, prefix), target)
        if code is not None:
            return code, 0, -1
        if best is not None:
            print(f"pick_code: codes swept {done}; best code {best}")
            return best if sensed is None else sensed, 1, best
    todo = [c for c in CODES if c not in done]
    if todo:
        return todo[0], 0, -1
    best, dropped = choose(folder, prefix, target)[:2]
    print(f"pick_code: all 32 codes swept; best code {best}; dropped (no edge, or last peak under -0.5 dB) "
          f"{dropped}")
    return best if sensed is None else sensed, 1, best


def main(argv, folder="."):
    p = argparse.ArgumentParser(prog="pick_code")
    p.add_argument("mode", choices=("all", "search", "none"),
                   help="sweep all 32 codes, bisect for the code nearest 1 MHz, or sweep none")
    p.add_argument("--sensed", type=int, help="the calibration's code, forced at the end in place of the best")
    p.add_argument("--target", type=float, default=1e6, help="the edge sought, Hz (2e6 in the 2 MHz mode)")
    p.add_argument("--prefix", default="sweep_", help="the AC records' names, PREFIX<code>.dat")
    a = p.parse_args(argv)
    if a.mode == "none" and a.sensed is None:
        raise ValueError("no sweep and no sensed code: nothing to force")
    raw = os.path.join(folder, "pick.raw")
    if os.path.exists(raw):
        os.remove(raw)
    code, final, best = next_step(folder, a.mode, a.sensed, a.prefix, a.target)
    with open(raw, "w") as fh:
        fh.write("Title: pick_code\nDate: -\nPlotname: pick\nFlags: real\nNo. Variables: 3\n"
                 "No. Points: 1\nVariables:\n\t0\tcode\tvoltage\n\t1\tfinal\tvoltage\n\t2\tbest\tvoltage\n"
                 f"Values:\n 0\t{code}\n\t{final}\n\t{best}\n")


if __name__ == "__main__":
    fm.guarded(lambda: main(sys.argv[1:]))
