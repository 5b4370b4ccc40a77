"""The grid rule: every GDS vertex and every LEF coordinate lies on the manufacturing grid."""

import functools
import pathlib
from decimal import Decimal

import klayout.db as db

from . import NOT_RUN, CheckError, Place, Verdict, failed, passed
from .lefread import TOKEN

RULE = "grid"

# Places listed in one verdict; every finding is still counted in the lines.
MOST_PLACES = 50

# LEF statements that hold coordinates
SHAPE_WORDS = ("RECT", "POLYGON")
COORDINATE_WORDS = SHAPE_WORDS + ("SIZE", "ORIGIN")


class _Grid:
    """Tests a coordinate in database units or as LEF text against the template's grid."""

    def __init__(self, row, dbu):
        self.pitch = Decimal(str(row["row"]["grid"]))
        if not self.pitch > 0:
            raise CheckError(f"the row template's grid {row['row']['grid']} um is not a positive length")
        # KLayout keeps the unit as a binary float (0.0009999999999999998 for 1 nm).
        self.dbu = Decimal(f"{dbu:.12g}")
        step = self.pitch / self.dbu
        self.step = int(step) if step == step.to_integral_value() else None

    def on_units(self, value):
        whole = round(value)
        if abs(value - whole) > 1e-6:
            return False
        if self.step is not None:
            return whole % self.step == 0
        return (whole * self.dbu) % self.pitch == 0

    def on_text(self, text):
        return Decimal(text) % self.pitch == 0

    def um(self, value):
        return value * float(self.dbu)


# GDS

def _layer_name(row, info):
    for name, (number, datatype) in row["layers"].items():
        if number == info.layer and datatype == info.datatype:
            return f"{name} ({info.layer}/{info.datatype})"
    return f"{info.layer}/{info.datatype}"


def _vertices(shape):
    """The points of a GDS shape and, for a path, its width."""
    if shape.is_box():
        box = shape.box
        return [box.p1, db.Point(box.right, box.bottom), box.p2, db.Point(box.left, box.top)], None
    if shape.is_path():
        path = shape.path
        return list(path.each_point()), path.width
    if shape.is_polygon() or shape.is_simple_polygon():
        polygon = shape.polygon
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points.extend(polygon.each_point_hole(hole))
        return points, None
    return [], None


def _gds(cell, row, grid):
    layout = cell.layout
    size = float(grid.pitch)
    pitch = row["row"]["grid"]
    places = []
    counts = {"vertices": 0, "paths": 0, "shapes": 0, "layers": 0, "labels": 0, "labels off": 0}
    for index in layout.layer_indexes():
        name = _layer_name(row, layout.get_info(index))
        shapes = cell.cell.begin_shapes_rec(index)
        seen = False
        while not shapes.at_end():
            shape = shapes.shape()
            trans = db.DCplxTrans(shapes.trans())
            if shape.is_text():
                counts["labels"] += 1
                point = trans * db.DPoint(shape.text.x, shape.text.y)
                if not (grid.on_units(point.x) and grid.on_units(point.y)):
                    counts["labels off"] += 1
                shapes.next()
                continue
            points, width = _vertices(shape)
            if points:
                seen = True
                counts["shapes"] += 1
            for point in points:
                counts["vertices"] += 1
                point = trans * db.DPoint(point.x, point.y)
                if grid.on_units(point.x) and grid.on_units(point.y):
                    continue
                x, y = grid.um(point.x), grid.um(point.y)
                places.append(Place(x - size, y - size, x + size, y + size,
                                    f"GDS {name}: vertex ({x:.4f}, {y:.4f}) is off the {pitch} um grid"))
            if width is not None:
                counts["paths"] += 1
                scaled = width * trans.mag
                if not grid.on_units(scaled):
                    box = (trans * db.DBox(shape.path.bbox())) * float(grid.dbu)
                    places.append(Place(box.left, box.bottom, box.right, box.top,
                                        f"GDS {name}: path width {grid.um(scaled):.4f} um is off the "
                                        f"{pitch} um grid"))
            shapes.next()
        if seen:
            counts["layers"] += 1
    return places, counts


# LEF

@functools.lru_cache(maxsize=4)
def _lef_lines(path):
    try:
        return pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't be read again ({error})") from None


def _statements(macro):
    """(keyword, owner, layer, words) of each RECT, POLYGON, SIZE and ORIGIN of the macro, read again from its
    file, because lefread keeps the line of a coordinate but not its layer or pin."""
    lines = _lef_lines(macro.path)
    tokens = []
    for number in range(macro.line, len(lines) + 1):
        for match in TOKEN.finditer(lines[number - 1]):
            if not match.group().startswith("#"):
                tokens.append((number, match.group()))

    found = []
    words = []
    owner = layer = None
    index = 2
    while index < len(tokens):
        word = tokens[index][1]
        following = tokens[index + 1][1] if index + 1 < len(tokens) else None
        if word == ";":
            head = words[0][1] if words else ""
            if head in COORDINATE_WORDS:
                found.append((head, owner, layer, words))
            elif head == "LAYER" and len(words) > 1:
                layer = words[1][1]
            words = []
        elif words:
            words.append(tokens[index])
        elif word == "PIN" and following:
            owner, layer = f"PIN {following}", None
            index += 1
        elif word == "OBS":
            owner, layer = "OBS", None
        elif word == "PORT":
            layer = None
        elif word == "END":
            # END closes a PORT or OBS alone, and a PIN or the macro with its name
            if following == macro.name:
                break
            if owner == f"PIN {following}":
                index += 1
        else:
            words.append(tokens[index])
        index += 1
    return found


def _numbers(words):
    found = []
    for _, word in words:
        try:
            found.append(float(word))
        except ValueError:
            continue
    return found


def _lef_place(macro, statement, line, text, pitch):
    head, owner, layer, words = statement
    origin_x, origin_y = macro.origin
    where = f"LEF line {line}, {head}"
    if layer:
        where += f" on {layer}"
    if owner:
        where += f" of {owner}"
    note = f"{where}: {text} is off the {pitch} um grid"
    values = words[1:]
    if values and values[0][1] == "MASK":
        values = values[2:]
    numbers = _numbers(values)
    if head == "SIZE" and len(numbers) == 2:
        return Place(0.0, 0.0, numbers[0], numbers[1], note)
    if head in SHAPE_WORDS and len(numbers) >= 4:
        xs = [value + origin_x for value in numbers[0::2]]
        ys = [value + origin_y for value in numbers[1::2]]
        return Place(min(xs), min(ys), max(xs), max(ys), note)
    return Place(-pitch, -pitch, pitch, pitch, note)


def _lef(macro, row, grid):
    pitch = row["row"]["grid"]
    off = [(line, text) for line, text in macro.coordinates if not grid.on_text(text)]
    if not off:
        return [], len(macro.coordinates)
    statements = _statements(macro)
    by_word = {}
    for statement in statements:
        for line, word in statement[3]:
            by_word.setdefault((line, word), statement)
    places = []
    for line, text in off:
        statement = by_word.get((line, text))
        if statement is None:
            raise CheckError(f"{macro.path}: line {line}: the coordinate {text} is in no RECT, POLYGON, SIZE "
                             "or ORIGIN statement on a second reading")
        places.append(_lef_place(macro, statement, line, text, pitch))
    return places, len(macro.coordinates)


def check(cell, row):
    pitch = row["row"]["grid"]
    grid = _Grid(row, cell.layout.dbu)
    gds_places, counts = _gds(cell, row, grid)
    paths = ""
    if counts["paths"]:
        paths = f" and {counts['paths']} path width" + ("s" if counts["paths"] > 1 else "")
    lines = [f"GDS: {len(gds_places)} of {counts['vertices']} vertices{paths} off the {pitch} um grid, "
             f"in {counts['shapes']} shapes on {counts['layers']} layers",
             f"GDS labels: {counts['labels off']} of {counts['labels']} off the grid, read and not judged, "
             "because a label draws nothing on a mask"]
    lef_places = []
    if cell.lef is None:
        lines.append("LEF: no view was given, so no coordinate was read")
        found = gds_places
    else:
        lef_places, total = _lef(cell.lef, row, grid)
        lines.append(f"LEF: {len(lef_places)} of {total} coordinates off the {pitch} um grid, judged on their "
                     "decimal text")
        found = gds_places + lef_places
    if not found:
        if cell.lef is None:
            return Verdict(RULE, NOT_RUN, reason="the cell has no LEF view", lines=lines)
        return passed(RULE, lines)
    if len(found) > MOST_PLACES:
        lines.append(f"places: the first {MOST_PLACES} of {len(found)} findings are listed")
    verdict = failed(RULE, found[:MOST_PLACES], lines)
    verdict.count = len(found)
    return verdict
