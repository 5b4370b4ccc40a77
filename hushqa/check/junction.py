"""The shapes of one cell near its sides and rails, and the checks of one junction of two cells."""

import klayout.db as db

from . import CheckError
from .geometry import nm, um

# far enough to stand for "no limit" in a clip box, in nm
BIG = 10 ** 8

# places kept from one junction
MOST_PLACES = 20

IMPLANTS = ("nsdm", "psdm")
DIFFUSIONS = ("diff", "tap")
RAIL_LAYERS = ("met1", "li1")


def _drawn(row):
    return [name for name in row["layers"] if not name.endswith(".label")]


def _read(layout, cell, row, name):
    number, datatype = row["layers"][name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    return found.merged()


def _labels(layout, cell, row, name):
    number, datatype = row["layers"][name]
    index = layout.find_layer(number, datatype)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            found.append((shape.text.string, shapes.trans() * db.Point(shape.text.x, shape.text.y)))
        shapes.next()
    return found


def _holding(region, points):
    marks = db.Region()
    for point in points:
        marks.insert(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    return region.interacting(marks)


class CellShapes:
    """A cell's layers in nm with its outline's lower left corner at the origin. Diffusion is split by the
    implant that covers it alone (diff.n, diff.p, and diff.x for none or both), and the virtual rails are the
    li1 and met1 of the nets that the manifest names."""

    def __init__(self, name, layout, cell, row, virtual_rails=None):
        self.name = name
        outline = _read(layout, cell, row, row["outline"]["layer"])
        if outline.count() != 1 or not outline[0].is_box():
            raise CheckError(f"{name}: the GDS holds no single {row['outline']['layer']} box")
        box = outline.bbox()
        self.width = box.width()
        self.height = box.height()
        site = nm(row["row"]["site_width"])
        self.sites = self.width // site if self.width % site == 0 else None
        shift = db.Trans(db.Vector(-box.left, -box.bottom))

        self.layers = {}
        for layer in _drawn(row):
            self.layers[layer] = _read(layout, cell, row, layer).transformed(shift)
        for layer in DIFFUSIONS:
            shapes = self.layers[layer]
            n_covered = shapes.interacting(self.layers["nsdm"])
            p_covered = shapes.interacting(self.layers["psdm"])
            self.layers[f"{layer}.n"] = n_covered - p_covered
            self.layers[f"{layer}.p"] = p_covered - n_covered
            self.layers[f"{layer}.x"] = shapes - self.layers[f"{layer}.n"] - self.layers[f"{layer}.p"]

        for layer in RAIL_LAYERS:
            strips = db.Region()
            half = nm(row["rails"][layer]["width"]) // 2
            for rail in ("vgnd_y", "vpwr_y"):
                y = nm(row["rails"][layer][rail])
                strips.insert(db.Box(-BIG, y - half, BIG, y + half))
            self.layers[f"{layer}.rail"] = self.layers[layer] & strips

        self.virtual = virtual_rails is not None
        names = set(virtual_rails or ())
        rails = {}
        found = set()
        for layer in RAIL_LAYERS:
            points = []
            for text, point in _labels(layout, cell, row, f"{layer}.label"):
                if text in names:
                    points.append(shift * point)
                    found.add(text)
            rails[layer] = _holding(self.layers[layer], points)
        self.unlabelled = sorted(names - found)

        # a net's li1 and met1 meet through mcon; each round adds a polygon or stops
        mcon = self.layers["mcon"]
        while True:
            grown = {"met1": self.layers["met1"].interacting(mcon.interacting(rails["li1"])) + rails["met1"]}
            grown["li1"] = self.layers["li1"].interacting(mcon.interacting(grown["met1"])) + rails["li1"]
            grown = {layer: shapes.merged() for layer, shapes in grown.items()}
            if all(grown[layer].count() == rails[layer].count() for layer in RAIL_LAYERS):
                break
            rails = grown
        for layer in RAIL_LAYERS:
            self.layers[f"{layer}.vr"] = rails[layer]

    def reach(self, layer):
        """How far a layer reaches past the outline: (left, right, bottom, top) in nm, never below 0."""
        shapes = self.layers[layer]
        if shapes.is_empty():
            return (0, 0, 0, 0)
        box = shapes.bbox()
        return (max(0, -box.left), max(0, box.right - self.width), max(0, -box.bottom),
                max(0, box.top - self.height))


class Side:
    """One cell's part in a junction: its clipped layers, placed in the frame of the pair."""

    def __init__(self, name, layers, frame, clip_boxes=None):
        self.name = name
        self.frame = frame
        self.layers = {}
        for layer, shapes in layers.items():
            if clip_boxes is not None:
                if layer not in clip_boxes:
                    continue
                shapes = shapes & db.Region(clip_boxes[layer])
            self.layers[layer] = shapes.transformed(frame)

    def __getitem__(self, layer):
        return self.layers.get(layer, db.Region())


def _boxes(region):
    return [polygon.bbox() for polygon in region.each()]


def _markers(nwell, spacing):
    return nwell.space_check(spacing).polygons(1)


def judge(first, second, strips, spacing, virtual):
    """Findings of one junction as (kind, Box in nm in the pair frame, note). strips are the rail boxes that the
    pair must cover, as (layer, rail name, Box)."""
    findings = []

    # rails
    for layer, rail, strip in strips:
        gap = db.Region(strip) - first[f"{layer}.rail"] - second[f"{layer}.rail"]
        for box in _boxes(gap.merged()):
            findings.append(("rail gap", box, f"gap in the {layer} {rail} rail"))

    # nwell closed by the pair
    joined = (first["nwell"] + second["nwell"]).merged()
    own = (_markers(first["nwell"], spacing["nwell"]) + _markers(second["nwell"], spacing["nwell"])).sized(3)
    new = (_markers(joined, spacing["nwell"]) - own).merged()
    for box in _boxes(new):
        findings.append(("nwell", box, f"nwell gap or notch under {um(spacing['nwell']):.2f} um closed by the pair"))

    for one, other in ((first, second), (second, first)):
        # implants
        for box in _boxes((one["nsdm"] & other["psdm"]).merged()):
            findings.append(("implant overlap", box, f"nsdm of {one.name} over psdm of {other.name}"))

        # diffusion and its own implant
        for layer in DIFFUSIONS:
            for kind, own_implant, wrong in (("n", "nsdm", "psdm"), ("p", "psdm", "nsdm")):
                shapes = one[f"{layer}.{kind}"]
                for box in _boxes((shapes & other[wrong]).merged()):
                    findings.append(("diffusion in the other implant", box,
                                     f"{layer} of {one.name} under {wrong} of {other.name}"))
                outside = (shapes - one[own_implant] - other[own_implant]).merged()
                for box in _boxes(outside):
                    findings.append(("diffusion outside its implant", box,
                                     f"{layer} of {one.name} outside {own_implant} beside {other.name}"))

        # virtual rails
        if virtual:
            for layer in RAIL_LAYERS:
                rails = one[f"{layer}.vr"]
                if rails.is_empty():
                    continue
                near = rails.interacting(other[layer])
                touched = _boxes((near & other[layer]).merged()) or _boxes(near)
                close = rails.separation_check(other[layer], spacing[layer]).polygons(1)
                for box in touched + _boxes(close.merged()):
                    findings.append(("virtual rail", box,
                                     f"virtual rail of {one.name} on {layer} within {um(spacing[layer]):.2f} um "
                                     f"of {other.name}'s {layer}"))

    return sorted(set(findings), key=lambda finding: (finding[0], finding[1].left, finding[1].bottom,
                                                       finding[1].right, finding[1].top, finding[2]))
