"""pytest of measure/search_post.py and measure/clock_edges_record.py on records whose answer is known
(tests/cases/): the cal bench's transient record, and run folders of `make clock-edges` laid out as signoff
writes them."""
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
MEASURE = os.path.join(HERE, "..", "measure")
sys.path.insert(0, MEASURE)
import search_post  # noqa: E402

GOOD = {("cal_edge", "tt_clock_edge_0.2n"): "search_post_62_clocks_code_13.log",
        ("cal_edge", "tt_clock_edge_2n"): "search_post_62_clocks_code_13.log",
        ("cal_edge", "ss_cold_clock_edge_0.2n"): "search_post_62_clocks_code_30.log",
        ("cal_edge", "ss_cold_clock_edge_2n"): "search_post_62_clocks_code_30.log",
        ("search_edge", "tt"): "search_post_62_clocks_code_31.log",
        ("search_edge", "ss_cold"): "search_post_62_clocks_code_31.log",
        ("search_edge", "ss_hot"): "search_post_62_clocks_code_31.log",
        ("search_edge", "ff_hot"): "search_post_62_clocks_code_31.log"}


def run_folder(tmp_path, changes=None, dropped=None):
    """A run folder of make clock-edges: every run's post log from a case, some replaced or left out."""
    logs = dict(GOOD)
    logs.update(changes or {})
    for (bench, run), case in logs.items():
        if (bench, run) == dropped:
            continue
        folder = tmp_path / "run" / "spec" / bench / run
        folder.mkdir(parents=True)
        shutil.copy(os.path.join(CASES, case), folder / "post.log")
    return tmp_path / "run"


def record(folder, out):
    return subprocess.run([sys.executable, os.path.join(MEASURE, "clock_edges_record.py"), str(folder),
                           "-o", str(out), "--run", "a test"], capture_output=True, text=True)


def test_search_post_reads_the_cal_record(tmp_path, capsys):
    shutil.copy(os.path.join(CASES, "cal_tran.dat"), tmp_path / "search_tran.dat")
    search_post.main(str(tmp_path))
    assert capsys.readouterr().out.splitlines() == ["search_clocks = 62", "search_code = 11",
                                                    "search_restarts = 0"]


def test_search_post_without_done_is_an_error(tmp_path):
    shutil.copy(os.path.join(CASES, "cal_tran_no_done.dat"), tmp_path / "search_tran.dat")
    with pytest.raises(ValueError):
        search_post.main(str(tmp_path))


def test_every_run_as_expected(tmp_path):
    r = record(run_folder(tmp_path), tmp_path / "clock-edges.md")
    assert r.returncode == 0, r.stdout + r.stderr
    page = (tmp_path / "clock-edges.md").read_text()
    assert page.count("as expected") == 8
    assert "Run: a test" in page
    assert "| whole circuit (cal_edge) | ss_cold | 2 ns | 1 ns | 62 | 30 | 0 | as expected |" in page


def test_code_that_moves_with_the_edge_fails(tmp_path):
    folder = run_folder(tmp_path, {("cal_edge", "tt_clock_edge_2n"): "search_post_28_clocks_code_16.log"})
    r = record(folder, tmp_path / "clock-edges.md")
    assert r.returncode == 1
    page = (tmp_path / "clock-edges.md").read_text()
    assert "| whole circuit (cal_edge) | tt | 2 ns | 1 ns | 28 | 16 | 0 | differs |" in page


def test_same_code_at_both_edges_but_another_corner_s_fails(tmp_path):
    # the 2 ns run at ss_cold ends at tt's code: the same clocks, another code than its own 0.2 ns run
    folder = run_folder(tmp_path, {("cal_edge", "ss_cold_clock_edge_2n"): "search_post_62_clocks_code_13.log"})
    assert record(folder, tmp_path / "clock-edges.md").returncode == 1


def test_search_alone_off_code_31_fails(tmp_path):
    folder = run_folder(tmp_path, {("search_edge", "ff_hot"): "search_post_62_clocks_code_30.log"})
    assert record(folder, tmp_path / "clock-edges.md").returncode == 1


def test_missing_run_fails(tmp_path):
    r = record(run_folder(tmp_path, dropped=("search_edge", "ss_hot")), tmp_path / "clock-edges.md")
    assert r.returncode != 0
    assert "ss_hot" in r.stderr and "missing" in r.stderr
    assert not (tmp_path / "clock-edges.md").exists()


def test_unparsed_log_fails(tmp_path):
    folder = run_folder(tmp_path, {("cal_edge", "tt_clock_edge_0.2n"): "search_post_no_code.log"})
    r = record(folder, tmp_path / "clock-edges.md")
    assert r.returncode != 0
    assert "search_code" in r.stderr
