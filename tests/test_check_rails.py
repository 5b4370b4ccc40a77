import itertools
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hushqa import manifest
from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, inputs, rails

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
OWN_GDS = ROOT / "build" / "gds"
OWN_CELLS = ("hushqa_hs__slpinv_1", "hushqa_hs__srinv_1", "hushqa_hs__srinv_2", "hushqa_hs__srxnor2_1",
             "hushqa_hs__srxor2_1")
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
          "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "areaid.sc": (81, 4), "li1.label": (67, 5), "met1.label": (68, 5), "nwell.label": (64, 5),
          "pwell.label": (64, 59)}
ENTRY = {"virtual_rails": ["VVPWR", "VVGND"]}
# the recipes join each virtual rail with a met1 bar on one track
JOINS = {"VVGND": 0.555, "VVPWR": 2.775}
# GDS files are read once a process, so every case gets a folder of its own
FOLDERS = itertools.count()


def nm(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(nm(left), nm(bottom), nm(right), nm(top))


def lef(path, name, width):
    path.write_text("\n".join([f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  SIZE {width} BY 3.33 ;",
                               "  SITE unit ;", f"END {name}", "END LIBRARY", ""]))
    return path


def build(tmp_path, shapes, texts, width=2.4, name="case", rails_drawn=True):
    """A one-row cell from boxes in um by layer and (layer, text, x, y) labels. With rails_drawn it also has
    the met1 rails, labelled VGND and VPWR at the generator's places."""
    folder = tmp_path / f"case{next(FOLDERS)}"
    folder.mkdir()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = {layer: layout.layer(*number) for layer, number in LAYERS.items()}
    cell.shapes(index["areaid.sc"]).insert(box(0, 0, width, 3.33))
    if rails_drawn:
        shapes = {**shapes, "met1": [(0, -0.245, width, 0.245), (0, 3.085, width, 3.575)] + shapes.get("met1", [])}
        texts = [("met1.label", "VGND", width / 2, 0.125), ("met1.label", "VPWR", width / 2, 3.205)] + list(texts)
    for layer, boxes in shapes.items():
        for item in boxes:
            cell.shapes(index[layer]).insert(box(*item))
    for layer, text, x, y in texts:
        cell.shapes(index[layer]).insert(db.Text(text, nm(x), nm(y)))
    gds = folder / f"{name}.gds"
    layout.write(str(gds))
    return gds, lef(folder / f"{name}.lef", name, width)


def run(tmp_path, shapes, texts, entry=ENTRY, **options):
    gds, lef_path = build(tmp_path, shapes, texts, **options)
    cell, row = inputs.single(options.get("name", "case"), gds, lef_path, TEMPLATE, entry=entry)
    return rails.check(cell, row)


def notes(verdict):
    return [place.note for place in verdict.places]


# The small cases draw their virtual rails without sleep devices, which the rule also reports. The cases that
# judge labels and shorts look past those findings.
NO_DEVICE = "labels a net that no transistor joins to"


def label_notes(verdict):
    return [note for note in notes(verdict) if NO_DEVICE not in note]


def corners(place):
    return (place.left, place.bottom, place.right, place.top)


def net_line(verdict, label):
    return next(line for line in verdict.lines if line.startswith("net ") and f" {label} on " in line)


def own_gds_folder():
    if not OWN_GDS.is_dir():
        pytest.skip(f"{OWN_GDS} is missing: build the cells with `make gds`")
    return OWN_GDS


def own_entries():
    return manifest.load(ROOT / "cells" / "library.toml").cells


def own_cell(gds, name):
    return inputs.single(name, gds, ROOT / "views" / "lef" / f"{name}.lef", TEMPLATE, entry=own_entries()[name])


def labelled_copy(tmp_path, name, strapped=False):
    """A copy of a built cell, whose generator labels each virtual rail on its met1 bar, optionally with the strap
    fault."""
    folder = tmp_path / f"own{next(FOLDERS)}"
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copytree(ROOT / "template", folder / "template")
    gds = folder / "build" / "gds" / f"{name}.gds"
    shutil.copy(own_gds_folder() / f"{name}.gds", gds)
    if strapped:
        strap(folder, name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    met1 = layout.find_layer(*LAYERS["met1"])
    label = layout.find_layer(*LAYERS["met1.label"])
    texts = {shape.text.string: shape.text for shape in cell.shapes(label).each() if shape.is_text()}
    for rail, track in JOINS.items():
        bars = [shape.box for shape in cell.shapes(met1).each()
                if shape.is_box() and shape.box.bottom < nm(track) < shape.box.top and shape.box.height() < 300]
        assert len(bars) == 1, f"{name}: {len(bars)} met1 bars on the {track} um track"
        assert rail in texts and bars[0].contains(db.Point(texts[rail].x, texts[rail].y)), f"{name}: {rail}"
    return gds


def strap(folder, name):
    """The strap fault as sign-off runs it, in a copy of the project."""
    done = subprocess.run([sys.executable, str(ROOT / "tests" / "faults" / "strap_vvgnd.py"),
                           f"build/gds/{name}.gds", name, "0.555"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


# a sleep device in the nwell: VPWR li1 | gate on SLP | VVPWR li1

SLEEP = {
    "nwell": [(-0.19, 1.66, 2.59, 3.52)],
    "psdm": [(0.3, 1.8, 1.7, 3.2)],
    "diff": [(0.5, 2.0, 1.5, 3.0)],
    "poly": [(0.925, 1.85, 1.075, 3.15)],
    "licon1": [(0.62, 2.4, 0.79, 2.57), (1.21, 2.4, 1.38, 2.57)],
    "li1": [(0.62, 2.2, 0.79, 3.33), (1.21, 2.2, 1.38, 2.8)],
    "mcon": [(0.62, 3.245, 0.79, 3.415)],
}
SLEEP_LABELS = [("li1.label", "VPWR", 0.705, 2.7), ("li1.label", "VVPWR", 1.295, 2.7)]
SLEEP_ENTRY = {"virtual_rails": ["VVPWR"]}


def test_sleep_device_gives_two_nets_and_passes(tmp_path):
    verdict = run(tmp_path, SLEEP, SLEEP_LABELS, entry=SLEEP_ENTRY)
    assert verdict.status == PASS, notes(verdict)
    # the VPWR li1 reaches the rail through its mcon, so that net holds both VPWR labels
    assert net_line(verdict, "VPWR") == ("net VPWR: VPWR on li1.label at (0.705, 2.700), "
                                         "VPWR on met1.label at (1.200, 3.205)")
    assert net_line(verdict, "VVPWR").startswith("net VVPWR: VVPWR on li1.label")
    assert verdict.lines[0].startswith("devices: 0 nfet, 1 pfet;")


def test_sleep_device_without_its_gate_joins_the_rails_through_diff(tmp_path):
    verdict = run(tmp_path, {**SLEEP, "poly": []}, SLEEP_LABELS, entry=SLEEP_ENTRY)
    assert verdict.status == FAIL
    assert label_notes(verdict) == ["VPWR, VVPWR are one net: VPWR joins VVPWR (VPWR on li1.label at (0.705, 2.700); "
                              "VPWR on met1.label at (1.200, 3.205); VVPWR on li1.label at (1.295, 2.700))"]
    # the chain between the labelled li1 strips is licon, diff, licon: the diff's box, 0.5..1.5 by 2.0..3.0
    assert corners(verdict.places[0]) == (0.5, 2.0, 1.5, 3.0)


def test_untyped_gate_fails(tmp_path):
    verdict = run(tmp_path, {**SLEEP, "psdm": []}, SLEEP_LABELS, entry=SLEEP_ENTRY)
    assert verdict.status == FAIL
    assert label_notes(verdict) == ["poly crosses diff with neither nsdm nor psdm, so no device is extracted there"]
    # gate = diff x poly: 0.925..1.075 by 2.0..3.0
    assert corners(verdict.places[0]) == (0.925, 2.0, 1.075, 3.0)


# a virtual rail on the ground rail's net

def test_strap_labelled_vvgnd_and_vgnd_fails(tmp_path):
    # one met1 strap off the rail holds both labels
    shapes = {"met1": [(1.0, 0.0, 1.14, 1.0)], "li1": [(0.2, 2.0, 0.37, 2.5)]}
    texts = [("met1.label", "VVGND", 1.07, 0.9), ("li1.label", "VVPWR", 0.285, 2.2)]
    gds, lef_path = build(tmp_path, shapes, texts)
    cell, row = inputs.single("case", gds, lef_path, TEMPLATE, entry=ENTRY)
    verdict = rails.check(cell, row)
    assert verdict.status == FAIL
    assert label_notes(verdict) == ["VGND, VVGND are one net: VGND joins VVGND (VGND on met1.label at (1.200, 0.125); "
                              "VVGND on met1.label at (1.070, 0.900))"]
    # the rail and the strap overlap, so the place is their common box: the strap's foot, 1.0..1.14 by
    # 0.0..0.245
    assert corners(verdict.places[0]) == (1.0, 0.0, 1.14, 0.245)
    assert net_line(verdict, "VGND").startswith("net VGND,VVGND: ")

    # the net is named after both labels, so a look-up of either name finds nothing
    extraction = rails.Extraction(cell, row)
    circuit = extraction.circuit
    assert circuit.net_by_name("VGND") is None
    assert circuit.net_by_name("VVGND") is None
    assert [net.name for net in extraction.nets if net.name.startswith("VGND")] == ["VGND,VVGND"]


def test_strap_to_a_virtual_rail_li1_is_placed_on_the_strap(tmp_path):
    # li1 VVGND, an mcon in it, and a met1 strap from the rail over the mcon
    shapes = {"li1": [(1.5, 0.4, 1.67, 1.2), (0.2, 2.0, 0.37, 2.5)], "mcon": [(1.5, 0.475, 1.67, 0.645)],
              "met1": [(1.47, 0.0, 1.7, 0.675)]}
    texts = [("li1.label", "VVGND", 1.585, 1.0), ("li1.label", "VVPWR", 0.285, 2.2)]
    verdict = run(tmp_path, shapes, texts)
    assert verdict.status == FAIL
    assert label_notes(verdict)[0].startswith("VGND, VVGND are one net")
    # the chain is rail, strap, mcon, li1, and the strap holds the mcon: 1.47..1.7 by 0.0..0.675
    assert corners(verdict.places[0]) == (1.47, 0.0, 1.7, 0.675)


@pytest.mark.parametrize("near_first", [True, False])
def test_the_shorter_chain_is_placed_in_either_drawing_order(tmp_path, near_first):
    # two VVGND li1 strips joined by a met1 bar; the near one reaches a met1 pad on the rail through an mcon
    # (chain rail, pad, mcon, li1) and the far one lies four shapes further on (mcon, bar, mcon, li1)
    near = [(1.5, 0.3, 1.67, 0.9)]
    far = [(0.3, 0.3, 0.47, 0.9)]
    strips = near + far if near_first else far + near
    shapes = {"li1": strips + [(0.2, 2.0, 0.37, 2.5)],
              "mcon": [(1.5, 0.375, 1.67, 0.545), (1.5, 0.705, 1.67, 0.875), (0.3, 0.705, 0.47, 0.875)],
              "met1": [(1.47, 0.0, 1.7, 0.575), (0.27, 0.675, 1.7, 0.905)]}
    texts = [("li1.label", "VVGND", 0.385, 0.5), ("li1.label", "VVGND", 1.585, 0.6),
             ("li1.label", "VVPWR", 0.285, 2.2)]
    if not near_first:
        texts = [texts[1], texts[0], texts[2]]
    verdict = run(tmp_path, shapes, texts)
    assert verdict.status == FAIL
    # the pad holds its mcon: 1.47..1.7 by 0.0..0.575
    assert corners(verdict.places[0]) == (1.47, 0.0, 1.7, 0.575)


# rails that label no net

def test_cell_without_its_vvgnd_label_fails(tmp_path):
    shapes = {"li1": [(1.0, 0.4, 1.17, 1.2), (0.2, 2.0, 0.37, 2.5)]}
    verdict = run(tmp_path, shapes, [("li1.label", "VVPWR", 0.285, 2.2)])
    assert verdict.status == FAIL
    assert label_notes(verdict) == ["VVGND: no label on li1.label, met1.label, nwell.label, pwell.label names it, so it "
                              "labels no net"]


def test_vvgnd_label_off_its_li1_fails(tmp_path):
    # 5 nm left of the strip
    shapes = {"li1": [(1.0, 0.4, 1.17, 1.2), (0.2, 2.0, 0.37, 2.5)]}
    verdict = run(tmp_path, shapes, [("li1.label", "VVGND", 0.995, 1.0), ("li1.label", "VVPWR", 0.285, 2.2)])
    assert verdict.status == FAIL
    assert label_notes(verdict) == ["VVGND: its li1.label label at (0.995, 1.000) lies on no li1"]
    assert "no net: VVGND on li1.label at (0.995, 1.000)" in verdict.lines


def test_vvgnd_label_on_the_edge_of_its_li1_passes(tmp_path):
    shapes = {"li1": [(1.0, 0.4, 1.17, 1.2), (0.2, 2.0, 0.37, 2.5)]}
    verdict = run(tmp_path, shapes, [("li1.label", "VVGND", 1.0, 1.0), ("li1.label", "VVPWR", 0.285, 2.2)])
    assert label_notes(verdict) == []


def test_unlabelled_rails_fail(tmp_path):
    shapes = {"li1": [(1.0, 0.4, 1.17, 1.2), (0.2, 2.0, 0.37, 2.5)]}
    verdict = run(tmp_path, shapes, [("li1.label", "VVGND", 1.085, 1.0), ("li1.label", "VVPWR", 0.285, 2.2)],
                  rails_drawn=False)
    assert verdict.status == FAIL
    assert [note.split(":")[0] for note in label_notes(verdict)] == ["VPWR", "VGND"]


def test_gds_with_li1_only_fails_the_rails(tmp_path):
    # the layout has no layer but li1 and li1.label, so the other layers are made empty
    folder = tmp_path / "li1only"
    folder.mkdir()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*LAYERS["li1"])).insert(box(0.0, 0.0, 0.17, 0.5))
    cell.shapes(layout.layer(*LAYERS["li1.label"])).insert(db.Text("VVGND", nm(0.085), nm(0.1)))
    layout.write(str(folder / "case.gds"))
    cell, row = inputs.single("case", folder / "case.gds", lef(folder / "case.lef", "case", 2.4), TEMPLATE,
                              entry={"virtual_rails": ["VVGND"]})
    verdict = rails.check(cell, row)
    assert verdict.status == FAIL
    assert [note.split(":")[0] for note in label_notes(verdict)] == ["VPWR", "VGND"]
    assert "net VVGND: VVGND on li1.label at (0.085, 0.100)" in verdict.lines


def test_empty_cell_fails_every_rail(tmp_path):
    verdict = run(tmp_path, {}, [], rails_drawn=False)
    assert verdict.status == FAIL
    assert [note.split(":")[0] for note in label_notes(verdict)] == ["VPWR", "VGND", "VVPWR", "VVGND"]


@pytest.mark.parametrize("order", [["VVPWR", "VVGND"], ["VVGND", "VVPWR"]])
def test_missing_rails_follow_the_manifest_in_either_order(tmp_path, order):
    verdict = run(tmp_path, {}, [], entry={"virtual_rails": order})
    assert verdict.status == FAIL
    assert [note.split(":")[0] for note in label_notes(verdict)] == order


# the body labels

def test_p_tap_joins_vnb_to_vgnd_and_passes(tmp_path):
    # VNB lies on pwell.label over the substrate, which a p tap under the VGND li1 joins to VGND
    shapes = {"tap": [(1.0, -0.1, 1.5, 0.3)], "psdm": [(0.9, -0.19, 1.6, 0.4)], "licon1": [(1.165, 0.015, 1.335,
              0.185)], "li1": [(0.0, -0.085, 2.4, 0.085), (0.2, 2.0, 0.37, 2.5), (2.0, 0.5, 2.17, 1.0)],
              "mcon": [(1.165, -0.085, 1.335, 0.085)]}
    texts = [("pwell.label", "VNB", 0.5, 0.125), ("li1.label", "VVPWR", 0.285, 2.2),
             ("li1.label", "VVGND", 2.085, 0.7)]
    verdict = run(tmp_path, shapes, texts)
    assert label_notes(verdict) == []
    assert net_line(verdict, "VGND").startswith("net VGND,VNB: VGND on met1.label at (1.200, 0.125), "
                                                "VNB on pwell.label at (0.500, 0.125)")


def test_vnb_on_the_substrate_joining_a_virtual_rail_is_no_finding(tmp_path):
    # the rule judges VPWR and VGND against the virtual rails; the body nets are listed only
    shapes = {"tap": [(1.0, 0.5, 1.5, 0.9)], "psdm": [(0.9, 0.4, 1.6, 1.0)], "licon1": [(1.165, 0.615, 1.335,
              0.785)], "li1": [(1.165, 0.5, 1.335, 1.2), (0.2, 2.0, 0.37, 2.5)]}
    texts = [("pwell.label", "VNB", 0.5, 0.125), ("li1.label", "VVPWR", 0.285, 2.2),
             ("li1.label", "VVGND", 1.25, 1.1)]
    verdict = run(tmp_path, shapes, texts)
    assert label_notes(verdict) == []
    assert net_line(verdict, "VVGND").startswith("net VNB,VVGND: VNB on pwell.label")


# our cells

def test_srinv_1_passes():
    cell, row = own_cell(own_gds_folder() / "hushqa_hs__srinv_1.gds", "hushqa_hs__srinv_1")
    assert rails.check(cell, row).status == PASS


@pytest.mark.parametrize("name", OWN_CELLS)
def test_own_cells_pass(name):
    cell, row = own_cell(own_gds_folder() / f"{name}.gds", name)
    assert rails.check(cell, row).status == PASS


@pytest.mark.parametrize("name", OWN_CELLS)
def test_own_cells_fail_without_their_virtual_rail_labels(tmp_path, name):
    gds = labelled_copy(tmp_path, name)
    layout = db.Layout()
    layout.read(str(gds))
    label = layout.find_layer(*LAYERS["met1.label"])
    for shape in [shape for shape in layout.cell(name).shapes(label).each() if shape.text.string in JOINS]:
        layout.cell(name).shapes(label).erase(shape)
    layout.write(str(gds))
    verdict = rails.check(*own_cell(gds, name))
    assert verdict.status == FAIL
    assert [note.split(":")[0] for note in notes(verdict)] == ["VVPWR", "VVGND"]


def test_srinv_1_by_hand(tmp_path):
    cell, row = own_cell(labelled_copy(tmp_path, "hushqa_hs__srinv_1"), "hushqa_hs__srinv_1")
    verdict = rails.check(cell, row)
    assert verdict.status == PASS, notes(verdict)
    # the schematic has three nfets (XNH, XNF, XN) and four pfets (XPH1, XPH2, XPF, XP), and ten nets: A, SLP,
    # SLPB, Y, VPWR, VGND, VPB, VNB, VVPWR and VVGND; the eleventh is the substrate between the nwell's top
    # (3.52) and the cell's (3.575), which nothing reaches
    assert verdict.lines[0] == "devices: 3 nfet, 4 pfet; nets: 11"
    assert net_line(verdict, "VVGND") == "net VVGND: VVGND on met1.label at (2.650, 0.555)"


@pytest.mark.parametrize("name", OWN_CELLS)
def test_own_cells_pass_with_their_virtual_rails_labelled(tmp_path, name):
    cell, row = own_cell(labelled_copy(tmp_path, name), name)
    verdict = rails.check(cell, row)
    assert verdict.status == PASS, notes(verdict)
    assert len([line for line in verdict.lines if line.startswith("net ")]) == 4


# labels on the wrong net

def relabelled(tmp_path, moves, strap=False):
    """A copy of srinv_1 with its virtual-rail labels moved to the given tracks, and with a met1 strap joining
    the two bars when strap is set."""
    name = "hushqa_hs__srinv_1"
    gds = labelled_copy(tmp_path, name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    label = layout.find_layer(*LAYERS["met1.label"])
    met1 = layout.find_layer(*LAYERS["met1"])
    bars = {track: [shape.box for shape in cell.shapes(met1).each() if shape.is_box()
                    and shape.box.bottom < nm(track) < shape.box.top and shape.box.height() < 300][0]
            for track in JOINS.values()}
    for shape in [shape for shape in cell.shapes(label).each() if shape.text.string in moves]:
        text = shape.text
        cell.shapes(label).erase(shape)
        track = moves[text.string]
        cell.shapes(label).insert(db.Text(text.string, bars[track].center().x, nm(track)))
    if strap:
        low, high = bars[JOINS["VVGND"]], bars[JOINS["VVPWR"]]
        left = max(low.left, high.left)
        cell.shapes(met1).insert(db.Box(left, low.bottom, left + 140, high.top))
    layout.write(str(gds))
    return rails.check(*own_cell(gds, name))


def test_a_virtual_rail_label_on_the_other_rail_fails(tmp_path):
    verdict = relabelled(tmp_path, {"VVGND": JOINS["VVPWR"]})
    assert verdict.status == FAIL
    assert [note.split(" (")[0] for note in notes(verdict)] == [
        "VVGND, VVPWR are one net", "VVGND labels a net that no transistor joins to VGND"]


@pytest.mark.parametrize("order", [("VVPWR", "VVGND"), ("VVGND", "VVPWR")])
def test_swapped_virtual_rail_labels_fail(tmp_path, order):
    moves = {"VVPWR": JOINS["VVGND"], "VVGND": JOINS["VVPWR"]}
    verdict = relabelled(tmp_path, {name: moves[name] for name in order})
    assert verdict.status == FAIL
    assert [note.split(" (")[0] for note in notes(verdict)] == [
        "VVPWR labels a net that no transistor joins to VPWR", "VVGND labels a net that no transistor joins to VGND"]


def test_the_virtual_rails_strapped_together_fail(tmp_path):
    verdict = relabelled(tmp_path, {}, strap=True)
    assert verdict.status == FAIL
    assert "VVGND, VVPWR are one net" in [note.split(" (")[0] for note in notes(verdict)]


# the strap fault

def test_strap_fault_clean_copy_passes(tmp_path):
    folder = tmp_path / "project"
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copy(own_gds_folder() / "hushqa_hs__srinv_1.gds", folder / "build" / "gds")
    cell, row = own_cell(folder / "build" / "gds" / "hushqa_hs__srinv_1.gds", "hushqa_hs__srinv_1")
    assert rails.check(cell, row).status == PASS


def test_strap_fault_damaged_copy_fails(tmp_path):
    folder = tmp_path / "project"
    (folder / "build" / "gds").mkdir(parents=True)
    shutil.copytree(ROOT / "template", folder / "template")
    shutil.copy(own_gds_folder() / "hushqa_hs__srinv_1.gds", folder / "build" / "gds")
    strap(folder, "hushqa_hs__srinv_1")
    cell, row = own_cell(folder / "build" / "gds" / "hushqa_hs__srinv_1.gds", "hushqa_hs__srinv_1")
    assert rails.check(cell, row).status == FAIL


@pytest.mark.parametrize("name", OWN_CELLS)
def test_strap_fault_on_labelled_copies(tmp_path, name):
    clean = rails.check(*own_cell(labelled_copy(tmp_path, name), name))
    damaged = rails.check(*own_cell(labelled_copy(tmp_path, name, strapped=True), name))
    assert clean.status == PASS, notes(clean)
    assert damaged.status == FAIL
    assert [note.split(" are one net")[0] for note in notes(damaged)] == ["VGND, VVGND"]


def test_strap_fault_on_srinv_1_is_placed_on_the_strap(tmp_path):
    damaged = rails.check(*own_cell(labelled_copy(tmp_path, "hushqa_hs__srinv_1", strapped=True),
                                    "hushqa_hs__srinv_1"))
    # the bar runs 1.905..3.395 at 0.44..0.67, and the strap is 0.14 wide at its left end, from the rail's middle
    # to the track; the chain is rail, strap, labelled bar, so the place is the strap: 1.905..2.045 by 0.0..0.555
    assert corners(damaged.places[0]) == (1.905, 0.0, 2.045, 0.555)


# kit cells and inputs

def test_kit_cell_is_not_run():
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hs"
    if not platform.is_dir():
        pytest.skip(f"{platform} is missing")
    cell, row = inputs.single("sky130_fd_sc_hs__inv_1", platform / "gds" / "sky130_fd_sc_hs.gds",
                              platform / "lef" / "sky130_fd_sc_hs_merged.lef", TEMPLATE)
    verdict = rails.check(cell, row)
    assert verdict.status == NOT_RUN
    assert verdict.reason == "a kit cell has no manifest entry, so its virtual rails are unknown"


@pytest.mark.parametrize("entry", [{"family": "srinv"}, {"virtual_rails": "VVGND"}, {"virtual_rails": ["VVGND", 3]},
                                   {"virtual_rails": [""]}])
def test_garbled_virtual_rails_fail(tmp_path, entry):
    verdict = run(tmp_path, {}, [], entry=entry)
    assert verdict.status == FAIL
    assert verdict.reason == "the manifest entry of case gives no list of virtual_rails"


def test_virtual_rail_named_as_a_rail_fails(tmp_path):
    verdict = run(tmp_path, {}, [], entry={"virtual_rails": ["VVGND", "VGND"]})
    assert verdict.status == FAIL
    assert verdict.reason == "the manifest names VGND as a virtual rail of case"


def test_missing_gds_stops_the_run(tmp_path):
    path = lef(tmp_path / "case.lef", "case", 2.4)
    with pytest.raises(CheckError, match="no such GDS file"):
        inputs.single("case", tmp_path / "absent.gds", path, TEMPLATE, entry=ENTRY)


def test_garbled_gds_stops_the_run(tmp_path):
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"not a GDS stream")
    path = lef(tmp_path / "case.lef", "case", 2.4)
    with pytest.raises(CheckError, match="can't be read as GDS"):
        inputs.single("case", gds, path, TEMPLATE, entry=ENTRY)
