"""Tests of layout/merge_fingers.py: parallel fingers into one device, everything else kept."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

with open(os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")) as fh:
    LINES = fh.read().splitlines()


def devices(lines):
    return [line.split() for line in lines if line.startswith("X") and "fet" in line]


def test_fingers_counted_and_merged():
    out, (fingers, merged) = merge_fingers.merge(LINES)
    assert (fingers, merged) == (5, 2)
    found = devices(out)
    assert [d[0] for d in found] == ["X0", "X4"]
    assert "m=4" in found[0] and "mult=4" in found[0]
    assert "m=1" in found[1] and {"as=1.45", "ps=10.58"} <= set(found[1])


def test_swapped_drain_and_source_is_the_same_device():
    out, _ = merge_fingers.merge(LINES)
    first = devices(out)[0]
    assert sorted(first[1:5:2]) == ["OUTP", "VSS"] and first[2] == "INP" and first[4] == "VSS"
    assert "w=5" in first and "l=0.5" in first


def test_other_lines_kept_in_place():
    out, _ = merge_fingers.merge(LINES)
    kept = [line for line in LINES if not (line.startswith("X") and "fet" in line)]
    assert [line for line in out if line in kept] == kept
    assert out.index("X2 OUTP vb VDD sky130_fd_pr__res_high_po_0p35 l=20") == out.index(
        next(line for line in out if line.startswith("X0 "))) + 1


def test_existing_multiplier_refused():
    lines = LINES[:2] + [LINES[2] + " m=2"] + LINES[3:]
    with pytest.raises(ValueError, match="multiplier"):
        merge_fingers.merge(lines)


def test_unparsed_parameter_refused():
    lines = LINES[:2] + [LINES[2].replace("w=5", "w 5")] + LINES[3:]
    with pytest.raises(ValueError, match="key=value"):
        merge_fingers.merge(lines)


def test_continuation_line_refused():
    lines = LINES[:3] + ["+ nrd=0.1"] + LINES[3:]
    with pytest.raises(ValueError, match="continuation"):
        merge_fingers.merge(lines)
