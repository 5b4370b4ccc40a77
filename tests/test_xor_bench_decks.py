"""The srxor2_1 and srxnor2_1 benches on stand-in cells of ideal elements, whose delays and levels are known."""

import pytest

from test_bench_decks import ROOT, failed, run

DECKS = {"xor": ROOT / "benches" / "srxor2_1.sp", "xnor": ROOT / "benches" / "srxnor2_1.sp"}
PORTS = "A B SLP SLPB VGND VNB VPB VPWR Y"


def stand_in(kind, delays_ps, retain1=0.93, retain0=0.04):
    """Y follows its function of A and B, each input delayed by delays_ps[pin][edge of Y] (edge "r" or "f").

    Each output edge takes the copies of the inputs delayed for that edge, so Y rises on the later of the two
    copies where rises are slower, and on the earlier where they are faster. Y is cut off in deep sleep."""
    half = "v(VPWR) / 2"
    lines = [f".subckt hushqa_hs__sr{kind}2_1 {PORTS}"]
    for pin in "AB":
        lines.append(f"Ebuf_{pin} {pin.lower()}buf 0 {pin} 0 1")
        for edge in "rf":
            node = f"{pin.lower()}_{edge}"
            lines += [f"T{node} {pin.lower()}buf 0 {node} 0 z0=50 td={delays_ps[pin][edge]}p", f"R{node} {node} 0 50"]
    # a + b - 2ab is the XOR of two shares and follows a ramp of either input linearly, so Y crosses half the
    # supply exactly when the delayed input does
    invert = "1 - " if kind == "xnor" else ""
    for edge in "rf":
        a, b = f"(v(a_{edge}) / v(VPWR))", f"(v(b_{edge}) / v(VPWR))"
        lines.append(f"Bz_{edge} z_{edge} 0 V = {invert}({a} + {b} - 2 * {a} * {b})")
    slower_rise = {pin: delays_ps[pin]["r"] > delays_ps[pin]["f"] for pin in "AB"}
    if len(set(slower_rise.values())) != 1:
        raise ValueError("the stand-in takes rises slower than falls on both pins or on neither")
    pick = "min" if slower_rise["A"] else "max"
    lines += [
        f"Bhigh high 0 V = (v(SLP) < {half} && v(SLPB) < {half}) ? {retain1} : 1",
        f"Blow low 0 V = (v(SLP) > {half} && v(SLPB) > {half}) ? {retain0} : 0",
        f"Bdrive drive 0 V = v(VPWR) * (v(low) + (v(high) - v(low)) * {pick}(v(z_r), v(z_f)))",
        f"Bcut on 0 V = (v(SLP) > {half} && v(SLPB) < {half}) ? 0 : 1",
        "Sdrive drive Y on 0 switch",
        ".model switch sw vt=0.5 vh=0 ron=100 roff=1e15",
        "Cy Y 0 10f",
        "Rleak Y VGND 10meg",
        ".ends",
    ]
    return "\n".join(lines)


def even(rise_ps, fall_ps, b_rise_ps=None, b_fall_ps=None):
    return {"A": {"r": rise_ps, "f": fall_ps},
            "B": {"r": rise_ps if b_rise_ps is None else b_rise_ps, "f": fall_ps if b_fall_ps is None else b_fall_ps}}


@pytest.mark.parametrize("kind", ["xor", "xnor"])
@pytest.mark.parametrize("rise_ps, fall_ps", [(110, 90), (90, 110)])
def test_ratio_of_each_arc_in_both_orders(tmp_path, kind, rise_ps, fall_ps):
    values, log = run(tmp_path, DECKS[kind], stand_in(kind, even(rise_ps, fall_ps)))
    assert not failed(log), log[-2000:]
    for arc in ("a0", "a1", "b0", "b1"):
        assert values[f"ratio_{arc}"] == pytest.approx(rise_ps / fall_ps, rel=0.03)
    assert values["tp_ratio_min"] == pytest.approx(rise_ps / fall_ps, rel=0.03)
    assert values["input_skew_pct"] == pytest.approx(0.0, abs=1.0)


@pytest.mark.parametrize("kind", ["xor", "xnor"])
@pytest.mark.parametrize("a_ps, b_ps", [(100, 110), (110, 100)])
def test_skew_is_the_spread_over_the_faster_input_in_both_orders(tmp_path, kind, a_ps, b_ps):
    values, log = run(tmp_path, DECKS[kind], stand_in(kind, even(a_ps, a_ps, b_ps, b_ps)))
    assert not failed(log), log[-2000:]
    # 10 ps over 100 ps, the hand figure
    assert values["input_skew_pct"] == pytest.approx(10.0, abs=0.6)


@pytest.mark.parametrize("kind", ["xor", "xnor"])
def test_least_and_greatest_ratio_over_the_arcs(tmp_path, kind):
    # A rises slower than it falls, B less so: the least ratio is B's, the greatest A's
    values, log = run(tmp_path, DECKS[kind], stand_in(kind, even(130, 100, 110, 100)))
    assert not failed(log), log[-2000:]
    assert values["tp_ratio_max"] == pytest.approx(1.3, rel=0.03)
    assert values["tp_ratio_min"] == pytest.approx(1.1, rel=0.03)


@pytest.mark.parametrize("kind", ["xor", "xnor"])
def test_each_retention_mode_is_read_from_its_own_cell(tmp_path, kind):
    values, log = run(tmp_path, DECKS[kind], stand_in(kind, even(100, 100), retain1=0.93, retain0=0.04), vdd=1.6)
    assert not failed(log), log[-2000:]
    assert values["retain1_high_frac"] == pytest.approx(0.93, abs=1e-3)
    assert values["retain0_low_frac"] == pytest.approx(0.04, abs=1e-3)
    assert values["retain1_disturbed_high_frac"] == pytest.approx(0.93, abs=1e-3)
    assert values["retain0_disturbed_low_frac"] == pytest.approx(0.04, abs=1e-3)


@pytest.mark.parametrize("kind", ["xor", "xnor"])
def test_bench_without_its_cell_fails(tmp_path, kind):
    values, log = run(tmp_path, DECKS[kind], "")
    assert failed(log) or "unknown subckt" in log.lower()
    assert "input_skew_pct" not in values
