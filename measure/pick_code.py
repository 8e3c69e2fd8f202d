#!/usr/bin/env python3
"""pick_code: the code of the 32-code sweep whose edge lies nearest 1 MHz.

Run inside ngspice (benches/sweep32.inc, `shell`) in the run's folder: ngspice reads no number from a text
file, so the code goes back as pick.raw, a one-point ASCII rawfile of the vector `best`."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

CODES = range(32)


def response(folder, code):
    """Frequencies and gain (dB) of one code."""
    d = fm.read_columns(os.path.join(folder, f"sweep_{code}.dat"))
    return d[0], d[1]


def edges_and_peaks(folder):
    """{code: edge in Hz or None} and {code: last peak in dB or None} over the 32 codes."""
    edges, peaks = {}, {}
    for c in CODES:
        f, g = response(folder, c)
        edges[c], peaks[c] = fm.edge_hz(f, g), fm.last_peak_db(f, g)
    return edges, peaks


def choose(folder):
    """The best code, the codes dropped by name, and the edges and last peaks."""
    edges, peaks = edges_and_peaks(folder)
    best, dropped = fm.best_code(edges, peaks=peaks)
    return best, dropped, edges, peaks


def main(folder):
    best, dropped = choose(folder)[:2]
    with open(os.path.join(folder, "pick.raw"), "w") as fh:
        fh.write("Title: pick_code\nDate: -\nPlotname: pick\nFlags: real\nNo. Variables: 1\n"
                 "No. Points: 1\nVariables:\n\t0\tbest\tvoltage\nValues:\n"
                 f" 0\t{best}\n")
    print(f"pick_code: best code {best}; dropped (no edge, or last peak under -0.5 dB) {dropped}")


if __name__ == "__main__":
    fm.run_post(main, ".")
