"""The sign-off benches on stand-in cells made of ideal elements, whose delays and levels are known."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLPINV_DECK = ROOT / "benches" / "slpinv_1.sp"
SRINV_DECK = ROOT / "benches" / "srinv_1.sp"
PORTS = "A SLP SLPB VGND VNB VPB VPWR Y"
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def delays(fall_ps, rise_ps):
    """A buffered and delayed twice by ideal lines; Y follows the later copy into each of its levels."""
    pick = "max" if fall_ps < rise_ps else "min"
    lines = [
        "Ebuf abuf 0 A 0 1",
        f"Tfall abuf 0 afall 0 z0=50 td={fall_ps}p",
        "Rfall afall 0 50",
        f"Trise abuf 0 arise 0 z0=50 td={rise_ps}p",
        "Rrise arise 0 50",
    ]
    return lines, f"{pick}(v(afall), v(arise)) / v(VPWR)"


def slpinv_stand_in(low=0.3, high=0.7, creep=0.0, fall_ps=100, rise_ps=250):
    """Levels as shares of VPWR that move by creep every 100 ns."""
    lines, state = delays(fall_ps, rise_ps)
    drift = f"{creep} * time / 100n"
    return "\n".join([
        f".subckt hushqa_hs__slpinv_1 {PORTS}",
        *lines,
        f"By Y 0 V = v(VPWR) * ({high} + {drift} - ({high} - {low}) * {state})",
        "Cy Y 0 1f",
        ".ends",
    ])


def srinv_stand_in(fall_ps=90, rise_ps=100, retain1=0.93, retain0=0.04, leak_to="VGND"):
    """Y is driven through a switch that opens in deep sleep and leaks to leak_to through 10 Mohm. Retain 1
    drives a high of retain1 of the supply and retain 0 a low of retain0, so that a mix-up shows."""
    lines, state = delays(fall_ps, rise_ps)
    half = "v(VPWR) / 2"
    return "\n".join([
        f".subckt hushqa_hs__srinv_1 {PORTS}",
        *lines,
        f"Bhigh high 0 V = (v(SLP) < {half} && v(SLPB) < {half}) ? {retain1} : 1",
        f"Blow low 0 V = (v(SLP) > {half} && v(SLPB) > {half}) ? {retain0} : 0",
        f"Bdrive drive 0 V = v(VPWR) * (v(high) - (v(high) - v(low)) * {state})",
        f"Bcut on 0 V = (v(SLP) > {half} && v(SLPB) < {half}) ? 0 : 1",
        "Sdrive drive Y on 0 switch",
        ".model switch sw vt=0.5 vh=0 ron=100 roff=1e15",
        "Cy Y 0 10f",
        f"Rleak Y {leak_to} 10meg",
        ".ends",
    ])


def run(tmp_path, deck, cells, vdd=None):
    """The deck with the stand-in cells, as sign-off assembles it; returns ({name: value}, log)."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = deck.read_text()
    body = text[: text.rindex(".end")]
    extra = [f".param vdd={vdd}"] if vdd is not None else []
    (tmp_path / "deck.sp").write_text("\n".join([body, cells, *extra, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    values = {}
    for name, raw in VALUE.findall(log):
        try:
            values[name] = float(raw)
        except ValueError:
            continue
    return values, log


def failed(log):
    return bool(re.search(r"(?m)^\s*(Error|error:)|failed!?$|no such vector", log))


# slpinv_1

@pytest.mark.parametrize("fall_ps, rise_ps", [(100, 250), (250, 100)])
def test_slpinv_delays_and_ratio_in_both_orders(tmp_path, fall_ps, rise_ps):
    values, log = run(tmp_path, SLPINV_DECK, slpinv_stand_in(fall_ps=fall_ps, rise_ps=rise_ps))
    assert not failed(log), log[-2000:]
    assert values["tphl"] == pytest.approx(fall_ps * 1e-12, rel=0.03)
    assert values["tplh"] == pytest.approx(rise_ps * 1e-12, rel=0.03)
    assert values["tp_ratio_min"] == values["tp_ratio_max"] == pytest.approx(rise_ps / fall_ps, rel=0.05)


@pytest.mark.parametrize("creep", [0.02, -0.02])
def test_slpinv_greatest_low_and_least_high_in_both_orders(tmp_path, creep):
    values, log = run(tmp_path, SLPINV_DECK, slpinv_stand_in(creep=creep))
    assert not failed(log), log[-2000:]
    # readings 10.03125 ns after the edges at 1, 41 and 81 ns (low) and 21, 61 and 101 ns (high)
    lows = [0.3 + creep * (time + 10.03125) / 100 for time in (1, 41, 81)]
    highs = [0.7 + creep * (time + 10.03125) / 100 for time in (21, 61, 101)]
    assert values["y_low_frac"] == pytest.approx(max(lows), abs=1e-4)
    assert values["y_high_frac"] == pytest.approx(min(highs), abs=1e-4)


def test_slpinv_levels_are_shares_of_the_corner_supply(tmp_path):
    values, log = run(tmp_path, SLPINV_DECK, slpinv_stand_in(low=0.22, high=0.66), vdd=1.6)
    assert not failed(log), log[-2000:]
    assert values["supply"] == pytest.approx(1.6)
    assert values["y_low_frac"] == pytest.approx(0.22, abs=1e-4)
    assert values["y_high_frac"] == pytest.approx(0.66, abs=1e-4)


def test_slpinv_output_that_never_switches_gives_no_ratio(tmp_path):
    stuck = slpinv_stand_in(low=0.7, high=0.7)
    values, log = run(tmp_path, SLPINV_DECK, stuck)
    assert failed(log)
    assert "tp_ratio_min" not in values and "tp_ratio_max" not in values


def test_slpinv_without_its_cell_fails(tmp_path):
    values, log = run(tmp_path, SLPINV_DECK, "")
    assert failed(log) or "unknown subckt" in log.lower()
    assert "y_low_frac" not in values


# srinv_1

@pytest.mark.parametrize("fall_ps, rise_ps", [(90, 110), (110, 90)])
def test_srinv_delays_and_ratio_in_both_orders(tmp_path, fall_ps, rise_ps):
    values, log = run(tmp_path, SRINV_DECK, srinv_stand_in(fall_ps=fall_ps, rise_ps=rise_ps))
    assert not failed(log), log[-2000:]
    assert values["tphl"] == pytest.approx(fall_ps * 1e-12, rel=0.03)
    assert values["tplh"] == pytest.approx(rise_ps * 1e-12, rel=0.03)
    assert values["tp_ratio_min"] == values["tp_ratio_max"] == pytest.approx(rise_ps / fall_ps, rel=0.05)


def test_srinv_each_mode_is_read_from_its_own_cell(tmp_path):
    values, log = run(tmp_path, SRINV_DECK, srinv_stand_in(retain1=0.93, retain0=0.04), vdd=1.6)
    assert not failed(log), log[-2000:]
    assert values["active_low_frac"] == pytest.approx(0.0, abs=1e-3)
    assert values["active_high_frac"] == pytest.approx(1.0, abs=1e-3)
    assert values["retain1_high_frac"] == pytest.approx(0.93, abs=1e-3)
    assert values["retain0_low_frac"] == pytest.approx(0.04, abs=1e-3)
    # a driven output is back at its level 20 ns after the pulse
    assert values["retain1_disturbed_high_frac"] == pytest.approx(0.93, abs=1e-3)
    assert values["retain0_disturbed_low_frac"] == pytest.approx(0.04, abs=1e-3)


def test_srinv_pulse_moves_a_floating_output_by_30_percent(tmp_path):
    values, log = run(tmp_path, SRINV_DECK, srinv_stand_in(leak_to="nowhere"))
    assert not failed(log), log[-2000:]
    assert values["sleep_pulse_high_frac"] == pytest.approx(0.3, abs=0.003)
    assert values["sleep_pulse_low_frac"] == pytest.approx(0.3, abs=0.003)
    assert values["sleep_kept_frac"] == pytest.approx(0.3, abs=0.005)
    # charge over swing on the 10 fF node, plus nothing else
    assert values["pulse_down_fc"] == pytest.approx(10 * 0.3 * 1.8, rel=0.02)


@pytest.mark.parametrize("leak_to, lesser", [("VGND", "low"), ("VPWR", "high")])
def test_srinv_least_kept_shift_in_both_orders(tmp_path, leak_to, lesser):
    values, log = run(tmp_path, SRINV_DECK, srinv_stand_in(leak_to=leak_to))
    assert not failed(log), log[-2000:]
    high, low = values["sleep_kept_high_frac"], values["sleep_kept_low_frac"]
    assert abs(high - low) > 0.02
    assert values["sleep_kept_frac"] == min(high, low) == values[f"sleep_kept_{lesser}_frac"]


def test_srinv_output_driven_in_deep_sleep_leaves_the_disturbed_rows_unmeasured(tmp_path):
    driven = srinv_stand_in().replace("? 0 : 1\n", "? 1 : 1\n")
    values, log = run(tmp_path, SRINV_DECK, driven)
    assert not failed(log), log[-2000:]
    assert values["sleep_kept_frac"] == pytest.approx(0.0, abs=1e-3)
    assert "retain1_disturbed_high_frac" not in values and "retain0_disturbed_low_frac" not in values
    assert "disturbed rows withheld" in log


@pytest.mark.parametrize("capacitance", ["10f", "0.1f"])
def test_srinv_pulse_sized_on_any_floating_node(tmp_path, capacitance):
    values, log = run(tmp_path, SRINV_DECK, srinv_stand_in(leak_to="nowhere").replace("Cy Y 0 10f", f"Cy Y 0 {capacitance}"))
    assert not failed(log), log[-2000:]
    assert values["sleep_pulse_high_frac"] == pytest.approx(0.3, abs=0.01)
    assert "retain1_disturbed_high_frac" in values


def test_srinv_without_its_cell_fails(tmp_path):
    values, log = run(tmp_path, SRINV_DECK, "")
    assert failed(log) or "unknown subckt" in log.lower()
    assert "retain1_high_frac" not in values


@pytest.mark.parametrize("leak_ohm, printed", [("2.4meg", False), ("3.6meg", True)])
def test_srinv_kept_shift_just_either_side_of_half(tmp_path, leak_ohm, printed):
    cells = srinv_stand_in().replace("Rleak Y VGND 10meg", f"Rleak Y VGND {leak_ohm}")
    values, log = run(tmp_path, SRINV_DECK, cells)
    assert not failed(log), log[-2000:]
    assert (values["sleep_kept_frac"] >= 0.15) == printed
    assert abs(values["sleep_kept_frac"] - 0.15) < 0.03
    assert ("retain1_disturbed_high_frac" in values) == printed


@pytest.mark.parametrize("test, bound", [
    ("sleep_pulse_high_frac < 0.27", "sleep_pulse_high_frac < {}"),
    ("sleep_pulse_high_frac > 0.33", "sleep_pulse_high_frac > {}"),
    ("sleep_pulse_low_frac < 0.27", "sleep_pulse_low_frac < {}"),
    ("sleep_pulse_low_frac > 0.33", "sleep_pulse_low_frac > {}"),
])
@pytest.mark.parametrize("past", [False, True])
def test_srinv_pulse_window_just_either_side(tmp_path, test, bound, past):
    """Each bound of the pulse window moved to just beside the stand-in's own 0.300 shift."""
    text = SRINV_DECK.read_text()
    assert text.count(test) == 1
    lower = "<" in test
    edge = 0.3005 if lower == past else 0.2995
    deck = tmp_path / "srinv_1.sp"
    deck.write_text(text.replace(test, bound.format(edge)))
    values, log = run(tmp_path, deck, srinv_stand_in(leak_to="nowhere"))
    assert not failed(log), log[-2000:]
    name = test.split()[0]
    assert abs(values[name] - 0.3) < 0.0004
    assert ("retain1_disturbed_high_frac" in values) != past


# srinv_2: the srinv_1 deck with the cell's name changed

SRINV_2_DECK = ROOT / "benches" / "srinv_2.sp"


def test_srinv_2_deck_is_the_srinv_1_deck():
    assert SRINV_2_DECK.read_text() == SRINV_DECK.read_text().replace("srinv_1", "srinv_2")


@pytest.mark.parametrize("fall_ps, rise_ps", [(90, 110), (110, 90)])
def test_srinv_2_delays_and_ratio_in_both_orders(tmp_path, fall_ps, rise_ps):
    cells = srinv_stand_in(fall_ps=fall_ps, rise_ps=rise_ps).replace("hushqa_hs__srinv_1", "hushqa_hs__srinv_2")
    values, log = run(tmp_path, SRINV_2_DECK, cells)
    assert not failed(log), log[-2000:]
    assert values["tp_ratio_min"] == values["tp_ratio_max"] == pytest.approx(rise_ps / fall_ps, rel=0.05)
    assert values["retain1_disturbed_high_frac"] == pytest.approx(0.93, abs=1e-3)


def test_srinv_2_deck_refuses_srinv_1(tmp_path):
    values, log = run(tmp_path, SRINV_2_DECK, srinv_stand_in())
    assert failed(log) or "unknown subckt" in log.lower()
    assert "retain1_high_frac" not in values
