"""Model bench: figures read from a log, the deck made runnable, the op-amp's fit, the edge error."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "measure"))
import model_bench as mb  # noqa: E402


def test_figures_of_ngspice_and_model_logs():
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model_bench_figures.log")) as fh:
        log = fh.read()
    f = mb.figures(log)
    assert f["a0_db"] == pytest.approx(58.26293)
    assert f["tau_lead_ns"] == pytest.approx(4.154131)
    assert f["model_code"] == 13
    assert f["model_edge_hz"] == pytest.approx(991250.0)
    assert f["model_edge2_hz"] == pytest.approx(1982400.0)
    assert "TEMP" not in f


def test_missing_figure_is_an_error():
    with pytest.raises(mb.BenchError):
        mb.need({"a0_db": 58.0}, ["a0_db", "ft_hz"], "model_blocks")
    with pytest.raises(mb.BenchError):
        mb.need({"a0_db": float("nan")}, ["a0_db"], "model_blocks")


def test_deck_text():
    deck = "* title\n.include spice/ladder.spice\nVDD VDD 0 {vdd}\n.end\n"
    out = mb.deck_text(deck, "/r/h.spice", "/r/c.spice", 13, "/p").splitlines()
    assert out[:4] == ["* title", ".include /r/h.spice", ".include /r/c.spice", ".param code=13"]
    assert out[4] == ".include /p/spice/ladder.spice"
    assert out[-1] == ".end"


def test_edge_error_pct():
    assert mb.edge_error_pct(1.01e6, 1.0e6) == pytest.approx(1.0)
    assert mb.edge_error_pct(0.97e6, 1.0e6) == pytest.approx(-3.0)


def test_ladder_without_an_edge_is_an_error():
    with pytest.raises(mb.BenchError, match="no edge"):
        mb.transistor_edge(os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "ladder_ac2_flat.dat"),
                           "at code 13 with BW2 high")


def test_opamp_fit_returns_the_two_poles_it_was_given():
    a0_db, wt, w2, f = 58.0, 2 * math.pi * 40e6, 2 * math.pi * 30e6, 1e6
    w = 2 * math.pi * f
    inv = 10 ** (-a0_db / 20) - (w / w2) ** 2 + 1j * w / wt
    got_wt, got_w2 = mb.opamp_fit(a0_db, inv.real, inv.imag, f)
    assert got_wt == pytest.approx(wt, rel=1e-9)
    assert got_w2 == pytest.approx(w2, rel=1e-9)
    # the same gain at 2 MHz: the fit's frequency is not a factor of 2 off
    assert mb.opamp_fit(a0_db, inv.real, inv.imag, 2 * f)[0] == pytest.approx(2 * wt, rel=1e-9)


def test_opamp_fit_without_lag_is_an_error():
    with pytest.raises(mb.BenchError, match="no lag"):
        mb.opamp_fit(58.0, 10 ** (-58.0 / 20) + 1e-4, 0.03, 1e6)
    with pytest.raises(mb.BenchError, match="no lag"):
        mb.opamp_fit(58.0, 0.0, -0.03, 1e6)
