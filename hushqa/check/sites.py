"""The sites rule: width a whole number of sites within the widest cell, and the row's height, in GDS and LEF."""

import klayout.db as db

from hushqa.template import TOLERANCE, check_height, check_width

from . import NOT_RUN, Place, Verdict, failed, passed
from .geometry import layer_index

RULE = "sites"


def _sites(row, width):
    sites = width / row["row"]["site_width"]
    if abs(sites - round(sites)) * row["row"]["site_width"] <= TOLERANCE:
        return f"{round(sites)} sites"
    return f"{sites:.3f} sites"


def _outline(cell, row):
    """The areaid.sc box in um, or the reason why there is not exactly one."""
    name = row["outline"]["layer"]
    index = layer_index(cell, row, name)
    boxes = []
    if index is not None:
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                boxes.append(shapes.trans() * shape.polygon)
            shapes.next()
    if len(boxes) != 1:
        return None, f"the GDS holds {len(boxes)} {name} shapes, not one outline"
    if not boxes[0].is_box():
        return None, f"the GDS {name} shape is a polygon of {boxes[0].num_points()} points, not a box"
    box = boxes[0].bbox()
    dbu = cell.layout.dbu
    return db.DBox(*(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))), None


def _judge(row, view, box):
    notes = []
    for finding in (check_width(row, round(box.width(), 6)), check_height(row, round(box.height(), 6))):
        if finding is not None:
            notes.append(f"{view}: {finding.message}")
    return [Place(box.left, box.bottom, box.right, box.top, note) for note in notes]


def check(cell, row):
    places = []
    lines = []
    missing = []

    # GDS outline
    outline, reason = _outline(cell, row)
    if outline is None:
        missing.append(f"GDS: {reason}")
        lines.append(f"GDS: not run, {reason}")
    else:
        places += _judge(row, "GDS outline", outline)
        lines.append(f"GDS: {row['outline']['layer']} outline {outline.width():.3f} by {outline.height():.3f} um, "
                     f"{_sites(row, outline.width())}")

    # LEF SIZE and SITE
    macro = cell.lef
    size = None
    if macro is None:
        missing.append("LEF: the cell has no LEF view")
        lines.append("LEF: not run, the cell has no LEF view")
    elif macro.size is None:
        missing.append(f"LEF: MACRO {macro.name} gives no SIZE")
        lines.append(f"LEF: not run, MACRO {macro.name} gives no SIZE")
    else:
        size = db.DBox(0, 0, *macro.size)
        places += _judge(row, "LEF SIZE", size)
        lines.append(f"LEF: SIZE {size.width():.3f} BY {size.height():.3f}, {_sites(row, size.width())}, "
                     f"SITE {macro.site or '(none)'}")
        if macro.site != row["row"]["site"]:
            named = f"SITE {macro.site}" if macro.site else "no SITE"
            places.append(Place(size.left, size.bottom, size.right, size.top,
                                f"LEF SIZE: the macro names {named}, not the template's site {row['row']['site']}"))

    # GDS against LEF
    if outline is not None and size is not None and abs(outline.width() - size.width()) > TOLERANCE:
        gds_sites, lef_sites = _sites(row, outline.width()), _sites(row, size.width())
        places.append(Place(outline.left, outline.bottom, outline.right, outline.top,
                            f"GDS outline: {gds_sites} wide, while the LEF SIZE is {lef_sites}"))
        places.append(Place(size.left, size.bottom, size.right, size.top,
                            f"LEF SIZE: {lef_sites} wide, while the GDS outline is {gds_sites}"))

    if places:
        return failed(RULE, places, lines)
    if missing:
        return Verdict(RULE, NOT_RUN, reason=" and ".join(missing), lines=lines)
    return passed(RULE, lines)
