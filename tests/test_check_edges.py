import copy
from pathlib import Path

import klayout.db as db
import pytest

from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, edges, inputs
from hushqa.template import load
from test_template import write_toml

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
LEF = ROOT / "tests" / "cases" / "check" / "edges" / "edges_case.lef"
OWN_GDS = ROOT / "build" / "gds"
OWN = ["slpinv_1", "srinv_1", "srinv_2", "srxor2_1", "srxnor2_1"]
NAME = "edges_case"
ROW = load(TEMPLATE)
WIDTH = 1.44
HEIGHT = 3.33


# helpers

def layer(name):
    return tuple(ROW["layers"][name])


def profile(kind, left, right):
    """The implant boxes of a kit edge profile drawn from x = left to right."""
    return [(implant, db.DBox(left, low, right, high))
            for implant in ("nsdm", "psdm") for low, high in ROW["edges"][kind][implant]]


def plain(left_edge="logic", right_edge="logic"):
    """A clean cell 1.44 um wide, as (layer, DBox): rails with their mcons, nwell, implants of the given
    profiles on each half, and a transistor pair well inside."""
    shapes = [("areaid.sc", db.DBox(0, 0, WIDTH, HEIGHT)),
              ("nwell", db.DBox(-0.19, 1.66, WIDTH + 0.19, 3.52))]
    for name, width in (("met1", 0.49), ("li1", 0.17)):
        for y in (0.0, HEIGHT):
            shapes.append((name, db.DBox(0, y - width / 2, WIDTH, y + width / 2)))
    for x in (0.24, 0.72, 1.2):
        for y in (0.0, HEIGHT):
            shapes.append(("mcon", db.DBox(x - 0.085, y - 0.085, x + 0.085, y + 0.085)))
    shapes += profile(left_edge, 0, WIDTH / 2) + profile(right_edge, WIDTH / 2, WIDTH)
    shapes += [("diff", db.DBox(0.4, 0.4, 1.04, 1.05)), ("diff", db.DBox(0.4, 2.0, 1.04, 3.0)),
               ("poly", db.DBox(0.645, 0.3, 0.795, 3.1)), ("li1", db.DBox(0.635, 1.16, 0.805, 1.49))]
    return shapes


def run(tmp_path, shapes, name="case", row_path=TEMPLATE):
    found = db.Layout()
    found.dbu = 0.001
    top = found.create_cell(NAME)
    for layer_name, box in shapes:
        top.shapes(found.layer(*layer(layer_name))).insert(box)
    gds = tmp_path / f"{name}.gds"
    found.write(str(gds))
    cell, row = inputs.single(NAME, gds, LEF, row_path)
    verdict = edges.check(cell, row)
    assert_orientations_agree(verdict)
    return verdict


def replaced(shapes, name, box):
    """The shapes with every one on a layer replaced by one box."""
    return [shape for shape in shapes if shape[0] != name] + [(name, box)]


def notes(verdict, orientation="N"):
    return [place.note for place in verdict.places if place.note.split(":")[0].endswith(f" {orientation}")]


def boxes(verdict, orientation="N"):
    return [(round(place.left, 3), round(place.bottom, 3), round(place.right, 3), round(place.top, 3))
            for place in verdict.places if place.note.split(":")[0].endswith(f" {orientation}")]


def assert_orientations_agree(verdict):
    """N and FS of one side are the same check under one mirror of both the cell and the template, so every
    finding is found in both, at the same place of the cell."""
    if verdict.status != FAIL or len(verdict.places) < verdict.findings:
        return
    assert [note.replace(" N:", " FS:", 1) for note in notes(verdict, "N")] == notes(verdict, "FS")
    assert boxes(verdict, "N") == boxes(verdict, "FS")
    lines = [line for line in verdict.lines if line.startswith(("left", "right"))]
    assert [line.split(": ")[1] for line in lines[0::2]] == [line.split(": ")[1] for line in lines[1::2]]


# clean cells and the kit edge profiles

def test_clean_cell_passes(tmp_path):
    verdict = run(tmp_path, plain())
    assert verdict.status == PASS
    assert verdict.lines == ["left N: logic kit edge", "left FS: logic kit edge",
                             "right N: logic kit edge", "right FS: logic kit edge"]


@pytest.mark.parametrize("left_edge, right_edge", [("logic", "fill"), ("fill", "logic"), ("fill", "tap"),
                                                   ("tap", "fill"), ("tap", "logic"), ("logic", "tap")])
def test_each_kit_profile_on_either_side(tmp_path, left_edge, right_edge):
    verdict = run(tmp_path, plain(left_edge, right_edge))
    assert verdict.status == PASS
    assert verdict.lines == [f"left N: {left_edge} kit edge", f"left FS: {left_edge} kit edge",
                             f"right N: {right_edge} kit edge", f"right FS: {right_edge} kit edge"]


def test_fs_mirror_of_a_profile_is_not_the_profile(tmp_path):
    # the logic profile mirrored in y puts nsdm on top, which matches no kit edge in N
    shapes = [shape for shape in plain() if shape[0] not in ("nsdm", "psdm")]
    shapes += [("psdm", db.DBox(0, -0.19, WIDTH, 1.67)), ("nsdm", db.DBox(0, 1.67, WIDTH, 3.52))]
    verdict = run(tmp_path, shapes)
    assert verdict.status == FAIL
    assert notes(verdict) == [f"{side} N: nsdm at y 1.670 to 3.520 and psdm at y -0.190 to 1.670 along the side "
                              "match none of the kit edges (logic, fill, tap)" for side in ("left", "right")]
    assert boxes(verdict) == [(0.0, -0.19, 0.19, 3.52), (1.25, -0.19, 1.44, 3.52)]


# shapes within half a spacing of the side

KEEP_CLEAR = [("diff", 0.27), ("tap", 0.27), ("poly", 0.21), ("licon1", 0.17), ("li1", 0.17), ("mcon", 0.19),
              ("met1", 0.14), ("lvtn", 0.38), ("hvtp", 0.38), ("nwell", 1.27)]


def near_shape(name, side, distance):
    """A square on the layer at the distance from the side, between the rails. An nwell square is 0.15 um wide,
    so that it keeps clear of the other side of the 1.44 um cell."""
    size = 0.15 if name == "nwell" else 0.17
    if side == "left":
        return (name, db.DBox(distance, 1.2, distance + size, 1.2 + size))
    return (name, db.DBox(WIDTH - distance - size, 1.2, WIDTH - distance, 1.2 + size))


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, spacing", KEEP_CLEAR, ids=[name for name, _ in KEEP_CLEAR])
def test_shape_just_inside_half_a_spacing_fails(tmp_path, name, spacing, side):
    half = spacing / 2
    distance = round(half - 0.005, 3)
    verdict = run(tmp_path, plain() + [near_shape(name, side, distance)])
    assert verdict.status == FAIL
    key = "difftap" if name in ("diff", "tap") else name
    other = {"li1": " other than the rails", "met1": " other than the rails",
             "nwell": " outside the template's well"}.get(name, "")
    assert notes(verdict) == [f"{side} N: {key}{other} lies {distance:.3f} um from the side, within half of its "
                              f"{spacing} um spacing ({half:.3f} um)"]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, spacing", KEEP_CLEAR, ids=[name for name, _ in KEEP_CLEAR])
def test_shape_just_outside_half_a_spacing_passes(tmp_path, name, spacing, side):
    verdict = run(tmp_path, plain() + [near_shape(name, side, round(spacing / 2 + 0.005, 3))])
    assert verdict.status == PASS


@pytest.mark.parametrize("name, spacing", [("diff", 0.27), ("licon1", 0.17), ("mcon", 0.19), ("met1", 0.14)])
def test_shape_at_exactly_half_a_spacing_passes(tmp_path, name, spacing):
    # two neighbours that each keep half the spacing keep the whole of it
    assert run(tmp_path, plain() + [near_shape(name, "left", spacing / 2)]).status == PASS


def test_distance_by_hand(tmp_path):
    # poly from x = 1.175 to 1.345 on the 1.44 um cell: 1.440 - 1.345 = 0.095 um from the right side,
    # under half of the 0.21 um poly spacing, 0.21 / 2 = 0.105 um
    verdict = run(tmp_path, plain() + [("poly", db.DBox(1.175, 1.2, 1.345, 1.37))])
    assert notes(verdict) == ["right N: poly lies 0.095 um from the side, within half of its 0.21 um spacing "
                              "(0.105 um)"]
    # the place is the part of the poly within 0.105 um of the side, from 1.440 - 0.105 = 1.335 um
    assert boxes(verdict) == [(1.335, 1.2, 1.345, 1.37)]


@pytest.mark.parametrize("name", ["poly", "met1", "diff"])
def test_shape_past_the_side_fails(tmp_path, name):
    verdict = run(tmp_path, plain() + [(name, db.DBox(-0.005, 1.2, 0.3, 1.37))])
    other = " other than the rails" if name == "met1" else ""
    key = "difftap" if name == "diff" else name
    assert notes(verdict) == [f"left N: {key}{other} reaches 0.005 um past the side"]


def test_mcon_on_a_rail_near_the_side_fails(tmp_path):
    # a rail contact off the template's 0.48 um pitch can meet the neighbour's
    verdict = run(tmp_path, plain() + [("mcon", db.DBox(0.09, 3.245, 0.26, 3.415))])
    assert notes(verdict) == ["left N: mcon lies 0.090 um from the side, within half of its 0.19 um spacing "
                              "(0.095 um)"]


# rails

@pytest.mark.parametrize("name, width", [("met1", 0.49), ("li1", 0.17)])
@pytest.mark.parametrize("net, y", [("VGND", 0.0), ("VPWR", HEIGHT)])
def test_rail_narrower_at_the_side_fails(tmp_path, name, width, net, y):
    # the rail is 0.005 um narrower for its first 0.2 um, losing its top edge
    shapes = [shape for shape in plain() if not (shape[0] == name and shape[1].width() == WIDTH)]
    shapes += [(name, db.DBox(0, y - width / 2, 0.2, y + width / 2 - 0.005)),
               (name, db.DBox(0.2, y - width / 2, WIDTH, y + width / 2)),
               (name, db.DBox(0, HEIGHT - y - width / 2, WIDTH, HEIGHT - y + width / 2))]
    verdict = run(tmp_path, shapes)
    half = {"met1": 0.07, "li1": 0.085}[name]
    assert notes(verdict) == [f"left N: {name} {net} rail lacks {half:.3f} x 0.005 um of its {width} um width "
                              f"within {half:.3f} um of the side"]
    assert boxes(verdict) == [(0.0, round(y + width / 2 - 0.005, 3), half, round(y + width / 2, 3))]


def test_rail_stopping_short_fails(tmp_path):
    shapes = [shape for shape in plain() if not (shape[0] == "met1" and shape[1].bottom < 0)]
    shapes.append(("met1", db.DBox(0.005, -0.245, WIDTH, 0.245)))
    verdict = run(tmp_path, shapes)
    assert notes(verdict) == ["left N: met1 VGND rail lacks 0.005 x 0.490 um of its 0.49 um width within "
                              "0.070 um of the side"]


def test_rail_wider_at_the_side_fails(tmp_path):
    verdict = run(tmp_path, plain() + [("met1", db.DBox(0, 3.5, 0.3, 3.58))])
    assert notes(verdict) == ["left N: met1 other than the rails lies 0.000 um from the side, within half of its "
                              "0.14 um spacing (0.070 um)"]
    assert boxes(verdict) == [(0.0, 3.575, 0.07, 3.58)]


# nwell

@pytest.mark.parametrize("side", ["left", "right"])
def test_nwell_overhang_short_fails(tmp_path, side):
    if side == "left":
        box = db.DBox(-0.185, 1.66, WIDTH + 0.19, 3.52)
    else:
        box = db.DBox(-0.19, 1.66, WIDTH + 0.185, 3.52)
    verdict = run(tmp_path, replaced(plain(), "nwell", box))
    assert notes(verdict) == [f"{side} N: nwell lacks 0.005 x 1.860 um of the template's 0.19 um overhang "
                              "beyond the side"]
    x = -0.19 if side == "left" else WIDTH + 0.185
    assert boxes(verdict) == [(x, 1.66, round(x + 0.005, 3), 3.52)]


def test_nwell_longer_overhang_passes(tmp_path):
    assert run(tmp_path, replaced(plain(), "nwell", db.DBox(-0.5, 1.66, WIDTH + 0.19, 3.52))).status == PASS


@pytest.mark.parametrize("bottom, expected", [
    (1.655, ["left N: nwell outside the template's well reaches 0.190 um past the side"] * 1 +
     ["right N: nwell outside the template's well reaches 0.190 um past the side"]),
    (1.665, ["left N: nwell lacks 0.635 x 0.005 um of the template's well within 0.635 um of the side",
             "left N: nwell lacks 0.190 x 0.005 um of the template's 0.19 um overhang beyond the side",
             "right N: nwell lacks 0.635 x 0.005 um of the template's well within 0.635 um of the side",
             "right N: nwell lacks 0.190 x 0.005 um of the template's 0.19 um overhang beyond the side"]),
])
def test_nwell_bottom_off_by_a_step_fails(tmp_path, bottom, expected):
    verdict = run(tmp_path, replaced(plain(), "nwell", db.DBox(-0.19, bottom, WIDTH + 0.19, 3.52)))
    assert notes(verdict) == expected


def test_nwell_notch_near_the_side_fails(tmp_path):
    shapes = replaced(plain(), "nwell", db.DBox(-0.19, 1.66, 0.3, 3.52))
    shapes += [("nwell", db.DBox(0.3, 1.66, WIDTH + 0.19, 3.0)), ("nwell", db.DBox(0.6, 3.0, WIDTH + 0.19, 3.52))]
    verdict = run(tmp_path, shapes)
    assert notes(verdict) == ["left N: nwell lacks 0.300 x 0.520 um of the template's well within 0.635 um of the "
                              "side"]
    assert boxes(verdict) == [(0.3, 3.0, 0.6, 3.52)]


# implants and npc

@pytest.mark.parametrize("name", ["nsdm", "psdm"])
def test_implant_short_of_the_side_fails(tmp_path, name):
    low, high = ROW["edges"]["logic"][name][0]
    shapes = [shape for shape in plain() if shape[0] != name] + [(name, db.DBox(0.005, low, WIDTH, high))]
    verdict = run(tmp_path, shapes)
    nsdm = "nothing" if name == "nsdm" else "y -0.190 to 1.660"
    psdm = "nothing" if name == "psdm" else "y 1.660 to 3.520"
    assert notes(verdict) == [
        f"left N: {name} stops 0.005 um short of the side, within 0.190 um, and leaves a gap to the neighbour",
        f"left N: nsdm at {nsdm} and psdm at {psdm} along the side match none of the kit edges (logic, fill, tap)"]
    assert boxes(verdict)[0] == (0.005, low, 0.19, high)


@pytest.mark.parametrize("name", ["nsdm", "psdm"])
def test_implant_past_the_side_fails(tmp_path, name):
    low, high = ROW["edges"]["logic"][name][0]
    verdict = run(tmp_path, plain() + [(name, db.DBox(-0.005, low, 0.5, high))])
    assert notes(verdict) == [f"left N: {name} reaches 0.005 um past the side, over the neighbour"]
    assert boxes(verdict) == [(-0.005, low, 0.0, high)]


@pytest.mark.parametrize("name", ["nsdm", "psdm"])
def test_implant_clear_of_the_side_by_half_a_spacing(tmp_path, name):
    # an island 0.19 um from the side passes and one 0.185 um from it leaves a gap
    assert run(tmp_path, plain() + [(name, db.DBox(0.19, 4.0, 0.6, 4.4))], "clear").status == PASS
    verdict = run(tmp_path, plain() + [(name, db.DBox(0.185, 4.0, 0.6, 4.4))], "near")
    assert notes(verdict) == [f"left N: {name} stops 0.185 um short of the side, within 0.190 um, and leaves a gap "
                              "to the neighbour"]


@pytest.mark.parametrize("bottom", [1.655, 1.665])
def test_implant_boundary_a_step_off_fails(tmp_path, bottom):
    shapes = [shape for shape in plain() if shape[0] not in ("nsdm", "psdm")]
    shapes += [("nsdm", db.DBox(0, -0.19, WIDTH, 1.66)), ("psdm", db.DBox(0, bottom, WIDTH, 3.52))]
    verdict = run(tmp_path, shapes)
    # 1.655 overlaps nsdm and 1.665 leaves a gap, and neither is the fill cell's 1.655 for both
    assert notes(verdict)[0] == (f"left N: nsdm at y -0.190 to 1.660 and psdm at y {bottom:.3f} to 3.520 along the "
                                 "side match none of the kit edges (logic, fill, tap)")
    assert len(notes(verdict)) == 2


def test_npc_at_the_side_passes_and_short_of_it_fails(tmp_path):
    assert run(tmp_path, plain() + [("npc", db.DBox(0, 1.23, 0.5, 1.7))], "at").status == PASS
    assert run(tmp_path, plain() + [("npc", db.DBox(0.14, 1.23, 0.5, 1.7))], "clear").status == PASS
    verdict = run(tmp_path, plain() + [("npc", db.DBox(0.13, 1.23, 0.5, 1.7))], "short")
    assert notes(verdict) == ["left N: npc stops 0.130 um short of the side, within 0.135 um, and leaves a gap to "
                              "the neighbour"]
    verdict = run(tmp_path, plain() + [("npc", db.DBox(-0.005, 1.23, 0.5, 1.7))], "past")
    assert notes(verdict) == ["left N: npc reaches 0.005 um past the side, over the neighbour"]


# order of sides and the cap on places

@pytest.mark.parametrize("bad, good", [("left", "right"), ("right", "left")])
def test_finding_on_one_side_only(tmp_path, bad, good):
    verdict = run(tmp_path, plain() + [near_shape("poly", bad, 0.1)])
    assert [place.note.split(":")[0] for place in verdict.places] == [f"{bad} N", f"{bad} FS"]


def test_places_capped_and_counted(tmp_path):
    shapes = plain() + [("poly", db.DBox(0.05, 0.4 + 0.1 * i, 0.2, 0.45 + 0.1 * i)) for i in range(26)]
    verdict = run(tmp_path, shapes)
    # 26 pieces on the left side, each in N and FS
    assert verdict.count == 52 and verdict.findings == 52
    assert len(verdict.places) == edges.MOST_PLACES
    assert verdict.lines[-1] == "places: the first 50 of 52 findings are listed"


# missing and garbled inputs

def test_cell_without_outline_is_not_run(tmp_path):
    verdict = run(tmp_path, [shape for shape in plain() if shape[0] != "areaid.sc"])
    assert verdict.status == NOT_RUN
    assert verdict.reason == "the GDS holds no single areaid.sc box, so the sides of the cell are unknown"


def test_cell_with_two_outlines_is_not_run(tmp_path):
    shapes = plain() + [("areaid.sc", db.DBox(2.0, 0, 2.48, HEIGHT))]
    assert run(tmp_path, shapes).status == NOT_RUN


def test_template_without_a_spacing_fails(tmp_path):
    data = copy.deepcopy(ROW.data)
    del data["spacing"]["poly"]
    path = write_toml(data, tmp_path / "nopoly.toml")
    with pytest.raises(CheckError, match="spacing.poly is missing"):
        run(tmp_path, plain(), row_path=path)


def test_empty_cell_fails(tmp_path):
    verdict = run(tmp_path, [("areaid.sc", db.DBox(0, 0, WIDTH, HEIGHT))])
    assert verdict.status == FAIL
    # per side and orientation: two rails on each of met1 and li1, the well, its overhang and the implants
    assert len(verdict.places) == 4 * 7


# our cells

@pytest.mark.parametrize("cell", OWN)
def test_our_cells_pass(cell):
    gds = OWN_GDS / f"hushqa_hs__{cell}.gds"
    if not OWN_GDS.is_dir():
        pytest.skip(f"{OWN_GDS} is missing")
    name = f"hushqa_hs__{cell}"
    found, row = inputs.single(name, gds, ROOT / "views" / "lef" / f"{name}.lef", TEMPLATE)
    verdict = edges.check(found, row)
    assert verdict.status == PASS, [place.text() for place in verdict.places]
    assert all(line.endswith(": logic kit edge") for line in verdict.lines)
