#!/usr/bin/env python3
"""hd3_2_post: the hd3_2 bench's harmonics and swing in the 2 MHz mode, from the last whole period."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402
import hd3_post  # noqa: E402

F_IN = 400e3
SETTLE = 10e-6      # benches/hd3_2.sp: its last period reads within 0.1 dB of a settled record's


def main(folder):
    hd3_post.report(folder, "hd3_2_tran.dat", F_IN, SETTLE)


if __name__ == "__main__":
    fm.run_post(main)
