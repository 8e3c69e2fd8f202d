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
T_CAL = 100e-9          # CAL rises half a period from the clock edges (25 ns + k * 50 ns)
N_CLOCKS = 62           # DONE rises on the 62nd rising edge after CAL


def record(tmp_path, sensed=11, reset_code=12, restart=False):
    """Write cal_tran.dat: time and value pairs of clk cal done sense_en sensed0..4, 0.1 ns grid; with
    restart, a second search starts on the clock edge after DONE."""
    t = np.arange(0, 3.275e-6, 0.1e-9)
    phase = np.mod(t - 25e-9, 50e-9)
    clk = np.where((t >= 25e-9) & (phase < 25e-9), VDD, 0.0)
    cal = np.where(t >= T_CAL, VDD, 0.0)
    t_done = 25e-9 + 50e-9 * (np.ceil((T_CAL - 25e-9) / 50e-9) + N_CLOCKS - 1)
    t_start = 25e-9 + 50e-9 * (np.ceil((T_CAL - 25e-9) / 50e-9) + 2)
    done = np.where(t >= t_done + 0.3e-9, VDD, 0.0)
    sense_en = np.where((t >= t_start + 0.3e-9) & (t < t_done + 0.3e-9), VDD, 0.0)
    if restart:
        again = t >= t_done + 50e-9 + 0.3e-9
        done = np.where(again, 0.0, done)
        sense_en = np.where(again, VDD, sense_en)
    code = np.where(t >= t_done + 0.3e-9, sensed, reset_code)
    bits = [np.where((code >> k) & 1, VDD, 0.0) for k in range(5)]
    cols = []
    for v in [clk, cal, done, sense_en] + bits:
        cols += [t, v]
    np.savetxt(tmp_path / "cal_tran.dat", np.column_stack(cols))
    return tmp_path / "cal_tran.dat"


def test_clocks_and_codes(tmp_path):
    r = cal_post.transient(str(record(tmp_path)))
    assert r["cal_clocks"] == N_CLOCKS
    assert r["sensed_code"] == 11
    assert r["reset_code"] == 12
    assert r["search_restarts"] == 0


def test_search_starting_again_after_done_is_counted(tmp_path):
    r = cal_post.transient(str(record(tmp_path, restart=True)))
    assert r["search_restarts"] == 2    # DONE falls and SENSE_EN rises


def test_no_done_is_an_error(tmp_path):
    path = record(tmp_path)
    d = np.loadtxt(path)
    d[:, 5] = 0.0                      # DONE never rises
    np.savetxt(path, d)
    with pytest.raises(ValueError):
        cal_post.transient(str(path))


def sweep32_grid():
    """The grid of benches/sweep32.inc: ac dec 100 10k 2.5meg."""
    n = int(round(np.log10(2.5e6 / 1e4) * 100)) + 1
    return np.logspace(4, np.log10(2.5e6), n)


def test_coarse_sweep_edge_matches_fine():
    """The 32-code sweep's edge of the LC prototype lies within 0.05 % of the fine sweep's, far inside
    the 2.1 % between neighbour codes."""
    f = sweep32_grid()
    coarse = fm.edge_hz(f, lc.gain_db(f))
    assert coarse == pytest.approx(0.99977e6, rel=5e-4)


@pytest.mark.parametrize("scale", [0.52, 0.75, 1.0, 1.4, 1.95])
def test_sweep_band_covers_every_code(scale):
    """From the lowest edge (ss_hot, code 31: about 0.53 MHz) to the highest (ss_cold, code 0: about
    1.9 MHz), the band reaches each one's -20 dB point and gives the fine sweep's edge."""
    f = sweep32_grid()
    fine = lc.sweep(1e3, 20e6, 2000)
    assert fm.edge_hz(f, lc.gain_db(f, scale)) == pytest.approx(fm.edge_hz(fine, lc.gain_db(fine, scale)),
                                                                rel=5e-4)


def prototype_codes(folder, best):
    """A sweep_c.dat writer: the prototype scaled so that code `best`'s edge lies nearest 1 MHz."""
    f = sweep32_grid()

    def write(c):
        np.savetxt(folder / f"sweep_{c}.dat", np.column_stack((f, lc.gain_db(f, 1.0 + 0.021 * (best - c)))))
    return write


def answer(folder):
    """code, final, best of pick.raw."""
    return [int(v) for v in (folder / "pick.raw").read_text().split("Values:")[1].split()[1:]]


def test_pick_code_writes_the_best(tmp_path):
    """32 records with code 13's edge nearest 1 MHz: all 32 swept, pick.raw forces 13."""
    import pick_code
    write = prototype_codes(tmp_path, 13)
    for c in range(32):
        write(c)
    pick_code.main(["all"], str(tmp_path))
    assert answer(tmp_path) == [13, 1, 13]


@pytest.mark.parametrize("best", [0, 1, 7, 13, 15, 16, 30, 31])
def test_bisection_finds_the_best_of_all(tmp_path, best):
    """The search sweeps the codes it asks for, at most 6, and ends on the code the full sweep picks."""
    import pick_code
    write = prototype_codes(tmp_path, best)
    for _ in range(7):
        pick_code.main(["search"], str(tmp_path))
        code, final, chosen = answer(tmp_path)
        if final:
            break
        write(code)
    assert final == 1 and code == chosen == best
    assert len(pick_code.swept(str(tmp_path))) <= 6


def test_bisection_with_a_dropped_code_sweeps_all(tmp_path):
    """A swept code with a collapsed last peak leaves the search to the full sweep."""
    import pick_code
    np.savetxt(tmp_path / "sweep_15.dat", np.column_stack((sweep32_grid(), np.full(len(sweep32_grid()), -30.0))))
    pick_code.main(["search"], str(tmp_path))
    assert answer(tmp_path) == [0, 0, -1]


def test_sensed_code_is_forced(tmp_path):
    import pick_code
    write = prototype_codes(tmp_path, 13)
    for c in range(32):
        write(c)
    pick_code.main(["all", "--sensed", "12"], str(tmp_path))
    assert answer(tmp_path) == [12, 1, 13]
    pick_code.main(["none", "--sensed", "9"], str(tmp_path))
    assert answer(tmp_path) == [9, 1, -1]
    assert (tmp_path / "sweep_skipped.dat").exists()
