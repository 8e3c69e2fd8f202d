#!/usr/bin/env python3
"""noise_post: the noise bench's output noise, and one runit's noise against 4kTR."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filtermeas as fm  # noqa: E402

K_B = 1.380649e-23


def main(folder):
    f, d = fm.read_columns(os.path.join(folder, "noise_out.dat"))[:2]
    print(f"out_uvrms = {fm.integrated_noise(f, d) * 1e6:.2f}")
    # one runit: its density against 4kTR at the corner's temperature
    cols = fm.read_columns(os.path.join(folder, "noise_runit.dat"))
    r, dens = float(cols[1][0]), float(cols[3][0])
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    ideal = (4 * K_B * temp_k * r) ** 0.5
    print(f"runit_kohm = {r / 1e3:.3f}")
    print(f"runit_noise_ratio = {dens / ideal:.4f}")


if __name__ == "__main__":
    fm.run_post(main)
