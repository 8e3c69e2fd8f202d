#!/usr/bin/env python3
"""hd3_2_post: the hd3_2 bench's harmonics and swing in the 2 MHz mode, from the last whole period."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

F_IN = 400e3
SETTLE = 10e-6      # benches/hd3_2.sp: its last period reads within 0.1 dB of a settled record's
PERIODS = 1


def main(folder):
    t, v = fm.read_columns(os.path.join(folder, "hd3_2_tran.dat"))[:2]
    if t[-1] < SETTLE + PERIODS / F_IN * 0.999:
        raise ValueError("transient shorter than the settling time plus the analysed periods")
    print(f"hd3_dbc = {fm.harmonic_dbc(t, v, F_IN, n=3, periods=PERIODS):.2f}")
    print(f"hd2_dbc = {fm.harmonic_dbc(t, v, F_IN, n=2, periods=PERIODS):.2f}")
    last = v[t >= t[-1] - PERIODS / F_IN]
    print(f"out_vpp = {np.ptp(last):.4f}")


if __name__ == "__main__":
    fm.run_post(main)
