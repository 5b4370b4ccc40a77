import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import srinv2_sizing  # noqa: E402
import srinv_compare  # noqa: E402
from srinv_cell import NFET, PFET, PFET_HVT  # noqa: E402
from studylib import CORNERS, Device, StudyError  # noqa: E402

from hushqa import manifest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "srinv" / "hushqa_hs__srinv_2.spice"
CHOSEN = srinv2_sizing.CHOSEN
DEVICE = re.compile(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)$")


@pytest.fixture(autouse=True)
def drive_one_after():
    yield
    srinv_compare.select_drive(1)


# the recipe, the schematic and the study's pick

def test_chosen_is_drawn_at_the_manifest_width():
    sites = manifest.load(ROOT / "cells" / "library.toml").cells["hushqa_hs__srinv_2"]["sites"]
    assert srinv2_sizing.drawn_sites(CHOSEN) == (sites, "")


def test_schematic_holds_the_chosen_devices():
    found = {}
    for line in SCHEMATIC.read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            key = (match.group(6), float(match.group(7)), float(match.group(8)))
            found[key] = found.get(key, 0) + 1
    wanted = {}
    for _, device in CHOSEN.devices:
        key = (device.model, device.width, device.length)
        wanted[key] = wanted.get(key, 0) + device.fingers
    assert found == wanted


def test_schematic_nets_of_each_device():
    text = SCHEMATIC.read_text()
    nets = {match.group(1)[:2]: match.group(2, 3, 4, 5) for match in map(DEVICE.match, text.splitlines()) if match}
    assert nets["PH"] == ("VVPWR", "SLP", "VPWR", "VPB")
    assert nets["NH"] == ("VPWR", "SLPB", "VVPWR", "VNB")
    assert nets["NF"] == ("VVGND", "SLPB", "VGND", "VNB")
    assert nets["PF"] == ("VGND", "SLP", "VVGND", "VPB")
    assert nets["P1"] == nets["P2"] == ("Y", "A", "VVPWR", "VPB")
    assert nets["N1"] == nets["N2"] == ("Y", "A", "VVGND", "VNB")


@pytest.mark.parametrize("head, foot", [(5, 2), (4, 3), (2, 2)])
def test_recipe_refuses_other_finger_counts(head, foot):
    with pytest.raises(ValueError, match="3 or 4 head pfets and 1 or 2 foot nfets"):
        srinv2_sizing.recipe_module().recipe_2(head_fingers=head, foot_fingers=foot)


def test_two_header_fingers_give_the_reason():
    sites, reason = srinv2_sizing.drawn_sites(replace(CHOSEN, head_p=Device(PFET, 2, 1.13)))
    assert sites is None and "3 or 4 head pfets" in reason


def test_undrawn_logic_pair_gives_the_reason():
    three = replace(CHOSEN, logic_p=Device(PFET, 3, 0.83))
    sites, reason = srinv2_sizing.drawn_sites(three)
    assert sites is None and "two fingers of each logic device" in reason


@pytest.mark.parametrize("head, foot, sites", [(3, 1, 10), (3, 2, 10), (4, 1, 10), (4, 2, 10)])
def test_every_candidate_shape_is_drawn(head, foot, sites):
    sizing = replace(CHOSEN, head_p=Device(PFET, head, 1.13), foot_n=Device(NFET, foot, 0.42))
    assert srinv2_sizing.drawn_sites(sizing) == (sites, "")


def test_candidates_keep_the_weak_devices():
    for sizing in srinv2_sizing.candidates():
        assert sizing.head_n == Device(NFET, 1, 0.42)
        assert sizing.foot_p == Device(PFET_HVT, 1, 1.09, 0.25)
        assert sizing.logic_p.fingers == sizing.logic_n.fingers == 2
    assert CHOSEN in srinv2_sizing.candidates()


# drive against srinv_1: each edge at most 1.05 of srinv_1's

SRINV_1 = {"tplh_ps": 100.0, "tphl_ps": 80.0}


def result(tplh, tphl, sites=10, tp=1.2, ratio=1.0, leak_active=0.5):
    tt = {"srinv": {"tplh_ps": tplh, "tphl_ps": tphl, "balance": ratio, "retain1": 1.0, "retain0": 0.0},
          "ratio": {"tp_ps": tp, "energy_cycle_fj": 0.6, "leak_active": leak_active, "leak_deep_sleep": 0.001}}
    ss = {"srinv": dict(tt["srinv"]), "ratio": dict(tt["ratio"])}
    return {"tt": tt, "ss": ss, "edges": {"ratio": ratio}}


@pytest.mark.parametrize("tplh, tphl, missed", [
    (105.0, 84.0, []), (105.1, 84.0, ["tpLH"]), (105.0, 84.1, ["tpHL"]), (105.1, 84.1, ["tpLH", "tpHL"]),
])
def test_drive_limit(tplh, tphl, missed):
    found = srinv2_sizing.drive_misses(result(tplh, tphl), SRINV_1)
    assert len(found) == len(missed)
    for line, edge in zip(found, missed):
        assert edge in line


@pytest.mark.parametrize("first, second, best", [(1.3, 1.2, "b"), (1.2, 1.3, "a")])
def test_pick_least_delay(first, second, best):
    rows = [("a", 10, result(100, 80, tp=first)), ("b", 10, result(100, 80, tp=second))]
    assert srinv2_sizing.pick(rows, SRINV_1) == best


@pytest.mark.parametrize("first, second, best", [(10, 11, "a"), (11, 10, "b")])
def test_pick_narrowest_first(first, second, best):
    rows = [("a", first, result(100, 80, tp=1.4)), ("b", second, result(100, 80, tp=1.2))]
    assert srinv2_sizing.pick(rows, SRINV_1) == best


def test_pick_skips_a_slow_drive_and_a_missed_goal():
    rows = [("a", 10, result(106, 80, tp=1.0)), ("b", 10, result(100, 80, tp=1.1, leak_active=1.01)),
            ("c", 10, result(100, 80, tp=1.3))]
    assert srinv2_sizing.pick(rows, SRINV_1) == "c"


def test_pick_none_when_all_miss():
    assert srinv2_sizing.pick([("a", 10, result(100, 80, ratio=1.2))], SRINV_1) is None


# the comparison bench at drive 2

def test_select_drive_two():
    srinv_compare.select_drive(2)
    assert (srinv_compare.SRINV, srinv_compare.INV) == ("hushqa_hs__srinv_2", "sky130_fd_sc_hs__inv_2")
    assert srinv_compare.SCHEMATIC == SCHEMATIC
    lines = srinv_compare.netlist_cell(SCHEMATIC, 10, "schematic").lines
    assert lines[1] == ".subckt srinv_2 A SLP SLPB Y VPWR VGND VPB VNB"
    assert lines[2] == "Xcell A SLP SLPB VGND VNB VPB VPWR Y hushqa_hs__srinv_2"


def test_select_drive_refuses_an_unknown_drive():
    with pytest.raises(StudyError, match="no srinv of drive 4"):
        srinv_compare.select_drive(4)


def test_drive_two_deck_loads_with_srinv_2_and_inv_2(monkeypatch, tmp_path):
    srinv_compare.select_drive(2)
    kitref = tmp_path / "sky130_fd_sc_hs__inv_2.spice"
    kitref.write_text(".subckt sky130_fd_sc_hs__inv_2 VNB VPB VPWR VGND A Y\n.ends\n")
    monkeypatch.setattr(srinv_compare, "KITREF", kitref)
    cell = srinv_compare.sizing_cell(CHOSEN, 10)
    deck = srinv_compare.deck(cell, CORNERS["tt"])
    instances = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    assert "srinv_1" not in instances and "inv_1" not in instances
    assert instances.count("srinv_2") == 5 + 8 and instances.count("inv_2") == 5 + 2
    assert deck.splitlines()[0].startswith("srinv_2 ")


def test_drive_two_without_kit_netlist(monkeypatch, tmp_path):
    srinv_compare.select_drive(2)
    monkeypatch.setattr(srinv_compare, "KITREF", tmp_path / "none.spice")
    monkeypatch.setattr(srinv_compare, "kit_area_um2", lambda: 4.7952)
    with pytest.raises(StudyError, match="make kitref"):
        srinv_compare.run([srinv_compare.sizing_cell(CHOSEN, 10)], ["tt"], 1)


# area by hand: 10 sites of 0.48 um on the 3.33 um row, over inv_2's 1.44 um by 3.33 um

def test_area_ratio_by_hand():
    srinv_compare.select_drive(2)
    values = {f"{cell}_{name}": value for cell in ("srinv", "inv")
              for name, value in (("tphl", 80e-12), ("tplh", 88e-12), ("q_rise", -10e-15), ("q_fall", -1e-15))}
    values.update({"srinv_retain1": 1.8, "srinv_retain0": 0.0})
    for name in srinv_compare.leakage_names():
        values[name] = 100e-12
    result = srinv_compare.figures(values, CORNERS["tt"], 10, 1.44 * 3.33)
    assert result["srinv"]["area_um2"] == pytest.approx(15.984)
    assert result["ratio"]["area_um2"] == pytest.approx(10 / 3)


# second simulation: srinv_2 active with A high leaks through its two off logic pfets

def test_active_leakage_is_the_two_off_logic_pfets(tmp_path):
    from studylib import Job, deck_header, run_job

    srinv_compare.select_drive(2)
    pfets = re.findall(r"^XP\d Y A VVPWR VPB sky130_fd_pr__pfet_01v8 w=(\S+) l=(\S+)$", SCHEMATIC.read_text(), re.M)
    assert len(pfets) == 2
    cell = srinv_compare.netlist_cell(SCHEMATIC, 10, "schematic")
    singles = [f"Xsingle{index} 0 single single single sky130_fd_pr__pfet_01v8 w={width} l={length}"
               for index, (width, length) in enumerate(pfets)]
    deck = "\n".join([
        "srinv_2 leakage beside its two off logic pfets",
        *deck_header(CORNERS["tt"]),
        ".param vdd=1.8",
        *cell.lines,
        "Vhigh high 0 1.8",
        *srinv_compare.leakage_lines(("srinv",)),
        "Vsingle single 0 1.8",
        *singles,
        ".control",
        "set num_threads=1",
        *srinv_compare.leakage_control(("srinv",)),
        "let single = -i(vsingle)",
        "echo reading single $&single",
        ".endc",
        ".end",
    ]) + "\n"
    names = [f"leak_{source}_g18" for _, _, source, _ in srinv_compare.leakage_sources(("srinv",))] + ["single"]
    found = run_job(Job(tmp_path / "pair", deck, names))
    pair_pa = found["single"] * 1e12
    active = srinv_compare.leakage(found, "srinv", "active", 1e-18)
    assert pair_pa > 20
    assert active["worst"] == pytest.approx(pair_pa, rel=0.01)
    assert active["mean"] == pytest.approx(pair_pa / 2, rel=0.01)
