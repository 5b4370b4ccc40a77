import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import srinv_compare  # noqa: E402
import srinv_sizing  # noqa: E402
from srinv_cell import CHOSEN, MODES  # noqa: E402
from studylib import CORNERS, Job, StudyError, deck_header, run_job  # noqa: E402

from hushqa.draw import rowcell  # noqa: E402
from hushqa.draw.canvas import DrawError  # noqa: E402
from hushqa.draw.rowcell import Gate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TT = CORNERS["tt"]
INV_LEF = """
MACRO sky130_fd_sc_hs__inv_1
  CLASS CORE ;
  SIZE  1.440000 BY  3.330000 ;
END sky130_fd_sc_hs__inv_1
"""


def readings(**changes):
    """A full set of bench readings for one corner: 80 and 88 ps delays, 10 fC and 1 fC drawn, inv_1 leaking
    100 pA, srinv_1 0.1 pA in deep sleep and 10 pA in its other modes."""
    values = {}
    for cell in ("srinv", "inv"):
        values.update({f"{cell}_tphl": 80e-12, f"{cell}_tplh": 88e-12, f"{cell}_q_rise": -10e-15,
                       f"{cell}_q_fall": -1e-15})
    values.update({"srinv_retain1": 1.8, "srinv_retain0": 0.0})
    for name in srinv_compare.leakage_names():
        values[name] = 100e-12 if "_inv_" in name else 0.1e-12 if "deep_sleep" in name else 10e-12
    values.update(changes)
    return values


# kit area

def test_lef_area_of_inv_1():
    assert srinv_compare.lef_area(INV_LEF, "sky130_fd_sc_hs__inv_1") == pytest.approx(1.44 * 3.33)


def test_lef_area_missing_macro():
    with pytest.raises(StudyError, match="no MACRO sky130_fd_sc_hs__inv_2"):
        srinv_compare.lef_area(INV_LEF, "sky130_fd_sc_hs__inv_2")


@pytest.mark.parametrize("broken, word", [("SIZE  1.44x BY  3.33 ;", "garbled"), ("", "no SIZE")])
def test_lef_area_broken_size(broken, word):
    text = re.sub(r"SIZE .*;", broken, INV_LEF)
    with pytest.raises(StudyError, match=word):
        srinv_compare.lef_area(text, "sky130_fd_sc_hs__inv_1")


def test_kit_area_without_flow_home(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(StudyError, match="FLOW_HOME"):
        srinv_compare.kit_area_um2()


# netlists

def test_ports_with_continuation(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* top\n.subckt hushqa_hs__srinv_1 A SLP SLPB\n+ VGND VNB VPB VPWR Y w=1\nX1 a b c\n.ends\n")
    assert srinv_compare.subckt_ports(netlist, "hushqa_hs__srinv_1") == \
        ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_wrapper_maps_by_name():
    lines = srinv_compare.wrapper(srinv_compare.SCHEMATIC, srinv_compare.SRINV, "srinv_1",
                                  srinv_compare.SRINV_PORTS)
    assert lines[1] == ".subckt srinv_1 A SLP SLPB Y VPWR VGND VPB VNB"
    assert lines[2] == "Xcell A SLP SLPB VGND VNB VPB VPWR Y hushqa_hs__srinv_1"


def test_missing_netlist(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        srinv_compare.subckt_ports(tmp_path / "none.spice", "hushqa_hs__srinv_1")


def test_netlist_without_the_cell(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(StudyError, match="no .subckt hushqa_hs__srinv_1"):
        srinv_compare.subckt_ports(netlist, "hushqa_hs__srinv_1")


def test_wrapper_refuses_other_ports(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt hushqa_hs__srinv_1 A SLP SLPB VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(StudyError, match="expected"):
        srinv_compare.wrapper(netlist, "hushqa_hs__srinv_1", "srinv_1", srinv_compare.SRINV_PORTS)


# leakage: mean and worse input

@pytest.mark.parametrize("low, high", [(2e-12, 300e-12), (300e-12, 2e-12)])
def test_leakage_mean_and_worst(low, high):
    values = readings(leak_vlk_inv_0_g18=low, leak_vlk_inv_1_g18=high)
    found = srinv_compare.leakage(values, "inv", "active", 1e-18)
    assert found["mean"] == pytest.approx(151.0)
    assert found["worst"] == pytest.approx(300.0)


def test_leakage_missing_reading():
    values = readings()
    del values["leak_vlk_deep_sleep_1_g18"]
    with pytest.raises(StudyError, match="leak_vlk_deep_sleep_1_g18"):
        srinv_compare.leakage(values, "srinv", "deep_sleep", 1e-18)


def test_leakage_just_past_the_floor_below_zero():
    assert srinv_compare.leakage(readings(leak_vlk_inv_0_g18=-0.1e-12), "inv", "active", 1e-18)
    with pytest.raises(StudyError, match="delivers"):
        srinv_compare.leakage(readings(leak_vlk_inv_0_g18=-0.11e-12), "inv", "active", 1e-18)


# figures of one cell

def test_figures_by_hand():
    found = srinv_compare.cell_figures(readings(), "srinv", 1.8, 14.3856)
    assert found["tp_ps"] == pytest.approx(84.0)
    assert found["balance"] == pytest.approx(1.1)
    assert found["energy_rise_fj"] == pytest.approx(18.0)
    assert found["energy_fall_fj"] == pytest.approx(1.8)
    assert found["energy_cycle_fj"] == pytest.approx(19.8)
    assert found["retain1"] == pytest.approx(1.0)
    assert set(f"leak_{mode}_g18_pa" for mode in MODES) <= set(found)


def test_charge_returned_on_the_fall_is_kept():
    found = srinv_compare.cell_figures(readings(inv_q_fall=1e-15), "inv", 1.8, 4.8)
    assert found["energy_fall_fj"] == pytest.approx(-1.8)
    assert found["energy_cycle_fj"] == pytest.approx(16.2)


@pytest.mark.parametrize("changes, word", [
    ({"inv_tphl": 0.0}, "not positive"),
    ({"inv_q_rise": 1e-15}, "energy_rise_fj is not positive"),
    ({"inv_q_rise": -1e-15, "inv_q_fall": 2e-15}, "energy_cycle_fj is not positive"),
])
def test_figures_refuse_impossible_readings(changes, word):
    with pytest.raises(StudyError, match=word):
        srinv_compare.cell_figures(readings(**changes), "inv", 1.8, 4.8)


def test_figures_missing_delay():
    values = readings()
    del values["srinv_tplh"]
    with pytest.raises(StudyError, match="srinv_tplh"):
        srinv_compare.cell_figures(values, "srinv", 1.8, 14.3856)


def test_ratios_over_inv_1():
    result = srinv_compare.figures(readings(srinv_tplh=176e-12, leak_vlk_deep_sleep_0_g18=0.0,
                                            leak_vlk_deep_sleep_1_g18=0.2e-12), TT, 9, 4.7952)
    assert result["ratio"]["area_um2"] == pytest.approx(3.0)
    assert result["ratio"]["tplh_ps"] == pytest.approx(2.0)
    assert result["ratio"]["leak_deep_sleep"] == pytest.approx(0.001)


def test_ratio_needs_a_reference_above_the_floor():
    values = readings(leak_vlk_inv_0_g18=0.05e-12, leak_vlk_inv_1_g18=0.05e-12)
    with pytest.raises(StudyError, match="floor"):
        srinv_compare.figures(values, TT, 9, 4.7952)


# goals, each just inside and just past

def result_with(**srinv_changes):
    result = srinv_compare.figures(readings(), TT, 9, 4.7952)
    ratio = {name: srinv_changes.pop(name) for name in list(srinv_changes) if name.startswith("leak_")}
    result["srinv"].update(srinv_changes)
    result["ratio"].update(ratio)
    return result


@pytest.mark.parametrize("changes, missed", [
    ({"balance": 0.9}, False), ({"balance": 0.899}, True), ({"balance": 1.1}, False), ({"balance": 1.101}, True),
    ({"retain1": 0.9}, False), ({"retain1": 0.899}, True), ({"retain0": 0.1}, False), ({"retain0": 0.101}, True),
    ({"leak_active": 1.0}, False), ({"leak_active": 1.001}, True),
    ({"leak_deep_sleep": 0.01}, False), ({"leak_deep_sleep": 0.0101}, True),
])
def test_goal_limits(changes, missed):
    assert bool(srinv_compare.goals(result_with(**changes), "tt")) == missed


def test_balance_not_a_goal_at_ss():
    assert srinv_compare.goals(result_with(balance=0.7), "ss") == []


def test_two_cells_with_one_label(monkeypatch):
    monkeypatch.setattr(srinv_compare, "kit_area_um2", lambda: 4.7952)
    cell = srinv_compare.sizing_cell(CHOSEN, 9)
    with pytest.raises(StudyError, match="share a label"):
        srinv_compare.run([cell, cell], ["tt"], 1)


# hand calculation: a switch charges 10 fF from the cell's supply, which draws C V^2 = 32.4 fJ

def test_rise_energy_is_c_v_squared(tmp_path):
    names = ["inv_q_rise", "inv_q_fall"]
    measures = [(name, text) for name, text in srinv_compare.transient_measures(TT) if name in names]
    switch_ns = round(srinv_compare.A_FALL_NS + 0.1, 3)
    deck = "\n".join([
        "switched capacitor",
        "Vinv_pwr inv_pwr 0 1.8",
        f"Vgate gate 0 PWL(0 0 {switch_ns:g}n 0 {switch_ns + 0.01:g}n 1)",
        "S1 inv_pwr node gate 0 switch",
        ".model switch sw vt=0.5 vh=0.1 ron=10 roff=1e15",
        "R1 node load 100",
        "C1 load 0 10f",
        # holds the capacitor near 0 V in the operating point before the switch closes
        "R2 load 0 1e12",
        ".control",
        "tran 1p 11n 0 5p",
        *[line for name, text in measures for line in (f"meas tran {name} {text}", f"echo reading {name} $&{name}")],
        ".endc",
        ".end",
    ]) + "\n"
    found = run_job(Job(tmp_path / "switch", deck, names))
    figures = srinv_compare.cell_figures(readings(**found), "inv", 1.8, 4.8)
    assert figures["energy_rise_fj"] == pytest.approx(32.4, rel=0.01)
    assert abs(figures["energy_fall_fj"]) < 0.01


# second simulation: srinv_1 active with A high leaks through its logic pfet alone

def test_active_leakage_is_the_off_logic_pfet(tmp_path):
    schematic = srinv_compare.SCHEMATIC.read_text()
    width, length = re.search(r"^XP Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=(\S+) l=(\S+)", schematic, re.M).groups()
    cell = srinv_compare.netlist_cell(srinv_compare.SCHEMATIC, 9, "schematic")
    deck = "\n".join([
        "srinv_1 leakage beside its off logic pfet",
        *deck_header(TT),
        ".param vdd=1.8",
        *cell.lines,
        "Vhigh high 0 1.8",
        *srinv_compare.leakage_lines(("srinv",)),
        "Vsingle single 0 1.8",
        f"Xsingle 0 single single single sky130_fd_pr__pfet_01v8 w={width} l={length}",
        ".control",
        "set num_threads=1",
        *srinv_compare.leakage_control(("srinv",)),
        "let single = -i(vsingle)",
        "echo reading single $&single",
        ".endc",
        ".end",
    ]) + "\n"
    names = [f"leak_{source}_g18" for _, _, source, _ in srinv_compare.leakage_sources(("srinv",))] + ["single"]
    found = run_job(Job(tmp_path / "single", deck, names))
    single_pa = found["single"] * 1e12
    active = srinv_compare.leakage(found, "srinv", "active", 1e-18)
    assert single_pa > 10
    assert active["worst"] == pytest.approx(single_pa, rel=0.01)
    assert active["mean"] == pytest.approx(single_pa / 2, rel=0.01)


# search picks

def row(tp, energy=0.5, sites=9, missed=False):
    result = srinv_compare.figures(readings(), TT, sites, 4.7952)
    result["ratio"].update(tp_ps=tp, energy_cycle_fj=energy)
    if missed:
        result["ratio"]["leak_active"] = 2.0
    both = {"tt": result, "ss": srinv_compare.figures(readings(), CORNERS["ss"], sites, 4.7952),
            "edges": {"ratio": 1.0}}
    return both


@pytest.mark.parametrize("first, second, best", [(1.2, 1.1, "b"), (1.1, 1.2, "a")])
def test_pick_least_delay(first, second, best):
    rows = [("a", 9, row(first)), ("b", 9, row(second))]
    assert srinv_sizing.pick(rows, srinv_sizing.edge_rank) == best


@pytest.mark.parametrize("first, second, best", [(8, 9, "a"), (9, 8, "b")])
def test_pick_narrowest_before_delay(first, second, best):
    rows = [("a", first, row(1.3)), ("b", second, row(1.1))]
    assert srinv_sizing.pick(rows, srinv_sizing.edge_rank) == best


def test_pick_skips_a_missed_goal():
    rows = [("a", 9, row(1.0, missed=True)), ("b", 9, row(1.3))]
    assert srinv_sizing.pick(rows, srinv_sizing.edge_rank) == "b"


def test_pick_none_when_all_miss():
    assert srinv_sizing.pick([("a", 9, row(1.0, missed=True))], srinv_sizing.edge_rank) is None


@pytest.mark.parametrize("ratio, missed", [(1.1, False), (1.101, True), (0.9, False), (0.899, True)])
def test_fifty_picosecond_balance_is_a_goal(ratio, missed):
    result = row(1.1)
    result["edges"] = {"ratio": ratio}
    assert bool(srinv_sizing.misses(result)) == missed


def test_chosen_is_drawn_at_the_manifest_width():
    assert srinv_sizing.drawn_sites(CHOSEN) == (srinv_compare.manifest_sites(), "")


# threshold implant near the rails: a flipped neighbour mirrors it across the rail, so it keeps 0.19 um from the
# rail's centre line. hvtp over a foot pfet of W ends at 1.87 + W + 0.18, so W = 1.09 ends at 3.14 = 3.33 - 0.19.

def with_foot_pfet(width):
    return srinv_sizing.recipe_module().recipe(foot_p=Gate("SLP", "pfet_01v8_hvt", width, 0.25))


def test_vt_box_at_rail_limit():
    rowcell.draw(with_foot_pfet(1.09))


def test_vt_box_past_rail_limit():
    with pytest.raises(DrawError, match="hvtp from .* to 3.145 um comes within 0.19 um"):
        rowcell.draw(with_foot_pfet(1.095))


def test_undrawn_sizing_gives_the_reason():
    from dataclasses import replace

    from studylib import Device

    wide = replace(CHOSEN, foot_p=Device("sky130_fd_pr__pfet_01v8_hvt", 1, 1.13, 0.25))
    sites, reason = srinv_sizing.drawn_sites(wide)
    assert sites is None and "hvtp" in reason


@pytest.mark.parametrize("width, fails", [(0.68, False), (0.685, True)])
def test_vt_box_near_the_ground_rail(width, fails):
    # lvtn under an nfet of W starts at 1.05 - W - 0.18, so W = 0.68 starts at 0.19
    tail = rowcell.Recipe("tail", n=["VGND", Gate("A", "nfet_01v8_lvt", width), "Y"],
                          p=["VPWR", Gate("A", "pfet_01v8", 0.84), "Y"], pads={"A": (0, "low", "p")})
    if fails:
        with pytest.raises(DrawError, match="lvtn from 0.185"):
            rowcell.draw(tail)
    else:
        rowcell.draw(tail)
