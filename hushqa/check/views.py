"""The views rule: LEF, CDL and Liberty against the GDS of a cell."""

import pathlib
from dataclasses import dataclass, field

import klayout.db as db

from . import NOT_RUN, Verdict, failed, passed
from .geometry import labels, nm, place, region

RULE = "views"

# um2; a Liberty area is printed to four decimals or more
AREA_TOLERANCE = 1e-4


@dataclass
class Part:
    name: str
    places: list = field(default_factory=list)
    line: str = ""
    skipped: str = ""


def routing_layers(row):
    """The metal layers that carry pins: those the template gives tracks for."""
    return [name for name in row["tracks"] if name in row["layers"]]


def label_layers(row):
    return [name for name in row["layers"] if name.endswith(".label")]


def _lef_region(shapes):
    found = db.Region()
    for shape in shapes:
        found.insert(shape)
    return found.merged()


def _differences(gds, lef, what):
    """One place for each polygon of the XOR, saying which view has the extra metal."""
    places = []
    for polygon in (lef - gds).each():
        places.append(place(polygon, f"{what}: the LEF has metal here that the GDS lacks"))
    for polygon in (gds - lef).each():
        places.append(place(polygon, f"{what}: the GDS has metal here that the LEF lacks"))
    return sorted(places, key=lambda p: (p.left, p.bottom, p.note))


def _lef_box(macro):
    if macro.size is None:
        return None
    width, height = macro.size
    left, bottom = -macro.origin[0], -macro.origin[1]
    return db.Box(nm(left), nm(bottom), nm(left + width), nm(bottom + height))


def _size_text(macro):
    width, height = macro.size
    return f"SIZE {width:.3f} BY {height:.3f} at ORIGIN {macro.origin[0]:.3f} {macro.origin[1]:.3f}"


def outline(cell, row):
    """The GDS outline box, or None with the reason."""
    layer = row["outline"]["layer"]
    polygons = list(region(cell, row, layer).each())
    if len(polygons) != 1:
        return None, f"the GDS holds {len(polygons)} {layer} shapes after merging, not a single box"
    if not polygons[0].is_box():
        return None, f"the GDS {layer} shape is not a box"
    return polygons[0].bbox(), ""


def _outline_part(cell, row, box, reason):
    part = Part("outline")
    layer = row["outline"]["layer"]
    if box is None:
        part.skipped = reason
        return part
    lef_box = _lef_box(cell.lef)
    if lef_box is None:
        part.places.append(place(box, "outline: the LEF has no SIZE"))
        return part

    lef_area = db.Region(lef_box)
    gds_area = db.Region(box)
    for polygon in (lef_area - gds_area).each():
        part.places.append(place(polygon, f"outline: the LEF {_size_text(cell.lef)} covers this, "
                                          f"the GDS {layer} box does not"))
    for polygon in (gds_area - lef_area).each():
        part.places.append(place(polygon, f"outline: the GDS {layer} box covers this, "
                                          f"the LEF {_size_text(cell.lef)} does not"))
    part.line = f"the LEF {_size_text(cell.lef)} equals the GDS {layer} box"
    return part


def _pins_part(cell, row):
    part = Part("pins")
    metals = routing_layers(row)

    held = {}
    for metal in metals:
        shapes = list(region(cell, row, metal).each())
        for text, point in labels(cell, row, f"{metal}.label"):
            hit = [polygon for polygon in shapes if polygon.inside(point)]
            if not hit:
                part.places.append(place(db.Box(point, point), f"pin {text}: its {metal}.label label lies on no "
                                                               f"{metal}"))
                continue
            found = held.setdefault(text, {}).setdefault(metal, db.Region())
            for polygon in hit:
                found.insert(polygon)

    compared = sorted(set(held) & set(cell.lef.pins))
    for name in compared:
        pin = cell.lef.pins[name]
        for metal in metals:
            gds = held[name].get(metal, db.Region()).merged()
            lef = _lef_region(pin.shapes.get(metal, []))
            if gds.is_empty() and lef.is_empty():
                continue
            part.places += _differences(gds, lef, f"pin {name} on {metal}")
        for layer in sorted(set(pin.shapes) - set(metals)):
            drawn = _lef_region(pin.shapes[layer])
            part.places.append(place(drawn.bbox(), f"pin {name}: the LEF PIN draws on {layer}, where the GDS "
                                                   f"labels no pin"))
    part.line = f"{len(compared)} pins ({', '.join(compared)}) equal on {' and '.join(metals)}"
    return part


def _layers_part(cell, row):
    part = Part("layers")
    drawn = {}
    for shapes in [pin.shapes for pin in cell.lef.pins.values()] + [cell.lef.obs]:
        for layer, items in shapes.items():
            drawn.setdefault(layer, []).extend(items)

    for layer in sorted(set(drawn) - set(row["layers"])):
        part.places.append(place(_lef_region(drawn[layer]).bbox(),
                                 f"layer {layer}: the LEF draws on a layer that the row template does not name"))
    compared = sorted((set(drawn) & set(row["layers"])) | set(routing_layers(row)))
    for layer in compared:
        part.places += _differences(region(cell, row, layer), _lef_region(drawn.get(layer, [])), f"layer {layer}")
    part.line = f"{', '.join(compared)} equal, LEF pins and OBS against the GDS"
    return part


def _join(names):
    names = list(names)
    if len(names) < 3:
        return " and ".join(names)
    return ", ".join(names[:-1]) + " and " + names[-1]


def _ports_parts(cell, row, frame):
    part = Part("ports")
    metal_labels = {f"{metal}.label" for metal in routing_layers(row)}

    # the manifest's virtual rails are labelled for the rails rule and are no ports
    internal = set((cell.entry or {}).get("virtual_rails", ()))
    found = {}
    for layer in label_layers(row):
        for text, _ in labels(cell, row, layer):
            if text not in internal:
                found.setdefault(text, set()).add(layer)
    # Only a supply labelled on a well alone is a body port (VPB, VNB): a supply of the manifest, a power pin of
    # a Liberty file, or a LEF pin of USE POWER or GROUND.
    supplies = set((cell.entry or {}).get("supplies", ()))
    for liberty in cell.liberty or []:
        supplies |= set(liberty.pg_pins)
    supplies |= {name for name, pin in cell.lef.pins.items() if pin.use in ("POWER", "GROUND")}
    body = {name for name, layers in found.items() if not layers & metal_labels and name in supplies}

    lef = "the LEF"
    views = [("the GDS labels", set(found)), (lef, set(cell.lef.pins))]
    parts = [part]
    if cell.cdl_ports is None:
        parts.append(Part("CDL ports", skipped=cell.absent.get("cdl", "no CDL")))
    else:
        views.append(("the CDL", set(cell.cdl_ports)))
    if cell.liberty is None:
        parts.append(Part("Liberty ports", skipped=cell.absent.get("liberty", "no Liberty")))
    else:
        for liberty in cell.liberty:
            views.append((f"the Liberty {pathlib.Path(liberty.path).name}", set(liberty.pins) | set(liberty.pg_pins)))

    every = set().union(*(ports for _, ports in views))
    for name in sorted(every):
        expected = views
        if name in body:
            expected = [view for view in views if view[0] != lef]
            if name in cell.lef.pins:
                layers = _join(sorted(cell.lef.pins[name].shapes)) or "nothing"
                part.places.append(place(frame, f"port {name}: extra in the LEF, whose PIN draws on {layers}, while "
                                                f"the GDS labels {name} on {_join(sorted(found[name]))} only, with "
                                                f"no metal"))
        holders = [view for view, ports in expected if name in ports]
        lackers = [view for view, ports in expected if name not in ports]
        if not lackers:
            continue
        if len(holders) < len(lackers):
            for view in holders:
                part.places.append(place(frame, f"port {name}: extra in {view}, absent from {_join(lackers)}"))
        else:
            for view in lackers:
                part.places.append(place(frame, f"port {name}: missing from {view}"))

    names = [view for view, _ in views]
    part.line = f"{len(every)} ports ({', '.join(sorted(every))}) agree in {_join(names)}"
    if body:
        wells = set().union(*(found[name] for name in body))
        part.line += (f". {_join(sorted(body))} are labelled on {_join(sorted(wells))} only, with no metal, so the "
                      f"LEF is expected to have no PIN for them")
    return parts


def _area_part(cell, frame):
    part = Part("area")
    if cell.liberty is None:
        part.skipped = cell.absent.get("liberty", "no Liberty")
        return part
    if cell.lef.size is None:
        part.places.append(place(frame, "area: the LEF has no SIZE to compare the Liberty area with"))
        return part
    if not cell.liberty:
        part.places.append(place(frame, "area: no Liberty cell was read"))
        return part

    width, height = cell.lef.size
    expected = width * height
    for liberty in cell.liberty:
        if abs(liberty.area - expected) > AREA_TOLERANCE:
            part.places.append(place(frame, f"area: the Liberty {pathlib.Path(liberty.path).name} gives "
                                            f"{liberty.area:.4f} um2, the LEF SIZE {width:.3f} x {height:.3f} gives "
                                            f"{expected:.4f} um2"))
    part.line = (f"{expected:.4f} um2 (SIZE {width:.3f} x {height:.3f}) in {len(cell.liberty)} Liberty "
                 f"file{'s' if len(cell.liberty) != 1 else ''}, within {AREA_TOLERANCE} um2")
    return part


def check(cell, row):
    box, reason = outline(cell, row)
    frame = box or _lef_box(cell.lef) or cell.cell.bbox()
    parts = [_outline_part(cell, row, box, reason), _pins_part(cell, row), _layers_part(cell, row),
             *_ports_parts(cell, row, frame), _area_part(cell, frame)]

    lines = []
    for part in parts:
        if part.skipped:
            lines.append(f"{part.name}: not run, {part.skipped}")
        elif part.places:
            lines.append(f"{part.name}: failed at {len(part.places)} place{'s' if len(part.places) != 1 else ''}")
        else:
            lines.append(f"{part.name}: passed, {part.line}")
    places = [found for part in parts for found in part.places]
    if places:
        return failed(RULE, places, lines)
    skipped = [part for part in parts if part.skipped]
    if skipped:
        reason = "; ".join(f"{part.name} not run because {part.skipped}" for part in skipped)
        return Verdict(RULE, NOT_RUN, reason=reason, lines=lines)
    return passed(RULE, lines)
