"""Ordered pairs of 40 hs cells side by side in N and FS rows, run through the PDK's KLayout deck, with every
deck marker at a junction attributed to its pair and rule."""

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import random
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import klayout.rdb as rdb

from hushqa import template as kit_template
from hushqa.check import inputs
from hushqa.check import pairs as pairs_rule

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "template" / "sky130hs.toml"
BUILD = ROOT / "build" / "pairs_deck"
REPORT = Path(__file__).with_suffix(".txt")
COMMAND = "PYTHONPATH=. .venv/bin/python benches/study/pairs_deck.py"
LIBRARY = "sky130_fd_sc_hs"
PREFIX = LIBRARY + "__"

SEED = 12
COUNT = 40
GAP_UM = 2.0

# The control array leaves this gap between the two cells of every pair, which breaks the rails and must give
# junction markers, so a clean array is not a blind deck.
CONTROL_GAP_UM = 0.1

ARRANGEMENTS = ("N", "FS")
TOP = "pairs"

# The deck leaves out every group unless it is switched on. Floating metal and the seal ring don't apply to a
# row cell.
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "floating_met": "0", "seal": "0"}
MAX_THREADS = 2

# the deck's spacing rule of each template layer
SPACING_RULES = {
    "nwell": "nwell.2a", "diff": "difftap.3", "tap": "difftap.3", "poly": "poly.2", "licon1": "licon.2",
    "li1": "li.3", "mcon": "ct.2", "met1": "m1.3ab", "nsdm": "nsdm.1", "psdm": "psdm.1", "npc": "npc.2",
    "lvtn": "lvtn.2", "hvtp": "hvtp.2",
}


class DeckError(Exception):
    pass


class Cell(NamedTuple):
    """An hs cell by its outline, with its bounding box relative to the outline's lower left corner, in nm."""
    name: str
    origin: tuple
    width: int
    height: int
    left: int
    bottom: int
    right: int
    top: int


class Pair(NamedTuple):
    first: str
    second: str
    arrangement: str
    x: int
    y: int
    junction: int


class Single(NamedTuple):
    name: str
    arrangement: str
    x: int
    y: int


class Marker(NamedTuple):
    rule: str
    left: int
    bottom: int
    right: int
    top: int


class JunctionMarker(NamedTuple):
    rule: str
    first: str
    second: str
    arrangement: str
    box: tuple


class Grid(NamedTuple):
    """Placements in slots of pitch_x by pitch_y nm from the origin, indexed [row][column]."""
    pitch_x: int
    pitch_y: int
    rows: list


def nm(value_um):
    return round(value_um * 1000)


def um(value_nm):
    return value_nm / 1000


def round_up(value, step):
    return math.ceil(value / step) * step


# cell draw

def draw_cells(names, seed=SEED, count=COUNT):
    return sorted(random.Random(seed).sample(sorted(names), count))


def read_platform(path):
    if not Path(path).is_file():
        raise DeckError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: can't be read as GDS ({str(error).splitlines()[0]})") from None
    return layout


def measure(layout, name, row):
    """The Cell of one name, its outline from the template's outline layer."""
    cell = layout.cell(name)
    if cell is None:
        raise DeckError(f"no cell {name} in the platform GDS")
    number, datatype = row.layer(row["outline"]["layer"])
    index = layout.find_layer(number, datatype)
    outline = cell.bbox_per_layer(index) if index is not None else db.Box()
    if outline.empty():
        raise DeckError(f"{name} has no {row['outline']['layer']} outline")
    if outline.height() != nm(row["row"]["height"]):
        raise DeckError(f"{name} is {um(outline.height())} um high, the row {row['row']['height']} um")
    extent = cell.bbox()
    return Cell(name, (outline.left, outline.bottom), outline.width(), outline.height(),
                extent.left - outline.left, extent.bottom - outline.bottom,
                extent.right - outline.left, extent.top - outline.bottom)


# spacing rules from the deck

def deck_spacings(deck_text, layers):
    """{layer: spacing in um} for the template layers given, read from the deck's rule descriptions."""
    found = {}
    for layer in layers:
        rule = SPACING_RULES.get(layer)
        if rule is None:
            raise DeckError(f"no spacing rule is known for layer {layer}")
        match = re.search(r'\.output\("' + re.escape(rule) + r'",\s*"[^"]*:\s*([0-9.]+)\s*um"\)', deck_text)
        if match is None:
            raise DeckError(f"the deck has no rule {rule}")
        found[layer] = float(match.group(1))
    return found


def drawn_layers(layout, names, row):
    """Template layers of SPACING_RULES on which any of the cells has a shape."""
    found = []
    for layer in SPACING_RULES:
        index = layout.find_layer(*row.layer(layer))
        if index is None:
            continue
        if any(not layout.cell(name).bbox_per_layer(index).empty() for name in names):
            found.append(layer)
    return found


# array

def slot_extent(cells, height):
    """Lowest and highest y of any cell over the row, in N and in FS, relative to the row bottom."""
    low = min(min(cell.bottom, height - cell.top) for cell in cells)
    high = max(max(cell.top, height - cell.bottom) for cell in cells)
    return low, high


def pair_grid(cells, row, clearance, gap=0):
    """Every ordered pair of cells, N rows first and then FS rows, one row for each first cell, in slots that
    leave at least the clearance between any two pairs. The second cell starts gap nm after the first."""
    height = nm(row["row"]["height"])
    site = nm(row["row"]["site_width"])
    left = min(cell.left for cell in cells)
    span_x = max(cell.width for cell in cells) + max(gap, 0) + max(cell.right for cell in cells) - left
    low, high = slot_extent(cells, height)
    pitch_x = round_up(span_x + clearance, site)
    pitch_y = round_up(high - low + clearance, height)
    rows = []
    for arrangement in ARRANGEMENTS:
        for first in cells:
            y = len(rows) * pitch_y - low
            places = []
            for column, second in enumerate(cells):
                x = column * pitch_x - left
                places.append(Pair(first.name, second.name, arrangement, x, y, x + first.width + gap))
            rows.append(places)
    return Grid(pitch_x, pitch_y, rows)


def single_grid(cells, row, clearance):
    """Each cell alone, one N row and one FS row, in the same slots as the pairs."""
    height = nm(row["row"]["height"])
    site = nm(row["row"]["site_width"])
    left = min(cell.left for cell in cells)
    span_x = max(cell.right for cell in cells) - left
    low, high = slot_extent(cells, height)
    pitch_x = round_up(span_x + clearance, site)
    pitch_y = round_up(high - low + clearance, height)
    rows = []
    for arrangement in ARRANGEMENTS:
        y = len(rows) * pitch_y - low
        rows.append([Single(cell.name, arrangement, column * pitch_x - left, y)
                     for column, cell in enumerate(cells)])
    return Grid(pitch_x, pitch_y, rows)


def placement(cell, arrangement, x, y):
    """The transformation that puts the outline's lower left corner at (x, y), mirrored about the row's middle
    in FS."""
    ox, oy = cell.origin
    if arrangement == "N":
        return db.Trans(x - ox, y - oy)
    if arrangement == "FS":
        return db.Trans(db.Trans.M0, x - ox, y + cell.height + oy)
    raise DeckError(f"unknown arrangement {arrangement}")


def instances(grid, cells):
    """(cell name, transformation) of every placement in the grid."""
    by_name = {cell.name: cell for cell in cells}
    for places in grid.rows:
        for place in places:
            if isinstance(place, Pair):
                first = by_name[place.first]
                yield first.name, placement(first, place.arrangement, place.x, place.y)
                yield place.second, placement(by_name[place.second], place.arrangement, place.junction, place.y)
            else:
                yield place.name, placement(by_name[place.name], place.arrangement, place.x, place.y)


def write_gds(platform, grid, cells, path):
    layout = db.Layout()
    layout.dbu = platform.dbu
    top = layout.create_cell(TOP)
    copies = {}
    for cell in cells:
        copy = layout.create_cell(cell.name)
        copy.copy_tree(platform.cell(cell.name))
        copies[cell.name] = copy.cell_index()
    for name, trans in instances(grid, cells):
        top.insert(db.CellInstArray(copies[name], trans))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


# deck run

def run_deck(deck, gds, report, log, threads):
    if threads > MAX_THREADS:
        raise DeckError(f"at most {MAX_THREADS} threads, not {threads}")
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={TOP}", "-rd", f"thr={threads}"]
    for key, value in SWITCHES.items():
        command += ["-rd", f"{key}={value}"]
    if Path(report).exists():
        Path(report).unlink()
    start = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    text = Path(log).read_text()
    if done.returncode != 0:
        raise DeckError(f"the deck exited with {done.returncode} on {gds}: " + " | ".join(text.splitlines()[-5:]))
    return seconds, deck_seconds(text, log)


def deck_seconds(text, log):
    """The deck's own time from the last 'Total elapsed' line of its log, which leaves out KLayout's start."""
    found = re.findall(r"^Total elapsed: ([0-9.]+)s", text, re.M)
    if not found:
        raise DeckError(f"{log}: no 'Total elapsed' line, so the deck did not finish")
    return float(found[-1])


# marker database

def value_box(value):
    for test, get in (("is_box", "box"), ("is_edge_pair", "edge_pair"), ("is_polygon", "polygon"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, get)().bbox()
    return None


def paths_to_top(database, cell_id, seen=()):
    """Every DCplxTrans from a marker cell to the top, through the cell's references."""
    cell = database.cell_by_id(cell_id)
    references = list(cell.each_reference())
    if not references:
        return [db.DCplxTrans()]
    if cell_id in seen:
        raise DeckError(f"the marker database has a loop of references at cell {cell.name()}")
    found = []
    for reference in references:
        for upper in paths_to_top(database, reference.parent_cell_id, seen + (cell_id,)):
            found.append(upper * reference.trans)
    return found


def read_markers(path):
    """Every marker of a KLayout marker database as a Marker in top cell coordinates, in nm."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no marker database")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(path))
    except RuntimeError as error:
        raise DeckError(f"{path}: can't be read as a marker database ({str(error).splitlines()[0]})") from None
    rules = {category.rdb_id(): category.name() for category in database.each_category()}
    if not rules:
        raise DeckError(f"{path}: no rule categories, so the deck did not write it")
    transforms = {}
    markers = []
    for item in database.each_item():
        if item.category_id() not in rules:
            raise DeckError(f"{path}: a marker of unknown category {item.category_id()}")
        if item.cell_id() not in transforms:
            transforms[item.cell_id()] = paths_to_top(database, item.cell_id())
        boxes = [value_box(value) for value in item.each_value()]
        boxes = [box for box in boxes if box is not None]
        if not boxes:
            raise DeckError(f"{path}: a {rules[item.category_id()]} marker without a shape")
        for box in boxes:
            for trans in transforms[item.cell_id()]:
                placed = trans * box
                markers.append(Marker(rules[item.category_id()], nm(placed.left), nm(placed.bottom),
                                      nm(placed.right), nm(placed.top)))
    return markers


# attribution

def slot(grid, marker):
    """The placement whose slot holds the marker's centre."""
    row = math.floor((marker.bottom + marker.top) / 2 / grid.pitch_y)
    column = math.floor((marker.left + marker.right) / 2 / grid.pitch_x)
    if not 0 <= row < len(grid.rows) or not 0 <= column < len(grid.rows[row]):
        raise DeckError(f"marker {marker.rule} at {um(marker.left)}, {um(marker.bottom)} um lies outside the array")
    return grid.rows[row][column]


def junction_pair(grid, marker, window):
    """The pair whose junction window (window nm on either side of the junction line) the marker meets, or
    None."""
    pair = slot(grid, marker)
    if marker.left <= pair.junction + window and marker.right >= pair.junction - window:
        return pair
    return None


def local(marker, x, y):
    return (marker.rule, marker.left - x, marker.bottom - y, marker.right - x, marker.top - y)


def own_markers(grid, markers):
    """{(cell name, arrangement): set of local markers} of the cells alone."""
    found = {}
    for marker in markers:
        place = slot(grid, marker)
        found.setdefault((place.name, place.arrangement), set()).add(local(marker, place.x, place.y))
    return found


def is_own(pair, marker, own):
    """Whether the deck gives the same marker on either cell of the pair alone."""
    return (local(marker, pair.x, pair.y) in own.get((pair.first, pair.arrangement), ())
            or local(marker, pair.junction, pair.y) in own.get((pair.second, pair.arrangement), ()))


class Sorted(NamedTuple):
    junction: list
    own_in_window: int
    own_away: int
    new_away: list


def sort_markers(grid, markers, own, window):
    junction = []
    own_in_window = own_away = 0
    new_away = []
    for marker in markers:
        pair = junction_pair(grid, marker, window)
        if pair is None:
            place = slot(grid, marker)
            if is_own(place, marker, own):
                own_away += 1
            else:
                new_away.append(marker)
        elif is_own(pair, marker, own):
            own_in_window += 1
        else:
            box = (um(marker.left), um(marker.bottom), um(marker.right), um(marker.top))
            junction.append(JunctionMarker(marker.rule, pair.first, pair.second, pair.arrangement, box))
    return Sorted(junction, own_in_window, own_away, new_away)


# comparison with the kit

def compare(junction_markers, failing_pairs):
    """(covered, missed): the junction markers whose (first, second, arrangement) is among the kit's failing
    ordered pairs, and those whose pair is not."""
    failing = set()
    for entry in failing_pairs:
        if len(entry) != 3 or entry[2] not in ARRANGEMENTS:
            raise DeckError(f"a failing pair must be (first, second, N or FS), not {entry!r}")
        failing.add(tuple(entry))
    covered = []
    missed = []
    for marker in junction_markers:
        if marker.arrangement not in ARRANGEMENTS:
            raise DeckError(f"junction marker {marker.rule} has arrangement {marker.arrangement!r}")
        key = (marker.first, marker.second, marker.arrangement)
        (covered if key in failing else missed).append(marker)
    return covered, missed


def load_junction_markers(path):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no junction marker list")
    try:
        data = json.loads(path.read_text())
        return [JunctionMarker(entry["rule"], entry["first"], entry["second"], entry["arrangement"],
                               tuple(entry["box"])) for entry in data["junction_markers"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DeckError(f"{path}: not a junction marker list ({error})") from None


# report

def short(name):
    return name.removeprefix(PREFIX)


def report_lines(command, facts, result):
    lines = [f"Written by {command}", ""]
    lines += [f"{key:<24} {value}" for key, value in facts]
    junction = result.junction
    lines += ["", f"junction markers         {len(junction)}", "", "by rule"]
    lines += [f"  {rule:<22} {count}" for rule, count in sorted(Counter(m.rule for m in junction).items())]
    lines += ["", "by arrangement"]
    counts = Counter(m.arrangement for m in junction)
    lines += [f"  {arrangement:<22} {counts[arrangement]}" for arrangement in ARRANGEMENTS]
    by_pair = Counter((m.first, m.second, m.arrangement) for m in junction)
    lines += ["", f"failing pairs            {len(by_pair)} distinct (first, second, arrangement: markers)"]
    for (first, second, arrangement), count in sorted(by_pair.items()):
        rules = sorted({m.rule for m in junction if (m.first, m.second, m.arrangement) == (first, second,
                                                                                            arrangement)})
        lines.append(f"  {short(first)} {short(second)} {arrangement}: {count} ({', '.join(rules)})")
    if result.new_away:
        lines += ["", "markers away from the junctions and not on the cells alone"]
        lines += [f"  {m.rule} {um(m.left)} {um(m.bottom)} {um(m.right)} {um(m.top)}" for m in result.new_away]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--reuse", action="store_true", help="read the marker databases of the last run")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND] + (argv if argv is not None else sys.argv[1:]))

    row = kit_template.load(TEMPLATE)
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise DeckError("FLOW_HOME and PDK_ROOT must both be set")
    gds = Path(flow_home) / "platforms" / row["kit"]["platform"] / "gds" / f"{LIBRARY}.gds"
    deck = Path(pdk_root) / row["kit"]["pdk"] / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise DeckError(f"{deck}: no such deck")
    deck_text = deck.read_text()
    release = re.search(r'^release = "([^"]+)"', deck_text, re.M)

    # cells and spacings
    platform = read_platform(gds)
    names = [cell.name for cell in platform.each_cell()]
    chosen = draw_cells(names, SEED, args.count)
    cells = [measure(platform, name, row) for name in chosen]
    spacings = deck_spacings(deck_text, drawn_layers(platform, chosen, row))
    largest = max(spacings, key=spacings.get)
    window = nm(spacings[largest])
    clearance = nm(GAP_UM) + window

    # layouts
    BUILD.mkdir(parents=True, exist_ok=True)
    pairs = pair_grid(cells, row, clearance)
    alone = single_grid(cells, row, clearance)
    control = pair_grid(cells, row, clearance, nm(CONTROL_GAP_UM))
    runs = {"pairs": pairs, "alone": alone, "control": control}
    times_path = BUILD / "times.json"
    times = json.loads(times_path.read_text()) if args.reuse else {}
    for name, grid in runs.items():
        layout_path = BUILD / f"{name}.gds"
        write_gds(platform, grid, cells, layout_path)
        if not args.reuse:
            times[name] = run_deck(deck, layout_path, BUILD / f"{name}.lyrdb", BUILD / f"{name}.log", args.threads)
            times_path.write_text(json.dumps(times))
    alone_markers = read_markers(BUILD / "alone.lyrdb")
    own = own_markers(alone, alone_markers)
    markers = read_markers(BUILD / "pairs.lyrdb")
    result = sort_markers(pairs, markers, own, window)
    checked = sort_markers(control, read_markers(BUILD / "control.lyrdb"), own, window)
    if not checked.junction:
        raise DeckError(f"the control array with a {CONTROL_GAP_UM} um gap gave no junction marker")

    # outputs
    count = sum(len(places) for places in pairs.rows)
    switches = " ".join(f"{key}={value}" for key, value in SWITCHES.items())
    facts = [
        ("deck", f"sky130A_mr.drc release {release.group(1) if release else 'unknown'}"),
        ("switches", f"{switches} thr={args.threads}"),
        ("cells", f"{len(cells)} of {len(names)} in {gds.name}, random.Random({SEED}).sample, sorted"),
        ("first cells", ", ".join(short(name) for name in chosen[:3])),
        ("pairs", f"{count // 2} in N rows and {count // 2} in FS rows"),
        ("largest spacing rule", f"{SPACING_RULES[largest]} {spacings[largest]} um ({largest})"),
        ("junction window", f"{um(window)} um on either side of the junction line"),
        ("slot", f"{um(pairs.pitch_x)} um by {um(pairs.pitch_y)} um, pairs at least {um(clearance)} um apart"),
        ("deck wall time", f"{times['pairs'][0]:.1f} s on the pairs, {times['alone'][0]:.1f} s on the cells "
                           f"alone, {times['control'][0]:.1f} s on the control"),
        ("deck's own time", f"{times['pairs'][1]:.1f} s on the pairs (its last 'Total elapsed')"),
        ("markers on cells alone", f"{len(alone_markers)}"),
        ("markers on the pairs", f"{len(markers)}"),
        ("own in a window", f"{result.own_in_window}"),
        ("own away", f"{result.own_away}"),
        ("new away", f"{len(result.new_away)}"),
    ]
    lines = report_lines(command, facts, result)
    failing = {(m.first, m.second, m.arrangement) for m in checked.junction}
    rules = Counter(m.rule for m in checked.junction)
    lines += ["", f"control, {CONTROL_GAP_UM} um gap in every pair: {len(checked.junction)} junction markers in "
              f"{len(failing)} of {count} pairs, {len(checked.new_away)} new away",
              "  " + ", ".join(f"{rule} {number}" for rule, number in sorted(rules.items()))]
    # the kit's pairs rule on the same cells, on one process as the deck runs on one thread; it builds the stacked
    # arrangements too, which the array leaves out
    source = inputs.platform_source(TEMPLATE, LIBRARY)
    started = time.monotonic()
    outcome = pairs_rule.run(dataclasses.replace(source, cells=chosen), jobs=1)
    kit_seconds = time.monotonic() - started
    side = {entry for entry in outcome.failing_pairs if entry[2] in ("N", "FS")}
    covered, missed = compare(result.junction, side)
    lines += ["", f"kit pairs rule on the same 40 cells, one process: {kit_seconds:.2f} s for "
              f"{outcome.counts['ordered pairs']} ordered pairs in N, FS and stacked across both rails "
              f"({outcome.counts['junctions built']} junctions built), {times['pairs'][0] / kit_seconds:.0f} times "
              f"faster than the deck's wall time on the pairs",
              f"kit failing ordered pairs side by side {len(side)}, deck junction markers covered {len(covered)}, "
              f"missed {len(missed)}"]
    listing = {
        "command": command, "seed": SEED, "cells": chosen, "window_um": um(window),
        "deck_seconds": times["pairs"][0],
        "junction_markers": [marker._asdict() for marker in result.junction],
    }
    (BUILD / "junction_markers.json").write_text(json.dumps(listing, indent=1))
    if args.count == COUNT:
        REPORT.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DeckError, kit_template.TemplateError) as error:
        print(f"pairs_deck: {error}", file=sys.stderr)
        sys.exit(1)
