"""pytest of measure/mode_change_post.py on synthetic records of BW2 changed after DONE (tests/cases/)."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import mode_change_post  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def printed_failures(name, folder, capsys):
    """The failures the post script prints for one record, run in a folder of its own."""
    shutil.copy(case(name), folder / "mode_change_tran.dat")
    mode_change_post.main(str(folder))
    return int(capsys.readouterr().out.split("failures = ")[1].split()[0])


def test_clean_change():
    r = mode_change_post.changes(case("mode_change_tran.dat"))
    assert r["code"] == 13
    assert (r["done_falls"], r["searches"], r["sensed_changes"]) == (0, 0, 0)
    assert r["cm_up"] == pytest.approx(2e-3, abs=0.5e-3)
    assert r["cm_down"] == pytest.approx(1e-3, abs=0.5e-3)


def test_search_starting_again_is_counted():
    r = mode_change_post.changes(case("mode_change_tran_restart.dat"))
    assert (r["done_falls"], r["searches"]) == (1, 1)


def test_sensed_bit_changing_is_counted():
    r = mode_change_post.changes(case("mode_change_tran_sensed_flip.dat"))
    assert r["sensed_changes"] == 1


def test_common_mode_off_is_counted():
    r = mode_change_post.changes(case("mode_change_tran_cm_25mv.dat"))
    assert abs(r["cm_up"]) > mode_change_post.CM_LIMIT


def test_rise_alone():
    # the power bench raises BW2 once and keeps it high to the record's end
    r = mode_change_post.changes(case("mode_change_tran_rise_only.dat"))
    assert r["t_down"] is None and r["cm_down"] is None
    assert (r["done_falls"], r["searches"], r["sensed_changes"]) == (0, 0, 0)
    assert r["cm_up"] == pytest.approx(2e-3, abs=0.5e-3)


def test_change_before_done_is_an_error():
    with pytest.raises(ValueError, match="DONE is low"):
        mode_change_post.changes(case("mode_change_tran_before_done.dat"))


@pytest.mark.parametrize("name, count", [("mode_change_tran.dat", 0), ("mode_change_tran_restart.dat", 2),
                                         ("mode_change_tran_sensed_flip.dat", 1),
                                         ("mode_change_tran_cm_25mv.dat", 1),
                                         ("mode_change_tran_rise_only.dat", 0)])
def test_failures_are_counted_once_each(name, count, tmp_path, capsys):
    assert printed_failures(name, tmp_path, capsys) == count
