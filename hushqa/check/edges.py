"""The edges rule: each side of a cell, in N and FS, shows what a neighbour relies on."""

import math

import klayout.db as db

from . import CheckError, failed, not_run, passed
from .geometry import nm, place, region, um

RULE = "edges"

# Places listed in one verdict; every finding is still counted.
MOST_PLACES = 50

SIDES = ("left", "right")
ORIENTATIONS = ("N", "FS")
PROFILES = ("logic", "fill", "tap")
IMPLANTS = ("nsdm", "psdm")
RAILS = ("met1", "li1")

# template layers judged under each [spacing] key, in the order of the report
LAYERS = {
    "nwell": ("nwell",),
    "nsdm": ("nsdm",),
    "psdm": ("psdm",),
    "npc": ("npc",),
    "met1": ("met1",),
    "li1": ("li1",),
    "difftap": ("diff", "tap"),
    "poly": ("poly",),
    "licon1": ("licon1",),
    "mcon": ("mcon",),
    "lvtn": ("lvtn",),
    "hvtp": ("hvtp",),
}

# Implants and npc are drawn up to the side, where they merge with the neighbour's, so a piece that touches
# the side is part of the edge. The implants are held to the kit's profiles, and npc to nothing more, because
# the deck's npc.2 has npc closer than its spacing merged.
ABUTTING = ("nsdm", "psdm", "npc")

# far beyond any cell, in nm
FAR = 10_000_000


def _frame(row, orientation):
    """The template at a side, in nm, mirrored about the middle of the row for FS."""
    height = nm(row["row"]["height"])

    def y(value):
        return height - nm(value) if orientation == "FS" else nm(value)

    def span(low, high):
        return tuple(sorted((y(low), y(high))))

    rails = {}
    for layer in RAILS:
        table = row["rails"][layer]
        half = nm(table["width"]) / 2
        rails[layer] = [(net, math.floor(y(table[key]) - half), math.ceil(y(table[key]) + half))
                        for net, key in (("VGND", "vgnd_y"), ("VPWR", "vpwr_y"))]
    profiles = {kind: {implant: sorted(span(*pair) for pair in row["edges"][kind][implant]) for implant in IMPLANTS}
                for kind in PROFILES}
    return {"height": height, "rails": rails, "nwell": span(row["nwell"]["bottom"], row["nwell"]["top"]),
            "overhang": nm(row["nwell"]["overhang"]), "profiles": profiles}


def _outline(cell, row):
    name = row["outline"]["layer"]
    found = region(cell, row, name)
    if found.count() != 1 or not found.is_box():
        return None, f"the GDS holds no single {name} box, so the sides of the cell are unknown"
    return found.bbox(), None


def _spans(found, side):
    """The y spans of a region along the line just inside x = side."""
    line = found & db.Region(db.Box(side, -FAR, side + 1, FAR))
    return sorted((piece.bbox().bottom, piece.bbox().top) for piece in line.merged().each())


def _text(spans):
    if not spans:
        return "nothing"
    return ", ".join(f"y {um(low):.3f} to {um(high):.3f}" for low, high in spans)


def _size(box):
    return f"{um(box.width()):.3f} x {um(box.height()):.3f} um"


class _Side:
    """One side of the cell moved to x = side, with the template there."""

    def __init__(self, row, shapes, frame, side):
        self.row = row
        self.shapes = shapes
        self.frame = frame
        self.side = side
        self.findings = []

    def half(self, key):
        return nm(self.row["spacing"][key]) / 2

    def inside(self, key):
        return db.Box(self.side, -FAR, self.side + math.ceil(self.half(key)), FAR)

    def outside(self):
        return db.Box(-FAR, -FAR, self.side, FAR)

    def add(self, box, note):
        self.findings.append((box, note))

    def expected(self, key):
        """The template's shapes at the side, which must be drawn, and the room where the layer may be drawn."""
        reach = self.side + math.ceil(self.half(key))
        if key in RAILS:
            boxes = [(f"{net} rail", db.Box(self.side, low, reach, high))
                     for net, low, high in self.frame["rails"][key]]
            return boxes, db.Region([box for _, box in boxes])
        if key == "nwell":
            bottom, top = self.frame["nwell"]
            boxes = [("band", db.Box(self.side, bottom, reach, top)),
                     ("overhang", db.Box(self.side - self.frame["overhang"], bottom, self.side, top))]
            # an overhang longer than the template's stays within the neighbour's nwell
            return boxes, db.Region([boxes[0][1], db.Box(-FAR, bottom, self.side, top)])
        return [], db.Region()

    def judge(self, key):
        shapes = self.shapes[key]
        spacing = self.row["spacing"][key]
        half = self.half(key)
        near = shapes & db.Region([self.inside(key), self.outside()])

        required, room = self.expected(key)
        for what, box in required:
            for piece in (db.Region(box) - shapes).merged().each():
                if what == "overhang":
                    note = (f"nwell lacks {_size(piece.bbox())} of the template's {self.row['nwell']['overhang']} um "
                            "overhang beyond the side")
                elif what == "band":
                    note = (f"nwell lacks {_size(piece.bbox())} of the template's well within {um(half):.3f} um "
                            "of the side")
                else:
                    note = (f"{key} {what} lacks {_size(piece.bbox())} of its {self.row['rails'][key]['width']} um "
                            f"width within {um(half):.3f} um of the side")
                self.add(piece.bbox(), note)

        if key in ABUTTING:
            for piece in (near & db.Region(self.outside())).merged().each():
                box = piece.bbox()
                self.add(box, f"{key} reaches {um(self.side - box.left):.3f} um past the side, over the neighbour")
            for piece in (near & db.Region(self.inside(key))).merged().each():
                box = piece.bbox()
                if box.left > self.side:
                    self.add(box, f"{key} stops {um(box.left - self.side):.3f} um short of the side, within "
                                  f"{um(half):.3f} um, and leaves a gap to the neighbour")
            return

        other = {"met1": " other than the rails", "li1": " other than the rails",
                 "nwell": " outside the template's well"}.get(key, "")
        for piece in (near - room).merged().each():
            box = piece.bbox()
            if box.left < self.side:
                self.add(box, f"{key}{other} reaches {um(self.side - box.left):.3f} um past the side")
            else:
                self.add(box, f"{key}{other} lies {um(box.left - self.side):.3f} um from the side, within half of "
                              f"its {spacing} um spacing ({um(half):.3f} um)")

    def profile(self, orientation):
        """The kit edge that the implants along the side match, or None with a finding."""
        found = {implant: _spans(self.shapes[implant], self.side) for implant in IMPLANTS}
        for kind in PROFILES:
            if all(found[implant] == self.frame["profiles"][kind][implant] for implant in IMPLANTS):
                return kind
        ends = [end for spans in found.values() for span in spans for end in span]
        if not ends:
            ends = [end for profile in self.frame["profiles"].values() for spans in profile.values()
                    for span in spans for end in span]
        box = db.Box(self.side, min(ends), self.side + math.ceil(self.half("nsdm")), max(ends))

        # spans in the cell's own y
        height = self.frame["height"]
        if orientation == "FS":
            found = {implant: sorted((height - high, height - low) for low, high in spans)
                     for implant, spans in found.items()}
        self.add(box, f"nsdm at {_text(found['nsdm'])} and psdm at {_text(found['psdm'])} along the side match "
                      f"none of the kit edges ({', '.join(PROFILES)})")
        return None


def check(cell, row):
    for key in LAYERS:
        if key not in row["spacing"]:
            raise CheckError(f"the row template has no spacing.{key}")
    outline, reason = _outline(cell, row)
    if outline is None:
        return not_run(RULE, reason)

    merged = {}
    for key, names in LAYERS.items():
        found = db.Region()
        for name in names:
            found += region(cell, row, name)
        merged[key] = found.merged()

    places = []
    lines = []
    for side in SIDES:
        for orientation in ORIENTATIONS:
            frame = _frame(row, orientation)
            move = db.Trans()
            if side == "right":
                move = db.Trans(db.Trans.M90, db.Vector(outline.left + outline.right, 0)) * move
            if orientation == "FS":
                move = db.Trans(db.Trans.M0, db.Vector(0, frame["height"])) * move
            judged = _Side(row, {key: found.transformed(move) for key, found in merged.items()}, frame, outline.left)
            for key in LAYERS:
                judged.judge(key)
            kind = judged.profile(orientation)
            lines.append(f"{side} {orientation}: {kind or 'no'} kit edge")
            back = move.inverted()
            for box, note in judged.findings:
                places.append(place(box.transformed(back), f"{side} {orientation}: {note}"))

    if not places:
        return passed(RULE, lines)
    if len(places) > MOST_PLACES:
        lines.append(f"places: the first {MOST_PLACES} of {len(places)} findings are listed")
    verdict = failed(RULE, places[:MOST_PLACES], lines)
    verdict.count = len(places)
    return verdict
