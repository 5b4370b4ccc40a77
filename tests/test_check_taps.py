import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from hushqa import template
from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, taps

ROOT = Path(__file__).resolve().parents[1]
ROW = template.load(ROOT / "template" / "sky130hs.toml")
LAYERS = ROW["layers"]
HEIGHT = ROW["row"]["height"]
NWELL = ROW["nwell"]
LIMIT = ROW["taps"]["latchup"]
BLOCK = ROOT / "build" / "block"
OWN_GDS = ROOT / "build" / "gds"
FAULT = ROOT / "tests" / "faults" / "remove_taps.py"

# tap diffusion of the kit's tapvpwrvgnd_1, in um
P_TAP = (0.155, 0.32, 0.325, 1.145)
N_TAP = (0.155, 2.17, 0.325, 3.01)


# helpers

def write_cell(path, name, width, diffusions=(), tap_boxes=()):
    """A cell of one row: the outline, the template's nwell and the given diff and tap boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*LAYERS["areaid.sc"])).insert(db.DBox(0, 0, width, HEIGHT))
    cell.shapes(layout.layer(*LAYERS["nwell"])).insert(
        db.DBox(-NWELL["overhang"], NWELL["bottom"], width + NWELL["overhang"], NWELL["top"]))
    for box in diffusions:
        cell.shapes(layout.layer(*LAYERS["diff"])).insert(db.DBox(*box))
    for box in tap_boxes:
        cell.shapes(layout.layer(*LAYERS["tap"])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def def_text(components, units=1000, design="taps_case"):
    """A DEF of the components (name, master, x and y in um, orientation)."""
    lines = ["VERSION 5.8 ;", f"DESIGN {design} ;", f"UNITS DISTANCE MICRONS {units} ;",
             f"DIEAREA ( 0 0 ) ( {40 * units} {20 * units} ) ;", f"COMPONENTS {len(components)} ;"]
    for name, master, x, y, orientation in components:
        lines.append(f"    - {name} {master} + PLACED ( {round(x * units)} {round(y * units)} ) {orientation} ;")
    lines += ["END COMPONENTS", "END DESIGN", ""]
    return "\n".join(lines)


def run(tmp_path, components, cells, units=1000):
    """The rule on a block of the given cells (master name -> width, diffusions and tap boxes) and of a tap
    cell like the kit's, named tap."""
    cells = {"tap": (0.48, [], [P_TAP, N_TAP]), **cells}
    masters = {name: write_cell(tmp_path / f"{name}.gds", name, *shape) for name, shape in cells.items()}
    path = tmp_path / "block.def"
    path.write_text(def_text(components, units))
    return taps.check_block(path, ROW, masters)


def worst(verdict):
    found = re.match(r"worst: (\d+\.\d+) um \(limit 15\.000 um\) from (\S+) \((\S+)\) at \((\S+), (\S+)\) to "
                     r"(n-tap|p-tap) (\S+)$", verdict.lines[0])
    assert found, verdict.lines[0]
    return (float(found.group(1)), found.group(2), (float(found.group(4)), float(found.group(5))), found.group(6),
            found.group(7))


def wide(right):
    """A 34-site cell with one p-type diffusion at its right end, inside the y span of an n-tap."""
    return (16.32, [(14.4, 2.3, right, 2.8)], [])


# latch-up distance

def test_diffusion_just_inside_the_limit(tmp_path):
    # tap N at x = 0, logic N at 0.48: 0.48 + 14.840 - 0.325 = 14.995 um, within 15 um
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N")],
                  {"logic": wide(14.840)})
    assert verdict.status == PASS
    assert worst(verdict)[:2] == (14.995, "u_logic")
    assert worst(verdict)[2][0] == 15.320
    assert verdict.lines[2:] == ["in nwell: 1 diffusions, 1 n-taps in 1 nwell regions, worst 14.995 um, "
                                 "0 beyond 15.000 um",
                                 "outside nwell: 0 diffusions, 1 p-taps"]


def test_diffusion_just_past_the_limit(tmp_path):
    # 0.48 + 14.850 - 0.325 = 15.005 um
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N")],
                  {"logic": wide(14.850)})
    assert verdict.status == FAIL
    assert verdict.findings == 1
    place = verdict.places[0]
    assert (place.left, place.bottom, place.right, place.top) == (14.88, 2.3, 15.33, 2.8)
    assert place.note == ("u_logic (logic): p-type diffusion 15.005 um from n-tap u_tap, beyond 15.000 um")


def test_distance_by_hand_in_an_fs_row(tmp_path):
    # The FS cell is mirrored about x and moved up by a row: its diffusion at y 1.7 to 2.0 lands at
    # 6.66 - 2.0 = 4.66 to 6.66 - 1.7 = 4.96, and x 0.48 + 14.0 = 14.48 to 0.48 + 14.4 = 14.88.
    # The farthest corner (14.88, 4.96) is nearest to the n-tap's corner (0.325, 3.01):
    # sqrt((14.88 - 0.325)^2 + (4.96 - 3.01)^2) = sqrt(211.848025 + 3.8025) = sqrt(215.650525) = 14.68504 um.
    # The nwell of the FS row (3.14 to 5.0) overlaps that of the N row (1.66 to 3.52), so the well is one.
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, HEIGHT, "FS")],
                  {"logic": (16.32, [(14.0, 1.7, 14.4, 2.0)], [])})
    assert verdict.status == PASS
    assert worst(verdict) == (14.685, "u_logic", (14.88, 4.96), "n-tap", "u_tap")
    assert abs(math.sqrt(14.555 ** 2 + 1.95 ** 2) - 14.68504) < 1e-5


def test_units_of_2000_a_micron(tmp_path):
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, HEIGHT, "FS")],
                  {"logic": (16.32, [(14.0, 1.7, 14.4, 2.0)], [])}, units=2000)
    assert worst(verdict)[:3] == (14.685, "u_logic", (14.88, 4.96))


def test_fn_mirrors_the_cell_about_y(tmp_path):
    # the diffusion at x 0.2 to 0.6 of a 16.32 um cell lands at 0.48 + 16.32 - 0.6 = 16.2 to 16.6,
    # 16.6 - 0.325 = 16.275 um from the n-tap
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "FN")],
                  {"logic": (16.32, [(0.2, 2.3, 0.6, 2.8)], [])})
    assert verdict.status == FAIL
    assert verdict.places[0].note == "u_logic (logic): p-type diffusion 16.275 um from n-tap u_tap, beyond 15.000 um"
    assert (verdict.places[0].left, verdict.places[0].right) == (16.2, 16.6)


# Pin A of sky130_fd_sc_hs__inv_1 (1.44 by 3.33 um, A at 0.125 1.3 0.815 1.78) placed at (10, 10) in each
# orientation by OpenROAD 26Q2 (read_def, then the bounding box of the instance's A): the lower left corner in nm.
OPENROAD_PIN = {"N": (10125, 11300), "S": (10625, 11550), "E": (11300, 10625), "W": (11550, 10125),
                "FN": (10625, 11300), "FS": (10125, 11550), "FE": (11550, 10625), "FW": (11300, 10125)}


@pytest.mark.parametrize("orientation", sorted(OPENROAD_PIN))
def test_orientations_as_openroad_places_them(orientation):
    instance = taps.Instance("a", "inv_1", 10000, 10000, orientation, 1)
    pin = db.Box(125, 1300, 815, 1780).transformed(taps.placement(instance, db.Box(0, 0, 1440, 3330)))
    assert (pin.left, pin.bottom) == OPENROAD_PIN[orientation]


# wells

def test_an_n_tap_does_not_serve_a_p_well_diffusion(tmp_path):
    # Only an n-tap lies next to the n-type diffusion at x 0.68 to 1.08. The p-tap of the full tap at 10.08
    # starts at 10.08 + 0.155 = 10.235 um and spans the diffusion's y: 10.235 - 0.68 = 9.555 um.
    verdict = run(tmp_path, [("u_ntap", "ntap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N"),
                             ("u_far", "tap", 10.08, 0, "N")],
                  {"ntap": (0.48, [], [N_TAP]), "logic": (4.8, [(0.2, 0.5, 0.6, 1.0)], [])})
    assert verdict.status == PASS
    assert worst(verdict)[:2] == (9.555, "u_logic")
    assert worst(verdict)[3:] == ("p-tap", "u_far")


def test_a_p_tap_does_not_serve_an_n_well_diffusion(tmp_path):
    # the 9.6 um cell joins the nwell of the tap at 10.08, whose n-tap starts 10.235 - 0.68 = 9.555 um away
    verdict = run(tmp_path, [("u_ptap", "ptap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N"),
                             ("u_far", "tap", 10.08, 0, "N")],
                  {"ptap": (0.48, [], [P_TAP]), "logic": (9.6, [(0.2, 2.3, 0.6, 2.8)], [])})
    assert verdict.status == PASS
    assert worst(verdict)[:2] == (9.555, "u_logic")
    assert worst(verdict)[3:] == ("n-tap", "u_far")


def test_an_n_tap_of_another_nwell_does_not_serve(tmp_path):
    # The cell's nwell ends at 0.48 + 4.8 + 0.19 = 5.47 and the nwell of the tap at 6.0 starts at 5.81, so the
    # wells are apart, although the n-tap at 6.155 is only 6.155 - 0.68 = 5.475 um from the diffusion.
    verdict = run(tmp_path, [("u_logic", "logic", 0.48, 0, "N"), ("u_tap", "tap", 6.0, 0, "N")],
                  {"logic": (4.8, [(0.2, 2.3, 0.6, 2.8)], [])})
    assert verdict.status == FAIL
    assert verdict.places[0].note == "u_logic (logic): p-type diffusion with no n-tap in its nwell"
    assert verdict.lines[0] == "worst: no n-tap for a diffusion of u_logic (logic), limit 15.000 um"
    assert verdict.lines[2].startswith("in nwell: 1 diffusions, 1 n-taps in 2 nwell regions, worst no tap")


def test_an_n_tap_of_an_abutting_cell_serves(tmp_path):
    # the tap at 5.28 abuts the cell, and 5.435 - 0.68 = 4.755 um
    verdict = run(tmp_path, [("u_logic", "logic", 0.48, 0, "N"), ("u_tap", "tap", 5.28, 0, "N")],
                  {"logic": (4.8, [(0.2, 2.3, 0.6, 2.8)], [])})
    assert verdict.status == PASS
    assert worst(verdict)[:2] == (4.755, "u_logic")


def test_no_p_tap_in_the_block(tmp_path):
    verdict = run(tmp_path, [("u_ntap", "ntap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N")],
                  {"ntap": (0.48, [], [N_TAP]), "logic": (4.8, [(0.2, 0.5, 0.6, 1.0)], [])})
    assert verdict.status == FAIL
    assert verdict.places[0].note == "u_logic (logic): n-type diffusion with no p-tap in the block"


def test_a_block_without_diffusion_is_not_run(tmp_path):
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N")], {})
    assert verdict.status == NOT_RUN
    assert "places no diffusion" in verdict.reason


# the search

BETWEEN = ([("u_left", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N"), ("u_right", "tap", 10.56, 0, "N")],
           {"logic": (10.08, [(0.2, 2.3, 9.9, 2.8)], [])})


def test_the_farthest_point_between_two_taps(tmp_path):
    # The diffusion runs from 0.68 to 10.38 between n-taps ending at 0.325 and starting at 10.56 + 0.155 = 10.715.
    # Its farthest point lies between them, off every corner and off the middle of the diffusion (5.53):
    # (10.715 - 0.325) / 2 = 5.195 um at x = (10.715 + 0.325) / 2 = 5.52.
    verdict = run(tmp_path, *BETWEEN)
    distance, instance, point, _, _ = worst(verdict)
    assert (distance, instance) == (5.195, "u_logic")
    assert abs(point[0] - 5.52) <= 0.001


def test_an_undecided_search_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(taps, "MOST_BOXES", 3)
    verdict = run(tmp_path, *BETWEEN)
    assert verdict.status == FAIL
    assert verdict.reason == "undecided: the search of a diffusion of u_logic took over 3 boxes"


# the worst of several

@pytest.mark.parametrize("order", [("u_a", "u_b", "u_c"), ("u_c", "u_b", "u_a")])
def test_the_worst_whichever_comes_first(tmp_path, order):
    # the diffusion ends 9.2 um into each 9.6 um cell: 0.48 + 9.2 - 0.325 = 9.355, 10.08 + 9.2 - 0.325 = 18.955
    # and 19.68 + 9.2 - 0.325 = 28.555 um
    at = {"u_a": 0.48, "u_b": 10.08, "u_c": 19.68}
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N")] + [(name, "logic", at[name], 0, "N") for name in order],
                  {"logic": (9.6, [(8.8, 2.3, 9.2, 2.8)], [])})
    assert verdict.status == FAIL
    assert verdict.findings == 2
    assert [place.note.split(" um")[0] for place in verdict.places] == [
        "u_c (logic): p-type diffusion 28.555", "u_b (logic): p-type diffusion 18.955"]
    assert worst(verdict)[:2] == (28.555, "u_c")


@pytest.mark.parametrize("order", [("u_a", "u_b"), ("u_b", "u_a")])
def test_the_worst_of_a_passing_block_whichever_comes_first(tmp_path, order):
    # 0.48 + 4.4 - 0.325 = 4.555 and 5.28 + 4.4 - 0.325 = 9.355 um
    at = {"u_a": 0.48, "u_b": 5.28}
    verdict = run(tmp_path, [("u_tap", "tap", 0, 0, "N")] + [(name, "logic", at[name], 0, "N") for name in order],
                  {"logic": (4.8, [(4.0, 2.3, 4.4, 2.8)], [])})
    assert verdict.status == PASS
    assert worst(verdict)[:2] == (9.355, "u_b")


# inputs

def test_a_missing_def(tmp_path):
    with pytest.raises(CheckError, match=rf"^{re.escape(str(tmp_path / 'none.def'))}: no such DEF file$"):
        taps.check_block(tmp_path / "none.def", ROW, {})


GOOD = def_text([("u_tap", "tap", 0, 0, "N"), ("u_logic", "logic", 0.48, 0, "N")])


@pytest.mark.parametrize("text, message", [
    ("", "no UNITS DISTANCE MICRONS"),
    (GOOD.replace("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS DISTANCE MICRONS"),
    (GOOD.replace("DIEAREA", "DIE"), "no DIEAREA"),
    (GOOD.replace("COMPONENTS 2 ;", "COMPS 2 ;"), "no COMPONENTS section"),
    (GOOD.replace("END COMPONENTS", ""), "COMPONENTS has no END COMPONENTS"),
    (GOOD.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;"), "COMPONENTS 3 lists 2 components"),
    (GOOD.replace("( 480 0 ) N", "( 480 ) N"), "can't read the placement of component u_logic"),
    (GOOD.replace("( 480 0 ) N", "( 480 0 ) X"), "can't read the placement of component u_logic"),
    (GOOD.replace("( 480 0 ) N", "( 480.5 0 ) N"), "can't read the placement of component u_logic"),
    (GOOD.replace("+ PLACED ( 480 0 ) N", "+ UNPLACED"), "component u_logic is unplaced"),
    (GOOD.replace(" + PLACED ( 480 0 ) N", ""), "component u_logic has no placement"),
    (GOOD.replace("- u_logic", "u_logic"), "can't read component 'u_logic logic"),
    (GOOD.replace("u_logic", "u_tap"), "component u_tap appears twice"),
    (GOOD.replace("UNITS DISTANCE MICRONS 1000", "UNITS DISTANCE MICRONS 2000").replace("480 0", "481 0"),
     "481 is not a whole nm at 2000 units a micron"),
])
def test_a_garbled_def(tmp_path, text, message):
    path = tmp_path / "block.def"
    path.write_text(text)
    with pytest.raises(CheckError) as error:
        taps.check_block(path, ROW, {})
    assert str(error.value).startswith(f"{path}: ")
    assert message in str(error.value)
    assert "\n" not in str(error.value)


def test_a_master_that_no_gds_holds(tmp_path):
    path = tmp_path / "block.def"
    path.write_text(GOOD)
    tap = write_cell(tmp_path / "tap.gds", "tap", 0.48, [], [P_TAP, N_TAP])
    with pytest.raises(CheckError, match=r"block\.def: line 7: component u_logic is a logic, which no GDS holds$"):
        taps.check_block(path, ROW, {"tap": tap})


def test_a_gds_without_the_master(tmp_path):
    path = tmp_path / "block.def"
    path.write_text(GOOD)
    tap = write_cell(tmp_path / "tap.gds", "tap", 0.48, [], [P_TAP, N_TAP])
    with pytest.raises(CheckError, match=r"tap\.gds: no cell logic$"):
        taps.check_block(path, ROW, {"tap": tap, "logic": tap})


def test_a_missing_gds(tmp_path):
    path = tmp_path / "block.def"
    path.write_text(GOOD)
    with pytest.raises(CheckError, match=r"none\.gds: no such GDS file$"):
        taps.check_block(path, ROW, {"tap": str(tmp_path / "none.gds"), "logic": str(tmp_path / "none.gds")})


def test_masters_of_gds_files(tmp_path):
    first = write_cell(tmp_path / "first.gds", "first", 0.48)
    second = write_cell(tmp_path / "second.gds", "second", 0.48)
    assert taps.masters([first, second]) == {"first": first, "second": second}
    again = write_cell(tmp_path / "again.gds", "first", 0.48)
    with pytest.raises(CheckError, match=r"again\.gds: top cell first is also in .*first\.gds$"):
        taps.masters([first, again])


# the placed block

def block_masters():
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / ROW["kit"]["platform"] / "gds" / "sky130_fd_sc_hs.gds"
    return taps.masters(sorted(OWN_GDS.glob("*.gds")) + [platform])


def placed_block():
    path = BLOCK / "placed.def"
    if not path.is_file():
        pytest.skip(f"{path} is missing: make block writes it")
    return path


def routed_block():
    path = BLOCK / "block.def"
    if not path.is_file():
        pytest.skip(f"{path} is missing: make block writes it")
    return path


# Slpinv_1's n-type diffusion from x = 0.135 to 7.515 and y = 0.37 to 1.05 is placed by u_odd_rs (N at 4.8, 23.31)
# at 4.935 to 12.315 and 23.68 to 24.36. The p-tap of TAP_TAPCELL_ROW_6_7 (N at 16.32, 23.31) spans
# x = 16.32 + 0.155 = 16.475 and y = 23.63 to 24.455, which holds the diffusion's y, so the far end is
# 16.475 - 4.935 = 11.540 um away.
ODD_RS = (11.540, "u_odd_rs", (4.935, 24.36), "p-tap", "TAP_TAPCELL_ROW_6_7")


@pytest.mark.xfail(strict=True, reason="before fill the nwell of u_pair2 (FS at 20.64, 13.32) is an island with no "
                                       "n-tap, and only the fill cells join it to the tap at 30.24")
def test_the_placed_block_passes():
    verdict = taps.check_block(placed_block(), ROW, block_masters())
    assert verdict.status == PASS, [place.note for place in verdict.places]


def test_the_worst_p_well_distance_of_the_placed_block_by_hand():
    verdict = taps.check_block(placed_block(), ROW, block_masters())
    assert verdict.lines[3] == "outside nwell: 28 diffusions, 11 p-taps, worst 11.540 um, 0 beyond 15.000 um"
    assert verdict.lines[1].startswith("read 62 diffusions of 10 instances and 22 taps of 11 instances, "
                                       "21 instances in hushqa_parity8")


def test_the_routed_block_by_hand():
    verdict = taps.check_block(routed_block(), ROW, block_masters())
    assert verdict.status == PASS
    assert worst(verdict) == ODD_RS
    assert verdict.lines[2] == "in nwell: 34 diffusions, 11 n-taps in 5 nwell regions, worst 9.145 um, " \
                               "0 beyond 15.000 um"


# the tap fault

def damage(tmp_path, name):
    """A copy of a block DEF and the same copy after the fault's build step."""
    source = BLOCK / name
    if not source.is_file():
        pytest.skip(f"{source} is missing: make block writes it")
    (tmp_path / "build" / "block").mkdir(parents=True)
    shutil.copyfile(source, tmp_path / "build" / "block" / name)
    clean = tmp_path / f"clean_{name}"
    shutil.copyfile(source, clean)
    subprocess.run([sys.executable, str(FAULT), f"build/block/{name}"], cwd=tmp_path, check=True,
                   capture_output=True)
    return clean, tmp_path / "build" / "block" / name


def test_the_fault_on_the_routed_block(tmp_path):
    # Without TAP_TAPCELL_ROW_2_3 the nearest n-tap of u_pair1 (N at 7.68, 9.99) is that of TAP_TAPCELL_ROW_3_4
    # (FS at 30.24, 13.32), at x = 30.24 + 0.155 = 30.395 and y = 16.65 - 3.01 = 13.64. From the diffusion's corner
    # (7.68 + 0.135, 9.99 + 1.87) = (7.815, 11.86): sqrt(22.58^2 + 1.78^2) = sqrt(513.0248) = 22.650 um.
    clean, damaged = damage(tmp_path, "block.def")
    assert taps.check_block(clean, ROW, block_masters()).status == PASS
    verdict = taps.check_block(damaged, ROW, block_masters())
    assert verdict.status == FAIL
    assert worst(verdict) == (22.650, "u_pair1", (7.815, 11.86), "n-tap", "TAP_TAPCELL_ROW_3_4")
    assert verdict.findings == 8


@pytest.mark.xfail(strict=True, reason="the clean placed block fails already, because before fill the nwell of "
                                       "u_pair2 holds no n-tap")
def test_the_fault_on_the_placed_block(tmp_path):
    clean, damaged = damage(tmp_path, "placed.def")
    assert taps.check_block(damaged, ROW, block_masters()).status == FAIL
    assert taps.check_block(clean, ROW, block_masters()).status == PASS
