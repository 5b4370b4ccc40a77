import pathlib

import klayout.db as db
import pytest

from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, inputs, views

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check" / "views"
TEMPLATE = ROOT / "template" / "sky130hs.toml"
ROW = inputs.load_template(TEMPLATE)
NAME = "views__inv"
LEF = (CASES / f"{NAME}.lef").read_text()
LIBERTY = (CASES / f"{NAME}.lib").read_text()
CDL = (CASES / f"{NAME}.spice").read_text()

PIN_A = "RECT 0.155 1.160 0.325 1.490 ;"
OBS_LI1 = "RECT 0.635 0.085 0.805 1.005 ;"
SIZE = "SIZE 1.440 BY 3.330 ;"
AREA = "area : 4.7952;"

# the case cell in nm, as its LEF draws it
SHAPES = {
    "areaid.sc": [(0, 0, 1440, 3330)],
    "met1": [(0, -245, 1440, 245), (0, 3085, 1440, 3575)],
    "li1": [(0, -85, 1440, 85), (0, 3245, 1440, 3415), (155, 1160, 325, 1490), (1115, 675, 1285, 2620),
            (635, 85, 805, 1005)],
    "mcon": [(x, y, x + 170, y + 170) for x in (155, 635, 1115) for y in (-85, 3245)],
}
LABELS = {
    "met1.label": [("VGND", 720, 125), ("VPWR", 720, 3205)],
    "nwell.label": [("VPB", 720, 3205)],
    "pwell.label": [("VNB", 720, 125)],
    "li1.label": [("A", 240, 1295), ("Y", 1200, 1665)],
}


def draw(path, shapes=SHAPES, labels=LABELS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(NAME)
    for name, boxes in shapes.items():
        layer = layout.layer(*ROW["layers"][name])
        for box in boxes:
            cell.shapes(layer).insert(db.Box(*box))
    for name, texts in labels.items():
        layer = layout.layer(*ROW["layers"][name])
        for text, x, y in texts:
            cell.shapes(layer).insert(db.Text(text, db.Trans(x, y)))
    layout.write(str(path))


def run(tmp_path, lef=LEF, liberty=LIBERTY, cdl=CDL, shapes=SHAPES, labels=LABELS, entry=None):
    """The views verdict of the case cell with the given texts; None leaves that view out."""
    gds = tmp_path / f"{NAME}.gds"
    draw(gds, shapes, labels)
    lef_path = tmp_path / f"{NAME}.lef"
    lef_path.write_text(lef)
    lib_path = cdl_path = None
    if liberty is not None:
        lib_path = tmp_path / f"{NAME}.lib"
        lib_path.write_text(liberty)
    if cdl is not None:
        cdl_path = tmp_path / f"{NAME}.spice"
        cdl_path.write_text(cdl)
    cell, row = inputs.single(NAME, gds, lef_path, TEMPLATE, cdl_path, lib_path, entry)
    return views.check(cell, row)


def boxes(verdict, word=""):
    return [(p.left, p.bottom, p.right, p.top) for p in verdict.places if word in p.note]


def notes(verdict):
    return [p.note for p in verdict.places]


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


def with_shapes(name, old, new):
    shapes = {key: list(value) for key, value in SHAPES.items()}
    shapes[name] = [new if box == old else box for box in shapes[name]]
    assert new in shapes[name]
    return shapes


# the case as written

def test_a_signal_labelled_on_a_well_alone_is_no_body_port(tmp_path):
    # A labelled on pwell.label alone, with no PIN A in the LEF, is still a port that the LEF lacks
    labels = dict(LABELS, **{"li1.label": [("Y", 1200, 1665)], "pwell.label": LABELS["pwell.label"] + [
        ("A", 240, 1295)]})
    start = LEF.index("  PIN A\n")
    lef = LEF[:start] + LEF[LEF.index("  END A\n") + len("  END A\n"):]
    verdict = run(tmp_path, lef=lef, labels=labels)
    assert verdict.status == FAIL
    assert "port A: missing from the LEF" in notes(verdict)


def test_a_virtual_rail_label_is_no_port(tmp_path):
    # a VVGND label on the li1 strip that the LEF keeps as OBS, as our generator labels its join bars
    labels = dict(LABELS, **{"li1.label": LABELS["li1.label"] + [("VVGND", 720, 600)]})
    (tmp_path / "rail").mkdir()
    (tmp_path / "kit").mkdir()
    assert run(tmp_path / "rail", labels=labels, entry={"virtual_rails": ["VVGND"]}).status == PASS
    verdict = run(tmp_path / "kit", labels=labels)
    assert verdict.status == FAIL
    assert any(note.startswith("port VVGND") for note in notes(verdict))


def test_case_passes(tmp_path):
    verdict = run(tmp_path)
    assert verdict.status == PASS, [p.text() for p in verdict.places]
    assert verdict.places == []
    parts = [line.split(":")[0] for line in verdict.lines]
    assert parts == ["outline", "pins", "layers", "ports", "area"]
    assert all(": passed," in line for line in verdict.lines)
    assert any("VNB and VPB are labelled on nwell.label and pwell.label only" in line for line in verdict.lines)


# pins

def test_lef_pin_narrower_by_one_grid_step_fails(tmp_path):
    # the LEF pin's left edge moves from 0.155 to 0.160, leaving 0.160 - 0.155 = 0.005 um of GDS pin bare
    verdict = run(tmp_path, lef=replaced(LEF, PIN_A, "RECT 0.160 1.160 0.325 1.490 ;"))
    assert verdict.status == FAIL
    assert boxes(verdict, "pin A on li1: the GDS has metal") == [(0.155, 1.16, 0.16, 1.49)]
    assert boxes(verdict, "layer li1: the GDS has metal") == [(0.155, 1.16, 0.16, 1.49)]
    assert len(verdict.places) == 2


def test_lef_pin_wider_by_one_grid_step_fails(tmp_path):
    verdict = run(tmp_path, lef=replaced(LEF, PIN_A, "RECT 0.150 1.160 0.325 1.490 ;"))
    assert verdict.status == FAIL
    assert boxes(verdict, "pin A on li1: the LEF has metal") == [(0.15, 1.16, 0.155, 1.49)]


def test_lef_pin_moved_by_one_li1_track_fails(tmp_path):
    # 0.155 + 0.48 = 0.635 and 0.325 + 0.48 = 0.805
    verdict = run(tmp_path, lef=replaced(LEF, PIN_A, "RECT 0.635 1.160 0.805 1.490 ;"))
    assert verdict.status == FAIL
    assert boxes(verdict, "pin A on li1: the GDS has metal") == [(0.155, 1.16, 0.325, 1.49)]
    assert boxes(verdict, "pin A on li1: the LEF has metal") == [(0.635, 1.16, 0.805, 1.49)]


def test_gds_pin_moved_by_one_li1_track_fails(tmp_path):
    shapes = with_shapes("li1", (155, 1160, 325, 1490), (635, 1160, 805, 1490))
    labels = dict(LABELS, **{"li1.label": [("A", 720, 1295), ("Y", 1200, 1665)]})
    verdict = run(tmp_path, shapes=shapes, labels=labels)
    assert verdict.status == FAIL
    assert boxes(verdict, "pin A on li1: the LEF has metal") == [(0.155, 1.16, 0.325, 1.49)]
    assert boxes(verdict, "pin A on li1: the GDS has metal") == [(0.635, 1.16, 0.805, 1.49)]


def test_label_on_no_metal_fails(tmp_path):
    labels = dict(LABELS, **{"li1.label": [("A", 240, 1295), ("Y", 1200, 1665), ("Y", 1200, 3000)]})
    verdict = run(tmp_path, labels=labels)
    assert verdict.status == FAIL
    assert notes(verdict) == ["pin Y: its li1.label label lies on no li1"]
    assert boxes(verdict) == [(1.2, 3.0, 1.2, 3.0)]


def test_lef_pin_on_an_unlabelled_layer_fails(tmp_path):
    lef = replaced(LEF, PIN_A, PIN_A + "\n      LAYER mcon ;\n        RECT 0.155 1.240 0.325 1.410 ;")
    verdict = run(tmp_path, lef=lef)
    assert verdict.status == FAIL
    assert "pin A: the LEF PIN draws on mcon, where the GDS labels no pin" in notes(verdict)
    assert boxes(verdict, "layer mcon: the LEF has metal") == [(0.155, 1.24, 0.325, 1.41)]


# layers

def test_obs_missing_a_li1_shape_fails(tmp_path):
    verdict = run(tmp_path, lef=replaced(LEF, OBS_LI1 + "\n", ""))
    assert verdict.status == FAIL
    assert notes(verdict) == ["layer li1: the GDS has metal here that the LEF lacks"]
    assert boxes(verdict) == [(0.635, 0.085, 0.805, 1.005)]


def test_lef_layer_unknown_to_the_template_fails(tmp_path):
    lef = replaced(LEF, "    LAYER mcon ;", "    LAYER met9 ;\n      RECT 0.000 0.000 0.480 0.480 ;\n    LAYER mcon ;")
    verdict = run(tmp_path, lef=lef)
    assert verdict.status == FAIL
    assert notes(verdict) == ["layer met9: the LEF draws on a layer that the row template does not name"]


# outline

def test_size_one_site_wider_fails(tmp_path):
    verdict = run(tmp_path, lef=replaced(LEF, SIZE, "SIZE 1.920 BY 3.330 ;"))
    assert verdict.status == FAIL
    assert boxes(verdict, "outline:") == [(1.44, 0.0, 1.92, 3.33)]
    assert "the LEF SIZE 1.920 BY 3.330 at ORIGIN 0.000 0.000 covers this" in notes(verdict)[0]


def test_size_one_site_narrower_fails(tmp_path):
    verdict = run(tmp_path, lef=replaced(LEF, SIZE, "SIZE 0.960 BY 3.330 ;"))
    assert boxes(verdict, "outline: the GDS areaid.sc box covers this") == [(0.96, 0.0, 1.44, 3.33)]


def test_origin_moves_the_lef_outline(tmp_path):
    verdict = run(tmp_path, lef=replaced(LEF, "ORIGIN 0.000 0.000 ;", "ORIGIN 0.000 0.005 ;"))
    assert verdict.status == FAIL
    assert boxes(verdict, "outline: the LEF") == [(0.0, -0.005, 1.44, 0.0)]
    assert boxes(verdict, "outline: the GDS") == [(0.0, 3.325, 1.44, 3.33)]


def test_lef_without_size_stops_the_run(tmp_path):
    # the LEF reader refuses a macro without SIZE, so the rule never sees one
    with pytest.raises(CheckError, match=r"views__inv\.lef: line \d+: MACRO views__inv has no SIZE$"):
        run(tmp_path, lef=replaced(LEF, SIZE + "\n", ""))


def test_two_outline_boxes_leave_the_outline_not_run(tmp_path):
    shapes = dict(SHAPES, **{"areaid.sc": [(0, 0, 1440, 3330), (2000, 0, 2480, 3330)]})
    verdict = run(tmp_path, shapes=shapes)
    assert verdict.status == NOT_RUN
    assert verdict.reason == ("outline not run because the GDS holds 2 areaid.sc shapes after merging, "
                              "not a single box")
    assert verdict.lines[0].startswith("outline: not run")
    assert all(": passed," in line for line in verdict.lines[1:])


# ports

def test_liberty_missing_a_pin_fails(tmp_path):
    liberty = replaced(LIBERTY, 'pin (Y) {\n            direction : output;\n            function : "!A";\n'
                                '        }\n', "")
    verdict = run(tmp_path, liberty=liberty)
    assert verdict.status == FAIL
    assert notes(verdict) == [f"port Y: missing from the Liberty {NAME}.lib"]
    assert boxes(verdict) == [(0.0, 0.0, 1.44, 3.33)]


def test_cdl_missing_a_port_fails(tmp_path):
    verdict = run(tmp_path, cdl=replaced(CDL, ".subckt views__inv A ", ".subckt views__inv "))
    assert verdict.status == FAIL
    assert notes(verdict) == ["port A: missing from the CDL"]


def test_port_in_one_view_only_is_extra_there(tmp_path):
    # held by one view of four, so the CDL is the odd one out
    verdict = run(tmp_path, cdl=replaced(CDL, "VPWR Y\n", "VPWR Y Z\n"))
    assert verdict.status == FAIL
    assert notes(verdict) == [f"port Z: extra in the CDL, absent from the GDS labels, the LEF and the Liberty "
                              f"{NAME}.lib"]


def test_port_missing_from_one_view_of_four(tmp_path):
    # held by three views of four, so the view without it is the one named
    verdict = run(tmp_path, cdl=replaced(CDL, ".subckt views__inv A ", ".subckt views__inv "))
    assert notes(verdict) == ["port A: missing from the CDL"]
    lef = LEF.replace("  PIN A\n", "  PIN Q\n").replace("  END A\n", "  END Q\n")
    verdict = run(tmp_path, lef=lef)
    assert sorted(notes(verdict)) == ["port A: missing from the LEF", "port Q: extra in the LEF, absent from the GDS "
                                      f"labels, the CDL and the Liberty {NAME}.lib"]


def test_liberty_internal_pin_is_no_port(tmp_path):
    internal = '        pin (M0) {\n            direction : internal;\n            internal_node : "M0";\n        }\n'
    verdict = run(tmp_path, liberty=replaced(LIBERTY, "        pin (A) {\n", internal + "        pin (A) {\n"))
    assert verdict.status == PASS, notes(verdict)


def test_lef_missing_a_signal_pin_fails(tmp_path):
    start = LEF.index("  PIN Y\n")
    lef = LEF[:start] + LEF[LEF.index("  END Y\n") + len("  END Y\n"):]
    verdict = run(tmp_path, lef=lef)
    assert verdict.status == FAIL
    assert "port Y: missing from the LEF" in notes(verdict)
    assert boxes(verdict, "layer li1: the GDS has metal") == [(1.115, 0.675, 1.285, 2.62)]


def test_kit_body_squares_are_extra_lef_ports(tmp_path):
    # the hs LEF's VNB and VPB squares, while the GDS labels both on the wells only
    squares = ("  PIN VNB\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER met1 ;\n"
               "        RECT 0.000 0.000 0.250 0.250 ;\n    END\n  END VNB\n"
               "  PIN VPB\n    DIRECTION INOUT ;\n    USE POWER ;\n    PORT\n      LAYER met1 ;\n"
               "        RECT 0.000 3.080 0.250 3.330 ;\n    END\n  END VPB\n")
    verdict = run(tmp_path, lef=replaced(LEF, "  PIN VPWR\n", squares + "  PIN VPWR\n"))
    assert verdict.status == FAIL
    assert notes(verdict) == [
        "layer met1: the LEF has metal here that the GDS lacks",
        "layer met1: the LEF has metal here that the GDS lacks",
        "port VNB: extra in the LEF, whose PIN draws on met1, while the GDS labels VNB on pwell.label only, "
        "with no metal",
        "port VPB: extra in the LEF, whose PIN draws on met1, while the GDS labels VPB on nwell.label only, "
        "with no metal",
    ]
    # each square passes its rail by 0.250 - 0.245 = 0.005 um
    assert boxes(verdict, "layer met1") == [(0.0, 0.245, 0.25, 0.25), (0.0, 3.08, 0.25, 3.085)]


def test_body_port_missing_from_the_gds_is_missing_from_the_lef_too(tmp_path):
    labels = dict(LABELS, **{"nwell.label": []})
    verdict = run(tmp_path, labels=labels)
    assert sorted(notes(verdict)) == ["port VPB: missing from the GDS labels", "port VPB: missing from the LEF"]


# area

def test_liberty_area_one_site_too_large_fails(tmp_path):
    # 1.44 x 3.33 = 4.7952 um2, and one more site adds 0.48 x 3.33 = 1.5984 um2
    verdict = run(tmp_path, liberty=replaced(LIBERTY, AREA, "area : 6.3936;"))
    assert verdict.status == FAIL
    assert notes(verdict) == [f"area: the Liberty {NAME}.lib gives 6.3936 um2, the LEF SIZE 1.440 x 3.330 gives "
                              "4.7952 um2"]


@pytest.mark.parametrize("area, status", [("4.7954", FAIL), ("4.79525", PASS), ("4.79515", PASS), ("4.7950", FAIL)])
def test_liberty_area_tolerance(tmp_path, area, status):
    # 0.0002 um2 off is past the 0.0001 um2 tolerance on either side, 0.00005 um2 is within it
    verdict = run(tmp_path, liberty=replaced(LIBERTY, AREA, f"area : {area};"))
    assert verdict.status == status


# absent views

def test_cell_without_cdl_is_not_run(tmp_path):
    verdict = run(tmp_path, cdl=None)
    assert verdict.status == NOT_RUN
    assert verdict.reason == "CDL ports not run because no CDL was given"
    assert "CDL ports: not run, no CDL was given" in verdict.lines
    passed = [line.split(":")[0] for line in verdict.lines if ": passed," in line]
    assert passed == ["outline", "pins", "layers", "ports", "area"]


def test_cell_without_liberty_is_not_run(tmp_path):
    # the manifest names the supplies, so VPB and VNB are still known as body ports
    verdict = run(tmp_path, liberty=None, entry={"supplies": ["VGND", "VNB", "VPB", "VPWR"]})
    assert verdict.status == NOT_RUN
    assert verdict.reason == ("Liberty ports not run because no Liberty was given; "
                              "area not run because no Liberty was given")


def test_without_liberty_or_manifest_a_well_label_is_no_body_port(tmp_path):
    verdict = run(tmp_path, liberty=None)
    assert verdict.status == FAIL
    assert sorted(note for note in notes(verdict) if note.startswith("port")) == [
        "port VNB: missing from the LEF", "port VPB: missing from the LEF"]


def test_failing_part_fails_a_cell_without_cdl(tmp_path):
    verdict = run(tmp_path, cdl=None, lef=replaced(LEF, OBS_LI1 + "\n", ""))
    assert verdict.status == FAIL
    assert "CDL ports: not run, no CDL was given" in verdict.lines


def test_garbled_cdl_stops_the_read(tmp_path):
    with pytest.raises(CheckError, match=r"views__inv\.spice: subcircuit views__inv has no \.ends"):
        run(tmp_path, cdl=replaced(CDL, ".ends\n", ""))


# our own cells

def gds_folder():
    # make pytest draws the cells first, so this skips only a pytest run on a tree that was never built
    folder = ROOT / "build" / "gds"
    if not folder.is_dir():
        pytest.skip(f"{folder} is missing: build the cells with `make gds`")
    return folder


def own_verdicts():
    source = inputs.own_source(ROOT / "cells" / "library.toml", gds_dir=gds_folder(), lef_dir=ROOT / "views" / "lef",
                               lib_dir=ROOT / "views" / "lib", cells_dir=ROOT / "cells")
    return {name: views.check(inputs.cell_input(source, name), source.row) for name in source.cells}


def test_own_cells_pass():
    verdicts = own_verdicts()
    assert len(verdicts) == 5
    for name, verdict in verdicts.items():
        assert verdict.status == PASS, (name, verdict.reason, [p.text() for p in verdict.places])


def test_own_area_against_hand_calculation():
    # srinv_1 is 9 sites: 9 x 0.48 = 4.32 um wide, and 4.32 x 3.33 = 14.3856 um2
    verdict = own_verdicts()["hushqa_hs__srinv_1"]
    assert "area: passed, 14.3856 um2 (SIZE 4.320 x 3.330) in 2 Liberty files, within 0.0001 um2" in verdict.lines
