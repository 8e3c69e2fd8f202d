"""pytest of measure/filtermeas.py on data whose answer is known without this circuit."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
sys.path.insert(0, os.path.dirname(__file__))
import filtermeas as fm  # noqa: E402
import lc_prototype as lc  # noqa: E402


@pytest.fixture(scope="module")
def proto():
    f = lc.sweep()
    return f, lc.gain_db(f)


def test_prototype_edge(proto):
    f, g = proto
    assert fm.edge_hz(f, g) == pytest.approx(0.99977e6, abs=300)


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
    f = lc.sweep()
    g = lc.gain_db(f, scale=1.5)
    assert fm.edge_hz(f, g) == pytest.approx(1.5 * 0.99977e6, rel=5e-4)


def test_no_crossing_is_undefined():
    f = lc.sweep()
    flat = np.zeros_like(f)                      # never drops: no stop band, no edge
    assert fm.edge_hz(f, flat) is None
    assert fm.ripple_db(f, flat, None) is None
    rising = 30 * np.log10(1 + f / 1e6)          # a high-pass-like code: rises, never falls
    assert fm.edge_hz(f, rising) is None


def test_undefined_code_is_dropped_by_name():
    best, dropped = fm.best_code({3: None, 4: 1.08e6, 5: 1.01e6, 6: float("nan"), 7: 0.97e6})
    assert best == 5
    assert dropped == [3, 6]
    with pytest.raises(ValueError):
        fm.best_code({0: None})


def test_hd3_of_known_sine():
    f0 = 200e3
    t = np.arange(0, 25e-6, 5e-9)
    a3 = 10 ** (-57.0 / 20)
    v = 0.5 * np.sin(2 * np.pi * f0 * t) + 0.5 * a3 * np.sin(2 * np.pi * 3 * f0 * t + 0.3) + 0.01
    assert fm.harmonic_dbc(t, v, f0, periods=4) == pytest.approx(-57.0, abs=0.05)


def test_flat_noise_integral():
    f = np.logspace(3, 8, 501)
    d = np.full_like(f, 100e-9)                  # 100 nV/sqrt(Hz) from 10 kHz to 1 MHz: 99.5 uVrms
    assert fm.integrated_noise(f, d) == pytest.approx(100e-9 * math.sqrt(990e3), rel=1e-6)


def test_sweep_must_cover_the_bands():
    f = np.logspace(5, 7, 101)
    with pytest.raises(ValueError):
        fm.attenuation_db(f, np.zeros_like(f))
    with pytest.raises(ValueError):
        fm.integrated_noise(f, np.ones_like(f))


def test_prototype_last_peak(proto):
    # an odd-order elliptic's ripple peaks touch the DC gain: the last one, just under the edge, is 0 dB
    f, g = proto
    assert fm.last_peak_db(f, g) == pytest.approx(0.0, abs=0.005)
    assert fm.summary(f, g)["last_peak_db"] == pytest.approx(0.0, abs=0.005)


def test_last_peak_does_not_depend_on_the_grid():
    # 100 points a decade, the grid shifted by eighths of a step: the fit reads the same peak
    for k in range(8):
        f = np.concatenate(([1e4], np.logspace(5.5 + k / 800, 6.5, 101)))
        assert fm.last_peak_db(f, lc.gain_db(f)) == pytest.approx(0.0, abs=0.01)


def drooped(f, droop_db, scale=1.0):
    """The prototype scaled in frequency, with a droop of droop_db at its last peak (0.98 MHz): the last peak
    falls to about 0.86 times droop_db, as an excess phase lead makes it."""
    return lc.gain_db(f, scale) + droop_db * (f / scale / 0.98e6) ** 8


def test_collapsed_last_peak():
    # the last peak under -0.5 dB: the edge moves to the trough before it, and the peak is still read
    f = lc.sweep()
    s = fm.summary(f, drooped(f, -0.75))
    assert s["edge_hz"] == pytest.approx(0.80e6, rel=0.01)
    assert s["last_peak_db"] == pytest.approx(-0.647, abs=0.005)
    assert s["last_peak_db"] < fm.PEAK_MIN_DB


def test_collapsed_code_is_dropped_by_name():
    f = lc.sweep()
    edges, peaks = {}, {}
    # code 1: scaled up 23 %, last peak collapsed, its edge folded back to 0.984 MHz; code 2: 0.963 MHz
    for c, (scale, droop) in enumerate([(1.06, 0.0), (1.23, -0.75), (0.97, -0.2), (0.93, 0.0)]):
        s = fm.summary(f, drooped(f, droop, scale))
        edges[c], peaks[c] = s["edge_hz"], s["last_peak_db"]
    edges[4], peaks[4] = None, None
    # code 1 has the edge nearest 1 MHz by the grid of edges alone, but its last peak has collapsed
    assert fm.best_code(edges)[0] == 1
    best, dropped = fm.best_code(edges, peaks=peaks)
    assert best == 2
    assert dropped == [1, 4]


def test_no_edge_no_last_peak():
    f = lc.sweep()
    assert fm.last_peak_db(f, np.zeros_like(f)) is None


def test_sweep_post_on_prototype_codes(tmp_path, capsys):
    # the sweep bench's records (measure/sweep_post.py): 32 codes of the prototype, the edge scaled as 1/t(c)
    # about 1 MHz at code 12.5, and code 12 with a collapsed last peak: it is dropped and 13 is chosen
    import sweep_post
    lo = np.logspace(4, math.log10(3e5), 16)
    hi = np.logspace(math.log10(3e5), math.log10(3e6), 201)
    t = lambda c: 0.70 + c * 0.65 / 31
    for c in range(32):
        scale = t(12.5) / t(c)
        droop = -0.75 if c == 12 else 0.0
        for name, f in (("lo", lo), ("hi", hi)):
            np.savetxt(tmp_path / f"sweep_{name}_{c}.dat", np.column_stack((f, drooped(f, droop, scale))))
    sweep_post.main(str(tmp_path))
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(out["best_code"]) == 13
    assert float(out["edge_mhz"]) == pytest.approx(t(12.5) / t(13), rel=1e-3)
    assert float(out["last_peak_db"]) == pytest.approx(0.0, abs=0.01)
    assert float(out["ripple_db"]) == pytest.approx(0.5, abs=0.01)
    # 1 MHz lies between the kept codes 13 and 14 only if 12 is dropped: 11 and 13 are not neighbours
    assert "code_1mhz" not in out
