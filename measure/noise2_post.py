#!/usr/bin/env python3
"""noise2_post: the noise2 bench's output noise in the 2 MHz mode, 10 kHz to 2 MHz."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

BAND = (10e3, 2e6)


def main(folder):
    f, d = fm.read_columns(os.path.join(folder, "noise2_out.dat"))[:2]
    print(f"out_uvrms = {fm.integrated_noise(f, d, band=BAND) * 1e6:.2f}")


if __name__ == "__main__":
    fm.run_post(main)
