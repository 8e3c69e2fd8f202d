"""Long record of the model: tone gains against the AC response, misses, and records that must fail."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))
import model_long as ml  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def measured(name):
    rec = ml.read_record(case(name))
    return rec, ml.analyse(rec)


def test_known_lowpass_matches_its_response():
    rec, res = measured("long_lowpass.dat")
    assert rec["mode"] == 0 and rec["code"] == 13 and len(rec["f"]) == 5
    assert res["gain_db"][2] == pytest.approx(-10 * math.log10(1.01), abs=1e-6)
    assert max(abs(res["gain_db"] - res["ac_db"])) < 1e-6
    assert max(res["vector_db"]) < -150
    assert res["off_tone_db"] < -150
    assert ml.misses(rec, res) == []


def test_swapped_sign_misses_on_the_vector_alone():
    rec, res = measured("long_lowpass_sign_swapped.dat")
    assert max(abs(res["gain_db"] - res["ac_db"])) < 1e-6
    assert res["vector_db"][0] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert len(ml.misses(rec, res)) == 5


def test_halved_response_inside_the_edge_misses():
    rec, res = measured("long_lowpass_ac_halved_3khz.dat")
    assert res["gain_db"][1] - res["ac_db"][1] == pytest.approx(6.0206, abs=1e-3)
    out = ml.misses(rec, res)
    assert any(m.startswith("3 kHz: gain") for m in out)
    assert not any(m.startswith("1 kHz") for m in out)


@pytest.mark.parametrize("name", ["long_lowpass_ac_off_0.01_0.03db.dat", "long_lowpass_ac_off_0.03_0.01db.dat"])
def test_largest_gain_error_in_either_order(name):
    rec, res = measured(name)
    s = ml.summary(rec, res)
    assert s["pass_db"] == pytest.approx(0.03, abs=1e-5)
    # 0.03 dB is inside the passband's tolerance, but its vector error (-49 dB) is not under -60 dB
    assert any("off the AC's response" in m for m in ml.misses(rec, res))


@pytest.mark.parametrize("name, says", [
    ("long_lowpass_short.dat", "whole periods"),
    ("long_lowpass_no_edge.dat", "no edge_hz"),
    ("long_lowpass_garbled.dat", "not a record line"),
])
def test_bad_records_fail(name, says):
    with pytest.raises(ml.RecordError, match=says):
        ml.analyse(ml.read_record(case(name)))


def test_main_writes_the_document_and_fails_on_a_miss(tmp_path):
    doc = tmp_path / "model-long.md"
    assert ml.main([case("long_lowpass.dat"), "--doc", str(doc), "--run", "a run"]) == 0
    text = doc.read_text()
    assert text.startswith("# Long record through the real-number model")
    assert "Run: a run, `make model-long`. This page is written by measure/model_long.py" in text
    assert "| 1 MHz | 13 |" in text and "| met |" in text
    assert ml.main([case("long_lowpass_ac_halved_3khz.dat"), "--doc", str(doc)]) == 1
    assert "| missed |" in doc.read_text()


def test_missing_record_fails():
    with pytest.raises(OSError):
        ml.read_record(case("long_none.dat"))
