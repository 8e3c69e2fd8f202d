"""pytest of measure/filtermeas.py on data whose answer is known without this circuit."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import filtermeas as fm  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def exact_edge_hz():
    """The LC prototype's edge solved on its own equations with no grid (tests/cases/make_cases.py)."""
    with open(os.path.join(CASES, "lc_prototype_edge.txt")) as fh:
        return float(fh.read().split("edge_hz = ")[1])


def case(name):
    """The columns of a record in tests/cases/."""
    return np.loadtxt(os.path.join(CASES, name), unpack=True)


@pytest.fixture(scope="module")
def proto():
    return case("lc_prototype.dat")


def test_prototype_edge(proto):
    f, g = proto
    # the cubic through the grid's four points lands within 1 Hz of the exact edge at 400 points a decade
    assert fm.edge_hz(f, g) == pytest.approx(exact_edge_hz(), abs=1)


def test_prototype_ripple(proto):
    f, g = proto
    assert fm.ripple_db(f, g, fm.edge_hz(f, g)) == pytest.approx(0.500, abs=0.005)


def test_prototype_attenuation(proto):
    f, g = proto
    assert fm.attenuation_db(f, g) == pytest.approx(43.0, abs=0.1)


def test_prototype_notches(proto):
    f, g = proto
    n = fm.notches_hz(f, g)
    assert len(n) == 2
    assert n[0] == pytest.approx(1.373e6, rel=2e-3)
    assert n[1] == pytest.approx(1.995e6, rel=2e-3)


def test_ripple_troughs_are_not_the_edge(proto):
    # the prototype's troughs touch -0.5 dB at 0.37 and 0.86 MHz: a first-crossing search would stop there
    f, g = proto
    assert fm.edge_hz(f, g) > 0.95e6


def test_scaled_to_1p5_mhz_is_defined():
    # R5: an edge above the 1.33 MHz stop-band corner must still be found
    f, g = case("lc_prototype_at_1.5mhz.dat")
    assert fm.edge_hz(f, g) == pytest.approx(1.5 * exact_edge_hz(), rel=5e-5)


def test_no_crossing_is_undefined():
    f, flat = case("flat_response.dat")          # never drops: no stop band, no edge
    assert fm.edge_hz(f, flat) is None
    assert fm.ripple_db(f, flat, None) is None
    f, rising = case("rising_response.dat")      # a high-pass-like code: rises, never falls
    assert fm.edge_hz(f, rising) is None


def test_undefined_code_is_dropped_by_name():
    best, dropped = fm.best_code({3: None, 4: 1.08e6, 5: 1.01e6, 6: float("nan"), 7: 0.97e6})
    assert best == 5
    assert dropped == [3, 6]
    with pytest.raises(ValueError):
        fm.best_code({0: None})


def test_hd3_of_known_sine():
    t, v = case("sine_200khz_hd3_minus57.dat")
    assert fm.harmonic_dbc(t, v, 200e3, periods=4) == pytest.approx(-57.0, abs=0.05)


def test_flat_noise_integral():
    f, d = case("noise_flat_100nv.dat")          # 100 nV/sqrt(Hz) from 10 kHz to 1 MHz: 99.5 uVrms
    assert fm.integrated_noise(f, d) == pytest.approx(100e-9 * math.sqrt(990e3), rel=1e-6)


def test_sweep_must_cover_the_bands():
    f, gain, density = case("sweep_100khz_to_10mhz.dat")
    with pytest.raises(ValueError):
        fm.attenuation_db(f, gain)
    with pytest.raises(ValueError):
        fm.integrated_noise(f, density)


def test_prototype_last_peak(proto):
    # an odd-order elliptic's ripple peaks touch the DC gain: the last one, just under the edge, is 0 dB
    f, g = proto
    assert fm.last_peak_db(f, g) == pytest.approx(0.0, abs=0.005)
    assert fm.summary(f, g)["last_peak_db"] == pytest.approx(0.0, abs=0.005)


def test_last_peak_does_not_depend_on_the_grid():
    # 100 points a decade, the grid shifted by eighths of a step: the fit reads the same peak
    grids = case("lc_prototype_shifted_grids.dat")
    for k in range(8):
        f, g = grids[2 * k], grids[2 * k + 1]
        assert fm.last_peak_db(f, g) == pytest.approx(0.0, abs=0.01)


def test_collapsed_last_peak():
    # the last peak under -0.5 dB: the edge moves to the trough before it, and the peak is still read
    s = fm.summary(*case("lc_prototype_collapsed_peak.dat"))
    assert s["edge_hz"] == pytest.approx(0.80e6, rel=0.01)
    assert s["last_peak_db"] == pytest.approx(-0.647, abs=0.005)
    assert s["last_peak_db"] < fm.PEAK_MIN_DB


def test_collapsed_code_is_dropped_by_name():
    f, *gains = case("four_codes_one_collapsed.dat")
    edges, peaks = {}, {}
    # code 1: scaled up 23 %, last peak collapsed, its edge folded back to 0.984 MHz; code 2: 0.963 MHz
    for c, g in enumerate(gains):
        s = fm.summary(f, g)
        edges[c], peaks[c] = s["edge_hz"], s["last_peak_db"]
    edges[4], peaks[4] = None, None
    # code 1 has the edge nearest 1 MHz by the grid of edges alone, but its last peak has collapsed
    assert fm.best_code(edges)[0] == 1
    best, dropped = fm.best_code(edges, peaks=peaks)
    assert best == 2
    assert dropped == [1, 4]


def test_no_edge_no_last_peak():
    assert fm.last_peak_db(*case("flat_response.dat")) is None


def test_sweep_post_on_prototype_codes(tmp_path, capsys):
    # the sweep bench's records (measure/sweep_post.py): 32 codes of the prototype, the edge scaled as 1/t(c)
    # about 1 MHz at code 12.5, and code 12 with a collapsed last peak: it is dropped and 13 is chosen
    import sweep_post
    t = lambda c: 0.70 + c * 0.65 / 31
    for name in ("lo", "hi"):
        f, *gains = case(f"trim_law_codes_{name}.dat")
        for c, g in enumerate(gains):
            np.savetxt(tmp_path / f"sweep_{name}_{c}.dat", np.column_stack((f, g)))
    (tmp_path / "sweep_target.txt").write_text("1.000000e+06\n")
    sweep_post.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(out["best_code"]) == 13
    assert float(out["edge_mhz"]) == pytest.approx(t(12.5) / t(13), rel=1e-3)
    assert float(out["last_peak_db"]) == pytest.approx(0.0, abs=0.01)
    assert float(out["ripple_db"]) == pytest.approx(0.5, abs=0.01)
    # 1 MHz lies between the kept codes 13 and 14 only if 12 is dropped: 11 and 13 are not neighbours
    assert "code_1mhz" not in out


def test_sweep_post_needs_its_target(tmp_path):
    # a sweep folder without the deck's record of its mode is not read as the 1 MHz mode
    import sweep_post
    with pytest.raises(OSError):
        sweep_post.target_hz(str(tmp_path))
    (tmp_path / "sweep_target.txt").write_text("1.5e6\n")
    with pytest.raises(ValueError):
        sweep_post.target_hz(str(tmp_path))
