"""The pairs rule: ordered pairs of cells side by side and stacked across a shared rail, judged by edge class."""

import math
import multiprocessing
import time
from dataclasses import dataclass, field

import klayout.db as db

from . import FAIL, NOT_RUN, PASS, CheckError, Place, Verdict
from . import inputs
from . import run as run_module
from .geometry import nm, um
from .junction import BIG, DIFFUSIONS, IMPLANTS, MOST_PLACES, RAIL_LAYERS, CellShapes, Side, judge

RULE = "pairs"

# the template's spacings that the junctions use
SPACINGS = ("nwell", "difftap", "poly", "nsdm", "psdm", "licon1", "li1", "mcon", "met1")

# shapes of a side within this distance of it make its class
CLASS_DEPTH = 0.2

# places listed in one cell's verdict; every failing pair is still counted in the lines
MOST_CELL_PLACES = 50

SIDE_ARRANGEMENTS = ("N", "FS")
STACKS = ("VPWR", "VGND")

# implant and diffusion layers whose overlap fails, as (layer of one cell, layer of the other)
CLASHES = [("nsdm", "psdm"), ("psdm", "nsdm")] + [
    (f"{layer}.{kind}", wrong) for layer in DIFFUSIONS for kind, wrong in (("n", "psdm"), ("p", "nsdm"))]
OVERLAP_LAYERS = IMPLANTS + tuple(f"{layer}.{kind}" for layer in DIFFUSIONS for kind in "np")


@dataclass
class Outcome:
    verdicts: dict
    rows: list
    counts: dict
    seconds: float
    failing_pairs: set = field(default_factory=set)


def spacing(row):
    data = getattr(row, "data", row)
    found = data.get("spacing") or {}
    missing = [key for key in SPACINGS if key not in found]
    if missing:
        raise CheckError(f"the row template's [spacing] has no {', '.join(missing)}")
    return {key: nm(found[key]) for key in SPACINGS}


# partners and pairs

def partner_cells(row):
    """The kit's tap, fill and logic cells that our cells are paired with, in that order."""
    return [row["edges"][kind]["cell"] for kind in ("tap", "fill", "logic")]


def ordered_pairs(source, partners):
    cells = list(source.cells)
    pairs = [(first, second) for first in cells for second in cells]
    for first in cells:
        for partner in partners:
            pairs += [(first, partner), (partner, first)]
    return pairs


# cell classes

def _key(region, shift):
    return tuple(sorted(str(polygon) for polygon in region.transformed(shift).each()))


def _extruded(shapes, band, slice_box, vertical):
    """Whether the shapes in band are the cross-section at slice_box drawn straight across the band."""
    inside = shapes & db.Region(band)
    drawn = db.Region()
    for polygon in (shapes & db.Region(slice_box)).each():
        box = polygon.bbox()
        if vertical:
            drawn.insert(db.Box(band.left, box.bottom, band.right, box.top))
        else:
            drawn.insert(db.Box(box.left, band.bottom, box.right, band.top))
    return (inside ^ drawn).is_empty()


def side_depths(cells, rules, own):
    """How deep into a cell from its side each layer can change a side-by-side junction, in nm, as (depth of
    the class, depth of the band behind it that must run straight). The neighbour's shapes reach past the
    side by at most their reach, so implants matter as deep as any implant or diffusion reaches, diffusion
    as deep as any implant reaches, and layers judged by spacing as deep as their reach plus the spacing.
    The class never looks less than 0.2 um deep."""
    window = nm(CLASS_DEPTH)

    def reach(*layers):
        return max(max(cell.reach(layer)[:2]) for cell in cells for layer in layers)

    implants = max(window, reach(*IMPLANTS, *DIFFUSIONS))
    depths = {"nwell": (max(window, reach("nwell")), reach("nwell") + rules["nwell"])}
    depths.update({layer: (implants, 0) for layer in IMPLANTS})
    depths.update({f"{layer}.{kind}": (reach(*IMPLANTS), 0) for layer in DIFFUSIONS for kind in "np"})
    depths.update({f"{layer}.rail": (window, 0) for layer in RAIL_LAYERS})
    if own:
        for layer in RAIL_LAYERS:
            near = reach(layer, f"{layer}.vr")
            depths[layer] = depths[f"{layer}.vr"] = (max(window, near), near + rules[layer])
    return depths


def side_class(shapes, side, depths):
    """The class key of a cell's left or right side, and the reasons it is judged pair by pair, if any."""
    width = shapes.width
    key, reasons = [], []
    for layer, (depth, band_depth) in sorted(depths.items()):
        region = shapes.layers[layer]
        if side == "right":
            near = db.Box(width - depth, -BIG, BIG, BIG)
            key.append((layer, _key(region & db.Region(near), db.Trans(db.Vector(-width, 0)))))
            band = db.Box(width - band_depth, -BIG, width - depth, BIG)
            slice_box = db.Box(width - depth - 1, -BIG, width - depth, BIG)
        else:
            near = db.Box(-BIG, -BIG, depth, BIG)
            key.append((layer, _key(region & db.Region(near), db.Trans())))
            band = db.Box(depth, -BIG, band_depth, BIG)
            slice_box = db.Box(depth, -BIG, depth + 1, BIG)
        if band_depth > depth and not _extruded(region, band, slice_box, vertical=True):
            reasons.append(f"{layer} changes within {um(band_depth):.2f} um of the side")
    return tuple(key), reasons


def side_clips(shapes, depths):
    width = shapes.width
    right, left = {}, {}
    for layer, (depth, band_depth) in depths.items():
        inner = max(depth, band_depth)
        right[layer] = db.Box(width - inner, -BIG, BIG, BIG)
        left[layer] = db.Box(-BIG, -BIG, inner, BIG)
    return {"right": right, "left": left}


def _profile(region, width):
    """Boxes that each span the whole width, as (left, right - width, bottom, top), or None."""
    found = []
    for polygon in region.each():
        if not polygon.is_box():
            return None
        box = polygon.bbox()
        if box.left > 0 or box.right < width:
            return None
        found.append((box.left, box.right - width, box.bottom, box.top))
    return tuple(sorted(found))


@dataclass
class Edge:
    """A cell's top or bottom edge for stacking: its clipped layers, classes and what the fast path needs."""
    clips: dict
    parts: dict
    key: tuple
    boxes: list
    simple: bool


def stack_depths(cells, rules, own, row):
    """Depth of each layer's band below a shared rail, in nm. A shape deeper than this can't change a junction:
    the other cell reaches past the rail by at most its reach, nwell and (with virtual rails) li1 and met1 are
    judged by spacing, so they need reach plus spacing, and implants and diffusion are judged by overlap only."""
    reach = {}
    for layer in ("nwell",) + OVERLAP_LAYERS + RAIL_LAYERS:
        reach[layer] = max(max(cell.reach(layer)[2:]) for cell in cells)
    overlap = max(reach[layer] for layer in OVERLAP_LAYERS)
    depths = {"nwell": rules["nwell"] + reach["nwell"]}
    depths.update({layer: overlap for layer in OVERLAP_LAYERS})
    depths.update({f"{layer}.rail": nm(row["rails"][layer]["width"]) for layer in RAIL_LAYERS})
    if own:
        for layer in RAIL_LAYERS:
            depths[layer] = depths[f"{layer}.vr"] = rules[layer] + reach[layer]
    return depths


def stack_edge(shapes, edge, depths, row):
    height = nm(row["row"]["height"])
    clips = {}
    for layer, depth in depths.items():
        clips[layer] = db.Box(-BIG, height - depth, BIG, BIG) if edge == "VPWR" else db.Box(-BIG, -BIG, BIG, depth)

    parts = {}
    for layer, box in sorted(clips.items()):
        parts[layer] = shapes.layers[layer] & db.Region(box)
    key = []
    simple = not shapes.virtual
    for layer, region in sorted(parts.items()):
        profile = _profile(region, shapes.width)
        key.append((layer, ("across", profile) if profile is not None else (shapes.name, _key(region, db.Trans()))))

    # the fast path needs whole rails, boxes only and diffusion inside its own implant
    for layer in RAIL_LAYERS:
        half = nm(row["rails"][layer]["width"]) // 2
        rail_y = nm(row["rails"][layer]["vpwr_y" if edge == "VPWR" else "vgnd_y"])
        strip = db.Region(db.Box(0, rail_y - half, shapes.width, rail_y + half))
        if not (strip - parts[f"{layer}.rail"]).is_empty():
            simple = False
    boxes = []
    for layer in OVERLAP_LAYERS:
        for polygon in parts[layer].decompose_trapezoids_to_region().each():
            if not polygon.is_box():
                simple = False
            boxes.append((layer, polygon.bbox()))
    for layer in DIFFUSIONS:
        for kind, implant in (("n", "nsdm"), ("p", "psdm")):
            if not (parts[f"{layer}.{kind}"] - parts[implant]).is_empty():
                simple = False
    return Edge(clips, parts, tuple(key), boxes, simple)


# the work shared by the processes

class _Work:
    def __init__(self, row, rules, shapes, clips, edges, own):
        self.row = row
        self.rules = rules
        self.shapes = shapes
        self.clips = clips
        self.edges = edges
        self.own = own
        self.height = nm(row["row"]["height"])
        self.site = nm(row["row"]["site_width"])
        self.window = nm(CLASS_DEPTH)


_WORK = None


def side_frames(work, first, arrangement):
    width = work.shapes[first].width
    if arrangement == "N":
        return db.Trans(), db.Trans(db.Vector(width, 0))
    return db.Trans(db.Trans.M0, db.Vector(0, work.height)), db.Trans(db.Trans.M0, db.Vector(width, work.height))


def stack_frames(work, edge, offset):
    shift = offset * work.site
    if edge == "VPWR":
        return db.Trans(), db.Trans(db.Trans.M0, db.Vector(shift, 2 * work.height))
    return db.Trans(), db.Trans(db.Trans.M0, db.Vector(shift, 0))


def side_junction(work, first, second, arrangement):
    left, right = work.shapes[first], work.shapes[second]
    frame_first, frame_second = side_frames(work, first, arrangement)
    one = Side(first, left.layers, frame_first, work.clips[first]["right"])
    other = Side(second, right.layers, frame_second, work.clips[second]["left"])
    strips = []
    for layer in RAIL_LAYERS:
        half = nm(work.row["rails"][layer]["width"]) // 2
        for rail in ("vgnd", "vpwr"):
            y = nm(work.row["rails"][layer][f"{rail}_y"])
            if arrangement == "FS":
                y = work.height - y
            strips.append((layer, rail.upper(), db.Box(left.width - work.window, y - half,
                                                       left.width + work.window, y + half)))
    return judge(one, other, strips, work.rules, left.virtual or right.virtual)


def stack_junction(work, first, second, edge, offset, nwell_only=False):
    lower, upper = work.shapes[first], work.shapes[second]
    frame_first, frame_second = stack_frames(work, edge, offset)
    clips_first = work.edges[first][edge].clips
    clips_second = work.edges[second][edge].clips
    layers_first = {layer: lower.layers[layer] for layer in clips_first}
    layers_second = {layer: upper.layers[layer] for layer in clips_second}
    if nwell_only:
        layers_first = {"nwell": layers_first["nwell"]}
        layers_second = {"nwell": layers_second["nwell"]}
    one = Side(first, layers_first, frame_first, clips_first)
    other = Side(second, layers_second, frame_second, clips_second)
    strips = []
    if not nwell_only:
        shift = offset * work.site
        low, high = max(0, shift), min(lower.width, shift + upper.width)
        for layer in RAIL_LAYERS:
            half = nm(work.row["rails"][layer]["width"]) // 2
            y = nm(work.row["rails"][layer]["vpwr_y" if edge == "VPWR" else "vgnd_y"])
            strips.append((layer, edge, db.Box(low, y - half, high, y + half)))
    return judge(one, other, strips, work.rules, (lower.virtual or upper.virtual) and not nwell_only)


def nwell_junction(work, task):
    """The nwell part of a stacked junction. A member is ("cell", name, sites) or ("across", profile, sites),
    a stand-in drawn from the profile of a band that runs across the whole cell."""
    _, edge, first, second, offset = task
    regions = []
    for kind, what, sites in (first, second):
        if kind == "cell":
            regions.append(work.edges[what][edge].parts["nwell"])
        else:
            drawn = db.Region()
            for left, right, bottom, top in what:
                drawn.insert(db.Box(left, bottom, sites * work.site + right, top))
            regions.append(drawn)
    frame_first, frame_second = stack_frames(work, edge, offset)
    one = Side("A", {"nwell": regions[0]}, frame_first)
    other = Side("B", {"nwell": regions[1]}, frame_second)
    return bool(judge(one, other, [], work.rules, False))


def _do(task):
    kind = task[0]
    if kind == "side":
        _, first, second, arrangement = task
        return side_junction(_WORK, first, second, arrangement)
    if kind == "stack":
        _, first, second, edge, offset = task
        return stack_junction(_WORK, first, second, edge, offset)
    return nwell_junction(_WORK, task)


_TASKS = ()
_JOBS = 1


def _share(index):
    return [(position, _do(_TASKS[position])) for position in range(index, len(_TASKS), _JOBS)]


def run_tasks(work, tasks, jobs):
    """Results of the tasks in their order. Process i of n takes tasks i, i + n, i + 2n and so on, and the task
    list reaches the processes through fork, so only results travel back."""
    global _WORK, _TASKS, _JOBS
    if not tasks:
        return []
    jobs = max(1, min(jobs, len(tasks)))
    _WORK, _TASKS, _JOBS = work, tasks, jobs
    try:
        if jobs == 1:
            return [_do(task) for task in tasks]
        results = [None] * len(tasks)
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            for part in pool.imap_unordered(_share, range(jobs)):
                for position, result in part:
                    results[position] = result
        return results
    finally:
        _WORK, _TASKS, _JOBS = None, (), 1


# offsets

def offsets(first_sites, second_sites):
    """Site offsets of the upper or lower cell at which the two outlines overlap in x."""
    return range(-(second_sites - 1), first_sites)


def clashing_offsets(work, first, second, edge):
    """Offsets at which an implant or diffusion of one cell overlaps a clashing layer of the other. Box p of the
    lower cell and box q of the upper one, shifted by t, overlap where p.left - q.right < t < p.right - q.left
    and their spans in y overlap, so every offset is found without building the junction."""
    flip = stack_frames(work, edge, 0)[1]
    lower = work.edges[first][edge].boxes
    upper = [(layer, flip * box) for layer, box in work.edges[second][edge].boxes]
    valid = offsets(work.shapes[first].sites, work.shapes[second].sites)
    found = set()
    for layer_lower, p in lower:
        for layer_upper, q in upper:
            if (layer_lower, layer_upper) not in CLASHES and (layer_upper, layer_lower) not in CLASHES:
                continue
            if max(p.bottom, q.bottom) >= min(p.top, q.top):
                continue
            low = math.floor((p.left - q.right) / work.site) + 1
            high = math.ceil((p.right - q.left) / work.site) - 1
            found.update(range(max(low, valid.start), min(high, valid.stop - 1) + 1))
    return found


def canonical(first, second, offset, longest):
    """A stand-in for an nwell junction. Between consecutive cell ends, a stretch that lies inside no member
    given as a cell holds only bands that run straight across it, so it is cut to longest sites when it is
    longer. The middle of such a stretch is further than the nwell spacing from both of its ends and can't
    change a marker."""
    ends = sorted({0, first[2], offset, offset + second[2]})
    spans = [(0, first[2]) if first[0] == "cell" else None,
             (offset, offset + second[2]) if second[0] == "cell" else None]
    moved = {ends[0]: 0}
    for before, after in zip(ends, ends[1:]):
        fixed = any(span and span[0] <= before and after <= span[1] for span in spans)
        moved[after] = moved[before] + (after - before if fixed else min(after - before, longest))
    first = (first[0], first[1], moved[first[2]] - moved[0])
    second = (second[0], second[1], moved[offset + second[2]] - moved[offset])
    return first, second, moved[offset] - moved[0]


# the run

def _read_cells(source, partners):
    """CellShapes of every cell, and the reason for each of ours that can't be read as a row cell."""
    shapes, broken = {}, {}
    for name in source.cells:
        layout = inputs.layout(source.gds[name])
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{source.gds[name]}: no cell {name}")
        virtual = None
        if source.own:
            entry = source.entries.get(name)
            if not entry or "virtual_rails" not in entry:
                raise CheckError(f"the manifest gives no virtual_rails for {name}")
            virtual = list(entry["virtual_rails"])
        try:
            shapes[name] = CellShapes(name, layout, cell, source.row, virtual)
        except CheckError as error:
            broken[name] = str(error)
    if partners:
        path = inputs.kit_gds(source.row, source.template_path)
        layout = inputs.layout(path)
        for name in partners:
            cell = layout.cell(name)
            if cell is None:
                raise CheckError(f"{path}: no cell {name}")
            shapes[name] = CellShapes(name, layout, cell, source.row)
    return shapes, broken


def _names(keys, prefix):
    """Class names in order of first appearance: R1, R2, ..."""
    found = {}
    for key in keys:
        if key not in found:
            found[key] = f"{prefix}{len(found) + 1}"
    return found


@dataclass
class _Failure:
    first: str
    second: str
    arrangement: str
    group: tuple
    findings: list = None


def _place_in(finding, frame, note_prefix=""):
    kind, box, note = finding
    box = frame.inverted() * box
    return Place(um(box.left), um(box.bottom), um(box.right), um(box.top), f"{note_prefix}{note}")


def _pair_place_text(finding):
    kind, box, note = finding
    return f"({um(box.left):.3f}, {um(box.bottom):.3f}) to ({um(box.right):.3f}, {um(box.top):.3f}) {note}"


def run(source, jobs=None):
    started = time.monotonic()
    row = source.row
    rules = spacing(row)
    jobs = max(1, jobs or run_module.free_cores())
    partners = partner_cells(row) if source.own else []
    shapes, broken = _read_cells(source, partners)
    names = [name for name in list(source.cells) + partners if name in shapes]
    pairs = [pair for pair in (ordered_pairs(source, partners) if source.own else
                               [(a, b) for a in source.cells for b in source.cells])
             if pair[0] in shapes and pair[1] in shapes]
    counts = {"ordered pairs": len(pairs)}

    # side classes
    depths = side_depths([shapes[name] for name in names], rules, source.own)
    side_keys, alone, clips = {}, {}, {}
    for name in names:
        for side in ("left", "right"):
            key, reasons = side_class(shapes[name], side, depths)
            side_keys[name, side] = ("alone", name) if reasons else key
            if reasons:
                alone[name, side] = reasons
        clips[name] = side_clips(shapes[name], depths)
    right_names = _names([side_keys[name, "right"] for name in names], "R")
    left_names = _names([side_keys[name, "left"] for name in names], "L")
    for side in ("left", "right"):
        counts[f"{side} classes"] = len({side_keys[name, side] for name in names if (name, side) not in alone})
        counts[f"{side} sides judged alone"] = sum(1 for name in names if (name, side) in alone)

    # stacked classes
    sited = [name for name in names if shapes[name].sites]
    stack_depth = stack_depths([shapes[name] for name in names], rules, source.own, row)
    edges = {name: {edge: stack_edge(shapes[name], edge, stack_depth, row) for edge in STACKS} for name in sited}
    stack_names = {edge: _names([edges[name][edge].key for name in sited], "T" if edge == "VPWR" else "B")
                   for edge in STACKS}
    counts["top classes"] = len(stack_names["VPWR"])
    counts["bottom classes"] = len(stack_names["VGND"])
    work = _Work(row, rules, shapes, clips, edges, source.own)

    # side by side, one junction a class pair
    side_groups = {}
    for first, second in pairs:
        group = (side_keys[first, "right"], side_keys[second, "left"])
        side_groups.setdefault(group, []).append((first, second))
    side_tasks = [("side", members[0][0], members[0][1], arrangement)
                  for members in side_groups.values() for arrangement in SIDE_ARRANGEMENTS]
    counts["class pairs N"] = counts["class pairs FS"] = len(side_groups)
    one_by_one = sum(len(members) for group, members in side_groups.items()
                     if group[0][0] == "alone" or group[1][0] == "alone")

    # stacked: the fast path for pairs without virtual rails, the junctions themselves otherwise
    longest = math.floor(2 * depths["nwell"][1] / work.site) + 2
    unsited = {}
    stack_tasks, nwell_tasks = [], {}
    plans = []
    signatures = {}
    for name in edges:
        for edge in STACKS:
            profile = _profile(edges[name][edge].parts["nwell"], shapes[name].width)
            member = ("across", profile, shapes[name].sites) if profile is not None \
                else ("cell", name, shapes[name].sites)
            boxes = tuple((layer, (box.left, box.bottom, box.right, box.top))
                          for layer, box in edges[name][edge].boxes)
            signatures[name, edge] = (member, boxes)
    fast = {}
    for first, second in pairs:
        if first not in edges or second not in edges:
            for name, other in ((first, second), (second, first)):
                if name not in edges:
                    unsited.setdefault(name, set()).add(other)
                    unsited.setdefault(other, set()).add(name)
            continue
        for edge in STACKS:
            if not (edges[first][edge].simple and edges[second][edge].simple):
                plans.append(("junctions", first, second, edge, None))
                stack_tasks += [("stack", first, second, edge, offset)
                                for offset in offsets(shapes[first].sites, shapes[second].sites)]
                one_by_one += 1
                continue
            signature = (edge, signatures[first, edge], signatures[second, edge])
            if signature not in fast:
                members = (signatures[first, edge][0], signatures[second, edge][0])
                stand_ins = []
                for offset in offsets(shapes[first].sites, shapes[second].sites):
                    one, other, moved = canonical(members[0], members[1], offset, longest)
                    task = ("nwell", edge, one, other, moved)
                    nwell_tasks.setdefault(task, len(nwell_tasks))
                    stand_ins.append((offset, task))
                fast[signature] = (clashing_offsets(work, first, second, edge), stand_ins)
            plans.append(("fast", first, second, edge, signature))
    counts["class pairs VPWR"] = len({(edges[a]["VPWR"].key, edges[b]["VPWR"].key) for a, b in pairs
                                      if a in edges and b in edges})
    counts["class pairs VGND"] = len({(edges[a]["VGND"].key, edges[b]["VGND"].key) for a, b in pairs
                                      if a in edges and b in edges})

    # first round: class pairs side by side, stacked junctions, and nwell stand-ins
    nwell_list = sorted(nwell_tasks, key=nwell_tasks.get)
    tasks = side_tasks + stack_tasks + nwell_list
    results = run_tasks(work, tasks, jobs)
    built = len(tasks)
    side_results = dict(zip(side_tasks, results[:len(side_tasks)]))
    stack_results = dict(zip(stack_tasks, results[len(side_tasks):len(side_tasks) + len(stack_tasks)]))
    nwell_results = dict(zip(nwell_list, results[len(side_tasks) + len(stack_tasks):]))

    failures = []
    for group, members in side_groups.items():
        for arrangement in SIDE_ARRANGEMENTS:
            found = side_results[("side", members[0][0], members[0][1], arrangement)]
            if found:
                for first, second in members:
                    failures.append(_Failure(first, second, arrangement, ("side", group, arrangement),
                                             found if (first, second) == members[0] else None))
    failing_offsets = {signature: sorted(offset for offset, task in stand_ins
                                         if offset in clashing or nwell_results[task])
                       for signature, (clashing, stand_ins) in fast.items()}
    counts["distinct stacked edges"] = len(fast)
    stacked = []
    for kind, first, second, edge, extra in plans:
        if kind == "junctions":
            for offset in offsets(shapes[first].sites, shapes[second].sites):
                found = stack_results[("stack", first, second, edge, offset)]
                if found:
                    stacked.append((first, second, edge, offset, found))
        else:
            for offset in failing_offsets[extra]:
                stacked.append((first, second, edge, offset, None))

    # second round: the junctions of failing stacked pairs found by the fast path, one a group
    places_wanted = []
    groups_seen = {}
    for first, second, edge, offset, found in stacked:
        group = ("stack", edges[first][edge].key, edges[second][edge].key, edge, offset)
        failures.append(_Failure(first, second, f"stacked {edge} offset {offset} sites", group, found))
        if found is None and group not in groups_seen:
            groups_seen[group] = len(failures) - 1
            places_wanted.append(("stack", first, second, edge, offset))
    # every failing cell also gets the places of one junction of its own
    placed = {name for failure in failures if failure.findings is not None
              for name in (failure.first, failure.second)}
    wanted_at = {index: task for task, index in zip(places_wanted, groups_seen.values())}
    for index, failure in enumerate(failures):
        if failure.group[0] != "stack" or failure.findings is not None or index in wanted_at:
            continue
        if failure.first not in placed or failure.second not in placed:
            offset = int(failure.arrangement.split()[3])
            wanted_at[index] = ("stack", failure.first, failure.second, failure.group[3], offset)
            placed.update((failure.first, failure.second))
    places_wanted = list(wanted_at.values())
    results = run_tasks(work, places_wanted, jobs)
    built += len(places_wanted)
    for index, found in zip(wanted_at, results):
        # the fast path and the junction disagreeing is a fault of the rule, so it fails
        failures[index].findings = found or [("fast path", db.Box(), "the junction shows no finding where the "
                                              "class-wide search found one")]
    counts["pairs judged one by one"] = one_by_one
    counts["junctions built"] = built

    verdicts, rows, failing_pairs = _assemble(source, pairs, broken, unsited, failures, right_names, left_names,
                                              stack_names, edges, work)
    counts.update({"failing class pairs": len(rows), "failing ordered pairs": len(failing_pairs)})
    return Outcome(verdicts, rows, counts, time.monotonic() - started, failing_pairs)


def _assemble(source, pairs, broken, unsited, failures, right_names, left_names, stack_names, edges, work):
    by_cell = {name: [] for name in source.cells}
    groups = {}
    failing_pairs = set()
    for failure in failures:
        groups.setdefault(failure.group, []).append(failure)
        failing_pairs.add((failure.first, failure.second, failure.arrangement))
        for name in {failure.first, failure.second}:
            if name in by_cell:
                by_cell[name].append(failure)

    def class_pair(group):
        if group[0] == "side":
            right, left = group[1]
            return f"{right_names[right]}/{left_names[left]}"
        _, first, second, edge, _ = group
        return f"{stack_names[edge][first]}/{stack_names[edge][second]}"

    # rows, one a failing class pair
    rows = []
    leaders = {}
    for group, members in groups.items():
        leader = next(member for member in members if member.findings is not None)
        leaders[group] = leader
        places = "; ".join(_pair_place_text(finding) for finding in leader.findings[:MOST_PLACES])
        rows.append(f"{leader.first} + {leader.second}, {leader.arrangement}, class pair {class_pair(group)}, "
                    f"{len(members)} ordered pairs: {places}")

    partners_of = {name: set() for name in source.cells}
    for first, second in pairs:
        for name, other in ((first, second), (second, first)):
            if name in partners_of:
                partners_of[name].add(other)

    verdicts = {}
    for name in source.cells:
        if name in broken:
            verdicts[name] = Verdict(RULE, NOT_RUN, reason=broken[name])
            continue
        places, lines = [], []
        seen = {}
        for failure in by_cell[name]:
            role = "left" if failure.first == name else "right"
            if failure.group[0] == "stack":
                role = "lower" if failure.first == name else "upper"
            seen.setdefault((failure.group, role), []).append(failure)
            if failure.findings is None and not failure.group[0] == "side":
                continue
            leader = leaders[failure.group]
            if failure.group[0] == "side":
                first_frame, second_frame = side_frames(work, leader.first, failure.arrangement)
                shift = db.Trans(db.Vector(work.shapes[failure.first].width - work.shapes[leader.first].width, 0))
                frame = first_frame * shift.inverted() if role == "left" else second_frame
                findings = leader.findings
            else:
                first_frame, second_frame = stack_frames(work, failure.group[3], failure.group[4])
                frame = first_frame if role == "lower" else second_frame
                findings = failure.findings
            other = failure.second if role in ("left", "lower") else failure.first
            for finding in findings:
                if len(places) < MOST_CELL_PLACES:
                    places.append(_place_in(finding, frame, f"{failure.arrangement} with {other}: "))
        lines.append(f"paired with {len(partners_of[name])} cells both ways round, side by side in N and FS and "
                     f"stacked across VPWR and VGND at every site offset")
        for (group, role), members in seen.items():
            kinds = sorted({finding[0] for finding in leaders[group].findings})
            others = sorted({member.second if role in ("left", "lower") else member.first for member in members})
            lines.append(f"{members[0].arrangement} as the {role} cell, class pair {class_pair(group)}, with "
                         f"{len(others)} cells ({others[0]} first): {', '.join(kinds)}")
        missing = sorted(other for other in unsited.get(name, ()) if other not in edges)
        reasons = []
        if work.shapes[name].unlabelled:
            reasons.append(f"the GDS labels no li1 or met1 of the virtual rails "
                           f"{', '.join(work.shapes[name].unlabelled)}, so they can't be judged")
        reason = ""
        if name in unsited:
            if name not in edges:
                reason = "its width is not a whole number of sites, so its stacked pairs have no offsets"
            else:
                reason = (f"its stacked pairs with {', '.join(missing)} were not run, because "
                          f"{'that cell is' if len(missing) == 1 else 'those cells are'} not a whole number of sites")
        reason = "; ".join([reason] * bool(reason) + reasons)
        if places:
            verdict = Verdict(RULE, FAIL, places, reason, lines, count=sum(len(members) for members in seen.values()))
        elif reason:
            verdict = Verdict(RULE, NOT_RUN, reason=reason, lines=lines)
        else:
            verdict = Verdict(RULE, PASS, lines=lines)
        verdicts[name] = verdict
    return verdicts, rows, failing_pairs
