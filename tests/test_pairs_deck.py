import itertools
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import pairs_deck  # noqa: E402
from pairs_deck import Cell, DeckError, JunctionMarker, Marker, Pair  # noqa: E402

from hushqa import template  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pairs_deck"
ROW = template.load(ROOT / "template" / "sky130hs.toml")
CLEARANCE = 3270
WINDOW = 1270

needs_platform = pytest.mark.skipif(not os.environ.get("FLOW_HOME"),
                                    reason="FLOW_HOME is unset, so the sky130hs platform files can't be found")

# three cells with the hs overhangs, 3, 2 and 6 sites wide
A = Cell("a", (0, 0), 1440, 3330, -190, -245, 1630, 3575)
B = Cell("b", (0, 0), 960, 3330, -190, -190, 1150, 3520)
C = Cell("c", (0, 0), 2880, 3330, -190, -245, 3070, 3575)
CELLS = [A, B, C]

# Slot width: 2.88 + 3.07 + 0.19 + 3.27 = 9.41 um, up to 20 sites. Slot height: 3.82 + 3.27 = 7.09 um, up to
# three rows.
PITCH_X = 9600
PITCH_Y = 9990


def grid():
    return pairs_deck.pair_grid(CELLS, ROW, CLEARANCE)


def pair_of(first, second, arrangement="N"):
    found = [place for places in grid().rows for place in places
             if (place.first, place.second, place.arrangement) == (first, second, arrangement)]
    assert len(found) == 1
    return found[0]


def marker(left, right, pair, rule="li.3"):
    return Marker(rule, left, pair.y + 1000, right, pair.y + 1200)


# array

def test_three_cells_give_nine_pairs_in_each_arrangement_at_their_places():
    found = grid()
    assert (found.pitch_x, found.pitch_y) == (PITCH_X, PITCH_Y)
    places = [place for places in found.rows for place in places]
    widths = {cell.name: cell.width for cell in CELLS}
    expected = []
    for row, (arrangement, first) in enumerate(itertools.product(("N", "FS"), "abc")):
        for column, second in enumerate("abc"):
            x = column * PITCH_X + 190
            expected.append(Pair(first, second, arrangement, x, row * PITCH_Y + 245, x + widths[first]))
    assert places == expected
    assert sum(place.arrangement == "N" for place in places) == 9
    assert sum(place.arrangement == "FS" for place in places) == 9


def test_no_two_pairs_come_within_the_clearance():
    found = grid()
    boxes = {}
    by_name = {cell.name: cell for cell in CELLS}
    for places in found.rows:
        for place in places:
            box = db.Box()
            for name, x in ((place.first, place.x), (place.second, place.junction)):
                cell = by_name[name]
                extent = db.Box(cell.left, cell.bottom, cell.right, cell.top)
                box += pairs_deck.placement(cell, place.arrangement, x, place.y) * extent
            boxes[place] = box
    for one, other in itertools.combinations(boxes.values(), 2):
        apart_x = max(other.left - one.right, one.left - other.right)
        apart_y = max(other.bottom - one.top, one.bottom - other.top)
        assert max(apart_x, apart_y) >= CLEARANCE
    assert min(box.left for box in boxes.values()) >= 0 and min(box.bottom for box in boxes.values()) >= 0


def test_a_gap_moves_the_second_cell_and_widens_the_slot():
    found = pairs_deck.pair_grid(CELLS, ROW, CLEARANCE, 100)
    first = found.rows[0][0]
    assert first.junction == first.x + A.width + 100
    assert found.pitch_x == PITCH_X


def test_fs_rows_mirror_both_cells_about_the_middle_of_the_row(tmp_path):
    platform = db.Layout()
    platform.dbu = 0.001
    outline = platform.layer(*ROW.layer("areaid.sc"))
    li1 = platform.layer(*ROW.layer("li1"))
    for cell in CELLS:
        made = platform.create_cell(cell.name)
        made.shapes(outline).insert(db.Box(0, 0, cell.width, cell.height))
        made.shapes(li1).insert(db.Box(100, 100, 300, 400))
    found = pairs_deck.pair_grid(CELLS, ROW, CLEARANCE)
    path = tmp_path / "pairs.gds"
    pairs_deck.write_gds(platform, found, CELLS, path)

    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(pairs_deck.TOP)
    outline = layout.find_layer(*ROW.layer("areaid.sc"))
    li1 = layout.find_layer(*ROW.layer("li1"))
    placed = {}
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        shown = instance.trans * cell.bbox_per_layer(outline)
        mark = instance.trans * cell.bbox_per_layer(li1)
        placed[(shown.left, shown.bottom)] = (cell.name, shown, mark)
    assert len(placed) == 36
    for places in found.rows:
        for place in places:
            for name, x in ((place.first, place.x), (place.second, place.junction)):
                shown_name, shown, mark = placed[(x, place.y)]
                width = {cell.name: cell.width for cell in CELLS}[name]
                assert shown_name == name and shown == db.Box(x, place.y, x + width, place.y + 3330)
                expected = (db.Box(x + 100, place.y + 100, x + 300, place.y + 400) if place.arrangement == "N"
                            else db.Box(x + 100, place.y + 2930, x + 300, place.y + 3230))
                assert mark == expected


def test_a_cell_whose_outline_is_off_the_row_height_stops_the_array():
    platform = db.Layout()
    made = platform.create_cell("tall")
    made.shapes(platform.layer(*ROW.layer("areaid.sc"))).insert(db.Box(0, 0, 480, 3700))
    with pytest.raises(DeckError, match="3.7 um high"):
        pairs_deck.measure(platform, "tall", ROW)
    with pytest.raises(DeckError, match="no cell absent"):
        pairs_deck.measure(platform, "absent", ROW)


# junction windows

@pytest.mark.parametrize("first, second", [("a", "c"), ("c", "a")])
def test_a_marker_just_inside_the_window_belongs_to_its_pair(first, second):
    pair = pair_of(first, second)
    found = grid()
    assert pairs_deck.junction_pair(found, marker(pair.junction - 1500, pair.junction - WINDOW, pair), WINDOW) == pair
    assert pairs_deck.junction_pair(found, marker(pair.junction + WINDOW, pair.junction + 1500, pair), WINDOW) == pair


@pytest.mark.parametrize("first, second", [("a", "c"), ("c", "a")])
def test_a_marker_just_outside_the_window_belongs_to_no_pair(first, second):
    pair = pair_of(first, second)
    found = grid()
    assert pairs_deck.junction_pair(found, marker(pair.junction - 1500, pair.junction - WINDOW - 1, pair),
                                    WINDOW) is None
    assert pairs_deck.junction_pair(found, marker(pair.junction + WINDOW + 1, pair.junction + 1500, pair),
                                    WINDOW) is None


def test_the_window_picks_the_pair_by_row_and_arrangement():
    normal = pair_of("b", "a", "N")
    flipped = pair_of("b", "a", "FS")
    found = grid()
    assert pairs_deck.junction_pair(found, marker(normal.junction, normal.junction + 10, normal), WINDOW) == normal
    assert pairs_deck.junction_pair(found, marker(flipped.junction, flipped.junction + 10, flipped),
                                    WINDOW) == flipped


def test_a_marker_outside_the_array_fails():
    found = grid()
    with pytest.raises(DeckError, match="outside the array"):
        pairs_deck.junction_pair(found, Marker("li.3", -500, 100, -400, 200), WINDOW)
    with pytest.raises(DeckError, match="outside the array"):
        pairs_deck.junction_pair(found, Marker("li.3", 100, 6 * PITCH_Y + 10, 200, 6 * PITCH_Y + 20), WINDOW)


def test_a_marker_that_the_cell_shows_alone_is_its_own():
    pair = pair_of("a", "c")
    found = grid()
    near = marker(pair.junction - 300, pair.junction - 100, pair)
    new = marker(pair.junction - 100, pair.junction + 100, pair, "nsdm.1")
    own = {("a", "N"): {pairs_deck.local(near, pair.x, pair.y)}}
    result = pairs_deck.sort_markers(found, [near, new], own, WINDOW)
    assert result.own_in_window == 1
    assert result.junction == [JunctionMarker("nsdm.1", "a", "c", "N", (
        (pair.junction - 100) / 1000, (pair.y + 1000) / 1000, (pair.junction + 100) / 1000, (pair.y + 1200) / 1000))]
    # the same marker on the second cell alone
    own = {("c", "N"): {pairs_deck.local(near, pair.junction, pair.y)}}
    assert pairs_deck.sort_markers(found, [near], own, WINDOW).own_in_window == 1
    # the same place on the other arrangement is not the cell's own
    own = {("a", "FS"): {pairs_deck.local(near, pair.x, pair.y)}}
    assert len(pairs_deck.sort_markers(found, [near], own, WINDOW).junction) == 1


def test_a_new_marker_away_from_the_junctions_is_listed():
    pair = pair_of("c", "b")
    away = marker(pair.x + 100, pair.x + 300, pair)
    result = pairs_deck.sort_markers(grid(), [away], {}, WINDOW)
    assert result.junction == [] and result.new_away == [away]


# cell draw

@needs_platform
def test_the_seed_draws_the_same_forty_cells():
    gds = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs" / "gds" / "sky130_fd_sc_hs.gds"
    names = [cell.name for cell in pairs_deck.read_platform(gds).each_cell()]
    assert len(names) == 390
    drawn = pairs_deck.draw_cells(names)
    assert drawn == pairs_deck.draw_cells(list(reversed(names)))
    assert len(drawn) == 40 and drawn == sorted(set(drawn))
    assert drawn[:3] == ["sky130_fd_sc_hs__a2111o_1", "sky130_fd_sc_hs__a2111oi_4", "sky130_fd_sc_hs__a211oi_1"]


def test_the_deck_spacings_come_from_its_rule_text():
    text = ('nwell.space(1.27, euclidian).output("nwell.2a", "nwell.2a : min. nwell spacing : 1.27um")\n'
            'li.space(0.17, euclidian).output("li.3", "li.3 : min. li spacing outside : 0.17um")\n')
    assert pairs_deck.deck_spacings(text, ["nwell", "li1"]) == {"nwell": 1.27, "li1": 0.17}
    with pytest.raises(DeckError, match="no rule poly.2"):
        pairs_deck.deck_spacings(text, ["poly"])
    with pytest.raises(DeckError, match="no spacing rule is known for layer areaid.sc"):
        pairs_deck.deck_spacings(text, ["areaid.sc"])


def test_more_than_two_threads_are_refused(tmp_path):
    with pytest.raises(DeckError, match="at most 2 threads"):
        pairs_deck.run_deck("deck.drc", tmp_path / "a.gds", tmp_path / "a.lyrdb", tmp_path / "a.log", 3)


def test_a_deck_that_stops_fails_and_leaves_no_old_database(tmp_path):
    report = tmp_path / "a.lyrdb"
    report.write_text("from an earlier run")
    with pytest.raises(DeckError, match="exited with 1.*deck stopped"):
        pairs_deck.run_deck(CASES / "stop.drc", tmp_path / "a.gds", report, tmp_path / "a.log", 1)
    assert not report.exists()

def test_a_deck_log_without_its_total_fails():
    assert pairs_deck.deck_seconds("Total elapsed: 1.5s  Memory: 1M\nTotal elapsed: 15.080s  Memory: 427.00M\n",
                                   "a.log") == 15.08
    with pytest.raises(DeckError, match="did not finish"):
        pairs_deck.deck_seconds('"output" in: sky130A_mr.drc:886\n', "a.log")


# marker database

def write_database(path, note=None):
    """Two rules, a box on the top cell and an edge pair on a child placed twice, once mirrored about x, and
    the note as a marker of its own."""
    database = rdb.ReportDatabase("cases")
    database.top_cell_name = pairs_deck.TOP
    top = database.create_cell(pairs_deck.TOP)
    child = database.create_cell("child")
    child.add_reference(rdb.RdbReference(db.DCplxTrans(10.0, 0.0), top.rdb_id()))
    child.add_reference(rdb.RdbReference(db.DCplxTrans(1.0, 0.0, True, db.DVector(20.0, 5.0)), top.rdb_id()))
    spacing = database.create_category("li.3")
    overlap = database.create_category("nsdm_psdm_overlap")
    item = database.create_item(top.rdb_id(), overlap.rdb_id())
    item.add_value(db.DBox(1.0, 2.0, 1.5, 2.25))
    item = database.create_item(child.rdb_id(), spacing.rdb_id())
    item.add_value(db.DEdgePair(db.DEdge(0.0, 1.0, 0.0, 2.0), db.DEdge(0.1, 2.0, 0.1, 1.0)))
    if note is not None:
        database.create_item(top.rdb_id(), spacing.rdb_id()).add_value(note)
    database.save(str(path))


def test_markers_are_read_in_top_cell_coordinates(tmp_path):
    path = tmp_path / "cases.lyrdb"
    write_database(path)
    assert sorted(pairs_deck.read_markers(path)) == [
        Marker("li.3", 10000, 1000, 10100, 2000),
        Marker("li.3", 20000, 3000, 20100, 4000),
        Marker("nsdm_psdm_overlap", 1000, 2000, 1500, 2250),
    ]


def test_a_marker_without_a_shape_fails(tmp_path):
    path = tmp_path / "cases.lyrdb"
    write_database(path, "a note only")
    with pytest.raises(DeckError, match="li.3 marker without a shape"):
        pairs_deck.read_markers(path)


@pytest.mark.parametrize("name, reason", [
    ("absent.lyrdb", "no marker database"),
    ("garbled.lyrdb", "can't be read as a marker database"),
    ("text.lyrdb", "can't be read as a marker database"),
    ("no_rules.lyrdb", "no rule categories"),
])
def test_a_missing_or_garbled_marker_database_fails(name, reason):
    with pytest.raises(DeckError, match=reason):
        pairs_deck.read_markers(CASES / name)


# comparison with the kit

MARKERS = [
    JunctionMarker("nsdm.1", "a", "b", "N", (1.0, 1.0, 1.1, 1.2)),
    JunctionMarker("li.3", "b", "a", "N", (2.0, 1.0, 2.1, 1.2)),
    JunctionMarker("li.3", "a", "b", "FS", (3.0, 1.0, 3.1, 1.2)),
    JunctionMarker("m1.2", "a", "b", "N", (4.0, 1.0, 4.1, 1.2)),
]


def test_compare_lists_every_marker_whose_pair_the_kit_does_not_fail():
    covered, missed = pairs_deck.compare(MARKERS, {("a", "b", "N")})
    assert covered == [MARKERS[0], MARKERS[3]]
    assert missed == [MARKERS[1], MARKERS[2]]


def test_compare_takes_the_order_and_the_arrangement_of_a_pair():
    covered, missed = pairs_deck.compare(MARKERS, {("b", "a", "N"), ("a", "b", "FS")})
    assert covered == [MARKERS[1], MARKERS[2]]
    assert missed == [MARKERS[0], MARKERS[3]]
    assert pairs_deck.compare(MARKERS, set()) == ([], MARKERS)
    assert pairs_deck.compare([], {("a", "b", "N")}) == ([], [])


def test_compare_refuses_a_garbled_pair_or_marker():
    with pytest.raises(DeckError, match="failing pair"):
        pairs_deck.compare(MARKERS, {("a", "b")})
    with pytest.raises(DeckError, match="failing pair"):
        pairs_deck.compare(MARKERS, {("a", "b", "S")})
    with pytest.raises(DeckError, match="arrangement"):
        pairs_deck.compare([MARKERS[0]._replace(arrangement="FN")], set())


def test_the_junction_marker_list_reads_back(tmp_path):
    path = tmp_path / "junction_markers.json"
    path.write_text('{"junction_markers": [{"rule": "li.3", "first": "a", "second": "b", "arrangement": "N", '
                    '"box": [1.0, 1.0, 1.1, 1.2]}]}')
    assert pairs_deck.load_junction_markers(path) == [JunctionMarker("li.3", "a", "b", "N", (1.0, 1.0, 1.1, 1.2))]
    with pytest.raises(DeckError, match="not a junction marker list"):
        pairs_deck.load_junction_markers(CASES / "no_markers.json")
    with pytest.raises(DeckError, match="no junction marker list"):
        pairs_deck.load_junction_markers(tmp_path / "absent.json")

