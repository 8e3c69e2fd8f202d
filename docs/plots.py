#!/usr/bin/env python3
"""Draws the datasheet's plots (docs/*.png) from the run folders of `make` (signoff sim at tt).

Generator of docs/response.png, docs/codes.png, docs/noise.png and docs/calibration.png; those files are
generated, committed with this script. Usage: python3 docs/plots.py [FOLDER [RUN]]
FOLDER is build/signoff (the `make` runs, each in ladder.sim.BENCH/) or a `signoff run`'s spec folder
(build/signoff/ladder/spec, every bench in it); RUN is the run's name printed in each title (default
sim:BENCH). Needs numpy and matplotlib.
"""
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
import filtermeas as fm  # noqa: E402

OUT = os.path.dirname(os.path.abspath(__file__))


RUN = None


def run_dir(root, bench):
    for d in (os.path.join(root, f"ladder.sim.{bench}", "spec", bench, "tt"), os.path.join(root, bench, "tt")):
        if os.path.isdir(d):
            return d
    raise SystemExit(f"plots: no run of {bench} at tt in {root} (run `make` first)")


def label(bench):
    return RUN or f"sim:{bench}"


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(fig)


def response(root):
    d = run_dir(root, "cal")
    f, g = fm.read_columns(os.path.join(d, "cal_ac_sensed.dat"))[:2]
    g = g - fm.reference_db(f, g)
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2))
    a.semilogx(f, g)
    a.set_ylim(-70, 5)
    a.axhline(-30, ls=":", c="gray")
    a.axvspan(1.4e6, 10e6, color="0.9")
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("gain (dB, re 10 kHz)")
    a.set_title(f"calibrated response, tt ({label('cal')})", fontsize=9)
    m = f <= 1.3e6
    b.plot(f[m] / 1e6, g[m])
    b.axhline(-0.5, ls=":", c="gray")
    b.set_ylim(-1.5, 0.5)
    b.set_xlabel("frequency (MHz)")
    b.set_title("passband", fontsize=9)
    for ax in (a, b):
        ax.grid(True, which="both", lw=0.3)
    save(fig, "response.png")


def codes(root):
    d = run_dir(root, "cal")
    with open(os.path.join(d, "post.log")) as fh:
        text = fh.read()
    pts = [(int(c), float(e)) for c, e in re.findall(r"code\s+(\d+) edge ([0-9.]+) MHz", text)]
    sensed = int(re.search(r"sensed_code = (\d+)", text).group(1))
    fig, a = plt.subplots(figsize=(5, 3.2))
    a.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3)
    a.axhspan(0.95, 1.05, color="0.9")
    a.plot([sensed], [dict(pts)[sensed]], "rs")
    a.set_xlabel("trim code (TEST_EN, FORCE)")
    a.set_ylabel("edge (MHz)")
    a.set_title(f"edge against code, tt; sensed code {sensed} ({label('cal')})", fontsize=9)
    a.grid(True, lw=0.3)
    save(fig, "codes.png")


def noise(root):
    d = run_dir(root, "noise")
    f, n = fm.read_columns(os.path.join(d, "noise_out.dat"))[:2]
    fig, a = plt.subplots(figsize=(5, 3.2))
    a.loglog(f, n * 1e9)
    a.axvspan(10e3, 1e6, color="0.93")
    a.set_xlabel("frequency (Hz)")
    a.set_ylabel("output noise (nV/rtHz, differential)")
    a.set_title(f"output noise, tt: {fm.integrated_noise(f, n) * 1e6:.0f} uVrms 10 kHz-1 MHz ({label('noise')})",
                fontsize=9)
    a.grid(True, which="both", lw=0.3)
    save(fig, "noise.png")


def calibration(root):
    d = run_dir(root, "cal")
    c = fm.read_columns(os.path.join(d, "cal_tran.dat"))
    t = c[0] * 1e6
    th = 0.5 * c[1].max()
    code = sum((c[7 + 2 * k] > th).astype(int) << k for k in range(5))
    fig, a = plt.subplots(figsize=(5, 3.2))
    a.plot(t, code, label="SENSED")
    a.plot(t, 31 * (c[5] > th), label="DONE (x31)", lw=0.8)
    a.plot(t, 31 * (c[3] > th), label="CAL (x31)", lw=0.8, ls="--")
    a.set_xlabel("time (us)")
    a.set_ylabel("code")
    a.set_title(f"calibration transient, tt ({label('cal')})", fontsize=9)
    a.legend(fontsize=7)
    a.grid(True, lw=0.3)
    save(fig, "calibration.png")


if __name__ == "__main__":
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff"
    RUN = sys.argv[2] if len(sys.argv) > 2 else None
    for draw in (response, codes, noise, calibration):
        draw(root)
