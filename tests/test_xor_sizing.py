import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import xor_sizing  # noqa: E402
from studylib import StudyError, parse_readings  # noqa: E402

VDD = 1.8


def readings(kind="xor", delays=None, retain1=(1.8, 1.8), retain0=(0.0, 0.0)):
    """Every reading of the bench: 100 ps on every arc unless delays names it."""
    found = {xor_sizing.arc_name(arc): 100e-12 for arc in xor_sizing.arcs(kind)}
    found.update({name: value * 1e-12 for name, value in (delays or {}).items()})
    ones = [name for name in ("ret1_00", "ret1_01", "ret1_10", "ret1_11")
            if xor_sizing.value(kind, int(name[-2]), int(name[-1]))]
    zeros = [name.replace("ret1", "ret0") for name in ("ret1_00", "ret1_01", "ret1_10", "ret1_11")
             if not xor_sizing.value(kind, int(name[-2]), int(name[-1]))]
    found.update(dict(zip(ones, retain1)))
    found.update(dict(zip(zeros, retain0)))
    return found


def test_every_arc_taken_once():
    for kind in ("xor", "xnor"):
        names = [xor_sizing.arc_name(arc) for arc in xor_sizing.arcs(kind)]
        assert sorted(names) == sorted(f"{pin}_{edge}_side{side}" for pin in "ab" for edge in "rf" for side in (0, 1))


def test_output_edges_follow_the_function():
    arcs = {xor_sizing.arc_name(arc): arc["out_rise"] for arc in xor_sizing.arcs("xor")}
    assert arcs["a_r_side0"] and not arcs["a_r_side1"] and arcs["b_f_side1"]
    arcs = {xor_sizing.arc_name(arc): arc["out_rise"] for arc in xor_sizing.arcs("xnor")}
    assert not arcs["a_r_side0"] and arcs["a_r_side1"] and not arcs["b_f_side1"]


@pytest.mark.parametrize("slow, fast", [("a_r_side0", "b_r_side0"), ("b_r_side0", "a_r_side0")])
def test_skew_in_both_orders(slow, fast):
    # xor: A rising with B low and B rising with A low both make Y rise; 110 ps over 100 ps is 10 %
    values = xor_sizing.figures(readings(delays={slow: 110}), "xor", VDD)
    assert values["skew_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("rise, fall", [(120, 100), (100, 120)])
def test_least_and_greatest_ratio_in_both_orders(rise, fall):
    # a_r_side0 is a rise of Y and a_f_side0 a fall; the other arcs stay at 1
    values = xor_sizing.figures(readings(delays={"a_r_side0": rise, "a_f_side0": fall}), "xor", VDD)
    assert values["ratio_min"] == pytest.approx(min(1.0, rise / fall))
    assert values["ratio_max"] == pytest.approx(max(1.0, rise / fall))


@pytest.mark.parametrize("skew, missed", [(109.9, False), (110.1, True)])
def test_skew_just_either_side_of_the_limit(skew, missed):
    values = xor_sizing.figures(readings(delays={"b_f_side1": skew}), "xor", VDD)
    result = {"tt": values, "ss": values}
    assert ("skew" in xor_sizing.misses(result)) == missed


@pytest.mark.parametrize("rise, missed", [(124.9, False), (125.1, True), (80.1, False), (79.9, True)])
def test_ratio_just_either_side_of_the_limits(rise, missed):
    # both inputs' arcs move together, so the skew stays at 0
    delays = {"a_r_side0": rise, "b_r_side0": rise}
    values = xor_sizing.figures(readings(delays=delays), "xor", VDD)
    assert ("ratio" in xor_sizing.misses({"tt": values, "ss": values})) == missed


@pytest.mark.parametrize("retain1, retain0, missed", [
    ((1.63, 1.8), (0.0, 0.0), False), ((1.61, 1.8), (0.0, 0.0), True),
    ((1.8, 1.61), (0.0, 0.0), True), ((1.8, 1.8), (0.0, 0.19), True), ((1.8, 1.8), (0.17, 0.0), False),
])
def test_worse_retention_vector_just_either_side(retain1, retain0, missed):
    values = xor_sizing.figures(readings(retain1=retain1, retain0=retain0), "xor", VDD)
    assert ("retention tt" in xor_sizing.misses({"tt": values})) == missed


def test_negative_delay_fails():
    with pytest.raises(StudyError, match="a_r_side0 is not positive"):
        xor_sizing.figures(readings(delays={"a_r_side0": -5}), "xor", VDD)


def test_missing_and_garbled_readings_fail():
    names = [xor_sizing.arc_name(arc) for arc in xor_sizing.arcs("xor")]
    with pytest.raises(StudyError, match="missing readings"):
        parse_readings("reading a_r_side0 1e-10\n", names)
    with pytest.raises(StudyError, match="garbled value"):
        parse_readings("reading a_r_side0 fast\n", names)


def test_schematic_matches_the_cell_file():
    # the study's chosen sizing is the hand-written schematic, device for device
    root = Path(__file__).resolve().parents[1]
    for kind in ("xor", "xnor"):
        text = (root / "cells" / "srxor2" / f"hushqa_hs__sr{kind}2_1.spice").read_text()
        drawn = sorted(tuple(line.split()[1:4]) + (line.split()[5], line.split()[6])
                       for line in text.splitlines() if line.startswith("X"))
        study = sorted(tuple(line.split()[1:4]) + (line.split()[5].removeprefix("sky130_fd_pr__"), line.split()[6])
                       for line in xor_sizing.cell_lines(xor_sizing.CHOSEN, kind) if line.startswith("X"))
        drawn = [(d, g, s, model.removeprefix("sky130_fd_pr__"), w) for d, g, s, model, w in drawn]
        assert drawn == study
