"""The test cases against their generator."""
import filecmp
import os
import sys

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
sys.path.insert(0, CASES)
import make_cases  # noqa: E402


def test_generator_writes_the_committed_cases(tmp_path):
    written = make_cases.main(str(tmp_path))
    committed = sorted(n for n in os.listdir(CASES) if n != "make_cases.py" and not n.startswith("__"))
    assert written == committed
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, committed, shallow=False)
    assert mismatch == [] and errors == []
