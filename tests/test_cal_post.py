"""pytest of measure/cal_post.py on records whose answer is known: a synthetic clock, CAL, DONE and SENSED
record laid out as ngspice's wrdata writes it, and the coarse sweep that the cal bench uses for its edges."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
sys.path.insert(0, os.path.dirname(__file__))
import cal_post  # noqa: E402
import filtermeas as fm  # noqa: E402
import lc_prototype as lc  # noqa: E402

VDD = 1.8
T_CAL = 260e-9          # CAL rises between clock edges (edges at 25 ns + k * 50 ns)
N_CLOCKS = 62           # DONE rises on the 62nd rising edge after CAL


def record(tmp_path, sensed=11, reset_code=12, move_after=None):
    """Write cal_tran.dat: time and value pairs of clk cal done sensed0..4, 0.1 ns grid."""
    t = np.arange(0, 3.8e-6, 0.1e-9)
    phase = np.mod(t - 25e-9, 50e-9)
    clk = np.where((t >= 25e-9) & (phase < 25e-9), VDD, 0.0)
    cal = np.where(t >= T_CAL, VDD, 0.0)
    t_done = 25e-9 + 50e-9 * (np.ceil((T_CAL - 25e-9) / 50e-9) + N_CLOCKS - 1)
    done = np.where(t >= t_done + 0.3e-9, VDD, 0.0)
    code = np.where(t >= t_done + 0.3e-9, sensed, reset_code)
    if move_after is not None:
        code = np.where(t >= move_after, sensed + 1, code)
    bits = [np.where((code >> k) & 1, VDD, 0.0) for k in range(5)]
    cols = []
    for v in [clk, cal, done] + bits:
        cols += [t, v]
    np.savetxt(tmp_path / "cal_tran.dat", np.column_stack(cols))
    return tmp_path / "cal_tran.dat"


def test_clocks_and_codes(tmp_path):
    r = cal_post.transient(str(record(tmp_path)))
    assert r["cal_clocks"] == N_CLOCKS
    assert r["sensed_code"] == 11
    assert r["reset_code"] == 12
    assert r["sensed_moves"] == 0


def test_sensed_moving_after_done_is_counted(tmp_path):
    r = cal_post.transient(str(record(tmp_path, move_after=3.6e-6)))
    assert r["sensed_moves"] == 1


def test_no_done_is_an_error(tmp_path):
    path = record(tmp_path)
    d = np.loadtxt(path)
    d[:, 5] = 0.0                      # DONE never rises
    np.savetxt(path, d)
    with pytest.raises(ValueError):
        cal_post.transient(str(path))


def test_coarse_sweep_edge_matches_fine():
    """The 32-code sweep runs 100 points a decade from 10 kHz to 5 MHz: its edge of the LC prototype lies
    within 0.05 % of the fine sweep's, far inside the 2.1 % between neighbour codes."""
    n = int(round(np.log10(5e6 / 1e4) * 100)) + 1
    f = np.logspace(4, np.log10(5e6), n)
    coarse = fm.edge_hz(f, lc.gain_db(f))
    assert coarse == pytest.approx(0.99977e6, rel=5e-4)
