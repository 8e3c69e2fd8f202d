"""pytest of the replica's crossing code (measure/cal_post.py) on records whose answer is known (tests/cases/)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import cal_post  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def trials(name):
    return cal_post.decisions(os.path.join(CASES, name), 0.0, 1.0)


def test_decisions_read_code_and_replica():
    got = trials("replica_crossing_13.3.dat")
    assert [c for c, _ in got] == [16, 8, 12, 14, 13]
    assert [v for _, v in got] == pytest.approx([0.016 * (13.3 - c) for c in (16, 8, 12, 14, 13)], abs=1e-9)


@pytest.mark.parametrize("name, crossing", [
    ("replica_crossing_13.3.dat", 13.3),     # the last trial reads above zero
    ("replica_crossing_12.7.dat", 12.7),     # the last trial reads below
])
def test_crossing_between_the_last_bracketing_trials(name, crossing):
    assert cal_post.crossing_code(trials(name)) == pytest.approx(crossing, abs=1e-9)


def test_bracket_given_below_first():
    assert cal_post.crossing_code([(14, -0.0112), (13, 0.0048)]) == pytest.approx(13.3, abs=1e-12)


def test_no_bracketing_pair_is_an_error():
    with pytest.raises(ValueError, match="bracket"):
        cal_post.crossing_code(trials("replica_every_trial_above.dat"))


def test_decisions_outside_the_search_are_left_out():
    assert len(cal_post.decisions(os.path.join(CASES, "replica_crossing_13.3.dat"), 0.0, 1.2e-6)) == 2


def test_code_from_edge_inverts_the_trim_law():
    t = lambda c: 0.70 + c * 0.65 / 31
    assert cal_post.code_from_edge(12, 1e6 * t(12.48) / t(12)) == pytest.approx(12.48, abs=1e-9)
