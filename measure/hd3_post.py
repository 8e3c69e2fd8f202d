#!/usr/bin/env python3
"""hd3_post: the hd3 bench's harmonics and swing, from the last whole period of its record."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

F_IN = 200e3
SETTLE = 15e-6      # the input's raised-cosine start (benches/dut.inc) lets the filter settle by then
PERIODS = 1


def report(folder, record, f_in, settle, periods=PERIODS):
    """HD3, HD2 and the output's swing over the record's last periods."""
    t, v = fm.read_columns(os.path.join(folder, record))[:2]
    if t[-1] < settle + periods / f_in * 0.999:
        raise ValueError("transient shorter than the settling time plus the analysed periods")
    print(f"hd3_dbc = {fm.harmonic_dbc(t, v, f_in, n=3, periods=periods):.2f}")
    print(f"hd2_dbc = {fm.harmonic_dbc(t, v, f_in, n=2, periods=periods):.2f}")
    last = v[t >= t[-1] - periods / f_in]
    print(f"out_vpp = {np.ptp(last):.4f}")


def main(folder):
    report(folder, "hd3_tran.dat", F_IN, SETTLE)


if __name__ == "__main__":
    fm.run_post(main)
