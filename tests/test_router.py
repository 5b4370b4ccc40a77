import copy
import re

import klayout.db as db
import pytest

from hushqa.draw import rowcell
from hushqa.draw import rules as r
from hushqa.draw.canvas import Canvas, DrawError
from hushqa.draw.devices import diff_contacts
from hushqa.draw.layers import LAYERS
from hushqa.draw.router import Shape, channel_tracks, route
from hushqa.draw.rowcell import Gate, Recipe

WIDTH = 4.8
TRACKS = (1.295, 1.635)


def nm(value):
    return round(value * 1000)


def n_pin(net, x):
    return Shape(net, (round(x - 0.085, 3), 0.675, round(x + 0.085, 3), 1.005))


def p_pin(net, x):
    return Shape(net, (round(x - 0.085, 3), 1.98, round(x + 0.085, 3), 2.31))


def routed(channel, shapes, **options):
    return route("probe", channel, shapes, WIDTH, 3.33, rowcell.N_TOP, rowcell.P_BOTTOM, **options)


def region(boxes):
    found = db.Region()
    for x0, y0, x1, y1 in boxes:
        found.insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
    return found.merged()


def mirrored(shapes):
    return [Shape(s.net, (round(WIDTH - s.box[2], 3), s.box[1], round(WIDTH - s.box[0], 3), s.box[3]), s.what)
            for s in shapes]


def joined(shapes, routing):
    """Each net's terminals, grouped by the merged li1 that holds them."""
    li1 = region([s.box for s in shapes] + [box for _, box in routing.boxes])
    groups = {}
    for index, polygon in enumerate(li1.each()):
        for shape in shapes:
            centre = db.Point(nm((shape.box[0] + shape.box[2]) / 2), nm((shape.box[1] + shape.box[3]) / 2))
            if polygon.inside(centre):
                groups.setdefault(index, set()).add(shape)
    return {frozenset(group) for group in groups.values()}


# two nested nets: P's pins lie outside Q's span, so Q's branches force P above it
NESTED = [n_pin("P", 0.5), n_pin("P", 3.0), n_pin("Q", 1.0), n_pin("Q", 2.5)]
INNER = [n_pin("R", 1.5), n_pin("R", 2.0)]


def test_tracks_by_hand():
    # 1.05 + 0.085 lies between the met1 tracks at 0.925 and 1.295; the next li1 pitch up is 1.635, and 1.975
    # would put the trunk's top at 2.06, above the p row
    assert channel_tracks(rowcell.N_TOP, rowcell.P_BOTTOM) == TRACKS


def terminal_li1(row, w):
    """Where the li1 of a terminal beside a gate of width w meets the channel."""
    y0, y1 = (rowcell.N_TOP - w, rowcell.N_TOP) if row == "n" else (rowcell.P_BOTTOM, rowcell.P_BOTTOM + w)
    bottom, top = diff_contacts(Canvas("widths"), 1.0, round(y0, 3), round(y1, 3), li=False)
    return round(top + r.LI_ENC_LICON_END, 3) if row == "n" else round(bottom - r.LI_ENC_LICON_END, 3)


@pytest.mark.parametrize("row, w, edge, passes", [
    ("n", 0.42, 1.005, True), ("n", 0.68, 1.045, False), ("n", 0.63, 1.07, False),
    ("p", 0.55, 1.98, True), ("p", 0.83, 1.95, True), ("p", 1.09, 1.91, True), ("p", 1.13, 1.93, True),
    ("p", 0.63, 1.85, False),
])
def test_terminals_that_a_trunk_passes(row, w, edge, passes):
    assert terminal_li1(row, w) == edge
    if row == "n":
        assert (TRACKS[0] - 0.085 - edge >= r.LI_SPACE - 1e-9) == passes
    else:
        assert (edge - TRACKS[1] - 0.085 >= r.LI_SPACE - 1e-9) == passes


def test_channel_that_fits_exactly():
    routing = routed(("P", "Q"), NESTED)
    assert routing.tracks == TRACKS
    assert routing.track_of == {"P": 1.635, "Q": 1.295}
    assert joined(NESTED, routing) == {frozenset(NESTED[:2]), frozenset(NESTED[2:])}


def test_one_track_more_than_the_channel_holds():
    with pytest.raises(DrawError, match=r"^probe: net R finds no free track; the channel holds 2 "
                                        r"\(1\.295, 1\.635 um\)$"):
        routed(("P", "Q", "R"), NESTED + INNER)


def test_the_same_nets_fit_a_third_track():
    routing = routed(("P", "Q", "R"), NESTED + INNER, tracks=(0.955, 1.295, 1.635))
    assert routing.track_of == {"P": 1.635, "Q": 1.295, "R": 0.955}


def test_nets_swapped_in_the_channel_draw_the_same():
    assert routed(("P", "Q"), NESTED) == routed(("Q", "P"), NESTED)


def test_nets_swapped_left_to_right_join_the_same_terminals():
    # P enters from the n row left of Q's span and leaves from the p row inside it; mirrored, the order of
    # the two nets along the channel is reversed
    shapes = [n_pin("P", 0.5), p_pin("P", 1.5), n_pin("Q", 1.0), p_pin("Q", 2.5)]
    flipped = mirrored(shapes)
    first, second = routed(("P", "Q"), shapes), routed(("P", "Q"), flipped)
    assert first.track_of == second.track_of == {"P": 1.635, "Q": 1.295}
    back = {shape: original for shape, original in zip(flipped, shapes)}
    assert {frozenset(back[s] for s in group) for group in joined(flipped, second)} == joined(shapes, first)
    assert joined(shapes, first) == {frozenset(shapes[:2]), frozenset(shapes[2:])}


@pytest.mark.parametrize("lower, upper", [("P", "Q"), ("Q", "P")])
def test_branches_from_the_n_row_go_below(lower, upper):
    shapes = [n_pin(upper, 0.5), n_pin(upper, 2.0), n_pin(lower, 1.0), n_pin(lower, 1.5)]
    assert routed(("P", "Q"), shapes).track_of == {upper: 1.635, lower: 1.295}


@pytest.mark.parametrize("lower, upper", [("P", "Q"), ("Q", "P")])
def test_branches_to_the_p_row_go_above(lower, upper):
    shapes = [n_pin(lower, 0.5), n_pin(lower, 2.0), p_pin(upper, 1.0), p_pin(upper, 1.5)]
    assert routed(("P", "Q"), shapes).track_of == {upper: 1.635, lower: 1.295}


def test_cyclic_vertical_constraint_fails():
    shapes = [n_pin("P", 0.5), p_pin("P", 1.5), p_pin("Q", 1.0), n_pin("Q", 2.0)]
    with pytest.raises(DrawError, match=r"^probe: net \w can't be routed, because the vertical constraints "
                                        r"form a cycle \((P above Q above P|Q above P above Q)\)$"):
        routed(("P", "Q"), shapes)


def test_trunk_across_a_poly_contact_fails():
    pad = Shape("B", (1.415, 1.16, 1.585, 1.49), "poly contact")
    with pytest.raises(DrawError, match=r"^probe: net P can't be routed, because on the 1\.295 track it would "
                                        r"come within 0\.17 um of the poly contact of B at x = 1\.415$"):
        routed(("P",), [n_pin("P", 1.0), n_pin("P", 2.0), pad])


def test_own_poly_contact_is_a_terminal():
    pad = Shape("P", (1.415, 1.16, 1.585, 1.49), "poly contact")
    shapes = [n_pin("P", 1.0), pad, p_pin("P", 2.0)]
    routing = routed(("P",), shapes)
    assert routing.track_of == {"P": 1.635}
    assert joined(shapes, routing) == {frozenset(shapes)}


# li1 spacing between the router's shapes and others, at the limit and 5 nm inside it

def spaced(bottom):
    # one track, and an obstacle of net Z above the trunk from bottom up
    trunk_top = 1.295 + 0.085
    shapes = [n_pin("P", 0.5), n_pin("P", 2.0), Shape("Z", (1.0, bottom, 1.17, 1.9))]
    return shapes, round(bottom - trunk_top, 3)


def test_spacing_just_inside_routes():
    shapes, distance = spaced(1.55)
    assert distance == r.LI_SPACE
    routing = routed(("P",), shapes, tracks=(1.295,))
    li1 = region([s.box for s in shapes] + [box for _, box in routing.boxes])
    assert li1.space_check(nm(r.LI_SPACE)).is_empty()
    assert li1.width_check(nm(r.LI_WIDTH)).is_empty()
    assert li1.notch_check(nm(r.LI_SPACE)).is_empty()


def test_spacing_just_past_fails():
    shapes, distance = spaced(1.545)
    assert distance == r.LI_SPACE - 0.005
    with pytest.raises(DrawError, match=r"^probe: net P can't be routed, because on the 1\.295 track it would "
                                        r"come within 0\.17 um of the terminal of Z at x = 1\.000$"):
        routed(("P",), shapes, tracks=(1.295,))
    # the same trunk drawn anyway is what the region check reports
    trunk = (0.415, 1.21, 2.085, 1.38)
    assert region([s.box for s in shapes] + [trunk]).space_check(nm(r.LI_SPACE)).count() == 1


@pytest.mark.parametrize("top, fits", [(1.04, True), (1.045, False)])
def test_spacing_below_the_trunk(top, fits):
    shapes = [n_pin("P", 0.5), n_pin("P", 2.0), Shape("Z", (1.0, 0.7, 1.17, top))]
    if fits:
        assert routed(("P",), shapes, tracks=(1.295,)).track_of == {"P": 1.295}
    else:
        with pytest.raises(DrawError, match="within 0.17 um of the terminal of Z"):
            routed(("P",), shapes, tracks=(1.295,))


# missing and garbled inputs

@pytest.mark.parametrize("channel, shapes, problem", [
    (("P", "X"), NESTED[:2], "channel net X has no terminal or poly contact"),
    (("P",), [n_pin("P", 0.5)], "channel net P stands in one column only, so there is nothing to join"),
    (("P", "P"), NESTED[:2], "the channel names a net twice (P, P)"),
    (("P",), NESTED[:1] + [Shape("P", (2.915, 2.5, 3.085, 2.8))],
     "the terminal of net P from y = 2.5 to 2.8 um lies outside the channel from 1.05 to 1.87 um"),
    (("P",), NESTED[:1] + [n_pin("P", 4.9)], "the terminal of net P at (4.815, 0.675, 4.985, 1.005) lies "
                                             "outside the cell"),
    (("P",), NESTED[:1] + [Shape("P", (2.9, 0.7, 3.1))], "the terminal of net P has a garbled box (2.9, 0.7, 3.1)"),
    (("P",), NESTED[:1] + [Shape("P", (2.9, 0.7, 3.1, 1.0025))],
     "the terminal of net P: 1.002500 um is off the 0.005 um grid"),
    (("P",), NESTED[:1] + [Shape("P", (2.9, 1.0, 3.1, 0.7))], "the terminal of net P is an empty box"),
    (("P",), NESTED[:1] + [Shape("", (2.9, 0.7, 3.1, 1.0))], "an li1 shape has no net name ('')"),
    (("P",), NESTED[:1] + [Shape("P", (2.95, 0.7, 3.05, 1.0))], "the terminal of net P at x = 2.95 is narrower"),
])
def test_bad_input_fails(channel, shapes, problem):
    with pytest.raises(DrawError, match=f"^probe: {re.escape(problem)}"):
        routed(channel, shapes)


def test_empty_channel_fails():
    with pytest.raises(DrawError, match=r"^probe: the channel from 1\.05 to 1\.2 um holds no li1 track$"):
        route("probe", ("P",), NESTED[:2], WIDTH, 3.33, 1.05, 1.2)


# the two-row generator with a channel

N_A, P_A = Gate("A", "nfet_01v8", 0.42), Gate("A", "pfet_01v8", 0.55)
N_B, P_B = Gate("B", "nfet_01v8", 0.42), Gate("B", "pfet_01v8", 0.55)


def probe(channel=("P", "Q"), mirror=False):
    """P and Q each join an n terminal to a p terminal one column to the right, P above Q in column 2."""
    n = ["VGND", N_A, "P", N_A, "Q", N_B, "VGND", N_B, "VGND"]
    p = ["VPWR", P_A, "VPWR", P_A, "P", P_B, "Q", P_B, "VPWR"]
    pads = {"A": (0, "low", "p"), "B": (3, "low", "p")}
    if mirror:
        n, p = n[::-1], p[::-1]
        pads = {"A": (3, "low", "p"), "B": (0, "low", "p")}
    return Recipe("hushqa_hs__probe_1", n=n, p=p, pads=pads, outputs=("P",), channel=channel)


def drawn_layers(recipe, tmp_path):
    canvas, width = rowcell.draw(recipe)
    path = tmp_path / f"{recipe.name}.gds"
    canvas.write(path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def merged(name):
        return db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()

    labels = {}
    for label in canvas.cell.labels:
        labels[label.text] = label.origin
    return merged("li1"), merged("licon1"), labels, width


def terminal_groups(recipe, li1, licon, width, mirror):
    """Sets of (row, column) terminals that one li1 net reaches, with columns counted from the left of the
    unmirrored cell."""
    xs = rowcell.columns(recipe)
    count = len(xs)
    groups = []
    for polygon in li1.each():
        found = set()
        for contact in licon.each():
            centre = contact.bbox().center()
            if not polygon.inside(centre):
                continue
            x, y = centre.x / 1000, centre.y / 1000
            row = "n" if y < rowcell.N_TOP else "p" if y > rowcell.P_BOTTOM else "pad"
            column = min(range(count), key=lambda index: abs(xs[index] - x))
            found.add((row, count - 1 - column if mirror else column))
        if found:
            groups.append(frozenset(found))
    return set(groups)


@pytest.mark.parametrize("mirror", [False, True])
def test_probe_cell_joins_its_nets(tmp_path, mirror):
    recipe = probe(mirror=mirror)
    li1, licon, labels, width = drawn_layers(recipe, tmp_path)
    assert li1.space_check(nm(r.LI_SPACE)).is_empty()
    assert li1.width_check(nm(r.LI_WIDTH)).is_empty()
    assert li1.notch_check(nm(r.LI_SPACE)).is_empty()
    groups = terminal_groups(recipe, li1, licon, width, mirror)
    assert frozenset({("n", 1), ("p", 2)}) in groups
    assert frozenset({("n", 2), ("p", 3)}) in groups
    assert len(groups) == 6  # two rails, P, Q and two poly contacts

    # P's label sits on a met1 track where an mcon fits inside P's li1
    x, y = labels["P"]
    assert round(y, 3) == 1.665
    mcon = db.Region(db.Box(nm(x - 0.085), nm(y - 0.085), nm(x + 0.085), nm(y + 0.085)))
    assert (mcon - li1).is_empty()


def test_probe_swapped_channel_draws_the_same(tmp_path):
    first = rowcell.draw(probe(("P", "Q")))[0]
    second = rowcell.draw(probe(("Q", "P")))[0]
    assert sorted(p.bounding_box() for p in first.cell.polygons) == \
        sorted(p.bounding_box() for p in second.cell.polygons)


def test_probe_without_channel_has_no_way_between_columns():
    with pytest.raises(DrawError, match="net P stands in columns 1, 2 with no way between them"):
        rowcell.draw(probe(()))


@pytest.mark.parametrize("change, problem", [
    ({"channel": "PQ"}, "channel must be a tuple of net names, not 'PQ'"),
    ({"channel": ("P", 3)}, "the channel names 3, which is not a net"),
    ({"channel": ("P", "Q", "VGND")}, "the channel can't take VGND, which reaches its rail in its own columns"),
    ({"channel": ("P", "Q", "X")}, "channel net X has no terminal or poly contact"),
    ({"joins": {"P": 2.405}}, "P can't be both joined in met1 and routed in the channel"),
])
def test_probe_bad_channel_fails(change, problem):
    recipe = probe()
    for key, value in change.items():
        setattr(recipe, key, value)
    with pytest.raises(DrawError, match=f"^hushqa_hs__probe_1: {re.escape(problem)}$"):
        rowcell.draw(recipe)


def test_probe_trunk_across_a_poly_contact_fails():
    # A's contact moved from slot 0 into slot 1, between P's two columns
    recipe = probe()
    recipe.pads["A"] = (1, "low", "p")
    with pytest.raises(DrawError, match=r"^hushqa_hs__probe_1: net P can't be routed, because .* the poly "
                                        r"contact of A"):
        rowcell.draw(recipe)


def nested(inner):
    """Nets joined only in the n row, each inside the last: P in columns 0 and 5, Q in 1 and 4, inner in 2
    and 3."""
    n = ["P", N_A, "Q", N_A, inner, N_A, inner, N_A, "Q", N_A, "P", N_A, "VGND"]
    p = ["VPWR", P_A] * 6 + ["VPWR"]
    channel = ("P", "Q", inner) if inner != "VGND" else ("P", "Q")
    return Recipe("hushqa_hs__probe_1", n=n, p=p, pads={"A": (5, "low", "p")}, outputs=(), channel=channel)


def test_probe_that_fits_exactly(tmp_path):
    li1, licon, _, width = drawn_layers(nested("VGND"), tmp_path)
    groups = terminal_groups(nested("VGND"), li1, licon, width, False)
    assert frozenset({("n", 0), ("n", 5)}) in groups
    assert frozenset({("n", 1), ("n", 4)}) in groups
    assert li1.space_check(nm(r.LI_SPACE)).is_empty()


def test_probe_one_track_short():
    with pytest.raises(DrawError, match=r"^hushqa_hs__probe_1: net R finds no free track; the channel holds 2 "
                                        r"\(1\.295, 1\.635 um\)$"):
        rowcell.draw(nested("R"))


def test_probe_cyclic_constraint_fails():
    # S from the n row of column 3 to the p row of column 1 climbs through P's trunk and P through S's
    recipe = copy.deepcopy(probe(("P", "Q", "S")))
    recipe.n[6] = "S"
    recipe.p[2] = "S"
    with pytest.raises(DrawError, match=r"^hushqa_hs__probe_1: net P can't be routed, because the vertical "
                                        r"constraints form a cycle \(P above S above P\)$"):
        rowcell.draw(recipe)
