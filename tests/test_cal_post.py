"""pytest of measure/cal_post.py on records whose answer is known (tests/cases/): a synthetic clock, CAL, DONE
and SENSED record laid out as ngspice's wrdata writes it, and the coarse sweep that the cal bench uses for its
edges."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import cal_post  # noqa: E402
import filtermeas as fm  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
N_CLOCKS = 62           # DONE rises on the 62nd rising edge after CAL


def case(name):
    return os.path.join(CASES, name)


def test_clocks_and_codes():
    r = cal_post.transient(case("cal_tran.dat"))
    assert r["cal_clocks"] == N_CLOCKS
    assert r["sensed_code"] == 11
    assert r["reset_code"] == 12
    assert r["search_restarts"] == 0


def test_search_starting_again_after_done_is_counted():
    r = cal_post.transient(case("cal_tran_restart.dat"))
    assert r["search_restarts"] == 2    # DONE falls and SENSE_EN rises


def test_no_done_is_an_error():
    with pytest.raises(ValueError):
        cal_post.transient(case("cal_tran_no_done.dat"))


def test_garbled_record_is_an_error():
    with pytest.raises(ValueError, match="unparsed line"):
        cal_post.transient(case("cal_tran_garbled.dat"))


def test_truncated_record_is_an_error():
    with pytest.raises(ValueError):
        cal_post.transient(case("cal_tran_truncated.dat"))


# the prototype on the grid of benches/sweep32.inc (ac dec 100 10k 2.5meg), rows 31 to 271 of the case,
# with 31 grid steps more on each side: shifting the rows by d scales the response by 10^(d*step)
SWEEP32 = np.loadtxt(case("sweep32_prototype.dat"), unpack=True)
GRID = SWEEP32[0][31:272]


def scaled(d):
    """The prototype's gain on the sweep's grid, its frequencies multiplied by 10^(d*step)."""
    return SWEEP32[1][31 - d:272 - d]


def test_coarse_sweep_edge_matches_fine():
    """The 32-code sweep's edge of the LC prototype lies within 0.05 % of the fine sweep's, far inside
    the 2.1 % between neighbour codes."""
    with open(case("lc_prototype_edge.txt")) as fh:
        edge = float(fh.read().split("edge_hz = ")[1])
    assert fm.edge_hz(GRID, scaled(0)) == pytest.approx(edge, rel=5e-4)


@pytest.mark.parametrize("shift", [-28, -12, 0, 15, 29])
def test_sweep_band_covers_every_code(shift):
    """From the lowest edge (ss_hot, code 31: about 0.53 MHz) to the highest (ss_cold, code 0: about
    1.9 MHz), the band reaches each one's -20 dB point and gives the edge of the prototype's own equations,
    the limit of a fine sweep."""
    with open(case("lc_prototype_edge.txt")) as fh:
        edge = float(fh.read().split("edge_hz = ")[1])
    scale = GRID[1] / GRID[0]
    assert fm.edge_hz(GRID, scaled(shift)) == pytest.approx(edge * scale ** shift, rel=5e-4)


def prototype_codes(folder, best):
    """A sweep_c.dat writer: the prototype scaled so that code `best`'s edge lies nearest 1 MHz, one grid
    step (2.3 %) a code."""
    def write(c):
        np.savetxt(folder / f"sweep_{c}.dat", np.column_stack((GRID, scaled(best - c))))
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
    np.savetxt(tmp_path / "sweep_15.dat", np.loadtxt(case("sweep32_below_stop.dat")))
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
