import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, inputs, pairs

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
OWN_GDS = ROOT / "build" / "gds"
FAULT = ROOT / "tests" / "faults" / "nwell_notch.py"
SITE = 0.48
HEIGHT = 3.33
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "li1": (67, 20), "li1.label": (67, 5), "mcon": (67, 44),
          "met1": (68, 20), "met1.label": (68, 5),
          "nsdm": (93, 44), "psdm": (94, 20), "areaid.sc": (81, 4)}
# the kit's logic edge and its tap edge, in y
LOGIC = {"nsdm": [(-0.19, 1.66)], "psdm": [(1.66, 3.52)]}
TAP = {"nsdm": [(-0.19, 0.19), (2.04, 3.14)], "psdm": [(0.19, 1.275), (3.14, 3.52)]}


# helpers

def row_cell(sites=None, width=None, implants=LOGIC, extra=()):
    """A row cell as {layer: [DBox]}: outline, rails, nwell and implants across its width, plus extra boxes
    given as (layer, left, bottom, right, top) and, for nwell, ("-nwell", ...) for a cut."""
    width = width if width is not None else sites * SITE
    shapes = {"areaid.sc": [db.DBox(0, 0, width, HEIGHT)],
              "met1": [db.DBox(0, -0.245, width, 0.245), db.DBox(0, 3.085, width, 3.575)],
              "li1": [db.DBox(0, -0.085, width, 0.085), db.DBox(0, 3.245, width, 3.415)],
              "nwell": [db.DBox(-0.19, 1.66, width + 0.19, 3.52)]}
    for layer, spans in implants.items():
        shapes[layer] = [db.DBox(0, low, width, high) for low, high in spans]
    for layer, *box in extra:
        shapes.setdefault(layer, []).append(box if layer.endswith(".label") else db.DBox(*box))
    return shapes


def write(path, cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            if layer.startswith("-"):
                continue
            target = cell.shapes(layout.layer(*LAYERS[layer]))
            if layer == "nwell":
                region = db.Region()
                for box in boxes:
                    region.insert(box.to_itype(layout.dbu))
                for cut in shapes.get("-nwell", []):
                    region -= db.Region(cut.to_itype(layout.dbu))
                target.insert(region)
            elif layer.endswith(".label"):
                for text, x, y in boxes:
                    target.insert(db.DText(text, x, y))
            else:
                for box in boxes:
                    target.insert(box)
    layout.write(str(path))


def source(tmp_path, cells, own=False, rails=None, name="pairs_case"):
    """A Source over cells {name: shapes} written to one GDS of its own."""
    path = tmp_path / f"{name}.gds"
    write(path, cells)
    row = inputs.load_template(TEMPLATE)
    entries = {cell: {"virtual_rails": list(rails.get(cell, ()))} for cell in cells} if own else {}
    return inputs.Source("cases", own, row, str(TEMPLATE), list(cells), {cell: path for cell in cells}, {},
                         entries=entries)


def kinds(outcome, first, second, arrangement):
    """Whether the ordered pair fails in the arrangement."""
    return (first, second, arrangement) in outcome.failing_pairs


def notched(sites=10, bottom=3.0, left=2.0, width=1.3, top=True):
    """A cell with a notch in its nwell: from the top of the well down to bottom, or up from the foot of the
    well to bottom."""
    cut = ("-nwell", left, bottom, left + width, 3.52) if top else ("-nwell", left, 1.66, left + width, bottom)
    return row_cell(sites, extra=[cut])


# classes

def test_one_side_class_and_a_cell_that_differs_at_its_top(tmp_path):
    cells = {"plain_4": row_cell(4), "plain_6": row_cell(6), "notched_10": notched()}
    outcome = pairs.run(source(tmp_path, cells), jobs=1)
    # every side is the same; the notch lies 2.0 and 1.5 um from the sides, beyond the 1.46 um band
    assert outcome.counts["left classes"] == 1
    assert outcome.counts["right classes"] == 1
    assert outcome.counts["left sides judged alone"] == outcome.counts["right sides judged alone"] == 0
    assert outcome.counts["top classes"] == 2
    assert outcome.counts["bottom classes"] == 1
    # 3 x 3 ordered pairs; 1 x 1 side class pair; 2 x 2 top class pairs and 1 x 1 bottom class pair
    assert outcome.counts["ordered pairs"] == 9
    assert outcome.counts["class pairs N"] == outcome.counts["class pairs FS"] == 1
    assert outcome.counts["class pairs VPWR"] == 4
    assert outcome.counts["class pairs VGND"] == 1


@pytest.mark.parametrize("order", [("plain_4", "notched_10"), ("notched_10", "plain_4")])
def test_class_counts_do_not_depend_on_order(tmp_path, order):
    cells = {"plain_4": row_cell(4), "notched_10": notched()}
    outcome = pairs.run(source(tmp_path, {name: cells[name] for name in order}), jobs=1)
    assert (outcome.counts["top classes"], outcome.counts["left classes"]) == (2, 1)
    assert kinds(outcome, "notched_10", "plain_4", "stacked VPWR offset 0 sites")
    # a stacked pair seen from the other cell is the same picture turned over: (A, B, k) fails as (B, A, -k)
    stacked = {pair for pair in outcome.failing_pairs if pair[2].startswith("stacked")}
    turned = {(second, first, f"stacked VPWR offset {-int(arrangement.split()[3])} sites")
              for first, second, arrangement in stacked}
    assert stacked and stacked == turned


def test_offsets_by_hand():
    # srinv_1 and slpinv_1 are 9 and 24 sites: the upper cell starts at -23 .. 8 sites, 9 + 24 - 1 = 32 offsets
    assert len(pairs.offsets(9, 24)) == 32
    assert pairs.offsets(9, 24)[0] == -23 and pairs.offsets(9, 24)[-1] == 8
    assert len(pairs.offsets(24, 9)) == 32


# the review geometry

def test_review_notch_passes_alone_and_fails_under_an_fs_cell(tmp_path):
    cells = {"notched_10": notched(), "plain_10": row_cell(10)}
    outcome = pairs.run(source(tmp_path, cells), jobs=1)
    notch = db.Region(db.DBox(-0.19, 1.66, 4.99, 3.52).to_itype(0.001)) - \
        db.Region(db.DBox(2.0, 3.0, 3.3, 3.52).to_itype(0.001))
    assert notch.space_check(1270).count() == 0
    assert kinds(outcome, "notched_10", "plain_10", "stacked VPWR offset 0 sites")
    for arrangement in ("N", "FS"):
        assert not any(pair[2] == arrangement for pair in outcome.failing_pairs)
    assert not any("VGND" in pair[2] for pair in outcome.failing_pairs)
    verdict = outcome.verdicts["notched_10"]
    assert verdict.status == FAIL
    # the plain cell's nwell, flipped, starts 3.33 - 0.19 = 3.14 um up, so the hole runs from 3.0 to 3.14 um
    # across the 1.3 um notch; the markers are enlarged by 1 nm
    place = next(place for place in verdict.places if place.note.startswith("stacked VPWR offset 0 sites with plain"))
    assert (place.left, place.bottom, place.right, place.top) == (1.999, 2.999, 3.301, 3.141)
    assert "nwell gap or notch under 1.27 um" in place.note
    row = next(row for row in outcome.rows if "stacked VPWR offset 0 sites" in row
               and row.startswith("notched_10 + plain_10"))
    assert "1 ordered pairs" in row


@pytest.mark.parametrize("bottom, fails", [(1.875, True), (1.865, False)])
def test_notch_just_inside_and_outside_the_stacked_depth(tmp_path, bottom, fails):
    # the band is 1.27 um of nwell spacing plus the 0.19 um that the neighbour's nwell reaches past the rail:
    # 3.33 - 1.46 = 1.87 um. The closed hole is 3.14 - 1.875 = 1.265 um or 3.14 - 1.865 = 1.275 um high.
    cells = {"notched_10": notched(bottom=bottom), "plain_10": row_cell(10)}
    outcome = pairs.run(source(tmp_path, cells), jobs=1)
    assert kinds(outcome, "notched_10", "plain_10", "stacked VPWR offset 0 sites") == fails


@pytest.mark.parametrize("top, differs", [(1.875, True), (1.865, False)])
def test_notch_from_below_changes_the_top_class_only_within_the_depth(tmp_path, top, differs):
    cells = {"plain_10": row_cell(10), "notched_10": notched(bottom=top, top=False)}
    outcome = pairs.run(source(tmp_path, cells), jobs=1)
    assert outcome.counts["top classes"] == (2 if differs else 1)
    assert outcome.counts["bottom classes"] == 1
    assert outcome.verdicts["notched_10"].status == PASS


# implants and diffusion

@pytest.mark.parametrize("overlap, fails", [(0.005, True), (0.0, False)])
@pytest.mark.parametrize("reaching", ["left", "right"])
def test_implant_overlap_at_a_side(tmp_path, overlap, fails, reaching):
    # a logic cell beside a tap-edged cell: psdm of the logic cell meets nsdm of the tap cell from 2.04 to 3.14
    logic, tap = row_cell(4), row_cell(4, implants=TAP)
    if reaching == "left":
        logic["psdm"] = [db.DBox(0, 1.66, 4 * SITE + overlap, 3.52)]
    else:
        tap["nsdm"] = [db.DBox(-overlap, 2.04, 4 * SITE, 3.14), db.DBox(0, -0.19, 4 * SITE, 0.19)]
    outcome = pairs.run(source(tmp_path, {"logic_4": logic, "tap_4": tap}), jobs=1)
    assert kinds(outcome, "logic_4", "tap_4", "N") == fails
    assert kinds(outcome, "logic_4", "tap_4", "FS") == fails
    if fails:
        verdict = outcome.verdicts["logic_4"]
        place = next(place for place in verdict.places if place.note.startswith("N with tap_4"))
        # 1.92 um wide, so the overlap runs from 1.915 or 1.920 to 1.920 or 1.925 um, from 2.04 to 3.14 um
        assert (place.bottom, place.top) == (2.04, 3.14)
        assert round(place.right - place.left, 3) == 0.005
        assert "nsdm of tap_4 over psdm of logic_4" in place.note


@pytest.mark.parametrize("neighbour, fails, note", [
    ("tap", True, "diff of stub_4 outside nsdm beside tap_4"),
    ("logic", False, None)])
def test_diffusion_left_outside_its_implant_by_the_neighbour(tmp_path, neighbour, fails, note):
    # n diffusion from 1.3 to 1.6 um crosses the right side by 0.1 um; the tap edge has no implant there
    stub = row_cell(4, extra=[("diff", 1.42, 1.3, 2.02, 1.6)])
    other = row_cell(4, implants=TAP if neighbour == "tap" else LOGIC)
    outcome = pairs.run(source(tmp_path, {"stub_4": stub, f"{neighbour}_4": other}), jobs=1)
    assert kinds(outcome, "stub_4", f"{neighbour}_4", "N") == fails
    if fails:
        places = [place for place in outcome.verdicts["stub_4"].places if place.note.startswith("N with")]
        assert any(note in place.note and (place.left, place.right) == (1.92, 2.02) for place in places)


def test_diffusion_under_the_other_implant(tmp_path):
    # the same stub at 0.4 to 0.9 um meets the tap edge's psdm, which runs from 0.19 to 1.275 um
    stub = row_cell(4, extra=[("diff", 1.42, 0.4, 2.02, 0.9)])
    outcome = pairs.run(source(tmp_path, {"stub_4": stub, "tap_4": row_cell(4, implants=TAP)}), jobs=1)
    assert kinds(outcome, "stub_4", "tap_4", "N")
    notes = [place.note for place in outcome.verdicts["stub_4"].places]
    assert any("diff of stub_4 under psdm of tap_4" in note for note in notes)


# virtual rails

LI1_LABEL = [("li1.label", "VVGND", 4.0, 1.2)]
# the label on a met1 bar that reaches the li1 through an mcon, as the generator draws the join bars
MET1_LABEL = [("met1", 3.0, 1.05, 4.3, 1.35), ("mcon", 4.0, 1.115, 4.17, 1.285), ("met1.label", "VVGND", 3.2, 1.2)]


@pytest.mark.parametrize("label", [LI1_LABEL, MET1_LABEL], ids=["li1", "met1"])
@pytest.mark.parametrize("gap, fails", [(0.0, True), (0.165, True), (0.17, False)])
def test_virtual_rail_and_the_neighbours_li1(tmp_path, gap, fails, label):
    # VVGND li1 reaches the right side; the neighbour's li1 starts gap um into it, against 0.17 um spacing
    gated = row_cell(10, extra=[("li1", 3.8, 1.0, 4.8, 1.4), *label])
    other = row_cell(10, extra=[("li1", gap, 1.0, gap + 0.5, 1.4), ("li1.label", "A", gap + 0.2, 1.2)])
    outcome = pairs.run(source(tmp_path, {"gated_10": gated, "other_10": other}, own=True,
                               rails={"gated_10": ["VVGND"]}), jobs=1)
    assert kinds(outcome, "gated_10", "other_10", "N") == fails
    assert not kinds(outcome, "other_10", "gated_10", "N")
    if fails:
        notes = [place.note for place in outcome.verdicts["gated_10"].places]
        assert any("virtual rail of gated_10 on li1 within 0.17 um of other_10's li1" in note for note in notes)


# inputs

def test_cell_not_a_whole_number_of_sites(tmp_path):
    cells = {"odd": row_cell(width=2.0), "plain_4": row_cell(4)}
    outcome = pairs.run(source(tmp_path, cells), jobs=1)
    assert outcome.verdicts["odd"].status == NOT_RUN
    assert "not a whole number of sites" in outcome.verdicts["odd"].reason
    assert outcome.verdicts["plain_4"].status == NOT_RUN
    assert "odd" in outcome.verdicts["plain_4"].reason


def test_cell_without_outline_is_not_run(tmp_path):
    shapes = row_cell(4)
    del shapes["areaid.sc"]
    outcome = pairs.run(source(tmp_path, {"bare": shapes, "plain_4": row_cell(4)}), jobs=1)
    assert outcome.verdicts["bare"].status == NOT_RUN
    assert "areaid.sc" in outcome.verdicts["bare"].reason


def test_missing_gds_stops_the_run(tmp_path):
    case = source(tmp_path, {"plain_4": row_cell(4)})
    case.gds["plain_4"] = tmp_path / "absent.gds"
    with pytest.raises(CheckError, match="absent.gds"):
        pairs.run(case, jobs=1)


def test_garbled_gds_stops_the_run(tmp_path):
    case = source(tmp_path, {"plain_4": row_cell(4)}, name="garbled_case")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS file at all")
    case.gds["plain_4"] = path
    with pytest.raises(CheckError, match="garbled.gds"):
        pairs.run(case, jobs=1)


def test_own_library_without_platform_stops_the_run(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    case = source(tmp_path, {"plain_4": row_cell(4)}, own=True, rails={"plain_4": []})
    with pytest.raises(CheckError, match="FLOW_HOME"):
        pairs.run(case, jobs=1)


def test_spacing_section_without_a_rule_stops_the_run():
    with pytest.raises(CheckError, match="nwell"):
        pairs.spacing({"spacing": {key: 0.1 for key in pairs.SPACINGS if key != "nwell"}})


def test_two_processes_agree_with_one(tmp_path):
    cells = {"notched_10": notched(), "plain_10": row_cell(10), "plain_4": row_cell(4)}
    one = pairs.run(source(tmp_path, cells, name="one"), jobs=1)
    two = pairs.run(source(tmp_path, cells, name="two"), jobs=2)
    assert one.failing_pairs == two.failing_pairs
    assert one.rows == two.rows


# our cells and the kit's

def _own(gds_dir):
    if not OWN_GDS.is_dir():
        pytest.skip(f"{OWN_GDS} is missing: build the cells first")
    return inputs.own_source(ROOT / "cells" / "library.toml", gds_dir=gds_dir, lef_dir=ROOT / "views" / "lef",
                             lib_dir=ROOT / "views" / "lib", cells_dir=ROOT / "cells")


def test_our_cells_with_the_kits_partners_pass():
    outcome = pairs.run(_own(OWN_GDS), jobs=2)
    assert not outcome.failing_pairs
    for name, verdict in outcome.verdicts.items():
        # the generator labels both virtual rails, so every part of the rule runs
        labelled = {text.split("'")[1] for text in _texts(OWN_GDS / f"{name}.gds")}
        assert {"VVPWR", "VVGND"} <= labelled
        assert verdict.status == PASS, verdict.reason
    # five of ours with each other and with three of the kit's, both ways round: 25 + 2 x 15
    assert outcome.counts["ordered pairs"] == 55


def _texts(path):
    layout = db.Layout()
    layout.read(str(path))
    return [str(shape.text) for cell in layout.each_cell() for index in layout.layer_indexes()
            for shape in cell.shapes(index).each() if shape.is_text()]


def test_srinv_1_beside_tap_and_fill():
    own = _own(OWN_GDS)
    own.cells = ["hushqa_hs__srinv_1"]
    outcome = pairs.run(own, jobs=1)
    for partner in ("sky130_fd_sc_hs__tapvpwrvgnd_1", "sky130_fd_sc_hs__fill_1"):
        for arrangement in ("N", "FS"):
            assert not kinds(outcome, "hushqa_hs__srinv_1", partner, arrangement)
            assert not kinds(outcome, partner, "hushqa_hs__srinv_1", arrangement)
    assert not outcome.failing_pairs


def test_nwell_notch_fault(tmp_path):
    if not OWN_GDS.is_dir():
        pytest.skip(f"{OWN_GDS} is missing: build the cells first")
    for copy in ("clean", "damaged"):
        shutil.copytree(OWN_GDS, tmp_path / copy / "build" / "gds")
    subprocess.run([sys.executable, str(FAULT), "build/gds/hushqa_hs__slpinv_1.gds"], cwd=tmp_path / "damaged",
                   check=True, capture_output=True)
    clean = pairs.run(_own(tmp_path / "clean" / "build" / "gds"), jobs=2)
    damaged = pairs.run(_own(tmp_path / "damaged" / "build" / "gds"), jobs=2)
    assert not clean.failing_pairs
    verdict = damaged.verdicts["hushqa_hs__slpinv_1"]
    assert verdict.status == FAIL
    assert all("stacked VPWR" in pair[2] for pair in damaged.failing_pairs)
    assert ("hushqa_hs__slpinv_1", "sky130_fd_sc_hs__inv_1", "stacked VPWR offset 0 sites") in damaged.failing_pairs


def test_class_wide_search_agrees_with_every_junction(tmp_path, monkeypatch):
    # the stand-ins of the nwell search and the box offsets of the implant search against junctions built at
    # every offset of every pair; the notches and the overhang are drawn with a fixed seed
    import random
    draw = random.Random(12)
    cells = {"plain_2": row_cell(2), "plain_5": row_cell(5), "plain_12": row_cell(12),
             "tap_3": row_cell(3, implants=TAP),
             "overhang_6": row_cell(6, extra=[("psdm", 0.5, 3.3, 2.4, 3.6), ("nsdm", 0.5, -0.3, 1.5, 0.0)])}
    for index in range(3):
        sites = draw.randint(8, 14)
        left = round(draw.uniform(0.2, sites * SITE - 1.5), 2)
        cells[f"notched_{index}"] = notched(sites, bottom=round(draw.uniform(1.8, 3.3), 2), left=left)
    fast = pairs.run(source(tmp_path, cells, name="fast"), jobs=1)

    built = pairs.stack_edge

    def one_by_one(*args):
        edge = built(*args)
        edge.simple = False
        return edge

    monkeypatch.setattr(pairs, "stack_edge", one_by_one)
    slow = pairs.run(source(tmp_path, cells, name="slow"), jobs=1)
    assert slow.counts["junctions built"] > fast.counts["junctions built"]
    assert any("stacked" in pair[2] for pair in fast.failing_pairs)
    assert any("VGND" in pair[2] for pair in fast.failing_pairs)
    assert fast.failing_pairs == slow.failing_pairs


@pytest.mark.parametrize("left, alone", [(1.455, 1), (1.465, 0)])
def test_nwell_change_near_a_side_is_judged_alone(tmp_path, left, alone):
    # behind the 0.2 um class the nwell must run straight to 0.19 + 1.27 = 1.46 um from the side
    cells = {"plain_10": row_cell(10), "notched_10": notched(left=left)}
    outcome = pairs.run(source(tmp_path, cells), jobs=1)
    assert outcome.counts["left sides judged alone"] == alone
    assert outcome.counts["left classes"] == 1
    assert outcome.counts["class pairs N"] == 1 + alone
