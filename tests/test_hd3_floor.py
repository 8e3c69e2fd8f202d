"""Floor of the hd3 measurement on made-up run folders (tests/cases/)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ARGS = ["--small", "0.0025", "--full", "0.25", "--tolerances", "1e-4,3e-4,1e-3"]


def write_runs(base, runs_case, echo_tolerance=None):
    """One run folder a line of the case, as signoff sim leaves it; echo_tolerance makes every deck report
    that reltol in place of its own."""
    for line in (CASES / runs_case).read_text().splitlines():
        if line.startswith("#"):
            continue
        amplitude, tolerance, *figures = line.split()
        d = base / "spec" / "hd3" / f"tt_amplitude_{float(amplitude):g}_tolerance_{float(tolerance):g}"
        d.mkdir(parents=True)
        (d / "run.log.cmd").write_text("ngspice -b run.sp\n")
        (d / "run.log").write_text(f"reltol {echo_tolerance or tolerance}, amplitude {amplitude} V a side\n")
        if figures == ["cut"]:
            continue
        hd3, hd2, vpp = figures
        (d / "post.log").write_text(f"hd3_dbc = {hd3}\nhd2_dbc = {hd2}\nout_vpp = {vpp}\n")


def run(tmp_path):
    out = tmp_path / "hd3-floor.md"
    r = subprocess.run([sys.executable, str(ROOT / "measure/hd3_floor.py"), str(tmp_path / "runs"), *ARGS,
                        "-o", str(out)], capture_output=True, text=True)
    print(r.stdout, r.stderr)
    return r.returncode, out.read_text() if out.exists() else r.stderr


def test_loosest_reltol_under_the_bar(tmp_path):
    write_runs(tmp_path / "runs", "hd3_floor_runs_kept.txt")
    code, text = run(tmp_path)
    assert code == 0
    assert "The loosest kept is 0.0003." in text
    assert "| 0.0003 | -110.40 dBc | -97.70 dBc |" in text
    assert "| 0.001 | -75.20 dBc | -97.70 dBc |" in text and text.count("| no |") == 1


def test_no_reltol_kept_fails(tmp_path):
    write_runs(tmp_path / "runs", "hd3_floor_runs_none_kept.txt")
    code, text = run(tmp_path)
    assert code == 1
    assert "None is kept." in text
    assert text.count("| no |") == 3


def test_cut_run_is_never_kept(tmp_path):
    write_runs(tmp_path / "runs", "hd3_floor_runs_loosest_cut.txt")
    code, text = run(tmp_path)
    assert code == 1
    assert "The loosest kept is 0.0003." in text
    assert "| 0.001 | -85.00 dBc | failed: no post.log" in text and text.endswith("\n")
    assert "| failed |" in text


def test_deck_ignoring_its_reltol_is_a_failure(tmp_path):
    write_runs(tmp_path / "runs", "hd3_floor_runs_kept.txt", echo_tolerance="0.0001")
    code, text = run(tmp_path)
    assert code == 1
    assert "the deck ran at reltol 0.0001 and 0.0025 V, not at 0.0003 and 0.0025 V" in text
    assert "The loosest kept is 0.0001." in text
