import itertools
import os
import random
from pathlib import Path

import klayout.db as db
import pytest

from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, access, inputs

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
OWN_CELLS = ("hushqa_hs__slpinv_1", "hushqa_hs__srinv_1", "hushqa_hs__srinv_2", "hushqa_hs__srxnor2_1",
             "hushqa_hs__srxor2_1")
LAYERS = {"li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "li1.label": (67, 5), "met1.label": (68, 5),
          "areaid.sc": (81, 4)}
RAILS = [(-0.245, 0.245), (3.085, 3.575)]
# GDS files are read once a process, so every case gets a folder of its own
FOLDERS = itertools.count()


def nm(value):
    return round(value * 1000)


def build(tmp_path, pins, met1=(), mcon=(), met1_labels=(), rails=RAILS, width=2.4, name="case", order=None,
          body=("GROUND", "POWER")):
    """A one-row cell: li1 boxes of each pin with a label on the first, met1 rails and extra met1 and mcon,
    all in um, and a LEF that lists the pins in the given order."""
    tmp_path = tmp_path / f"case{next(FOLDERS)}"
    tmp_path.mkdir()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = {layer: layout.layer(*number) for layer, number in LAYERS.items()}

    def box(left, bottom, right, top):
        return db.Box(nm(left), nm(bottom), nm(right), nm(top))

    cell.shapes(index["areaid.sc"]).insert(box(0, 0, width, 3.33))
    for bottom, top in rails:
        cell.shapes(index["met1"]).insert(box(0, bottom, width, top))
    for shape in met1:
        cell.shapes(index["met1"]).insert(box(*shape))
    for shape in mcon:
        cell.shapes(index["mcon"]).insert(box(*shape))
    for pin, shapes in pins.items():
        for shape in shapes:
            cell.shapes(index["li1"]).insert(box(*shape))
        if shapes:
            centre = box(*shapes[0]).center()
            cell.shapes(index["li1.label"]).insert(db.Text(pin, centre.x, centre.y))
    for pin, x, y in met1_labels:
        cell.shapes(index["met1.label"]).insert(db.Text(pin, nm(x), nm(y)))
    gds = tmp_path / f"{name}.gds"
    layout.write(str(gds))

    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  SIZE {width} BY 3.33 ;", "  SITE unit ;"]
    signals = list(order or pins) + [pin for pin, _, _ in met1_labels if pin not in pins]
    for pin in dict.fromkeys(signals):
        layer, rect = ("li1", pins[pin][0]) if pins.get(pin) else ("met1", (0.0, 1.0, 0.17, 1.17))
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT",
                  f"      LAYER {layer} ;", "        RECT {} {} {} {} ;".format(*rect), "    END", f"  END {pin}"]
    for pin, use, rect in (("VGND", "GROUND", (0, -0.245, width, 0.245)), ("VPWR", "POWER", (0, 3.085, width, 3.575)),
                           ("VNB", body[0], (0, 0, width, 0.1)), ("VPB", body[1], (0, 3.2, width, 3.33))):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", "      LAYER met1 ;",
                  "        RECT {} {} {} {} ;".format(*rect), "    END", f"  END {pin}"]
    lines += [f"END {name}", "END LIBRARY", ""]
    lef = tmp_path / f"{name}.lef"
    lef.write_text("\n".join(lines))
    return inputs.single(name, gds, lef, TEMPLATE)


def run(tmp_path, pins, limit=access.SEARCH_STEPS, **options):
    cell, row = build(tmp_path, pins, **options)
    return access.check(cell, row, limit=limit)


def landing(verdict, pin):
    return next(line for line in verdict.lines if line.startswith(f"{pin}: mcon at"))


def strip(centre, bottom=1.16, top=1.49, width=0.17):
    """A li1 pin of the given width centred at x."""
    return (round(centre - width / 2, 3), bottom, round(centre + width / 2, 3), top)


# one landing by hand

def test_srinv_1_a_by_hand():
    gds = own_gds_folder() / "hushqa_hs__srinv_1.gds"
    cell, row = inputs.single("hushqa_hs__srinv_1", gds, ROOT / "views/lef/hushqa_hs__srinv_1.lef", TEMPLATE)
    verdict = access.check(cell, row)
    assert verdict.status == PASS
    # li1 2.305..2.475 x 1.160..1.490: the mcon fits only at x = (2.305 + 2.475) / 2 = 2.390, and of the
    # tracks 0.185 + 0.37 k only k = 3 (1.295, mcon 1.210..1.380) lies inside 1.160..1.490
    # narrowest pad: 0.17 + 2 x 0.06 = 0.29 along and 0.17 + 2 x 0.03 = 0.23 across
    assert landing(verdict, "A") == "A: mcon at x 2.390, y 1.295 um, pad along x, 0.290 x 0.230 um"


# fitting an mcon

def test_pin_5_nm_short_of_an_mcon_fails(tmp_path):
    # the 1.295 track needs li1 from 1.210 to 1.380
    verdict = run(tmp_path, {"A": [strip(1.0, 1.16, 1.375)]})
    assert verdict.status == FAIL
    assert [place.note for place in verdict.places] == \
        ["A: its li1 holds no 0.170 um mcon centred on a met1 track from 0.555 to 2.775 um"]
    assert (verdict.places[0].left, verdict.places[0].top) == (0.915, 1.375)


def test_pin_that_just_fits_an_mcon_passes(tmp_path):
    verdict = run(tmp_path, {"A": [strip(1.0, 1.16, 1.38)]})
    assert verdict.status == PASS
    assert landing(verdict, "A").startswith("A: mcon at x 1.000, y 1.295 um")


def test_pin_5_nm_narrower_than_an_mcon_fails(tmp_path):
    assert run(tmp_path, {"A": [strip(1.0, width=0.165)]}).status == FAIL
    assert run(tmp_path, {"A": [strip(1.0, width=0.17)]}).status == PASS


def test_pin_on_the_track_under_the_rail_fails(tmp_path):
    # mcon on the 0.185 track (0.100 to 0.270) only; the next track needs li1 up to 0.640
    verdict = run(tmp_path, {"A": [strip(1.0, 0.06, 0.35)]})
    assert verdict.status == FAIL
    assert "from 0.555 to 2.775 um" in verdict.places[0].note


def test_slot_in_the_li1_splits_the_landings(tmp_path):
    # a slot from x 1.290 to 1.310 and y 1.200 up leaves centres 0.985 to 1.205 on the 1.295 track, and the
    # 0.09 um to its right holds none
    pins = {"A": [(0.9, 1.16, 1.4, 1.2), (0.9, 1.2, 1.29, 1.49), (1.31, 1.2, 1.4, 1.49)]}
    assert landing(run(tmp_path, pins), "A").startswith("A: mcon at x 0.985, y 1.295 um, pad along x")

    # with the li1 right of the slot widened to 1.600 and met1 up to x 1.140 over the left part, the first pad
    # along x lies right of the slot at 1.140 + 0.14 + 0.145 = 1.425
    pins = {"A": [(0.9, 1.16, 1.6, 1.2), (0.9, 1.2, 1.29, 1.49), (1.31, 1.2, 1.6, 1.49)]}
    blocked = run(tmp_path, pins, met1=[(0.5, 1.0, 1.14, 1.6)])
    assert landing(blocked, "A").startswith("A: mcon at x 1.425, y 1.295 um, pad along x")


# spacing to the cell's met1

@pytest.mark.parametrize("gap, status, along", [(0.135, FAIL, None), (0.140, PASS, "y")])
def test_landing_near_other_met1(tmp_path, gap, status, along):
    # only landing (1.000, 1.295); the pad along y reaches x 1.115, the pad along x 1.145
    verdict = run(tmp_path, {"A": [strip(1.0)]}, met1=[(1.115 + gap, 1.0, 1.6, 1.6)])
    assert verdict.status == status
    if along:
        assert landing(verdict, "A") == "A: mcon at x 1.000, y 1.295 um, pad along y, 0.230 x 0.290 um"
    else:
        assert verdict.places[0].note == \
            "A: every mcon that its li1 holds has a met1 pad within 0.140 um of the cell's met1"


@pytest.mark.parametrize("gap, status, along", [(0.135, FAIL, None), (0.140, PASS, "x")])
def test_landing_near_a_rail(tmp_path, gap, status, along):
    # only landing (1.000, 0.555); the pad along x reaches down to 0.555 - 0.115 = 0.440, the pad along y to 0.410
    rails = [(-0.245, 0.44 - gap), RAILS[1]]
    verdict = run(tmp_path, {"A": [strip(1.0, 0.40, 0.70)]}, rails=rails)
    assert verdict.status == status
    if along:
        assert landing(verdict, "A") == "A: mcon at x 1.000, y 0.555 um, pad along x, 0.290 x 0.230 um"


def test_corner_gap_is_measured_as_a_distance(tmp_path):
    # the pad along y spans x 0.885..1.115 and y 1.150..1.440, and a bar 0.14 left of it blocks the pad along
    # x (0.855..1.145); met1 off its corner by 0.1 in x and 0.1 in y is sqrt(0.02) = 0.1414 um away, and by
    # 0.095 and 0.1 it is sqrt(0.019025) = 0.1379 um away
    bar = (0.5, 1.0, 0.885 - 0.14, 1.6)
    corner = (1.115 + 0.1, 1.44 + 0.1, 1.6, 1.8)
    verdict = run(tmp_path, {"A": [strip(1.0)]}, met1=[corner, bar])
    assert landing(verdict, "A") == "A: mcon at x 1.000, y 1.295 um, pad along y, 0.230 x 0.290 um"
    nearer = (1.115 + 0.095, 1.44 + 0.1, 1.6, 1.8)
    assert run(tmp_path, {"A": [strip(1.0)]}, met1=[nearer, bar]).status == FAIL


def test_pin_own_met1_is_not_in_the_way(tmp_path):
    # met1 0.135 from the only landing: allowed when it sits on an mcon of the pin's li1, not when it is
    # another net's
    other = (1.25, 1.2, 1.6, 1.4)
    contact = (0.915, 1.23, 1.085, 1.4)
    joined = (0.9, 1.2, 1.6, 1.4)
    assert run(tmp_path, {"A": [strip(1.0)]}, met1=[other]).status == FAIL
    assert run(tmp_path, {"A": [strip(1.0)]}, met1=[joined], mcon=[contact]).status == PASS
    labelled = run(tmp_path, {"A": [strip(1.0)]}, met1=[other], met1_labels=[("A", 1.4, 1.3)])
    assert labelled.status == PASS


# pins together

@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pair_0_17_apart_fails(tmp_path, order):
    # centres 1.000 and 1.340; the pads along y are 0.23 wide and leave 0.34 - 0.23 = 0.11 um
    pins = {"A": [strip(1.0)], "B": [strip(1.34)]}
    verdict = run(tmp_path, pins, order=order)
    assert verdict.status == FAIL
    assert [place.text() for place in verdict.places] == [
        "(0.915, 1.160) to (1.425, 1.490): A, B: no choice of their landings keeps 0.140 um met1 spacing "
        "between the pads"]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_pair_0_20_apart_passes(tmp_path, order):
    # centres 1.000 and 1.370; pads along y leave 0.37 - 0.23 = 0.14 um, any pad along x leaves at most 0.11
    pins = {"A": [strip(1.0)], "B": [strip(1.37)]}
    verdict = run(tmp_path, pins, order=order)
    assert verdict.status == PASS
    assert verdict.lines[:2] == ["A: mcon at x 1.000, y 1.295 um, pad along y, 0.230 x 0.290 um",
                                 "B: mcon at x 1.370, y 1.295 um, pad along y, 0.230 x 0.290 um"]


@pytest.mark.parametrize("names", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("order", ["wide first", "narrow first"])
def test_wide_and_narrow_pin_in_both_orders(tmp_path, names, order):
    # the wide pin has landings from 0.700 to 1.000, of which those up to 0.970 clear the narrow pin at 1.340
    wide, narrow = names
    pins = {wide: [strip(0.85, width=0.47)], narrow: [strip(1.34)]}
    verdict = run(tmp_path, pins, order=names if order == "wide first" else names[::-1])
    assert verdict.status == PASS
    assert landing(verdict, narrow).startswith(f"{narrow}: mcon at x 1.340, y 1.295 um")
    x = float(landing(verdict, wide).split()[4].rstrip(","))
    assert 0.7 <= x <= 0.97


def test_chain_of_pins_needs_the_pushed_landings(tmp_path):
    # A holds centres 0.600 to 0.660, B 0.940 to 1.060 and C only 1.340, and pads along y need centres 0.37
    # apart. The only choice is 0.600, 0.970 and 1.340, and 0.970 = 0.600 + 0.115 + 0.14 + 0.115 is no end of
    # B's span but the point that just clears A.
    pins = {"A": [(0.515, 1.16, 0.745, 1.49)], "B": [(0.855, 1.16, 1.145, 1.49)], "C": [strip(1.34)]}
    verdict = run(tmp_path, pins)
    assert verdict.status == PASS
    assert [line.split(",")[0] for line in verdict.lines[:3]] == \
        ["A: mcon at x 0.600", "B: mcon at x 0.970", "C: mcon at x 1.340"]
    assert run(tmp_path, {**pins, "B": [(0.89, 1.16, 1.145, 1.49)]}).status == FAIL


def every_grid_point(intervals, rules, budget):
    return {name: sorted((y, along, x) for (y, along), spans in by_track.items() for left, right in spans
                         for x in range(left, right + 1, rules.grid))
            for name, by_track in intervals.items()}


def test_candidates_agree_with_every_grid_point(tmp_path, monkeypatch):
    # 100 random rows of two to four pins, some with a met1 bar, judged with the rule's candidates and with
    # every grid point of every span
    chance = random.Random(11)
    verdicts = []
    for _ in range(100):
        pins = {}
        x = 0.3
        for name in "ABCD"[:chance.randint(2, 4)]:
            width = chance.choice([0.17, 0.18, 0.2, 0.23, 0.25, 0.3, 0.4])
            x += chance.choice([0.03, 0.05, 0.1, 0.15, 0.17, 0.2])
            bottom, height = chance.choice([(1.21, 0.17), (0.84, 0.17), (1.16, 0.33), (1.16, 0.6), (0.84, 0.6)])
            pins[name] = [(round(x, 3), bottom, round(x + width, 3), round(bottom + height, 3))]
            x += width
        met1 = []
        if chance.random() < 0.3:
            left, bottom = round(chance.uniform(0.3, x), 3), chance.choice([0.9, 1.5, 1.7])
            met1 = [(left, bottom, left + 0.2, bottom + 0.14)]
        cell, row = build(tmp_path, pins, met1=met1, width=round(x + 0.6, 2))
        verdict = access.check(cell, row)
        with monkeypatch.context() as patch:
            patch.setattr(access, "candidates", every_grid_point)
            assert access.check(cell, row, limit=10 ** 6).status == verdict.status, (pins, met1)
        together = any("no choice" in place.note for place in verdict.places)
        verdicts.append("together" if together else verdict.status)
    assert verdicts.count(PASS) >= 20 and verdicts.count("together") >= 15, verdicts


def test_failing_group_is_as_small_as_possible(tmp_path):
    # A and B clash as in the pair case; C is far away and lands alone
    pins = {"A": [strip(1.0)], "B": [strip(1.34)], "C": [strip(2.0)]}
    verdict = run(tmp_path, pins)
    assert verdict.status == FAIL
    assert [place.note.split(":")[0] for place in verdict.places] == ["A, B"]


def test_search_limit_reached_is_undecided(tmp_path):
    # pair 0.20 apart: 4 candidates (one x for each of two pads of two pins, 4 steps), then A along x (1) leaves
    # B nothing, A along y (2) leaves B along y, which is tried (3): 7 steps in all
    pins = {"A": [strip(1.0)], "B": [strip(1.37)]}
    verdict = run(tmp_path, pins, limit=7)
    assert verdict.status == PASS
    assert verdict.lines[-1] == "search: 7 steps of 7"
    verdict = run(tmp_path, pins, limit=6)
    assert verdict.status == FAIL
    assert verdict.reason == "undecided: the search stopped at its limit of 6 steps"
    assert verdict.places[0].note == "A, B: the search stopped at its limit of 6 steps"


# signal pins

def test_pin_labelled_on_met1_only_fails(tmp_path):
    verdict = run(tmp_path, {"A": [strip(1.0)]}, met1_labels=[("Z", 2.0, 1.3)])
    assert verdict.status == FAIL
    assert [place.note for place in verdict.places] == \
        ["Z: no li1 holds a li1.label of the pin (it is labelled on met1 only)"]


def test_missing_label_fails(tmp_path):
    cell, row = build(tmp_path, {"A": [strip(1.0)], "B": []}, order=("A", "B"))
    verdict = access.check(cell, row)
    assert verdict.status == FAIL
    assert verdict.places[0].note == "B: no li1 holds a li1.label of the pin"


def test_no_lef_fails(tmp_path):
    cell, row = build(tmp_path, {"A": [strip(1.0)]})
    cell.lef = None
    verdict = access.check(cell, row)
    assert verdict.status == FAIL and "no LEF view" in verdict.reason


def test_missing_gds_stops(tmp_path):
    cell, _ = build(tmp_path, {"A": [strip(1.0)]})
    lef = Path(cell.gds_path).with_suffix(".lef")
    with pytest.raises(CheckError, match="absent.gds"):
        inputs.single("case", tmp_path / "absent.gds", lef, TEMPLATE)


def test_garbled_gds_stops(tmp_path):
    cell, _ = build(tmp_path, {"A": [strip(1.0)]})
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(Path(cell.gds_path).read_bytes()[:100])
    with pytest.raises(CheckError, match="garbled.gds"):
        inputs.single("case", garbled, Path(cell.gds_path).with_suffix(".lef"), TEMPLATE)


def test_template_without_access_track(tmp_path):
    cell, row = build(tmp_path, {"A": [strip(1.0)]})
    row.data["tracks"]["met1"]["access_high"] = 0.5
    verdict = access.check(cell, row)
    assert verdict.status == FAIL and "no met1 track" in verdict.reason


def test_cell_without_signal_pins_is_not_run(tmp_path):
    verdict = run(tmp_path, {})
    assert verdict.status == NOT_RUN and "no signal pins" in verdict.reason


def test_body_pins_are_never_signal_pins(tmp_path):
    verdict = run(tmp_path, {}, body=("SIGNAL", "SIGNAL"))
    assert verdict.status == NOT_RUN


# libraries

def own_gds_folder():
    # make pytest draws the cells first, so this skips only a pytest run on a tree that was never built
    folder = ROOT / "build" / "gds"
    if not folder.is_dir():
        pytest.skip(f"{folder} is missing: build the cells with `make gds`")
    return folder


@pytest.mark.parametrize("name", OWN_CELLS)
def test_own_cells_pass(name):
    gds = own_gds_folder() / f"{name}.gds"
    cell, row = inputs.single(name, gds, ROOT / "views" / "lef" / f"{name}.lef", TEMPLATE)
    verdict = access.check(cell, row)
    assert verdict.status == PASS, [place.text() for place in verdict.places]
    assert {line.split(":")[0] for line in verdict.lines if " mcon at " in line} >= {"A", "SLP", "SLPB", "Y"}


@pytest.fixture(scope="module")
def hs():
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is unset, so the sky130hs platform can't be read", pytrace=False)
    return inputs.platform_source(TEMPLATE, "sky130_fd_sc_hs")


def test_hs_inv_1_passes(hs):
    verdict = access.check(inputs.cell_input(hs, "sky130_fd_sc_hs__inv_1"), hs.row)
    assert verdict.status == PASS
    assert [line.split(":")[0] for line in verdict.lines[:2]] == ["A", "Y"]
