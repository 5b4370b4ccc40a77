"""The taps rule: every diffusion of a placed block lies within the latch-up distance of a tap of its own well."""

import heapq
import math
import pathlib
import re
import types
from dataclasses import dataclass, field

import klayout.db as db

from . import CheckError, Place, failed, not_run, passed
from . import inputs
from .geometry import DBU, region, um

RULE = "taps"

# Places listed in one verdict; every finding is still counted.
MOST_PLACES = 50

# The search of one diffusion stops at this many boxes and the rule then fails as undecided.
MOST_BOXES = 200_000

# A distance is known to within this many nm, a tenth of the 5 nm grid.
PRECISION = 0.5

# DEF orientations as klayout transformations, the same as OpenROAD's (FE is MYR90, FW is MXR90)
ORIENTATIONS = {
    "N": db.Trans.R0, "S": db.Trans.R180, "E": db.Trans.R270, "W": db.Trans.R90,
    "FN": db.Trans.M90, "FS": db.Trans.M0, "FE": db.Trans.M135, "FW": db.Trans.M45,
}

PLACEMENTS = ("PLACED", "FIXED", "COVER")


# DEF

@dataclass
class Instance:
    name: str
    master: str
    x: int
    y: int
    orientation: str
    line: int


@dataclass
class Block:
    path: str
    design: str
    die: db.Box
    instances: list


def _line(text, offset):
    return text.count("\n", 0, offset) + 1


def _nm(path, line, value, units):
    scaled = int(value) * DBU
    if scaled % units:
        raise CheckError(f"{path}: line {line}: {value} is not a whole nm at {units} units a micron")
    return scaled // units


def read_def(path):
    """The design name, die area and placed components of a DEF, in nm."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such DEF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't be read ({error})") from None
    text = re.sub(r"#[^\n]*", "", text)

    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if units is None or int(units.group(1)) == 0:
        raise CheckError(f"{path}: no UNITS DISTANCE MICRONS")
    units = int(units.group(1))

    die = re.search(r"^\s*DIEAREA\s+((?:\(\s*-?\d+\s+-?\d+\s*\)\s*)+);", text, re.M)
    if die is None:
        raise CheckError(f"{path}: no DIEAREA")
    line = _line(text, die.start(1))
    corners = [(_nm(path, line, x, units), _nm(path, line, y, units))
               for x, y in re.findall(r"\(\s*(-?\d+)\s+(-?\d+)\s*\)", die.group(1))]
    if len(corners) < 2:
        raise CheckError(f"{path}: line {line}: DIEAREA needs at least two points")
    die = db.Box()
    for x, y in corners:
        die += db.Point(x, y)

    # components
    head = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;", text, re.M)
    if head is None:
        raise CheckError(f"{path}: no COMPONENTS section")
    end = re.search(r"^\s*END\s+COMPONENTS\b", text[head.end():], re.M)
    if end is None:
        raise CheckError(f"{path}: line {_line(text, head.start())}: COMPONENTS has no END COMPONENTS")
    body_start = head.end()
    body = text[body_start:body_start + end.start()]

    instances = []
    offset = 0
    for statement in body.split(";"):
        start = body_start + offset + len(statement) - len(statement.lstrip())
        offset += len(statement) + 1
        if not statement.strip():
            continue
        instances.append(_component(path, _line(text, start), statement.replace("(", " ( ").replace(")", " ) "),
                                    units))
    if len(instances) != int(head.group(1)):
        raise CheckError(f"{path}: line {_line(text, head.start())}: COMPONENTS {head.group(1)} lists "
                         f"{len(instances)} components")
    names = set()
    for instance in instances:
        if instance.name in names:
            raise CheckError(f"{path}: line {instance.line}: component {instance.name} appears twice")
        names.add(instance.name)
    return Block(str(path), design.group(1) if design else "", die, instances)


def _component(path, line, statement, units):
    words = statement.split()
    if len(words) < 3 or words[0] != "-":
        raise CheckError(f"{path}: line {line}: can't read component '{' '.join(words[:6])}'")
    name, master = words[1], words[2]
    for index, word in enumerate(words):
        if word == "UNPLACED":
            raise CheckError(f"{path}: line {line}: component {name} is unplaced")
        if word not in PLACEMENTS or index == 0 or words[index - 1] != "+":
            continue
        placement = words[index + 1:index + 6]
        if (len(placement) < 5 or placement[0] != "(" or placement[3] != ")"
                or not all(re.fullmatch(r"-?\d+", value) for value in placement[1:3])
                or placement[4] not in ORIENTATIONS):
            raise CheckError(f"{path}: line {line}: can't read the placement of component {name}")
        return Instance(name, master, _nm(path, line, placement[1], units), _nm(path, line, placement[2], units),
                        placement[4], line)
    raise CheckError(f"{path}: line {line}: component {name} has no placement")


# masters

@dataclass
class Master:
    name: str
    path: str
    outline: db.Box
    diff: db.Region
    tap: db.Region
    nwell: db.Region


def masters(gds_paths):
    """Every top cell of the given GDS files, mapped to its file."""
    found = {}
    for path in gds_paths:
        for cell in inputs.layout(path).top_cells():
            if cell.name in found and found[cell.name] != str(path):
                raise CheckError(f"{path}: top cell {cell.name} is also in {found[cell.name]}")
            found[cell.name] = str(path)
    return found


def _master(name, path, row):
    layout = inputs.layout(path)
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell {name}")
    view = types.SimpleNamespace(cell=cell, layout=layout)
    scale = layout.dbu * DBU
    shapes = {}
    for layer in (row["outline"]["layer"], "diff", "tap", "nwell"):
        found = region(view, row, layer)
        if abs(scale - 1) > 1e-9:
            found = found.transformed(db.ICplxTrans(scale))
        shapes[layer] = found
    outline = shapes[row["outline"]["layer"]]
    if outline.count() != 1 or not outline[0].is_box():
        raise CheckError(f"{path}: cell {name} holds no single {row['outline']['layer']} box to place it by")
    return Master(name, str(path), outline.bbox(), shapes["diff"], shapes["tap"], shapes["nwell"])


def placement(instance, outline):
    """The transformation of a DEF placement in nm: the orientation, then a shift that brings the lower left
    corner of the oriented outline to the placement point."""
    turn = db.Trans(ORIENTATIONS[instance.orientation], 0, 0)
    box = outline.transformed(turn)
    return db.Trans(instance.x - box.left, instance.y - box.bottom) * turn


# distances

@dataclass
class Tap:
    instance: str
    well: int
    polygon: db.Polygon
    pieces: list = field(default_factory=list)


@dataclass
class Diffusion:
    instance: str
    master: str
    well: int
    polygon: db.Polygon
    distance: float = 0.0
    point: tuple = None
    tap: Tap = None


# well index of diffusion and taps outside nwell
SUBSTRATE = -1


def _convex(polygon):
    """A polygon as convex pieces, each a list of points in counter-clockwise order."""
    pieces = []
    for piece in polygon.decompose_convex(db.Polygon.PO_any):
        points = [(point.x, point.y) for point in piece.each_point()]
        area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
        pieces.append(points if area > 0 else points[::-1])
    return pieces


def _to_piece(point, piece):
    """Distance from a point to a convex piece, zero inside it."""
    x, y = point
    inside = True
    nearest = math.inf
    for (x0, y0), (x1, y1) in zip(piece, piece[1:] + piece[:1]):
        dx, dy = x1 - x0, y1 - y0
        if dx * (y - y0) - dy * (x - x0) < 0:
            inside = False
        length = dx * dx + dy * dy
        t = 0.0 if length == 0 else min(1.0, max(0.0, ((x - x0) * dx + (y - y0) * dy) / length))
        nearest = min(nearest, math.hypot(x - x0 - t * dx, y - y0 - t * dy))
    return 0.0 if inside else nearest


def _clip(piece, left, bottom, right, top):
    """A convex piece cut to a box (Sutherland and Hodgman)."""
    points = piece
    for inside, cross in (
            (lambda p: p[0] >= left, lambda p, q: (left, p[1] + (q[1] - p[1]) * (left - p[0]) / (q[0] - p[0]))),
            (lambda p: p[0] <= right, lambda p, q: (right, p[1] + (q[1] - p[1]) * (right - p[0]) / (q[0] - p[0]))),
            (lambda p: p[1] >= bottom, lambda p, q: (p[0] + (q[0] - p[0]) * (bottom - p[1]) / (q[1] - p[1]), bottom)),
            (lambda p: p[1] <= top, lambda p, q: (p[0] + (q[0] - p[0]) * (top - p[1]) / (q[1] - p[1]), top))):
        kept = []
        for index, current in enumerate(points):
            previous = points[index - 1]
            if inside(current):
                if not inside(previous):
                    kept.append(cross(previous, current))
                kept.append(current)
            elif inside(previous):
                kept.append(cross(previous, current))
        points = kept
        if not points:
            break
    return points


class Undecided(Exception):
    pass


def farthest(diffusion, taps):
    """The greatest distance from a point of the diffusion to its nearest tap, with the point and the tap.

    The distance to one convex piece of a tap is a convex function of the point, so over a convex part of the
    diffusion it is greatest at a corner. The least of those corner maxima over all tap pieces is an upper bound
    of the distance to the nearest tap over that part, and the distance at any corner is a lower bound. We split
    the diffusion's convex pieces into boxes, largest bound first, until no box can beat the best corner found by
    more than PRECISION nm.
    """
    owners = [tap for tap in taps for _ in tap.pieces]
    pieces = [piece for tap in taps for piece in tap.pieces]
    best = (-1.0, None, None)
    queue = []
    boxes = 0

    def visit(points, box):
        nonlocal best, boxes
        boxes += 1
        if boxes > MOST_BOXES:
            raise Undecided(f"the search of a diffusion of {diffusion.instance} took over {MOST_BOXES} boxes")
        distances = [[_to_piece(point, piece) for piece in pieces] for point in points]
        bound = min(max(found[index] for found in distances) for index in range(len(pieces)))
        for point, found in zip(points, distances):
            distance = min(found)
            if distance > best[0]:
                best = (distance, point, owners[found.index(distance)])
        heapq.heappush(queue, (-bound, boxes, points, box))

    for piece in _convex(diffusion.polygon):
        xs = [x for x, _ in piece]
        ys = [y for _, y in piece]
        visit(piece, (min(xs), min(ys), max(xs), max(ys)))

    while queue:
        bound, _, points, (left, bottom, right, top) = heapq.heappop(queue)
        if -bound <= best[0] + PRECISION:
            break
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        if right - left >= top - bottom:
            halves = ((left, bottom, middle_x, top), (middle_x, bottom, right, top))
        else:
            halves = ((left, bottom, right, middle_y), (left, middle_y, right, top))
        for half in halves:
            cut = _clip(points, *half)
            if cut:
                visit(cut, half)
    return best


# rule

def _kind(well):
    return "p-tap" if well == SUBSTRATE else "n-tap"


def check_block(def_path, row, masters):
    """The taps rule on a placed block: its DEF and the GDS file of each master by name."""
    block = read_def(def_path)
    limit = row["taps"]["latchup"]

    # masters
    cells = {}
    for instance in block.instances:
        if instance.master not in cells:
            if instance.master not in masters:
                raise CheckError(f"{def_path}: line {instance.line}: component {instance.name} is a "
                                 f"{instance.master}, which no GDS holds")
            cells[instance.master] = _master(instance.master, masters[instance.master], row)

    # block shapes
    placed = []
    nwell = db.Region()
    for instance in block.instances:
        master = cells[instance.master]
        trans = placement(instance, master.outline)
        placed.append((instance, master, master.diff.transformed(trans), master.tap.transformed(trans)))
        nwell.insert(master.nwell.transformed(trans))
    wells = list(nwell.merged().each())
    well_regions = [db.Region(well) for well in wells]
    nwell = db.Region(wells)

    def split(shapes):
        """Each polygon of a region by its well: (well, polygon), the substrate's first."""
        found = [(SUBSTRATE, polygon) for polygon in (shapes - nwell).each()]
        for index, well in enumerate(well_regions):
            found += [(index, polygon) for polygon in (shapes & well).each()]
        return found

    taps = []
    diffusions = []
    for instance, master, diff, tap in placed:
        for well, polygon in split(tap):
            taps.append(Tap(instance.name, well, polygon, _convex(polygon)))
        for well, polygon in split(diff):
            diffusions.append(Diffusion(instance.name, master.name, well, polygon))
    if not diffusions:
        return not_run(RULE, f"{def_path} places no diffusion")

    # distances
    for diffusion in diffusions:
        own = [tap for tap in taps if tap.well == diffusion.well]
        if not own:
            diffusion.distance = math.inf
            continue
        try:
            distance, point, tap = farthest(diffusion, own)
        except Undecided as error:
            box = diffusion.polygon.bbox()
            return failed(RULE, [Place(um(box.left), um(box.bottom), um(box.right), um(box.top), str(error))],
                          reason=f"undecided: {error}")
        diffusion.distance, diffusion.point, diffusion.tap = um(distance), (um(point[0]), um(point[1])), tap

    # verdict
    order = sorted(diffusions, key=lambda diffusion: (-diffusion.distance, diffusion.instance))
    beyond = [diffusion for diffusion in order if diffusion.distance > limit]
    places = []
    for diffusion in beyond[:MOST_PLACES]:
        box = diffusion.polygon.bbox()
        kind = "p-type" if diffusion.well != SUBSTRATE else "n-type"
        if diffusion.tap is None:
            note = f"{diffusion.instance} ({diffusion.master}): {kind} diffusion with no {_kind(diffusion.well)}"
            note += " in its nwell" if diffusion.well != SUBSTRATE else " in the block"
        else:
            note = (f"{diffusion.instance} ({diffusion.master}): {kind} diffusion {diffusion.distance:.3f} um "
                    f"from {_kind(diffusion.well)} {diffusion.tap.instance}, beyond {limit:.3f} um")
        places.append(Place(um(box.left), um(box.bottom), um(box.right), um(box.top), note))

    lines = [_worst_line(order[0], limit)]
    tap_instances = {tap.instance for tap in taps}
    diff_instances = {diffusion.instance for diffusion in diffusions}
    lines.append(f"read {len(diffusions)} diffusions of {len(diff_instances)} instances and {len(taps)} taps of "
                 f"{len(tap_instances)} instances, {len(block.instances)} instances in {block.design or 'the block'} "
                 f"({um(block.die.width()):.3f} by {um(block.die.height()):.3f} um)")
    for title, inside in (("in nwell", True), ("outside nwell", False)):
        group = [diffusion for diffusion in order if (diffusion.well != SUBSTRATE) == inside]
        group_taps = [tap for tap in taps if (tap.well != SUBSTRATE) == inside]
        text = f"{title}: {len(group)} diffusions, {len(group_taps)} {'n-taps' if inside else 'p-taps'}"
        if inside:
            text += f" in {len(wells)} nwell regions"
        if group:
            worst = group[0].distance
            text += f", worst {'no tap' if worst == math.inf else f'{worst:.3f} um'}, "
            text += f"{sum(diffusion.distance > limit for diffusion in group)} beyond {limit:.3f} um"
        lines.append(text)

    if beyond:
        verdict = failed(RULE, places, lines)
        verdict.count = len(beyond)
        return verdict
    return passed(RULE, lines)


def _worst_line(diffusion, limit):
    if diffusion.tap is None:
        return (f"worst: no {_kind(diffusion.well)} for a diffusion of {diffusion.instance} ({diffusion.master}), "
                f"limit {limit:.3f} um")
    x, y = diffusion.point
    return (f"worst: {diffusion.distance:.3f} um (limit {limit:.3f} um) from {diffusion.instance} "
            f"({diffusion.master}) at ({x:.3f}, {y:.3f}) to {_kind(diffusion.well)} {diffusion.tap.instance}")
