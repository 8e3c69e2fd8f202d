"""Mismatch table on made-up sample logs (tests/cases/)."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def write_samples(build, corner, edges_case):
    """One post.log a sample: the case's figures with each edge of the run."""
    figures = (CASES / "mismatch_sample_post.log").read_text()
    edges = [line for line in (CASES / edges_case).read_text().splitlines() if not line.startswith("#")]
    for n, e in enumerate(edges, 1):
        d = build / f"mismatch_{corner}" / "spec" / "cal" / f"{corner}_sample_{n}"
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"edge_mhz = {e}\n" + figures)


def run(tmp_path):
    out = tmp_path / "mismatch.md"
    r = subprocess.run([sys.executable, str(ROOT / "measure/mismatch_table.py"), "ss_hot",
                        "--build", str(tmp_path), "-o", str(out)], capture_output=True, text=True)
    return r.returncode, out.read_text() if out.exists() else r.stderr


def test_all_samples_inside(tmp_path):
    write_samples(tmp_path, "ss_hot", "mismatch_edges_inside.txt")
    code, text = run(tmp_path)
    assert code == 0
    assert "Edge 0.9700 to 0.9990 MHz" in text and "0 of 30" in text


def test_a_sample_outside_fails(tmp_path):
    write_samples(tmp_path, "ss_hot", "mismatch_edges_one_outside.txt")
    code, text = run(tmp_path)
    assert code == 1
    assert "| 30 | 0.94 |" in text and "1 of 30" in text


def test_missing_samples_fail(tmp_path):
    write_samples(tmp_path, "ss_hot", "mismatch_edges_29_samples.txt")
    code, text = run(tmp_path)
    assert code != 0 and "29 samples found" in text
