"""LEF abstracts derived from a cell's layout and the manifest."""

import pathlib

import klayout.db as db

from hushqa import manifest as manifest_mod
from . import layers, rowcell
from .canvas import DrawError
from .layers import LAYERS

SUPPLY_USE = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}


def _region(layout, cell, name):
    layer = layout.find_layer(*LAYERS[name])
    if layer is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def _labels(layout, cell, name):
    layer = layout.find_layer(*LAYERS[name])
    found = []
    if layer is None:
        return found
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            found.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return found


def _rects(region):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise DrawError(f"a non-rectangular shape {polygon} can't go into the LEF")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left))


def _um(value):
    return f"{value / 1000:.3f}"


def _rect_lines(boxes, indent="        "):
    return [f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in boxes]


def abstract(gds_path, cell_name, entry):
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise DrawError(f"{gds_path}: can't be read ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise DrawError(f"{gds_path}: no cell {cell_name}")
    outline = _region(layout, cell, "areaid.sc").bbox()
    li1 = _region(layout, cell, "li1")
    met1 = _region(layout, cell, "met1")
    mcon = _region(layout, cell, "mcon")

    # a virtual rail is labelled for the kit's rails rule, and is no pin
    internal = set(entry.get("virtual_rails", ()))
    pins = {}
    li_pins = db.Region()
    for text, point in _labels(layout, cell, "li1.label"):
        if text in internal:
            continue
        hit = db.Region([p for p in li1.each() if p.inside(point)])
        if hit.is_empty():
            raise DrawError(f"{gds_path}: label {text} lies on no li1")
        pins.setdefault(text, {}).setdefault("li1", db.Region()).insert(hit)
        li_pins.insert(hit)
    met_pins = db.Region()
    for text, point in _labels(layout, cell, "met1.label"):
        if text in internal:
            continue
        hit = db.Region([p for p in met1.each() if p.inside(point)])
        if hit.is_empty():
            raise DrawError(f"{gds_path}: label {text} lies on no met1")
        pins.setdefault(text, {}).setdefault("met1", db.Region()).insert(hit)
        met_pins.insert(hit)

    expected = set(entry["ports"]) - {"VPB", "VNB"}
    if set(pins) != expected:
        raise DrawError(f"{gds_path}: labelled pins {sorted(pins)} differ from the manifest's {sorted(expected)}")
    obstructions = {"li1": li1 - li_pins, "mcon": mcon, "met1": met1 - met_pins}
    return outline, pins, obstructions


def text(gds_path, cell_name, entry):
    outline, pins, obstructions = abstract(gds_path, cell_name, entry)
    if outline.left != 0 or outline.bottom != 0 or outline.height() != round(rowcell.HEIGHT * 1000):
        raise DrawError(f"{gds_path}: outline {outline} is not a row cell at the origin")
    lines = [
        f"# Written by hushqa draw from the layout of {cell_name}; do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {cell_name} ;",
        f"  SIZE {_um(outline.width())} BY {_um(outline.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {layers.ROW['row']['site']} ;",
    ]
    for name in entry["ports"]:
        if name in ("VPB", "VNB"):
            continue
        shapes = pins[name]
        lines.append(f"  PIN {name}")
        if name in SUPPLY_USE:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[name]} ;", "    SHAPE ABUTMENT ;"]
        elif name in entry["outputs"]:
            lines += ["    DIRECTION OUTPUT TRISTATE ;", "    USE SIGNAL ;"]
        else:
            lines += ["    DIRECTION INPUT ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for layer in ("li1", "met1"):
            if layer in shapes:
                lines.append(f"      LAYER {layer} ;")
                lines += _rect_lines(_rects(shapes[layer]))
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in ("li1", "mcon", "met1"):
        if not obstructions[layer].is_empty():
            lines.append(f"    LAYER {layer} ;")
            lines += _rect_lines(_rects(obstructions[layer]), "      ")
    lines += ["  END", f"END {cell_name}", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds_path, cell_name, lef_path, manifest_path):
    cells = manifest_mod.load(manifest_path).cells
    if cell_name not in cells:
        raise DrawError(f"{manifest_path}: no entry for {cell_name}")
    pathlib.Path(lef_path).write_text(text(gds_path, cell_name, cells[cell_name]))
