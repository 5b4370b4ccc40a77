from pathlib import Path

import klayout.db as db
import pytest

from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, inputs, sites

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
CASES = ROOT / "tests" / "cases" / "check" / "sites"
OWN_GDS = ROOT / "build" / "gds"
NAME = "sites_case"
OUTLINE = (81, 4)
SITE = 0.48


# helpers

def lef_text(width, height=3.33, site="unit"):
    return (f"VERSION 5.7 ;\nMACRO {NAME}\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n"
            f"  SIZE {width:.3f} BY {height:.3f} ;\n  SITE {site} ;\n  PIN A\n    DIRECTION INPUT ;\n"
            f"    PORT\n      LAYER li1 ;\n        RECT 0.240 1.160 0.410 1.490 ;\n    END\n  END A\n"
            f"END {NAME}\nEND LIBRARY\n")


def run(tmp_path, outlines, lef):
    """The rule on a cell holding the given areaid.sc shapes (DBox or DPolygon in um) and a LEF."""
    found = db.Layout()
    found.dbu = 0.001
    top = found.create_cell(NAME)
    for shape in outlines:
        top.shapes(found.layer(*OUTLINE)).insert(shape)
    gds = tmp_path / f"{NAME}.gds"
    found.write(str(gds))
    if isinstance(lef, str):
        path = tmp_path / f"{NAME}.lef"
        path.write_text(lef)
        lef = path
    cell, row = inputs.single(NAME, gds, lef, TEMPLATE)
    return sites.check(cell, row)


def cell(tmp_path, width, height=3.33, lef_width=None, lef_height=None):
    outline = db.DBox(0, 0, width, height)
    return run(tmp_path, [outline], lef_text(lef_width or width, lef_height or height))


def notes(verdict):
    return [place.note for place in verdict.places]


# width in sites

def test_nine_sites_by_hand(tmp_path):
    # srinv_1 is 4.32 um wide: 4.32 / 0.48 = 9 sites
    verdict = cell(tmp_path, 4.32)
    assert verdict.status == PASS
    assert verdict.lines == ["GDS: areaid.sc outline 4.320 by 3.330 um, 9 sites",
                             "LEF: SIZE 4.320 BY 3.330, 9 sites, SITE unit"]


def test_57_sites_passes(tmp_path):
    # 57 x 0.48 = 27.36 um, the widest cell between inner-row taps
    verdict = cell(tmp_path, 57 * SITE)
    assert verdict.status == PASS
    assert verdict.lines[0] == "GDS: areaid.sc outline 27.360 by 3.330 um, 57 sites"


def test_58_sites_fails_in_gds_and_lef(tmp_path):
    # 58 x 0.48 = 27.84 um
    verdict = cell(tmp_path, 58 * SITE)
    assert verdict.status == FAIL
    assert notes(verdict) == [
        "GDS outline: width of 58 sites (27.84 um) is over the 57 sites that fit between inner-row taps",
        "LEF SIZE: width of 58 sites (27.84 um) is over the 57 sites that fit between inner-row taps"]


@pytest.mark.parametrize("gds_sites, lef_sites", [(58, 57), (57, 58)])
def test_58_sites_in_one_view(tmp_path, gds_sites, lef_sites):
    verdict = cell(tmp_path, gds_sites * SITE, lef_width=lef_sites * SITE)
    assert verdict.status == FAIL
    over = [note for note in notes(verdict) if "over the 57 sites" in note]
    view = "GDS outline" if gds_sites == 58 else "LEF SIZE"
    assert over == [f"{view}: width of 58 sites (27.84 um) is over the 57 sites that fit between inner-row taps"]


@pytest.mark.parametrize("width", [4.325, 4.315])
def test_width_off_a_whole_number_of_sites_fails(tmp_path, width):
    verdict = cell(tmp_path, width)
    assert verdict.status == FAIL
    assert notes(verdict) == [f"GDS outline: width {width} um is not a whole number of 0.48 um sites",
                              f"LEF SIZE: width {width} um is not a whole number of 0.48 um sites"]
    assert verdict.lines[0].endswith(f"{width / SITE:.3f} sites")


def test_width_below_one_site_fails(tmp_path):
    verdict = cell(tmp_path, 0.24)
    assert verdict.status == FAIL
    assert "GDS outline: width 0.24 um is not a whole number of 0.48 um sites" in notes(verdict)


# height

@pytest.mark.parametrize("height", [3.335, 3.325])
def test_height_off_row_fails(tmp_path, height):
    verdict = cell(tmp_path, 4.32, height)
    assert verdict.status == FAIL
    assert notes(verdict) == [f"GDS outline: height {height} um is not the row height of 3.33 um",
                              f"LEF SIZE: height {height} um is not the row height of 3.33 um"]


@pytest.mark.parametrize("gds_height, lef_height", [(3.335, 3.33), (3.33, 3.335)])
def test_height_off_in_one_view(tmp_path, gds_height, lef_height):
    verdict = cell(tmp_path, 4.32, gds_height, lef_height=lef_height)
    view = "GDS outline" if gds_height != 3.33 else "LEF SIZE"
    assert notes(verdict) == [f"{view}: height 3.335 um is not the row height of 3.33 um"]


# GDS against LEF

@pytest.mark.parametrize("gds_sites, lef_sites", [(9, 10), (10, 9)])
def test_lef_size_other_than_gds_is_reported_in_both(tmp_path, gds_sites, lef_sites):
    verdict = cell(tmp_path, gds_sites * SITE, lef_width=lef_sites * SITE)
    assert verdict.status == FAIL
    assert notes(verdict) == [f"GDS outline: {gds_sites} sites wide, while the LEF SIZE is {lef_sites} sites",
                              f"LEF SIZE: {lef_sites} sites wide, while the GDS outline is {gds_sites} sites"]
    gds_place, lef_place = verdict.places
    assert gds_place.right == pytest.approx(gds_sites * SITE)
    assert lef_place.right == pytest.approx(lef_sites * SITE)
    assert verdict.lines[0].endswith(f"{gds_sites} sites")
    assert verdict.lines[1].startswith(f"LEF: SIZE {lef_sites * SITE:.3f} BY 3.330, {lef_sites} sites")


def test_outline_away_from_origin_is_measured(tmp_path):
    verdict = run(tmp_path, [db.DBox(0.48, 0.0, 4.8, 3.33)], lef_text(4.32))
    assert verdict.status == PASS
    assert verdict.lines[0] == "GDS: areaid.sc outline 4.320 by 3.330 um, 9 sites"


# the site of the LEF

def test_other_lef_site_fails(tmp_path):
    verdict = run(tmp_path, [db.DBox(0, 0, 4.32, 3.33)], CASES / "othersite.lef")
    assert verdict.status == FAIL
    assert notes(verdict) == ["LEF SIZE: the macro names SITE core, not the template's site unit"]


def test_lef_without_site_fails(tmp_path):
    text = lef_text(4.32).replace("  SITE unit ;\n", "")
    verdict = run(tmp_path, [db.DBox(0, 0, 4.32, 3.33)], text)
    assert notes(verdict) == ["LEF SIZE: the macro names no SITE, not the template's site unit"]


# parts that can't run

@pytest.mark.parametrize("outlines, count", [([], 0), ([db.DBox(0, 0, 4.32, 3.33), db.DBox(4.32, 0, 4.8, 3.33)], 2)])
def test_outline_count_not_one_is_not_run(tmp_path, outlines, count):
    verdict = run(tmp_path, outlines, lef_text(4.32))
    assert verdict.status == NOT_RUN
    assert verdict.reason == f"GDS: the GDS holds {count} areaid.sc shapes, not one outline"
    assert verdict.lines[1] == "LEF: SIZE 4.320 BY 3.330, 9 sites, SITE unit"


def test_outline_polygon_is_not_run(tmp_path):
    corner = db.DPolygon([db.DPoint(0, 0), db.DPoint(4.32, 0), db.DPoint(4.32, 3.33), db.DPoint(2.0, 3.33),
                          db.DPoint(2.0, 1.0), db.DPoint(0, 1.0)])
    verdict = run(tmp_path, [corner], lef_text(4.32))
    assert verdict.status == NOT_RUN
    assert verdict.reason == "GDS: the GDS areaid.sc shape is a polygon of 6 points, not a box"


def test_missing_outline_with_failing_lef_fails(tmp_path):
    verdict = run(tmp_path, [], lef_text(58 * SITE))
    assert verdict.status == FAIL
    assert verdict.lines[0] == "GDS: not run, the GDS holds 0 areaid.sc shapes, not one outline"


def test_lef_without_size_stops_the_run(tmp_path):
    # the LEF reader refuses a macro without SIZE, so the rule never sees one
    with pytest.raises(CheckError, match=r"nosize\.lef: line 3: MACRO sites_case has no SIZE$"):
        run(tmp_path, [db.DBox(0, 0, 4.32, 3.33)], CASES / "nosize.lef")


def test_garbled_lef_size_stops(tmp_path):
    with pytest.raises(CheckError, match=r"garbled\.lef: line 5: '4\.32o' is not a number"):
        run(tmp_path, [db.DBox(0, 0, 4.32, 3.33)], CASES / "garbled.lef")


def test_missing_lef_stops(tmp_path):
    with pytest.raises(CheckError, match="no such LEF file"):
        run(tmp_path, [db.DBox(0, 0, 4.32, 3.33)], tmp_path / "absent.lef")


# our cells

@pytest.mark.skipif(not OWN_GDS.is_dir(), reason=f"{OWN_GDS} is missing, so the built cells can't be read")
def test_own_cells_pass():
    source = inputs.own_source(ROOT / "cells" / "library.toml", gds_dir=OWN_GDS, lef_dir=ROOT / "views" / "lef",
                               lib_dir=ROOT / "views" / "lib", cells_dir=ROOT / "cells")
    assert len(source.cells) == 5
    for name in source.cells:
        verdict = sites.check(inputs.cell_input(source, name), source.row)
        assert verdict.status == PASS, (name, verdict.places)
        # the manifest gives the sites that each recipe draws
        drawn = source.entries[name]["sites"]
        assert verdict.lines == [f"GDS: areaid.sc outline {drawn * SITE:.3f} by 3.330 um, {drawn} sites",
                                 f"LEF: SIZE {drawn * SITE:.3f} BY 3.330, {drawn} sites, SITE unit"]
