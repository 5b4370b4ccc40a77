import copy
import math
import pathlib
import re
import time

import klayout.db as db
import pytest

from hushqa import manifest
from hushqa import template as template_mod
from hushqa.cli import load_recipes
from hushqa.draw import layers as layers_mod
from hushqa.draw import rowcell
from hushqa.draw import rules as r
from hushqa.draw.canvas import Canvas, DrawError
from hushqa.draw.layers import LAYERS
from hushqa.draw.rowcell import Gate, Recipe

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECIPES = {recipe.name: recipe for recipe in load_recipes(ROOT / "cells")}
CELLS = manifest.load(ROOT / "cells" / "library.toml").cells
SRINV = "hushqa_hs__srinv_1"
SLPINV = "hushqa_hs__slpinv_1"
LVT_NFET = "nfet_01v8_lvt"
HVT_PFET = "pfet_01v8_hvt"


def recipe(name=SRINV):
    return copy.deepcopy(RECIPES[name])


def sites_needed(drawn):
    return math.ceil(round((rowcell.columns(drawn)[-1] + rowcell.EDGE_TERMINAL) / rowcell.SITE, 6))


def gate_centres(drawn):
    xs = rowcell.columns(drawn)
    return [round((left + right) / 2, 3) for left, right in zip(xs, xs[1:])]


def gates_of(drawn, net):
    return [(pol, index // 2, item) for pol, row in (("n", drawn.n), ("p", drawn.p))
            for index, item in enumerate(row) if index % 2 and item is not None and item.net == net]


def terminal_columns(drawn, net):
    return sorted({index // 2 for row in (drawn.n, drawn.p) for index, item in enumerate(row)
                   if index % 2 == 0 and item == net})


def layers(canvas, path):
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    return {name: region(name) for name in ("poly", "licon1", "diff", "li1", "mcon", "met1")}


def drawn_boxes(canvas, layer):
    """Rectangles as drawn, before any merge, in um."""
    found = [polygon.bounding_box() for polygon in canvas.cell.polygons
             if (polygon.layer, polygon.datatype) == LAYERS[layer]]
    return sorted((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)) for (x0, y0), (x1, y1) in found)


def nm(value):
    return round(value * 1000)


def box(x0, y0, x1, y1):
    return db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def under(region, x, y):
    point = db.Point(nm(x), nm(y))
    return db.Region([polygon for polygon in region.each() if polygon.inside(point)])


def gate_poly(shapes, x, y):
    """The merged poly reached from the li1 under a label through its poly contacts."""
    pad = under(shapes["li1"], x, y)
    contacts = shapes["licon1"].interacting(pad).interacting(shapes["poly"])
    return shapes["poly"].interacting(contacts)


def joined_gate_poly(shapes, x, y):
    """gate_poly, also through the met1 join of the contacts."""
    pad = under(shapes["li1"], x, y)
    bar = shapes["met1"].interacting(shapes["mcon"].interacting(pad))
    reached = shapes["li1"].interacting(shapes["mcon"].interacting(bar)) + pad
    contacts = shapes["licon1"].interacting(reached).interacting(shapes["poly"])
    return shapes["poly"].interacting(contacts)


def same(first, second):
    return not first.is_empty() and (first ^ second).is_empty()


# real recipes

def test_every_manifest_cell_has_a_recipe():
    assert sorted(RECIPES) == sorted(CELLS)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_real_recipe_draws(tmp_path, name):
    canvas, _ = rowcell.draw(recipe(name))
    gds = tmp_path / f"{name}.gds"
    canvas.write(gds)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    outline = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["areaid.sc"])))
    assert outline.count() == 1 and outline.is_box()
    assert outline.bbox() == db.Box(0, 0, CELLS[name]["sites"] * nm(rowcell.SITE), nm(rowcell.HEIGHT))
    labels = sorted(label.text for label in canvas.cell.labels
                    if (label.layer, label.texttype) == LAYERS["li1.label"])
    entry = CELLS[name]
    assert labels == sorted(entry["inputs"] + entry["sleep"] + entry["outputs"])


@pytest.mark.parametrize("name", sorted(CELLS))
def test_virtual_rails_are_labelled_on_their_join_bars(tmp_path, name):
    rails = CELLS[name]["virtual_rails"]
    canvas, _ = rowcell.draw(recipe(name), rails)
    gds = tmp_path / f"{name}.gds"
    canvas.write(gds)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    met1 = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["met1"]))).merged()
    texts = [shape.text for shape in cell.shapes(layout.find_layer(*LAYERS["met1.label"])).each()]
    found = {text.string: text for text in texts if text.string in rails}
    assert sorted(found) == sorted(rails)
    for rail, text in found.items():
        # each label sits on its bar, on the join track of the recipe
        assert text.y == nm(recipe(name).joins[rail])
        assert any(polygon.inside(db.Point(text.x, text.y)) for polygon in met1.each())


def test_a_virtual_rail_without_a_join_bar_stops_the_draw():
    plain = copy.deepcopy(recipe("hushqa_hs__srinv_1"))
    with pytest.raises(DrawError, match=r"^hushqa_hs__srinv_1: VVSOME has no met1 join bar to carry its label$"):
        rowcell.draw(plain, ("VVGND", "VVSOME"))


# errors name the cell

@pytest.mark.parametrize("row, index, width", [("n", 1, 0.4225), ("p", 3, 1.1325)])
def test_off_grid_gate_names_the_cell(row, index, width):
    wide = recipe()
    gate = getattr(wide, row)[index]
    getattr(wide, row)[index] = Gate(gate.net, gate.device, width, gate.l)
    message = f"{SRINV}: {gate.device} W = {width} um, L = {gate.l} um: {width:.6f} um is off the 0.005 um grid"
    with pytest.raises(DrawError, match=f"^{re.escape(message)}$"):
        rowcell.draw(wide)


@pytest.fixture
def row_template(tmp_path):
    """Draw on a copy of the template with one line changed, then go back to the real one."""
    real = layers_mod.ROW

    def use(old, new):
        text = real.path.read_text()
        assert text.count(f"\n{old}\n") == 1
        path = tmp_path / "row.toml"
        path.write_text(text.replace(f"\n{old}\n", f"\n{new}\n"))
        rowcell.use(template_mod.load(path))
        return path

    yield use
    rowcell.use(real)


@pytest.mark.parametrize("old, new, problem", [
    ("height = 3.33", "height = 3.332", "row.height = 3.332 um is off the 0.005 um grid"),
    ("site_width = 0.48", "site_width = 0.482", "row.site_width = 0.482 um is off the 0.005 um grid"),
    ("bottom = 1.66", "bottom = 1.662", "nwell.bottom = 1.662 um is off the 0.005 um grid"),
    ("overhang = 0.19", "overhang = 0.1875", "nwell.overhang = 0.1875 um is off the 0.005 um grid"),
    ("nsdm = [[-0.19, 1.66]]", "nsdm = [[-0.19, 1.662]]", "edges.logic.nsdm[0][1] = 1.662 um is off the 0.005 um grid"),
    ("mcon_offset = 0.24", "mcon_offset = 0.2425", "rails.li1.mcon_offset = 0.2425 um is off the 0.005 um grid"),
    ("width = 0.49", "width = 0.485", "rails.met1.width = 0.485 um puts the rail edges off the 0.005 um grid"),
    ("mcon_pitch = 0.48", "mcon_pitch = 0.0", "rails.li1.mcon_pitch = 0.0 is not positive"),
    ("grid = 0.005", "grid = 0.0", "row.grid = 0.0 is not positive"),
])
def test_template_off_grid(row_template, old, new, problem):
    path = row_template(old, new)
    with pytest.raises(DrawError, match=re.escape(f"{SRINV}: {path}: {problem}")):
        rowcell.draw(recipe())


@pytest.mark.parametrize("old, new", [("height = 3.33", "height = 3.335"), ("width = 0.49", "width = 0.48")])
def test_template_on_grid_draws(row_template, old, new):
    row_template(old, new)
    canvas, _ = rowcell.draw(recipe())
    assert canvas.cell.polygons


def test_template_restored():
    assert layers_mod.ROW.path == layers_mod.TEMPLATE
    assert rowcell.HEIGHT == 3.33 and rowcell.SITE == 0.48


# width in sites

@pytest.mark.parametrize("name", sorted(RECIPES))
def test_recipe_allows_too_few_sites(name):
    short = recipe(name)
    needed = sites_needed(short)
    short.sites = needed - 1
    with pytest.raises(DrawError, match=f"needs {needed} sites, the recipe allows {needed - 1}"):
        rowcell.width_sites(short)


@pytest.mark.parametrize("name", sorted(RECIPES))
def test_recipe_allows_enough_sites(name):
    needed = sites_needed(RECIPES[name])
    for sites in (needed, needed + 1):
        allowed = recipe(name)
        allowed.sites = sites
        assert rowcell.width_sites(allowed) == sites


def test_slot_pitch_floor():
    tail = Recipe("tail", n=["VGND", Gate("A", "nfet_01v8", 0.42), "Y", None, None],
                  p=["VPWR", Gate("A", "pfet_01v8", 0.84), "Y", None, None], pads={"A": (0, "low", "p")})
    xs = rowcell.columns(tail)
    assert xs[2] - xs[1] == pytest.approx(rowcell.PITCH_GATE)

    # slot 4 of srinv_1 breaks the p diffusion between Y and VVGND
    broken = recipe()
    assert broken.p[8:11] == ["Y", None, "VVGND"]
    xs = rowcell.columns(broken)
    assert xs[5] - xs[4] == pytest.approx(rowcell.PITCH_BREAK)


# SLP strap of srinv_1
#
# The outer SLP strap stands on the 1.13 um headers: bottom = 1.87 + 1.13 + 0.075 = 3.075, top = 3.225, which
# is the rail limit 3.33 - 0.105. The A pfet's endcap ends at 1.87 + W + 0.13 and must clear the strap by
# 0.21, so W <= 1.13 - 0.265 = 0.865. The first width on the grid that fails is 0.87.

def with_a_pfet(width):
    wide = recipe()
    assert wide.p[7].net == "A"
    wide.p[7] = Gate("A", "pfet_01v8", width)
    return wide


def with_slp_headers(width):
    tall = recipe()
    slots = [index for index, item in enumerate(tall.p) if index % 2 and item is not None and item.net == "SLP"]
    assert len(slots) == 3
    for index in slots:
        tall.p[index] = Gate("SLP", "pfet_01v8", width)
    return tall


def test_strap_passes_widest_a_pfet(tmp_path):
    canvas, _ = rowcell.draw(with_a_pfet(0.865))
    assert layers(canvas, tmp_path / "strap.gds")["poly"].space_check(nm(r.POLY_SPACE)).is_empty()


def test_strap_blocked_by_a_pfet():
    with pytest.raises(DrawError, match="gate A in slot 3 is too wide for the SLP strap"):
        rowcell.draw(with_a_pfet(0.87))


def test_strap_at_rail_limit(tmp_path):
    canvas, _ = rowcell.draw(with_slp_headers(1.13))
    poly = layers(canvas, tmp_path / "rail.gds")["poly"]
    assert poly.bbox().top == nm(rowcell.HEIGHT - rowcell.STRAP_LIMIT)


def test_strap_past_rail_limit():
    with pytest.raises(DrawError, match="the SLP strap rises above 3.225 um"):
        rowcell.draw(with_slp_headers(1.135))


# channel straps of slpinv_1

@pytest.mark.parametrize("net", ["SLPB", "SLP"])
def test_channel_strap_joins_its_gates(tmp_path, net):
    drawn = recipe(SLPINV)
    assert net in drawn.channel_straps
    canvas, _ = rowcell.draw(drawn)
    shapes = layers(canvas, tmp_path / "slpinv.gds")
    poly = gate_poly(shapes, *drawn.pins[net])
    gates = gates_of(drawn, net)
    assert poly.count() == 1
    assert (poly & shapes["diff"]).count() == len(gates) > 1

    # the bar runs at the pad's height from the first gate to the last
    centres = gate_centres(drawn)
    slots = [slot for _, slot, _ in gates]
    half = max(gate.l for _, _, gate in gates) / 2
    bottom = rowcell.PAD_LOW - r.POLY_ENC_LICON
    bar = box(centres[min(slots)] - half, bottom, centres[max(slots)] + half, bottom + r.POLY_WIDTH)
    assert (bar - poly).is_empty()

    # no outer strap beyond the endcaps
    pol, _, gate = gates[0]
    if pol == "n":
        assert poly.bbox().bottom == nm(rowcell.N_TOP - gate.w - r.POLY_ENDCAP)
    else:
        assert poly.bbox().top == nm(rowcell.P_BOTTOM + gate.w + r.POLY_ENDCAP)

    for other in drawn.pads:
        if other != net:
            assert (gate_poly(shapes, *drawn.pins[other]) & poly).is_empty(), other


@pytest.mark.parametrize("net, row", [("SLPB", "p"), ("SLP", "n")])
def test_channel_strap_pad_in_other_row(net, row):
    moved = recipe(SLPINV)
    slot, height, _ = moved.pads[net]
    moved.pads[net] = (slot, height, row)
    with pytest.raises(DrawError, match=f"the {net} contact in slot {slot} has no {net} gate of the {row} row"):
        rowcell.draw(moved)


def test_channel_strap_for_absent_net():
    stray = recipe(SLPINV)
    stray.channel_straps += ("NONET",)
    with pytest.raises(DrawError, match="NONET"):
        rowcell.draw(stray)


# met1 joins

def test_join_bar_srinv(tmp_path):
    drawn = recipe()
    track = drawn.joins["VVPWR"]
    assert track == 2.775
    canvas, _ = rowcell.draw(drawn)
    shapes = layers(canvas, tmp_path / "srinv.gds")
    xs = rowcell.columns(drawn)
    columns = terminal_columns(drawn, "VVPWR")
    assert len(columns) > 1

    # column 3 holds VVPWR in the p row over VVGND in the n row, so its p strip is extended up to the track
    assert drawn.p[6] == "VVPWR" and drawn.n[6] == "VVGND"
    half = r.MCON / 2
    contacts = db.Region()
    strips = []
    for index in columns:
        strip = under(shapes["li1"], xs[index], track)
        assert strip.count() == 1, index
        contact = box(xs[index] - half, track - half, xs[index] + half, track + half)
        assert (contact - shapes["mcon"]).is_empty(), index
        assert (contact - strip).is_empty(), index
        contacts += contact
        strips.append(strip)
    for index, strip in enumerate(strips):
        for other in strips[index + 1:]:
            assert (strip & other).is_empty()

    bar = shapes["met1"].interacting(contacts)
    assert bar.count() == 1
    assert (contacts - bar).is_empty()


@pytest.mark.parametrize("name, net", [(name, net) for name in sorted(RECIPES) for net in RECIPES[name].joins])
def test_join_missing(name, net):
    loose = recipe(name)
    del loose.joins[net]
    names = ", ".join(str(index) for index in terminal_columns(loose, net))
    if net in loose.pads:
        message = f"gate net {net} has"
    else:
        message = f"net {net} stands in columns {names} with no way between them"
    with pytest.raises(DrawError, match=re.escape(message)):
        rowcell.draw(loose)


@pytest.mark.parametrize("track", [0.185, 3.145])
def test_join_on_rail_track(track):
    shorted = recipe()
    shorted.joins["VVPWR"] = track
    with pytest.raises(DrawError):
        rowcell.draw(shorted)


def test_join_for_absent_net():
    stray = recipe()
    stray.joins["NONET"] = 2.405
    with pytest.raises(DrawError, match="NONET"):
        rowcell.draw(stray)


# In this NOR2 Y stands in the n row of column 1 under X, and in the p row of column 2 over VGND, so neither
# strip can be extended across the channel.

@pytest.mark.parametrize("track, column", [(2.775, 1), (0.555, 2)])
def test_join_out_of_reach(track, column):
    nor2 = Recipe("nor2", n=["VGND", Gate("A", "nfet_01v8", 0.64), "Y", Gate("B", "nfet_01v8", 0.64), "VGND"],
                  p=["VPWR", Gate("A", "pfet_01v8", 0.84), "X", Gate("B", "pfet_01v8", 0.84), "Y"],
                  pads={"A": (0, "low", "p"), "B": (1, "low", "p")}, joins={"Y": track})
    with pytest.raises(DrawError, match=f"net Y at column {column} can't reach the {track} track"):
        rowcell.draw(nor2)


# threshold implants

def chain(row, gates):
    """A series stack of A fingers in one row from its supply to Y, and one A finger of the other row."""
    other = "p" if row == "n" else "n"
    stack = ["VGND" if row == "n" else "VPWR"]
    for index, gate in enumerate(gates):
        stack += [gate, "Y" if index == len(gates) - 1 else f"N{index + 1}"]
    single = Gate("A", f"{other}fet_01v8", 0.42 if other == "n" else 0.84)
    rows = {row: stack + [None, None],
            other: [None] * (2 * len(gates)) + ["Y", single, "VGND" if other == "n" else "VPWR"]}
    return Recipe("chain", n=rows["n"], p=rows["p"], pads={"A": (len(gates), "low", other)})


def vt_box(x, gate, pol):
    half = max(gate.l / 2 + r.VT_ENC_GATE, r.VT_WIDTH / 2)
    y0, y1 = (rowcell.N_TOP - gate.w, rowcell.N_TOP) if pol == "n" else (rowcell.P_BOTTOM, rowcell.P_BOTTOM + gate.w)
    return [x - half, y0 - r.VT_ENC_GATE, x + half, y1 + r.VT_ENC_GATE]


def test_lvt_pair_one_box():
    pair = chain("n", [Gate("A", LVT_NFET, 0.42)] * 2)
    centres = gate_centres(pair)
    assert centres[1] - centres[0] == pytest.approx(0.43)
    canvas, _ = rowcell.draw(pair)
    first, last = vt_box(centres[0], pair.n[1], "n"), vt_box(centres[1], pair.n[3], "n")
    assert drawn_boxes(canvas, "lvtn") == [pytest.approx((first[0], first[1], last[2], last[3]))]


@pytest.mark.parametrize("row, layer, device, widths", [
    ("n", "lvtn", LVT_NFET, (0.52, 0.42)),
    ("n", "lvtn", LVT_NFET, (0.42, 0.52)),
    ("p", "hvtp", HVT_PFET, (1.0, 0.84)),
    ("p", "hvtp", HVT_PFET, (0.84, 1.0)),
], ids=["n wide first", "n wide last", "p wide first", "p wide last"])
def test_vt_box_spans_widest(row, layer, device, widths):
    pair = chain(row, [Gate("A", device, width) for width in widths])
    canvas, _ = rowcell.draw(pair)
    centres = gate_centres(pair)
    spans = [vt_box(centres[slot], Gate("A", device, width), row) for slot, width in enumerate(widths)]
    expected = (spans[0][0], min(s[1] for s in spans), spans[1][2], max(s[3] for s in spans))
    assert drawn_boxes(canvas, layer) == [pytest.approx(expected)]


@pytest.mark.parametrize("row, layer, device", [("n", "lvtn", LVT_NFET), ("p", "hvtp", HVT_PFET)])
def test_vt_box_over_other_threshold(row, layer, device):
    width = 0.42 if row == "n" else 0.84
    plain = f"{row}fet_01v8"
    mixed = chain(row, [Gate("A", device, width), Gate("A", plain, width), Gate("A", device, width)])
    with pytest.raises(DrawError, match=f"the {layer} of its neighbours comes within 0.18 um of gate A"):
        rowcell.draw(mixed)


# Boxes 0.51 um wide (a 0.15 gate and 0.18 on each side) merge while the gap between them is under the 0.38
# implant spacing. No slot pitch of the generator puts two gates 0.885 or 0.89 apart, so the boxes are
# handed to the implant step directly.

@pytest.mark.parametrize("gap, count", [(0.375, 1), (0.38, 2)])
def test_vt_merge_limit(gap, count):
    gate = Gate("A", LVT_NFET, 0.42)
    y0, y1 = rowcell.N_TOP - gate.w, rowcell.N_TOP
    centres = [0.5, round(0.5 + 2 * max(gate.l / 2 + r.VT_ENC_GATE, r.VT_WIDTH / 2) + gap, 3)]
    row_gates = {("n", "A"): [(slot, gate, y0, y1) for slot in range(2)]}
    boxes = {("n", "lvtn"): [vt_box(x, gate, "n") for x in centres]}
    canvas = Canvas("merge")
    rowcell._draw_vt(Recipe("merge", n=[], p=[], pads={}), canvas, boxes, row_gates, centres)
    assert len(drawn_boxes(canvas, "lvtn")) == count


# poly in the channel
#
# The channel strap of B spans a 0.15 and a long gate and reaches half the longer L past both of them. A's
# pad sits one slot away from the short gate, so the gap to the strap is 0.555 - 0.165 - L / 2: 0.21 for
# L = 0.36 and 0.205 for L = 0.37. The pair is drawn with A's pad on either side of the strap.

def channel_pair(long, side):
    n = [None, None, "Y", Gate("B", "nfet_01v8", 0.42), "X", Gate("B", "nfet_01v8", 0.42, long), "VGND"]
    p = ["VPWR", Gate("A", "pfet_01v8", 0.84), "Y", None, None, None, None]
    pads = {"A": (0, "low", "p"), "B": (2, "low", "n")}
    if side == "right":
        n, p = n[::-1], p[::-1]
        pads = {"A": (2, "low", "p"), "B": (0, "low", "n")}
    return Recipe("channel", n=n, p=p, pads=pads, channel_straps=("B",))


def channel_gap(pair, long):
    centres = gate_centres(pair)
    a_slot = pair.pads["A"][0]
    short_slot = 1
    reach = r.LICON / 2 + r.POLY_ENC_LICON_END
    return round(abs(centres[short_slot] - centres[a_slot]) - reach - long / 2, 3)


@pytest.mark.parametrize("side", ["left", "right"])
def test_channel_poly_at_spacing(tmp_path, side):
    pair = channel_pair(0.36, side)
    assert channel_gap(pair, 0.36) == r.POLY_SPACE
    canvas, _ = rowcell.draw(pair)
    assert layers(canvas, tmp_path / "channel.gds")["poly"].space_check(nm(r.POLY_SPACE)).is_empty()


@pytest.mark.parametrize("side", ["left", "right"])
def test_channel_poly_too_close(side):
    pair = channel_pair(0.37, side)
    assert channel_gap(pair, 0.37) == 0.205
    with pytest.raises(DrawError, match="poly of A and B come within 0.21 um"):
        rowcell.draw(pair)


# malformed recipes

def test_gate_net_without_pad():
    padless = recipe()
    del padless.pads["A"]
    with pytest.raises(DrawError, match="gate net A has no contact"):
        rowcell.draw(padless)


@pytest.mark.parametrize("longer", ["n", "p"])
def test_rows_of_unequal_length(longer):
    uneven = recipe()
    getattr(uneven, longer).extend([Gate("A", f"{longer}fet_01v8", 0.42), "Y"])
    with pytest.raises(DrawError, match="same odd number"):
        rowcell.draw(uneven)


def test_vpwr_under_another_net():
    blocked = recipe()
    assert blocked.n[2] == blocked.p[2] == "VVPWR"
    blocked.n[2] = "VPWR"
    with pytest.raises(DrawError, match="column 1 can't reach its rail"):
        rowcell.draw(blocked)


def test_vgnd_over_another_net():
    blocked = recipe()
    assert blocked.n[2] == blocked.p[2] == "VVPWR"
    blocked.p[2] = "VGND"
    with pytest.raises(DrawError, match="column 1 can't reach its rail"):
        rowcell.draw(blocked)


# column joins

def test_supply_terminals_reach_their_rails(tmp_path):
    inverter = Recipe("inverter", n=["VGND", Gate("A", "nfet_01v8", 0.42), "Y"],
                      p=["VPWR", Gate("A", "pfet_01v8", 0.84), "Y"], pads={"A": (0, "low", "p")})
    canvas, _ = rowcell.draw(inverter)
    li1 = layers(canvas, tmp_path / "inverter.gds")["li1"]
    x = rowcell.EDGE_TERMINAL
    assert same(under(li1, x, rowcell.N_TOP - 0.21), under(li1, x, 0.0))
    assert same(under(li1, x, rowcell.P_BOTTOM + 0.42), under(li1, x, rowcell.HEIGHT))


def test_virtual_rails_in_one_column(tmp_path):
    stacked = Recipe("stacked", n=["VVPWR", Gate("A", "nfet_01v8", 0.42), "Y"],
                     p=["VVGND", Gate("A", "pfet_01v8", 0.42), "Y"], pads={"A": (0, "low", "p")})
    canvas, _ = rowcell.draw(stacked)
    li1 = layers(canvas, tmp_path / "stacked.gds")["li1"]
    x = rowcell.EDGE_TERMINAL
    lower, upper = under(li1, x, rowcell.N_TOP - 0.21), under(li1, x, rowcell.P_BOTTOM + 0.21)
    assert lower.count() == upper.count() == 1
    assert (lower & upper).is_empty()


# gate connectivity

@pytest.mark.parametrize("name", sorted(RECIPES))
def test_gate_nets_apart(tmp_path, name):
    drawn = recipe(name)
    canvas, _ = rowcell.draw(drawn)
    shapes = layers(canvas, tmp_path / f"{name}.gds")
    centres = gate_centres(drawn)
    nets = {}
    for net, specs in drawn.pads.items():
        slot, height, _ = (specs if isinstance(specs, list) else [specs])[0]
        nets[net] = joined_gate_poly(shapes, centres[slot], drawn.joins.get(net, rowcell.PAD_TRACK[height]))
    for net, poly in nets.items():
        contacts = drawn.pads[net] if isinstance(drawn.pads[net], list) else [drawn.pads[net]]
        assert poly.count() == len(contacts) or (len(contacts) > 1 and poly.count() < len(contacts)), net
        assert (poly & shapes["diff"]).count() == len(gates_of(drawn, net)), net
    names = sorted(nets)
    for index, net in enumerate(names):
        for other in names[index + 1:]:
            assert (nets[net] & nets[other]).is_empty(), (net, other)


def test_gate_net_check_sees_a_short(tmp_path):
    drawn = recipe()
    canvas, _ = rowcell.draw(drawn)
    slp_x, a_x = drawn.pins["SLP"][0], drawn.pins["A"][0]
    canvas.rect("poly", slp_x, 1.40, a_x, 1.45)
    shapes = layers(canvas, tmp_path / "shorted.gds")
    a_poly = gate_poly(shapes, *drawn.pins["A"])
    assert same(a_poly, gate_poly(shapes, *drawn.pins["SLP"]))
    assert (a_poly & shapes["diff"]).count() == len(gates_of(drawn, "A")) + len(gates_of(drawn, "SLP"))


# determinism

def test_gds_rewritten_identical(tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    rowcell.draw(recipe())[0].write(first)
    # rebuild past the next second, which a clock-stamped GDS header would record
    time.sleep(1.1)
    rowcell.draw(recipe())[0].write(second)
    assert first.read_bytes() == second.read_bytes()


# widest cell of the tap policy

def test_widest_cell_passes():
    wide = recipe()
    wide.sites = rowcell.WIDEST_SITES
    assert rowcell.width_sites(wide) == 57


def test_one_site_past_widest_cell_fails():
    wide = recipe()
    wide.sites = rowcell.WIDEST_SITES + 1
    with pytest.raises(DrawError, match="58 sites wide"):
        rowcell.width_sites(wide)


# gate nets with several contacts, joined in met1

XOR = "hushqa_hs__srxor2_1"


def split_pair(pads, joins, inner=None):
    """Two A fingers in both rows around a B finger, so that A's gates can't be strapped past B."""
    n = ["VGND", Gate("A", "nfet_01v8", 0.42), "Y", Gate("B", "nfet_01v8", 0.42), "VGND",
         Gate("A", "nfet_01v8", 0.42), "Y"]
    p = ["VPWR", Gate("A", "pfet_01v8", 0.84), "Y", Gate("B", "pfet_01v8", 0.84), "VPWR",
         Gate("A", "pfet_01v8", 0.84), "Y"]
    if inner:
        n[-1] = p[-1] = inner
    return Recipe("split", n=n, p=p, pads=pads, joins=joins)


def test_contacts_of_one_net_joined_on_its_track():
    pair = split_pair({"A": [(0, "low", "p"), (2, "low", "p")], "B": (1, "low", "p")}, {"A": 2.405, "Y": 0.555})
    canvas, _ = rowcell.draw(pair)
    centres = gate_centres(pair)
    half = r.MCON / 2
    mcons = drawn_boxes(canvas, "mcon")
    for x in (centres[0], centres[2]):
        assert (round(x - half, 3), round(2.405 - half, 3), round(x + half, 3), round(2.405 + half, 3)) in mcons
    bar = (round(centres[0] - half - r.MET1_ENC_MCON_END, 3), round(2.405 - half - r.MET1_ENC_MCON, 3),
           round(centres[2] + half + r.MET1_ENC_MCON_END, 3), round(2.405 + half + r.MET1_ENC_MCON, 3))
    assert bar in drawn_boxes(canvas, "met1")
    # one pin label for A, on the first contact
    assert pair.pins["A"] == (centres[0], 2.405)


def test_several_contacts_without_a_join_fail():
    pair = split_pair({"A": [(0, "low", "p"), (2, "low", "p")], "B": (1, "low", "p")}, {"Y": 0.555})
    with pytest.raises(DrawError, match="gate net A has 2 contacts and no join"):
        rowcell.draw(pair)


@pytest.mark.parametrize("first, second", [("A", "Y"), ("Y", "A")])
def test_two_joins_on_one_track_fail_in_either_order(first, second):
    tracks = {first: 0.555, second: 0.555}
    pair = split_pair({"A": [(0, "low", "p"), (2, "low", "p")], "B": (1, "low", "p")}, tracks)
    with pytest.raises(DrawError, match="joins on the 0.555 track come within 0.14 um"):
        rowcell.draw(pair)


def test_gate_net_driven_by_a_terminal_gets_no_pin():
    # B's gate is driven from the last column here, so it is an inner net with a contact and no label
    pair = split_pair({"A": [(0, "low", "p"), (2, "low", "p")], "B": (1, "low", "p")},
                      {"A": 2.405, "Y": 0.555, "B": 1.295}, inner="B")
    canvas, _ = rowcell.draw(pair)
    texts = {label.text for label in canvas.cell.labels}
    assert "A" in texts and "B" not in texts


def test_xor_joins_keep_apart():
    # every met1 bar of the two XOR cells on one track clears the next by the met1 spacing
    for name in (XOR, "hushqa_hs__srxnor2_1"):
        canvas, _ = rowcell.draw(recipe(name))
        bars = [box for box in drawn_boxes(canvas, "met1") if 0.3 < box[1] < 3.0]
        for index, a in enumerate(bars):
            for b in bars[index + 1:]:
                if a[1] == b[1]:
                    assert max(a[0], b[0]) - min(a[2], b[2]) >= r.MET1_SPACE - 1e-9


def test_contacts_that_miss_a_row_fail():
    # A's contacts stand in the slots of its two nfets, and its one pfet is in a third slot
    a_n, a_p = Gate("A", "nfet_01v8", 0.42), Gate("A", "pfet_01v8", 0.84)
    b_n, b_p = Gate("B", "nfet_01v8", 0.42), Gate("B", "pfet_01v8", 0.84)
    missed = Recipe("miss", n=["VGND", a_n, "Y", b_n, "VGND", a_n, "Y", None, None],
                    p=["VPWR", b_p, "Y", None, None, None, "VPWR", a_p, "Y"],
                    pads={"A": [(0, "low", "n"), (2, "low", "n")], "B": [(1, "low", "n"), (0, "high", "p")]},
                    joins={"A": 2.405, "B": 2.035, "Y": 0.925})
    with pytest.raises(DrawError, match="no contact of A stands in a slot of its p row gates"):
        rowcell.draw(missed)


def test_channel_strap_with_several_contacts_fails():
    pair = split_pair({"A": [(0, "low", "p"), (2, "low", "p")], "B": (1, "low", "p")}, {"A": 2.405, "Y": 0.555})
    pair.channel_straps = ("A",)
    with pytest.raises(DrawError, match="the channel strap of A takes one contact"):
        rowcell.draw(pair)


def test_contact_slot_leaves_room_for_its_li1_to_a_track():
    # half a contact slot less one li1 width is the li1 spacing, so a contact's li1 may run past the terminals
    assert rowcell.PITCH_PAD / 2 - r.LI_WIDTH >= r.LI_SPACE - 1e-9
