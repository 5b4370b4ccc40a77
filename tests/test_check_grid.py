from pathlib import Path

import klayout.db as db
import pytest

from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, grid, inputs

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
CASES = ROOT / "tests" / "cases" / "check" / "grid"
OWN_GDS = ROOT / "build" / "gds"
NAME = "grid_case"

LI1 = (67, 20)
MET1 = (68, 20)
OUTLINE = (81, 4)


# helpers

def lef_text(rects=(), size="4.320 BY 3.330", name=NAME):
    """A one-pin LEF with the given li1 RECT lines in pin A."""
    body = "".join(f"        RECT {rect} ;\n" for rect in rects) or "        RECT 1.080 1.160 1.250 1.490 ;\n"
    return (f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE {size} ;\n"
            f"  SITE unit ;\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER li1 ;\n"
            f"{body}    END\n  END A\nEND {name}\nEND LIBRARY\n")


def layout(width=4.32):
    """A layout of one cell holding only its areaid.sc outline."""
    found = db.Layout()
    found.dbu = 0.001
    top = found.create_cell(NAME)
    top.shapes(found.layer(*OUTLINE)).insert(db.DBox(0, 0, width, 3.33))
    return found, top


def run(tmp_path, found, lef=None):
    gds = tmp_path / f"{NAME}.gds"
    found.write(str(gds))
    if lef is None or isinstance(lef, str):
        path = tmp_path / f"{NAME}.lef"
        path.write_text(lef or lef_text())
        lef = path
    cell, row = inputs.single(NAME, gds, lef, TEMPLATE)
    return grid.check(cell, row)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def gds_line(verdict):
    return next(line for line in verdict.lines if line.startswith("GDS:"))


def lef_line(verdict):
    return next(line for line in verdict.lines if line.startswith("LEF:"))


# GDS vertices

def test_on_grid_passes(tmp_path):
    found, top = layout()
    box(top, MET1, 0.5, 0.5, 1.0, 1.0)
    verdict = run(tmp_path, found)
    assert verdict.status == PASS, verdict.places
    assert gds_line(verdict).startswith("GDS: 0 of 8 vertices")


def test_vertex_one_step_away_stays_on_grid(tmp_path):
    # 1.000 + 0.005 is the next grid point, so a move of one whole step is still on the grid
    found, top = layout()
    box(top, MET1, 0.5, 0.5, 1.005, 1.0)
    assert run(tmp_path, found).status == PASS


@pytest.mark.parametrize("right", [1.001, 1.004, 0.999, 0.996])
def test_vertex_just_off_grid_fails(tmp_path, right):
    found, top = layout()
    box(top, MET1, 0.5, 0.5, right, 1.0)
    verdict = run(tmp_path, found)
    assert verdict.status == FAIL
    assert len(verdict.places) == 2
    assert all(place.note.startswith("GDS met1 (68/20): vertex") for place in verdict.places)
    corner = min(verdict.places, key=lambda place: place.bottom)
    assert (corner.left + corner.right) / 2 == pytest.approx(right)
    assert (corner.bottom + corner.top) / 2 == pytest.approx(0.5)


@pytest.mark.parametrize("point", [(1.002, 1.0), (1.0, 1.002)])
def test_polygon_vertex_off_in_x_or_in_y(tmp_path, point):
    found, top = layout()
    triangle = db.DPolygon([db.DPoint(0.5, 0.5), db.DPoint(1.5, 0.5), db.DPoint(*point)])
    top.shapes(found.layer(*LI1)).insert(triangle)
    verdict = run(tmp_path, found)
    assert verdict.status == FAIL
    assert [place.note for place in verdict.places] == [
        f"GDS li1 (67/20): vertex ({point[0]:.4f}, {point[1]:.4f}) is off the 0.005 um grid"]


@pytest.mark.parametrize("first", [True, False])
def test_off_grid_count_by_hand(tmp_path, first):
    # outline 4 on grid, li1 box 4 with its left edge at 0.503 (2 off), triangle 3 with its apex at y 1.001 (1 off),
    # met1 box 4 on grid: 3 of 4 + 4 + 3 + 4 = 15 vertices, in either order of drawing
    found, top = layout()
    triangle = db.DPolygon([db.DPoint(2.0, 0.5), db.DPoint(3.0, 0.5), db.DPoint(2.5, 1.001)])
    steps = [lambda: box(top, LI1, 0.503, 0.5, 1.0, 1.0), lambda: top.shapes(found.layer(*LI1)).insert(triangle)]
    for step in steps if first else reversed(steps):
        step()
    box(top, MET1, 0.0, 3.085, 4.32, 3.575)
    verdict = run(tmp_path, found)
    assert verdict.status == FAIL
    assert len(verdict.places) == 3
    assert gds_line(verdict) == "GDS: 3 of 15 vertices off the 0.005 um grid, in 4 shapes on 3 layers"


def test_polygon_hole_vertex_is_judged(tmp_path):
    found, top = layout()
    ring = db.DPolygon(db.DBox(0.5, 0.5, 2.0, 2.0))
    ring.insert_hole(db.DBox(1.0, 1.0, 1.502, 1.5))
    top.shapes(found.layer(*MET1)).insert(ring)
    verdict = run(tmp_path, found)
    assert verdict.status == FAIL
    assert len(verdict.places) == 2
    assert all(place.note.startswith("GDS met1 (68/20): vertex (1.5020,") for place in verdict.places)


def test_layer_outside_template_is_named_by_number(tmp_path):
    found, top = layout()
    box(top, (236, 0), 0.5, 0.5, 1.0, 1.001)
    verdict = run(tmp_path, found)
    assert verdict.places[0].note.startswith("GDS 236/0: vertex")


# child cells and their placements

def child_layout(displacement, rotation=0, mirror=False):
    found, top = layout()
    child = found.create_cell("grid_child")
    box(child, MET1, 0.0, 0.0, 0.5, 0.5)
    trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(*displacement))
    top.insert(db.DCellInstArray(child.cell_index(), trans))
    return found


@pytest.mark.parametrize("displacement, rotation, mirror", [((1.0, 1.0), 0, False), ((2.005, 1.0), 90, True),
                                                              ((1.0, 2.0), 270, False)])
def test_child_placed_on_grid_passes(tmp_path, displacement, rotation, mirror):
    assert run(tmp_path, child_layout(displacement, rotation, mirror)).status == PASS


@pytest.mark.parametrize("displacement", [(1.002, 1.0), (1.0, 1.002)])
def test_child_placed_off_grid_fails_at_every_vertex(tmp_path, displacement):
    verdict = run(tmp_path, child_layout(displacement))
    assert verdict.status == FAIL
    assert len(verdict.places) == 4


def test_child_array_placed_off_grid(tmp_path):
    # a 3 by 1 array at a pitch of 1.001: the first copy is on the grid, the other two are not, so 2 x 4 vertices
    found, top = layout()
    child = found.create_cell("grid_child")
    box(child, MET1, 0.0, 0.0, 0.5, 0.5)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(), db.DVector(1.001, 0), db.DVector(0, 1), 3, 1))
    verdict = run(tmp_path, found)
    assert len(verdict.places) == 8


# paths

def path_layout(points, width):
    found, top = layout()
    top.shapes(found.layer(*MET1)).insert(db.DPath([db.DPoint(*point) for point in points], width))
    return found


def test_path_on_grid_passes(tmp_path):
    verdict = run(tmp_path, path_layout([(0.5, 1.0), (2.0, 1.0), (2.0, 2.0)], 0.14))
    assert verdict.status == PASS
    assert gds_line(verdict) == "GDS: 0 of 7 vertices and 1 path width off the 0.005 um grid, in 2 shapes on 2 layers"


def test_path_point_off_grid_fails(tmp_path):
    verdict = run(tmp_path, path_layout([(0.5, 1.0), (2.001, 1.0)], 0.14))
    assert [place.note for place in verdict.places] == [
        "GDS met1 (68/20): vertex (2.0010, 1.0000) is off the 0.005 um grid"]


def test_path_width_off_grid_fails(tmp_path):
    verdict = run(tmp_path, path_layout([(0.5, 1.0), (2.0, 1.0)], 0.141))
    assert [place.note for place in verdict.places] == [
        "GDS met1 (68/20): path width 0.1410 um is off the 0.005 um grid"]


# labels

def test_label_off_grid_is_counted_not_judged(tmp_path):
    found, top = layout()
    top.shapes(found.layer(68, 5)).insert(db.DText("VGND", db.DTrans(db.DVector(1.0, 0.123))))
    verdict = run(tmp_path, found)
    assert verdict.status == PASS
    assert "GDS labels: 1 of 1 off the grid, read and not judged, because a label draws nothing on a mask" \
        in verdict.lines


# LEF coordinates

def test_lef_on_grid_passes(tmp_path):
    found, _ = layout()
    verdict = run(tmp_path, found, CASES / "ongrid.lef")
    assert verdict.status == PASS
    # ORIGIN 2 + SIZE 2 + two RECTs of 4
    assert lef_line(verdict) == "LEF: 0 of 12 coordinates off the 0.005 um grid, judged on their decimal text"


def test_lef_1_2475_fails_at_its_rect(tmp_path):
    found, _ = layout()
    verdict = run(tmp_path, found, CASES / "offgrid.lef")
    assert verdict.status == FAIL
    assert len(verdict.places) == 1
    place = verdict.places[0]
    assert place.note == "LEF line 13, RECT on li1 of PIN A: 1.2475 is off the 0.005 um grid"
    assert (place.left, place.bottom, place.right, place.top) == (1.08, 1.16, 1.2475, 1.49)
    assert lef_line(verdict).startswith("LEF: 1 of 12 coordinates")


@pytest.mark.parametrize("text", ["1.251", "1.249", "1.2499999999", "1.2500001"])
def test_lef_coordinate_just_off_grid_fails(tmp_path, text):
    # 1.2499999999 and 1.2500001 round to the grid as floats, so only the decimal text catches them
    found, _ = layout()
    verdict = run(tmp_path, found, lef_text([f"1.080 1.160 {text} 1.490"]))
    assert verdict.status == FAIL
    assert verdict.places[0].note.endswith(f": {text} is off the 0.005 um grid")


@pytest.mark.parametrize("text", ["1.25", "1.2500000", "1.255", "-0.245", "125e-2"])
def test_lef_coordinate_on_grid_passes(tmp_path, text):
    found, _ = layout()
    assert run(tmp_path, found, lef_text([f"1.080 1.160 {text} 1.490"])).status == PASS


def test_lef_size_off_grid_names_size(tmp_path):
    found, _ = layout()
    verdict = run(tmp_path, found, lef_text(size="4.3225 BY 3.330"))
    assert [place.note for place in verdict.places] == ["LEF line 5, SIZE: 4.3225 is off the 0.005 um grid"]
    place = verdict.places[0]
    assert (place.left, place.bottom, place.right, place.top) == (0.0, 0.0, 4.3225, 3.33)


def test_lef_obs_off_grid_names_obs(tmp_path):
    found, _ = layout()
    text = lef_text().replace("END grid_case", "  OBS\n    LAYER met1 ;\n      RECT 0.0 3.0851 4.32 3.575 ;\n"
                                             "  END\nEND grid_case")
    verdict = run(tmp_path, found, text)
    assert [place.note for place in verdict.places] == [
        "LEF line 17, RECT on met1 of OBS: 3.0851 is off the 0.005 um grid"]


def test_gds_and_lef_findings_together(tmp_path):
    found, top = layout()
    box(top, MET1, 0.5, 0.5, 1.001, 1.0)
    verdict = run(tmp_path, found, CASES / "offgrid.lef")
    assert len(verdict.places) == 3
    assert gds_line(verdict).startswith("GDS: 2 of 8 vertices")
    assert lef_line(verdict).startswith("LEF: 1 of 12 coordinates")


# the cap on places

def test_places_are_capped_but_all_counted(tmp_path):
    # 30 boxes, each with its right edge 1 nm off: 30 x 2 = 60 vertices off, 50 listed
    found, top = layout()
    for index in range(30):
        x = 0.1 * index
        box(top, MET1, x, 0.5, x + 0.051, 1.0)
    verdict = run(tmp_path, found)
    assert len(verdict.places) == grid.MOST_PLACES == 50
    assert gds_line(verdict).startswith("GDS: 60 of 124 vertices")
    assert "places: the first 50 of 60 findings are listed" in verdict.lines
    assert verdict.findings == 60


# inputs that can't be read

def test_garbled_lef_coordinate_stops(tmp_path):
    found, _ = layout()
    with pytest.raises(CheckError, match=r"grid_case\.lef: line \d+: '1\.2o' is not a number"):
        run(tmp_path, found, lef_text(["1.080 1.160 1.2o 1.490"]))


def test_missing_gds_stops(tmp_path):
    path = tmp_path / f"{NAME}.lef"
    path.write_text(lef_text())
    with pytest.raises(CheckError, match="no such GDS file"):
        inputs.single(NAME, tmp_path / "absent.gds", path, TEMPLATE)


@pytest.mark.parametrize("value", ["0", "-0.005"])
def test_template_grid_not_a_length_stops(tmp_path, value):
    template = tmp_path / "template.toml"
    template.write_text(TEMPLATE.read_text().replace("grid = 0.005", f"grid = {value}"))
    found, _ = layout()
    gds = tmp_path / f"{NAME}.gds"
    found.write(str(gds))
    lef = tmp_path / f"{NAME}.lef"
    lef.write_text(lef_text())
    cell, row = inputs.single(NAME, gds, lef, template)
    with pytest.raises(CheckError, match="grid .* is not a positive length"):
        grid.check(cell, row)


def test_cell_without_lef_view_is_not_a_pass(tmp_path):
    found, _ = layout()
    gds = tmp_path / f"{NAME}.gds"
    found.write(str(gds))
    lef = tmp_path / f"{NAME}.lef"
    lef.write_text(lef_text())
    cell, row = inputs.single(NAME, gds, lef, TEMPLATE)
    cell.lef = None
    verdict = grid.check(cell, row)
    assert verdict.status == NOT_RUN
    assert verdict.reason == "the cell has no LEF view"


# our cells

@pytest.mark.skipif(not OWN_GDS.is_dir(), reason=f"{OWN_GDS} is missing, so the built cells can't be read")
def test_own_cells_pass():
    source = inputs.own_source(ROOT / "cells" / "library.toml", gds_dir=OWN_GDS, lef_dir=ROOT / "views" / "lef",
                               lib_dir=ROOT / "views" / "lib", cells_dir=ROOT / "cells")
    assert len(source.cells) == 5
    for name in source.cells:
        verdict = grid.check(inputs.cell_input(source, name), source.row)
        assert verdict.status == PASS, (name, verdict.places[:3])
        assert verdict.findings == 0
