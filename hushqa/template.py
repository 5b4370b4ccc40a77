"""Row template and its read-back from the sky130hs platform files."""

import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Any, NamedTuple

import klayout.db as kdb

CONFIG = "config.mk"
TECH_LEF = "lef/sky130_fd_sc_hs.tlef"
CELL_LEF = "lef/sky130_fd_sc_hs_merged.lef"
TRACKS = "make_tracks.tcl"
TAPCELL = "tapcell.tcl"
LAYER_MAP = "sky130hs.lyt"
GDS = "gds/sky130_fd_sc_hs.gds"
SOURCES = (CONFIG, TECH_LEF, CELL_LEF, TRACKS, TAPCELL, LAYER_MAP, GDS)

SECTIONS = ("kit", "row", "tracks", "rails", "nwell", "edges", "outline", "taps", "widest", "access", "spacing",
            "layers")

# kinds of template value
NUMBER = "a number"
INTEGER = "an integer"
TEXT = "a string"
FLAG = "true or false"
SPANS = "a list of [low, high] pairs"
LAYER = "a [layer, datatype] pair"

KEYS = {
    "kit": {"pdk": TEXT, "platform": TEXT},
    "row": {"site": TEXT, "height": NUMBER, "site_width": NUMBER, "grid": NUMBER},
    "tracks": {
        "met1": {"direction": TEXT, "offset": NUMBER, "pitch": NUMBER, "access_low": NUMBER, "access_high": NUMBER},
        "li1": {"direction": TEXT, "offset": NUMBER, "pitch": NUMBER},
    },
    "rails": {
        "met1": {"width": NUMBER, "vgnd_y": NUMBER, "vpwr_y": NUMBER},
        "li1": {"width": NUMBER, "vgnd_y": NUMBER, "vpwr_y": NUMBER, "mcon_offset": NUMBER, "mcon_pitch": NUMBER},
    },
    "nwell": {"bottom": NUMBER, "top": NUMBER, "overhang": NUMBER},
    "edges": {kind: {"cell": TEXT, "nsdm": SPANS, "psdm": SPANS} for kind in ("logic", "fill", "tap")},
    "outline": {"layer": TEXT, "boundary": FLAG},
    "taps": {"master": TEXT, "pattern": TEXT, "distance": NUMBER, "width": NUMBER, "inner_pitch": NUMBER,
             "stagger": NUMBER, "end_pitch": NUMBER, "latchup": NUMBER},
    "widest": {"inner_sites": INTEGER, "inner_width": NUMBER, "end_sites": INTEGER, "end_width": NUMBER},
    "access": {"mcon_size": NUMBER, "enclosure_side": NUMBER, "enclosure_end": NUMBER, "met1_width": NUMBER,
               "met1_spacing": NUMBER},
    "spacing": {name: NUMBER for name in ("nwell", "difftap", "poly", "nsdm", "psdm", "npc", "lvtn", "hvtp", "licon1",
                                          "li1", "mcon", "met1")},
}

# layers that the drawing and the LEF writer put shapes on
DRAWN_LAYERS = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "npc", "lvtn",
                "hvtp", "areaid.sc", "li1.label", "met1.label", "met1.pin", "nwell.label", "nwell.pin",
                "pwell.label", "pwell.pin")

# our own choices, with nothing on the platform to compare
CHOSEN = {"kit.pdk", "kit.platform", "edges.logic.cell"}

# The platform layer map calls 81/4 areaid.standardc.
PLATFORM_LAYER = {"areaid.sc": "areaid.standardc"}

TOLERANCE = 1e-6

# The spacing of each [spacing] key is the rule of this name in the PDK's KLayout deck.
DECK = "libs.tech/klayout/drc/{pdk}_mr.drc"
DECK_RULES = {"nwell": "nwell.2a", "difftap": "difftap.3", "poly": "poly.2", "nsdm": "nsdm.1", "psdm": "psdm.1",
              "npc": "npc.2", "lvtn": "lvtn.2", "hvtp": "hvtp.2", "licon1": "licon.2", "li1": "li.3", "mcon": "ct.2",
              "met1": "m1.2"}


class TemplateError(Exception):
    pass


class Mismatch(NamedTuple):
    name: str
    template: Any
    platform: Any
    source: str


class Finding(NamedTuple):
    rule: str
    message: str


@dataclass(frozen=True)
class Template:
    path: Path
    data: dict

    def __getitem__(self, section):
        return self.data[section]

    def layer(self, name):
        return tuple(self.data["layers"][name])


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TemplateError(f"{path}: {error}") from None
    missing = [name for name in SECTIONS if not isinstance(data.get(name), dict)]
    if missing:
        raise TemplateError(f"{path}: no [{'], ['.join(missing)}] section")
    _check_keys(path, data, KEYS)
    for name in DRAWN_LAYERS:
        if name not in data["layers"]:
            raise TemplateError(f"{path}: layers.{name} is missing")
    for name, value in data["layers"].items():
        if not _KINDS[LAYER](value):
            raise TemplateError(f"{path}: layers.{name} = {value!r} is not {LAYER}")
    return Template(path, data)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


_KINDS = {
    NUMBER: _is_number,
    INTEGER: _is_integer,
    TEXT: lambda value: isinstance(value, str),
    FLAG: lambda value: isinstance(value, bool),
    SPANS: lambda value: isinstance(value, list) and len(value) > 0 and all(
        isinstance(span, list) and len(span) == 2 and all(_is_number(end) for end in span) for span in value),
    LAYER: lambda value: isinstance(value, list) and len(value) == 2 and all(
        _is_integer(number) and number >= 0 for number in value),
}


def _check_keys(path, data, keys, prefix=""):
    for name, kind in keys.items():
        key = prefix + name
        if name not in data:
            raise TemplateError(f"{path}: {key} is missing")
        value = data[name]
        if isinstance(kind, dict):
            if not isinstance(value, dict):
                raise TemplateError(f"{path}: {key} = {value!r} is not a table")
            _check_keys(path, value, kind, key + ".")
        elif not _KINDS[kind](value):
            raise TemplateError(f"{path}: {key} = {value!r} is not {kind}")


def kit_dir(name):
    """Platform folder under FLOW_HOME, or PDK folder under PDK_ROOT."""
    places = []
    if os.environ.get("FLOW_HOME"):
        places.append((Path(os.environ["FLOW_HOME"]) / "platforms" / name, CONFIG))
    if os.environ.get("PDK_ROOT"):
        places.append((Path(os.environ["PDK_ROOT"]) / name, "libs.tech"))
    if re.fullmatch(r"\w[\w.-]*", name):
        for folder, marker in places:
            if (folder / marker).exists():
                return folder
    looked = ", ".join(str(folder) for folder, _ in places) or "nowhere, FLOW_HOME and PDK_ROOT are unset"
    raise TemplateError(f"kit {name!r} is not on this machine (looked in {looked})")


# sites rule

def check_width(template, width_um):
    site = template["row"]["site_width"]
    limit = template["widest"]["inner_sites"]
    sites = width_um / site
    whole = round(sites)
    if abs(sites - whole) * site > TOLERANCE or whole < 1:
        return Finding("sites", f"width {width_um} um is not a whole number of {site} um sites")
    if whole > limit:
        return Finding("sites", f"width of {whole} sites ({width_um} um) is over the {limit} sites "
                                "that fit between inner-row taps")
    return None


def check_height(template, height_um):
    height = template["row"]["height"]
    if abs(height_um - height) > TOLERANCE:
        return Finding("sites", f"height {height_um} um is not the row height of {height} um")
    return None


# read-back

def readback(template, platform_dir):
    readings = read_platform(platform_dir, kit_dir(template["kit"]["pdk"]),
                             template["edges"]["logic"]["cell"])
    return compare(template, readings)


def compare(template, readings):
    mismatches = []
    entries = dict(_entries(template.data))
    for name, expected in entries.items():
        if name in CHOSEN:
            continue
        if name not in readings:
            mismatches.append(Mismatch(name, expected, None, "not on the platform"))
            continue
        found, source = _platform_value(readings[name])
        if isinstance(found, tuple):
            mismatches.append(Mismatch(name, expected, found, source))
        else:
            mismatches.extend(_differences(name, expected, found, source))
    # the platform maps many layers we never use
    for name in sorted(readings.keys() - entries.keys()):
        if name.startswith("layers."):
            continue
        found, source = _platform_value(readings[name])
        mismatches.append(Mismatch(name, None, found, source))
    return mismatches


def read_platform(platform_dir, pdk_dir, logic_cell):
    """Every template number as the platform gives it, as name -> [(value, source)]."""
    platform = Path(platform_dir)
    readings = {}

    def add(name, value, source):
        readings.setdefault(name, []).append((value, source))

    # site and cell names
    config = _text(platform / CONFIG)
    site = _make_variable(config, "PLACE_SITE", CONFIG)
    fill_cell = _make_variable(config, "FILL_CELLS", CONFIG).split()[0]
    tapcell = _text(platform / TAPCELL)
    distance = _number(_find(r"-distance\s+(\S+)", tapcell, TAPCELL, "-distance").group(1),
                       TAPCELL, "-distance")
    tap_cell = _tap_master(tapcell, config)
    add("row.site", site, CONFIG)
    add("taps.master", tap_cell, TAPCELL)
    add("edges.tap.cell", tap_cell, TAPCELL)
    add("edges.fill.cell", fill_cell, CONFIG)

    # technology LEF
    tech = _text(platform / TECH_LEF)
    grid = _number(_find(r"^\s*MANUFACTURINGGRID\s+(\S+)\s*;", tech, TECH_LEF, "MANUFACTURINGGRID").group(1),
                   TECH_LEF, "MANUFACTURINGGRID")
    site_width, site_height = _size(_block(tech, "SITE", site, TECH_LEF), TECH_LEF, f"SITE {site}")
    add("row.grid", grid, TECH_LEF)
    add("row.site_width", site_width, TECH_LEF)
    add("row.height", site_height, TECH_LEF)
    routing = {layer: _routing_layer(_block(tech, "LAYER", layer, TECH_LEF), layer) for layer in ("li1", "met1")}
    _, met1_width, met1_spacing = routing["met1"]
    add("access.met1_width", met1_width, TECH_LEF)
    add("access.met1_spacing", met1_spacing, TECH_LEF)
    for name, value, source in _mcon_landing(tech):
        add(f"access.{name}", value, source)

    # tracks
    tracks = _text(platform / TRACKS)
    for layer, (direction, _, _) in routing.items():
        options = _track_options(tracks, layer)
        axis = "x" if direction == "vertical" else "y"
        add(f"tracks.{layer}.direction", direction, TECH_LEF)
        add(f"tracks.{layer}.offset", options[f"{axis}_offset"], TRACKS)
        add(f"tracks.{layer}.pitch", options[f"{axis}_pitch"], TRACKS)

    # layer map
    layer_map = _layer_map(_text(platform / LAYER_MAP))
    for name, number in layer_map.items():
        ours = next((key for key, value in PLATFORM_LAYER.items() if value == name), name)
        add(f"layers.{ours.removesuffix('.drawing')}", number, LAYER_MAP)

    # cell sizes
    cells = _text(platform / CELL_LEF)
    sizes = {}
    for cell in (tap_cell, fill_cell, logic_cell):
        block = _block(cells, "MACRO", cell, CELL_LEF)
        sizes[cell] = _size(block, CELL_LEF, f"MACRO {cell}")
        add("row.height", sizes[cell][1], f"{CELL_LEF} ({cell})")
        add("row.site", _find(r"^\s*SITE\s+(\S+)\s*;", block, CELL_LEF, f"SITE in {cell}").group(1),
            f"{CELL_LEF} ({cell})")
    add("taps.width", sizes[tap_cell][0], f"{CELL_LEF} ({tap_cell})")

    # cell layouts
    layout = _layout(platform / GDS)
    met1_rails = {}
    for kind, cell in (("tap", tap_cell), ("fill", fill_cell), ("logic", logic_cell)):
        met1_rails[kind] = _read_cell(layout, layer_map, cell, kind, sizes[cell], add)
    if "rails.li1.mcon_pitch" not in readings:
        raise TemplateError(f"{GDS}: no rail holds two mcons in {tap_cell}, {fill_cell} or {logic_cell}")
    boundary = layer_map.get("prBoundary.boundary")
    index = layout.find_layer(*boundary) if boundary else None
    add("outline.boundary",
        index is not None and any(not cell.shapes(index).is_empty() for cell in layout.each_cell()), GDS)

    # met1 access between the fill cell rails
    vgnd_top, vpwr_bottom = met1_rails["fill"][0]
    low, high = access_range(readings["tracks.met1.offset"][0][0], readings["tracks.met1.pitch"][0][0],
                             met1_width, met1_spacing, vgnd_top, vpwr_bottom)
    add("tracks.met1.access_low", low, f"{TRACKS}, {TECH_LEF}, {GDS} ({fill_cell})")
    add("tracks.met1.access_high", high, f"{TRACKS}, {TECH_LEF}, {GDS} ({fill_cell})")

    # tap placement
    inner, end, stagger = tap_pitches(distance, site_width)
    tap_width = _nm(sizes[tap_cell][0])
    add("taps.distance", distance, TAPCELL)
    add("taps.inner_pitch", _um(inner), TAPCELL)
    add("taps.end_pitch", _um(end), TAPCELL)
    add("taps.stagger", _um(stagger), TAPCELL)
    add("taps.pattern", "checkerboard" if stagger else "aligned", TAPCELL)
    for row, pitch in (("inner", inner), ("end", end)):
        sites = (pitch - tap_width) // _nm(site_width)
        add(f"widest.{row}_sites", sites, f"{TAPCELL}, {CELL_LEF}")
        add(f"widest.{row}_width", _um(sites * _nm(site_width)), f"{TAPCELL}, {CELL_LEF}")

    # latch-up rule of the PDK
    for value, source in _latchup(Path(pdk_dir)):
        add("taps.latchup", value, source)

    # spacing rules of the PDK
    for key, value, source in deck_spacings(Path(pdk_dir)):
        add(f"spacing.{key}", value, source)
    return readings


def tap_pitches(distance, site_width):
    """Inner-row pitch, end-row pitch and row-to-row stagger of OpenROAD tapcell, in nm."""
    site = _nm(site_width)
    # tapcell steps by the distance (end rows) or twice it (inner rows) and snaps each tap down to a site
    inner = _nm(2 * distance) // site * site
    end = _nm(distance) // site * site
    return inner, end, inner - end


def access_range(offset, pitch, width, spacing, vgnd_top, vpwr_bottom):
    """Lowest and highest met1 track where a minimum wire clears both rails."""
    tracks = []
    k = 0
    while offset + k * pitch - width / 2 < vpwr_bottom:
        y = offset + k * pitch
        if y - width / 2 >= vgnd_top + spacing - TOLERANCE and y + width / 2 <= vpwr_bottom - spacing + TOLERANCE:
            tracks.append(round(y, 6))
        k += 1
    if not tracks:
        raise TemplateError("no met1 track fits between the rails")
    return tracks[0], tracks[-1]


def mcon_row(centres):
    """First position and the set of steps of a row of contact centres."""
    ordered = sorted(centres)
    return ordered[0], {round(b - a, 6) for a, b in zip(ordered, ordered[1:])}


# platform text files

def _text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{path}: missing") from None
    except UnicodeDecodeError:
        raise TemplateError(f"{path}: not a text file") from None


def _find(pattern, text, source, what, flags=re.M):
    match = re.search(pattern, text, flags)
    if not match:
        raise TemplateError(f"{source}: no {what}")
    return match


def _number(word, source, what):
    try:
        value = float(word)
    except ValueError:
        raise TemplateError(f"{source}: {what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise TemplateError(f"{source}: {what} {word!r} is not a number")
    return value


def _make_variable(text, name, source):
    value = _find(rf"^\s*export\s+{name}\s*\??=[ \t]*(.*?)[ \t]*$", text, source, f"{name} setting").group(1)
    if not value:
        raise TemplateError(f"{source}: {name} is empty")
    return value


def _tap_master(tapcell, config):
    word = _find(r"-tapcell_master\s+(\S+)", tapcell, TAPCELL, "-tapcell_master").group(1).strip('"{}')
    variable = re.fullmatch(r"\$(?:::)?env\((\w+)\)", word)
    if variable:
        return _make_variable(config, variable.group(1), CONFIG)
    if "$" in word:
        raise TemplateError(f"{TAPCELL}: can't resolve tap master {word}")
    return word


def _block(text, kind, name, source):
    pattern = rf"^\s*{kind}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$"
    return _find(pattern, text, source, f"{kind} {name}", re.M | re.S).group(1)


def _size(block, source, what):
    match = _find(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block, source, f"SIZE in {what}")
    return _number(match.group(1), source, f"{what} width"), _number(match.group(2), source, f"{what} height")


def _routing_layer(block, layer):
    direction = _find(r"^\s*DIRECTION\s+(\w+)\s*;", block, TECH_LEF, f"DIRECTION of {layer}").group(1).lower()
    width = _number(_find(r"^\s*WIDTH\s+(\S+)\s*;", block, TECH_LEF, f"WIDTH of {layer}").group(1),
                    TECH_LEF, f"{layer} WIDTH")
    spacing = re.search(r"^\s*SPACING\s+(\S+)\s*;", block, re.M) or \
        _find(r"SPACINGTABLE\s+PARALLELRUNLENGTH\s+\S+\s+WIDTH\s+0\s+(\S+)", block, TECH_LEF, f"spacing of {layer}")
    return direction, width, _number(spacing.group(1), TECH_LEF, f"{layer} spacing")


def _mcon_landing(tech):
    """The mcon cut and the narrowest met1 enclosure of it, from the mcon layer, the li1-to-met1 vias and
    their generate rules, as (name, value, source)."""
    found = []
    layer = _block(tech, "LAYER", "mcon", TECH_LEF)
    width = _find(r"^\s*WIDTH\s+(\S+)\s*;", layer, TECH_LEF, "WIDTH of mcon").group(1)
    found.append(("mcon_size", _number(width, TECH_LEF, "mcon WIDTH"), f"{TECH_LEF} (LAYER mcon)"))
    above = _find(r"^\s*ENCLOSURE\s+ABOVE\s+(\S+)\s+(\S+)\s*;", layer, TECH_LEF, "ENCLOSURE ABOVE of mcon")
    side, end = sorted(_number(word, TECH_LEF, "mcon ENCLOSURE ABOVE") for word in above.groups())
    found += [("enclosure_side", side, f"{TECH_LEF} (LAYER mcon)"),
              ("enclosure_end", end, f"{TECH_LEF} (LAYER mcon)")]

    # The centred via encloses by 0.06 all round, so the narrowest of the definitions is compared.
    for kind, pattern in (("VIA", r"^\s*VIA\s+(\S+)\s+DEFAULT\s*$(.*?)^\s*END\s+\1\s*$"),
                          ("VIARULE", r"^\s*VIARULE\s+(\S+)\s+GENERATE\s*$(.*?)^\s*END\s+\1\s*$")):
        enclosures = []
        for name, body in re.findall(pattern, tech, re.M | re.S):
            layers = dict(re.findall(r"^\s*LAYER\s+(\S+)\s*;(.*?)(?=^\s*LAYER\s|\Z)", body, re.M | re.S))
            if "mcon" not in layers:
                continue
            what = f"{kind} {name}"
            cut = _rect(layers["mcon"], what, "mcon")
            for size in {round(cut[2] - cut[0], 6), round(cut[3] - cut[1], 6)}:
                found.append(("mcon_size", size, f"{TECH_LEF} ({what})"))
            if "met1" not in layers:
                raise TemplateError(f"{TECH_LEF}: {what} has no met1")
            if kind == "VIA":
                pad = _rect(layers["met1"], what, "met1")
                pair = (min(cut[0] - pad[0], pad[2] - cut[2]), min(cut[1] - pad[1], pad[3] - cut[3]))
            else:
                words = _find(r"ENCLOSURE\s+(\S+)\s+(\S+)\s*;", layers["met1"], TECH_LEF, f"met1 ENCLOSURE in {what}")
                pair = tuple(_number(word, TECH_LEF, f"met1 ENCLOSURE in {what}") for word in words.groups())
            enclosures.append(tuple(sorted(round(value, 6) for value in pair)))
        if not enclosures:
            raise TemplateError(f"{TECH_LEF}: no {kind} with an mcon cut")
        side, end = min(enclosures)
        found += [("enclosure_side", side, f"{TECH_LEF} (narrowest {kind})"),
                  ("enclosure_end", end, f"{TECH_LEF} (narrowest {kind})")]
    return found


def _rect(text, what, layer):
    words = _find(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", text, TECH_LEF, f"{layer} RECT in {what}").groups()
    return [_number(word, TECH_LEF, f"{layer} RECT in {what}") for word in words]


def _track_options(text, layer):
    line = _find(rf"^\s*make_tracks\s+{layer}\s+(.*)$", text, TRACKS, f"make_tracks line for {layer}").group(1)
    options = dict(re.findall(r"-(\w+)\s+(\S+)", line))
    values = {}
    for key in ("x_offset", "x_pitch", "y_offset", "y_pitch"):
        if key not in options:
            raise TemplateError(f"{TRACKS}: {layer} line has no -{key}")
        values[key] = _number(options[key], TRACKS, f"{layer} -{key}")
    return values


def _layer_map(text):
    entries = re.findall(r"'([\w.]+)\s*:\s*(\d+)/(\d+)'", text)
    if not entries:
        raise TemplateError(f"{LAYER_MAP}: no layer map")
    layer_map = {}
    for name, layer, datatype in entries:
        layer_map.setdefault(name, [int(layer), int(datatype)])
    return layer_map


def _latchup(pdk_dir):
    path = pdk_dir / "libs.tech" / "magic" / f"{pdk_dir.name}.tech"
    rules = re.findall(r"must be < (\S+?)\s*um \((LU\.[23])\)", _text(path))
    if not rules:
        raise TemplateError(f"{path}: no LU.2 or LU.3 latch-up rule")
    return [(_number(value, str(path), rule), f"{path} ({rule})") for value, rule in rules]


def deck_spacings(pdk_dir):
    """(key, spacing, source) of each rule of DECK_RULES, from every line of the deck that outputs it."""
    path = pdk_dir / DECK.format(pdk=pdk_dir.name)
    text = _text(path)
    found = []
    for key, rule in DECK_RULES.items():
        lines = re.findall(rf"^\s*\S+?\.space\(([^,)]*),\s*euclidian\)\.output\(\"{re.escape(rule)}\"", text, re.M)
        if not lines:
            raise TemplateError(f"{path}: no space rule {rule}")
        found += [(key, _number(value, str(path), rule), f"{path} ({rule})") for value in lines]
    return found


# platform GDS

def _layout(path):
    if not path.exists():
        raise TemplateError(f"{path}: missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: {error}") from None
    return layout


def _read_cell(layout, layer_map, cell_name, kind, size, add):
    cell = layout.cell(cell_name)
    if cell is None:
        raise TemplateError(f"{GDS}: no cell {cell_name}")
    source = f"{GDS} ({cell_name})"
    dbu = layout.dbu
    width, height = round(size[0] / dbu), round(size[1] / dbu)

    def um(value):
        return round(value * dbu, 6)

    def region(name):
        number = layer_map.get(PLATFORM_LAYER.get(name, name + ".drawing"))
        index = layout.find_layer(*number) if number else None
        return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))

    def spans(shapes, x):
        strip = kdb.Region(kdb.Box(x, -10 * height, x + 1, 11 * height))
        return sorted([um(p.bbox().bottom), um(p.bbox().top)] for p in (shapes & strip).each())

    def rail(shapes, layer, y, side, x):
        for bottom, top in spans(shapes, x):
            if bottom - TOLERANCE <= y <= top + TOLERANCE:
                return bottom, top
        raise TemplateError(f"{source}: no {layer} rail on y = {y} at the {side} edge")

    shapes = {name: region(name) for name in ("met1", "li1", "mcon", "nwell", "nsdm", "psdm", "areaid.sc")}
    met1_rails = []
    for side in ("left", "right"):
        x = 0 if side == "left" else width - 1
        for layer in ("met1", "li1"):
            vgnd = rail(shapes[layer], layer, 0.0, side, x)
            vpwr = rail(shapes[layer], layer, um(height), side, x)
            for name, (bottom, top) in (("vgnd_y", vgnd), ("vpwr_y", vpwr)):
                add(f"rails.{layer}.width", round(top - bottom, 6), source)
                add(f"rails.{layer}.{name}", round((top + bottom) / 2, 6), source)
            if layer == "met1":
                met1_rails.append((vgnd[1], vpwr[0]))
            if layer == "li1" and side == "left":
                for bottom, top in (vgnd, vpwr):
                    centres = [um(p.bbox().center().x) for p in shapes["mcon"].each()
                               if bottom <= um(p.bbox().center().y) <= top]
                    if not centres:
                        raise TemplateError(f"{source}: no mcon on the li1 rail at y {bottom} to {top}")
                    first, steps = mcon_row(centres)
                    add("rails.li1.mcon_offset", first, source)
                    for step in steps:
                        add("rails.li1.mcon_pitch", step, source)

        well = spans(shapes["nwell"], x)
        if len(well) != 1:
            raise TemplateError(f"{source}: nwell at the {side} edge is {len(well)} pieces, not one")
        add("nwell.bottom", well[0][0], source)
        add("nwell.top", well[0][1], source)
        for implant in ("nsdm", "psdm"):
            add(f"edges.{kind}.{implant}", spans(shapes[implant], x), source)

    well = shapes["nwell"].bbox()
    add("nwell.overhang", um(-well.left), source)
    add("nwell.overhang", um(well.right - width), source)

    outline = shapes["areaid.sc"]
    matches = outline.count() == 1 and outline.is_box() and outline.bbox() == kdb.Box(0, 0, width, height)
    add("outline.layer", "areaid.sc" if matches else f"areaid.sc is {outline.bbox()} in {cell_name}", source)
    return met1_rails


# comparison

def _entries(data, prefix=""):
    for key, value in data.items():
        if isinstance(value, dict):
            yield from _entries(value, f"{prefix}{key}.")
        else:
            yield f"{prefix}{key}", value


def _key(value):
    if isinstance(value, (list, tuple)):
        return tuple(_key(item) for item in value)
    if isinstance(value, float):
        return round(value, 6)
    return value


def _platform_value(found):
    values = {}
    for value, _ in found:
        values.setdefault(_key(value), value)
    source = "; ".join(dict.fromkeys(source for _, source in found))
    distinct = list(values.values())
    return (distinct[0] if len(distinct) == 1 else tuple(distinct)), source


def _same(expected, found):
    if isinstance(expected, bool) or isinstance(found, bool):
        return type(expected) is type(found) and expected == found
    if isinstance(expected, (int, float)) and isinstance(found, (int, float)):
        return abs(expected - found) <= TOLERANCE
    return expected == found


def _differences(name, expected, found, source):
    if isinstance(expected, list) and isinstance(found, list) and len(expected) == len(found):
        differences = []
        for index, (item, other) in enumerate(zip(expected, found)):
            differences += _differences(f"{name}[{index}]", item, other, source)
        return differences
    return [] if _same(expected, found) else [Mismatch(name, expected, found, source)]


def _nm(value_um):
    return round(value_um * 1000)


def _um(value_nm):
    return round(value_nm / 1000, 6)
