"""Two-row cells on the sky130hs template: an n row and a p row of gates on one column grid.

A recipe gives each row as alternating terminals (a net, or None) and gates (one finger each, or None for a
break). A net in both rows of a column gets one li1 strip through the channel, VPWR and VGND strips run to their
rails, and a net left in several columns is joined in met1 on a track that the recipe names. Gates of one net in
a row are joined by a poly strap beside the rail or in the channel, and each gate net gets one poly contact in
the channel, which a poly jog ties to that net's gates in the other row.
"""

from dataclasses import dataclass, field
import math

from . import layers
from . import rules as r
from .canvas import Canvas, DrawError, on_grid
from .devices import DEVICES, device, diff_contacts, gate_pitch, poly_contact, vt_box
from .router import Shape, route


def use(row):
    """Draw on this row template from now on: its grid, layers, rails, wells and widest cell."""
    global HEIGHT, SITE, NWELL_Y0, NWELL_Y1, NWELL_OVERHANG, IMPLANT_Y0, IMPLANT_SPLIT
    global MET1_RAIL_HALF, LI_RAIL_HALF, RAIL_MCON_X0, RAIL_MCON_PITCH, WIDEST_SITES
    layers.ROW = row
    # other modules hold this dict itself, so it is refilled rather than replaced
    layers.LAYERS.clear()
    layers.LAYERS.update((name, tuple(value)) for name, value in row["layers"].items())
    r.GRID = row["row"]["grid"]
    HEIGHT = row["row"]["height"]
    SITE = row["row"]["site_width"]
    NWELL_Y0 = row["nwell"]["bottom"]
    NWELL_Y1 = row["nwell"]["top"]
    NWELL_OVERHANG = row["nwell"]["overhang"]
    IMPLANT_Y0 = row["edges"]["logic"]["nsdm"][0][0]
    IMPLANT_SPLIT = row["edges"]["logic"]["nsdm"][0][1]
    MET1_RAIL_HALF = row["rails"]["met1"]["width"] / 2
    LI_RAIL_HALF = row["rails"]["li1"]["width"] / 2
    RAIL_MCON_X0 = row["rails"]["li1"]["mcon_offset"]
    RAIL_MCON_PITCH = row["rails"]["li1"]["mcon_pitch"]
    WIDEST_SITES = row["widest"]["inner_sites"]


use(layers.ROW)


def check_template():
    """Refuse a template whose frame would fall off the grid, naming the file and the key."""
    path, grid = layers.ROW.path, r.GRID
    sizes = {"row.grid": grid, "row.height": HEIGHT, "row.site_width": SITE, "rails.met1.width": 2 * MET1_RAIL_HALF,
             "rails.li1.width": 2 * LI_RAIL_HALF, "rails.li1.mcon_pitch": RAIL_MCON_PITCH,
             "widest.inner_sites": WIDEST_SITES}
    for key, value in sizes.items():
        if value <= 0:
            raise DrawError(f"{path}: {key} = {value} is not positive")
    lengths = {"row.height": HEIGHT, "row.site_width": SITE, "nwell.bottom": NWELL_Y0, "nwell.top": NWELL_Y1,
               "nwell.overhang": NWELL_OVERHANG, "edges.logic.nsdm[0][0]": IMPLANT_Y0,
               "edges.logic.nsdm[0][1]": IMPLANT_SPLIT, "rails.li1.mcon_offset": RAIL_MCON_X0,
               "rails.li1.mcon_pitch": RAIL_MCON_PITCH}
    for key, value in lengths.items():
        if abs(round(value / grid) * grid - value) > 1e-6:
            raise DrawError(f"{path}: {key} = {value} um is off the {grid} um grid")
    for key, half in (("rails.met1.width", MET1_RAIL_HALF), ("rails.li1.width", LI_RAIL_HALF)):
        if abs(round(half / grid) * grid - half) > 1e-6:
            raise DrawError(f"{path}: {key} = {2 * half} um puts the rail edges off the {grid} um grid")

N_TOP = 1.05          # n diffusion hangs from here
P_BOTTOM = 1.87       # p diffusion stands on here
STRAP_LIMIT = 0.105   # poly keeps this far from the rails' centre lines, half the poly spacing

# Channel contacts. A low pad sits under the endcap of a p gate and lands its mcon on the 1.295 track; a
# high pad clears an n gate's endcap by the poly spacing and lands on the 1.665 track.
PAD_LOW = 1.24
PAD_HIGH = 1.44
PAD_TRACK = {"low": 1.295, "high": 1.665}
OUTPUT_TRACK = 1.665
EDGE_TERMINAL = 0.26  # first terminal centre from the cell side

PITCH_PAD = 0.68
PITCH_BREAK = 0.52
PITCH_GATE = 0.43


@dataclass
class Gate:
    net: str
    device: str
    w: float
    l: float = 0.15


@dataclass
class Recipe:
    name: str
    n: list
    p: list
    pads: dict                       # gate net -> (slot index, "low" or "high", "n" or "p"), or a list of them
    outputs: tuple = ("Y",)
    channel_straps: tuple = ()       # gate nets whose gates in one row are joined in the channel
    joins: dict = field(default_factory=dict)  # net -> met1 track that joins its columns
    channel: tuple = ()              # nets that the li1 router joins between the rows
    pins: dict = field(default_factory=dict)   # signal pin -> (x, y) of its label, filled in by draw
    sites: int | None = None


def _check_channel(recipe):
    if not isinstance(recipe.channel, (tuple, list)):
        raise DrawError(f"{recipe.name}: channel must be a tuple of net names, not {recipe.channel!r}")
    for net in recipe.channel:
        if not isinstance(net, str) or not net:
            raise DrawError(f"{recipe.name}: the channel names {net!r}, which is not a net")
        if net in ("VPWR", "VGND"):
            raise DrawError(f"{recipe.name}: the channel can't take {net}, which reaches its rail in its own columns")


def _check_rows(recipe):
    for row in (recipe.n, recipe.p):
        if len(row) != len(recipe.n) or len(row) % 2 == 0:
            raise DrawError(f"{recipe.name}: both rows need the same odd number of items")
    for index in range(len(recipe.n)):
        if index % 2 and any(row[index] is not None and not isinstance(row[index], Gate) for row in (recipe.n, recipe.p)):
            raise DrawError(f"{recipe.name}: item {index} must be a gate or None")


def _slot_pitch(recipe, slot):
    pitch = 0.0
    for row in (recipe.n, recipe.p):
        gate = row[2 * slot + 1]
        left, right = row[2 * slot], row[2 * slot + 2]
        if gate is not None:
            pitch = max(pitch, gate_pitch(gate.l))
            # a wider neighbour's diffusion steps out beside this gate's endcap
            for other in (2 * slot - 1, 2 * slot + 3):
                if 0 <= other < len(row) and row[other] is not None and row[other].w > gate.w:
                    step = r.LICON / 2 + r.DIFF_ENC_LICON + r.POLY_TO_DIFF
                    pitch = max(pitch, gate.l + 2 * step)
        elif left is not None and right is not None:
            pitch = max(pitch, PITCH_BREAK)
    if any(spec[0] == slot for specs in _pad_specs(recipe).values() for spec in specs):
        pitch = max(pitch, PITCH_PAD)
    return on_grid(max(pitch, PITCH_GATE))


def _pad_specs(recipe):
    """Every gate net's contacts as a list. A net with several contacts must be joined in met1."""
    return {net: list(spec) if isinstance(spec, list) else [spec] for net, spec in recipe.pads.items()}


def _pad_points(recipe, xs):
    """The x and met1 track of each contact of a joined gate net, whose li1 runs to the join's track."""
    gate_x = [on_grid((a + b) / 2) for a, b in zip(xs, xs[1:])]
    points = {}
    for net, specs in _pad_specs(recipe).items():
        if len(specs) > 1 and net not in recipe.joins:
            raise DrawError(f"{recipe.name}: gate net {net} has {len(specs)} contacts and no join")
        driven = any(item == net for row in (recipe.n, recipe.p) for item in row[::2])
        if driven and net not in recipe.joins and net not in recipe.channel:
            raise DrawError(f"{recipe.name}: gate net {net} has a contact and a column, and no join between them")
        # A contact's slot is at least PITCH_PAD wide, so its li1 clears the terminals' strips on either side
        # wherever it runs to the join's track.
        if net in recipe.joins:
            points[net] = [gate_x[slot] for slot, _, _ in specs]
    return points


def columns(recipe):
    xs = [EDGE_TERMINAL]
    for slot in range(len(recipe.n) // 2):
        xs.append(on_grid(xs[-1] + _slot_pitch(recipe, slot)))
    return xs


def width_sites(recipe):
    needed = columns(recipe)[-1] + EDGE_TERMINAL
    sites = math.ceil(round(needed / SITE, 6))
    if recipe.sites is not None:
        if recipe.sites < sites:
            raise DrawError(f"{recipe.name} needs {sites} sites, the recipe allows {recipe.sites}")
        sites = recipe.sites
    if sites > WIDEST_SITES:
        raise DrawError(f"{recipe.name} is {sites} sites wide; no inner-row tap gap holds more than {WIDEST_SITES}")
    return sites


def _row_diffusions(row, xs, polarity):
    """Diffusion rectangles of one row, each gate's own width, aligned on the channel side."""
    half = r.LICON / 2 + r.DIFF_ENC_LICON
    rects = []
    for slot in range(len(row) // 2):
        gate = row[2 * slot + 1]
        if gate is None:
            continue
        if row[2 * slot] is None or row[2 * slot + 2] is None:
            raise DrawError(f"gate {gate.net} needs a terminal on each side")
        dev = device(gate.device, gate.w, gate.l)
        if dev.polarity != polarity:
            raise DrawError(f"{gate.device} can't stand in the {polarity} row")
        y0, y1 = (N_TOP - gate.w, N_TOP) if polarity == "n" else (P_BOTTOM, P_BOTTOM + gate.w)
        rects.append((slot, xs[slot] - half, xs[slot + 1] + half, on_grid(y0), on_grid(y1)))
    return rects


def _terminal_span(row, xs, rects, index):
    """The y span that a terminal's contacts may use: the narrower of the diffusions beside it."""
    spans = [(y0, y1) for slot, _, _, y0, y1 in rects if slot in (index - 1, index)]
    if not spans:
        raise DrawError(f"terminal {row[2 * index]} at column {index} has no diffusion")
    return max(s[0] for s in spans), min(s[1] for s in spans)


def draw(recipe, labels=()):
    """Draw the recipe and return the canvas and the cell width in um. Every error names the cell. Each net of
    labels (the cell's virtual rails) is labelled in met1 on its join bar."""
    try:
        return _draw(recipe, tuple(labels))
    except DrawError as error:
        if str(error).startswith(recipe.name):
            raise
        raise DrawError(f"{recipe.name}: {error}") from None


def _draw(recipe, labels=()):
    check_template()
    _check_rows(recipe)
    _check_channel(recipe)
    xs = columns(recipe)
    sites = width_sites(recipe)
    width = on_grid(sites * SITE)
    canvas = Canvas(recipe.name)
    frame(canvas, width)

    rows = {"n": recipe.n, "p": recipe.p}
    diffusion = {pol: _row_diffusions(rows[pol], xs, pol) for pol in rows}
    for pol, rects in diffusion.items():
        for _, x0, x1, y0, y1 in rects:
            canvas.rect("diff", x0, y0, x1, y1)

    # contacts and li1 strips of the terminals
    contact_li = {}
    for pol, row in rows.items():
        for index in range(len(xs)):
            net = row[2 * index]
            if net is None:
                continue
            y0, y1 = _terminal_span(row, xs, diffusion[pol], index)
            bottom, top = diff_contacts(canvas, xs[index], y0, y1, li=False)
            contact_li[(pol, index)] = (net, bottom - r.LI_ENC_LICON_END, top + r.LI_ENC_LICON_END)
    strips = {}
    for index, x in enumerate(xs):
        n_item, p_item = contact_li.get(("n", index)), contact_li.get(("p", index))
        pieces = [item for item in (n_item, p_item) if item]
        if not pieces:
            continue
        if len(pieces) == 2 and n_item[0] != p_item[0]:
            if n_item[0] == "VPWR" or p_item[0] == "VGND":
                raise DrawError(f"{recipe.name}: column {index} can't reach its rail past another net")
            strips[(index, "n")] = [n_item[0], 0.0 if n_item[0] == "VGND" else n_item[1], n_item[2]]
            strips[(index, "p")] = [p_item[0], p_item[1], HEIGHT if p_item[0] == "VPWR" else p_item[2]]
            continue
        net = pieces[0][0]
        y0 = 0.0 if net == "VGND" else min(item[1] for item in pieces)
        y1 = HEIGHT if net == "VPWR" else max(item[2] for item in pieces)
        strips[(index, "np")] = [net, y0, y1]
    _join(recipe, canvas, xs, strips, _pad_points(recipe, xs), labels)
    for (index, _), (net, y0, y1) in sorted(strips.items()):
        _li_column(canvas, xs[index], y0, y1)
        if net in recipe.outputs and net not in recipe.pins and y0 < OUTPUT_TRACK < y1:
            canvas.label("li1.label", net, xs[index], OUTPUT_TRACK)
            recipe.pins[net] = (xs[index], OUTPUT_TRACK)
    missing = [net for net in recipe.outputs if net not in recipe.pins and net not in recipe.channel]
    if missing:
        raise DrawError(f"{recipe.name}: output {', '.join(missing)} has no strip across the {OUTPUT_TRACK} track")

    # gates, straps, pads and jogs
    gate_x = [on_grid((a + b) / 2) for a, b in zip(xs, xs[1:])]
    row_gates = {}
    for pol, rects in diffusion.items():
        for slot, _, _, y0, y1 in rects:
            gate = rows[pol][2 * slot + 1]
            row_gates.setdefault((pol, gate.net), []).append((slot, gate, y0, y1))
    absent = set(recipe.channel_straps) - {net for _, net in row_gates}
    if absent:
        raise DrawError(f"{recipe.name}: channel_straps name {', '.join(sorted(absent))}, which no gate has")
    pad_slots = {net: {spec[0] for spec in specs} for net, specs in _pad_specs(recipe).items()}
    strapped_rows = {key for key, gates in row_gates.items()
                     if len(gates) > 1 and key[1] not in recipe.channel_straps
                     and any(g[0] not in pad_slots.get(key[1], ()) for g in gates)}
    strap = {}
    for (pol, net), gates in row_gates.items():
        if (pol, net) in strapped_rows:
            strap[(pol, net)] = _strap(recipe, pol, net, gates, diffusion[pol], rows[pol])
    pads = {}
    pad_li = []
    poly = []
    pad_specs = _pad_specs(recipe)
    for net, specs in pad_specs.items():
        for slot, height, pol in specs:
            if not any(g[0] == slot for g in row_gates.get((pol, net), [])):
                raise DrawError(f"{recipe.name}: the {net} contact in slot {slot} has no {net} gate of the {pol} row")
            licon_y = PAD_LOW if height == "low" else PAD_HIGH
            track = recipe.joins.get(net, PAD_TRACK[height])
            poly_contact(canvas, gate_x[slot], licon_y)
            li_y0 = min(licon_y - r.LI_ENC_LICON_END, track - r.MCON / 2)
            li_y1 = max(licon_y + r.LICON + r.LI_ENC_LICON_END, track + r.MCON / 2)
            canvas.rect("li1", gate_x[slot] - r.LI_WIDTH / 2, li_y0, gate_x[slot] + r.LI_WIDTH / 2, li_y1)
            pad_li.append(Shape(net, (on_grid(gate_x[slot] - r.LI_WIDTH / 2), on_grid(li_y0),
                                      on_grid(gate_x[slot] + r.LI_WIDTH / 2), on_grid(li_y1)), "poly contact"))
            # a gate net that a terminal drives is inner and gets no pin
            driven = any(item == net for row in rows.values() for item in row[::2])
            if net not in pads and not driven:
                canvas.label("li1.label", net, gate_x[slot], track)
                recipe.pins[net] = (gate_x[slot], track)
            pads.setdefault(net, []).append((slot, licon_y - r.POLY_ENC_LICON, licon_y + r.LICON + r.POLY_ENC_LICON,
                                             pol))
            reach = r.LICON / 2 + r.POLY_ENC_LICON_END
            poly.append((gate_x[slot] - reach, licon_y - r.POLY_ENC_LICON, gate_x[slot] + reach,
                         licon_y + r.LICON + r.POLY_ENC_LICON, net))

    vt_boxes = {}
    for (pol, net), gates in row_gates.items():
        if net not in pads:
            raise DrawError(f"{recipe.name}: gate net {net} has no contact")
        pad_slot, pad_y0, pad_y1, pad_pol = pads[net][0]
        strapped = (pol, net) in strapped_rows
        in_channel = len(gates) > 1 and net in recipe.channel_straps
        if in_channel and len(pads[net]) > 1:
            raise DrawError(f"{recipe.name}: the channel strap of {net} takes one contact")
        served = [g for g in gates if g[0] in pad_slots[net]]
        if len(pads[net]) > 1 and not served:
            raise DrawError(f"{recipe.name}: no contact of {net} stands in a slot of its {pol} row gates")
        if in_channel and pad_pol != pol:
            raise DrawError(f"{recipe.name}: the channel strap of {net} needs its contact in the {pol} row")
        for slot, gate, y0, y1 in gates:
            half = gate.l / 2
            x = gate_x[slot]
            low, high = y0 - r.POLY_ENDCAP, y1 + r.POLY_ENDCAP
            if strapped and pol == "n":
                low = strap[(pol, net)][0]
            if strapped and pol == "p":
                high = strap[(pol, net)][1]
            for own_slot, own_y0, own_y1, own_pol in pads[net]:
                if slot == own_slot and pol == own_pol:
                    if pol == "n":
                        high = max(high, own_y1)
                    else:
                        low = min(low, own_y0)
            if in_channel and pol == "n":
                high = max(high, pad_y0 + r.POLY_WIDTH)
            if in_channel and pol == "p":
                low = min(low, pad_y0)
            _poly(canvas, poly, net, x - half, low, x + half, high)
        if strapped or in_channel:
            slots = [g[0] for g in gates]
            half = max(g[1].l for g in gates) / 2
            bar = strap[(pol, net)] if strapped else (pad_y0, pad_y0 + r.POLY_WIDTH)
            x0, x1 = gate_x[min(slots)] - half, gate_x[max(slots)] + half
            _poly(canvas, poly, net, x0, bar[0], x1, bar[1])
        for slot, gate, y0, y1 in gates:
            vt_layer = DEVICES[gate.device].vt_layer
            if vt_layer:
                vt_boxes.setdefault((pol, vt_layer), []).append(vt_box(gate_x[slot], gate.l, y0, y1))

    _draw_vt(recipe, canvas, vt_boxes, row_gates, gate_x)

    # a gate net in both rows: jog from the pad to the other row's gates in the channel
    for net, net_pads in pads.items():
        for pad_slot, pad_y0, pad_y1, pad_pol in net_pads:
            other = "p" if pad_pol == "n" else "n"
            for slot, gate, y0, y1 in row_gates.get((other, net), []):
                # with several contacts each one serves the other row's gate of its own slot only
                if len(net_pads) > 1 and slot != pad_slot:
                    continue
                x = gate_x[slot]
                half = gate.l / 2
                bar_y0, bar_y1 = pad_y0, pad_y0 + r.POLY_WIDTH
                _poly(canvas, poly, net, min(x, gate_x[pad_slot]) - half, bar_y0, max(x, gate_x[pad_slot]) + half,
                      bar_y1)
                if other == "n":
                    _poly(canvas, poly, net, x - half, y1, x + half, bar_y1)
                else:
                    _poly(canvas, poly, net, x - half, bar_y0, x + half, y0)
    _check_poly(recipe, poly)
    if recipe.channel:
        _route(recipe, canvas, xs, strips, pad_li, width)
    return canvas, width


def _route(recipe, canvas, xs, strips, pad_li, width):
    """Hand the channel nets to the li1 router and draw what it returns, or nothing when it fails."""
    shapes = [Shape(net, (on_grid(xs[index] - r.LI_WIDTH / 2), on_grid(y0), on_grid(xs[index] + r.LI_WIDTH / 2),
                          on_grid(y1)))
              for (index, _), (net, y0, y1) in sorted(strips.items())]
    outputs = [net for net in recipe.outputs if net not in recipe.pins]
    routing = route(recipe.name, tuple(recipe.channel), shapes + pad_li, width, HEIGHT, N_TOP, P_BOTTOM, outputs)
    for _, box in routing.boxes:
        canvas.rect("li1", *box)
    for net, (x, y) in sorted(routing.labels.items()):
        canvas.label("li1.label", net, x, y)
        recipe.pins[net] = (x, y)


def _poly(canvas, poly, net, x0, y0, x1, y1):
    canvas.rect("poly", x0, y0, x1, y1)
    poly.append((x0, y0, x1, y1, net))


def _gap(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    touching = a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]
    return -1.0 if touching else math.hypot(dx, dy)


def _check_poly(recipe, poly):
    """Poly of two gate nets must neither touch, which would short them, nor come within the poly spacing."""
    for index, a in enumerate(poly):
        for b in poly[index + 1:]:
            if a[4] != b[4] and _gap(a, b) < r.POLY_SPACE - 1e-9:
                raise DrawError(f"{recipe.name}: poly of {a[4]} and {b[4]} come within {r.POLY_SPACE} um "
                                f"of each other near ({a[0]:.3f}, {a[1]:.3f})")


def _join(recipe, canvas, xs, strips, pad_points, labels=()):
    """Join the li1 strips and gate contacts of a net that stands in several places with a met1 bar on the
    recipe's track, and label the bars of the nets in labels."""
    both = set(recipe.joins) & set(recipe.channel)
    if both:
        raise DrawError(f"{recipe.name}: {', '.join(sorted(both))} can't be both joined in met1 and routed in "
                        f"the channel")
    columns_of = {}
    for key, (net, _, _) in strips.items():
        if net not in ("VPWR", "VGND") and net not in recipe.channel:
            columns_of.setdefault(net, []).append(key)
    absent = set(recipe.joins) - set(columns_of) - set(pad_points)
    if absent:
        raise DrawError(f"{recipe.name}: joins name {', '.join(sorted(absent))}, which no column holds")
    for net, track in recipe.joins.items():
        low = MET1_RAIL_HALF + r.MET1_SPACE + r.MCON / 2 + r.MET1_ENC_MCON
        if not low - 1e-9 <= track <= HEIGHT - low + 1e-9:
            raise DrawError(f"{recipe.name}: the {net} join on {track} um would come within the met1 spacing "
                            f"of a rail (tracks from {low:.3f} to {HEIGHT - low:.3f} um)")
    bars = []
    for net in list(columns_of) + [net for net in pad_points if net not in columns_of]:
        keys = columns_of.get(net, [])
        if len(keys) + len(pad_points.get(net, [])) < 2:
            continue
        if net not in recipe.joins:
            names = ", ".join(str(index) for index, _ in sorted(keys))
            raise DrawError(f"{recipe.name}: net {net} stands in columns {names} with no way between them")
        track = recipe.joins[net]
        half = r.MCON / 2
        for key in keys:
            index = key[0]
            strip = strips[key]
            if not (strip[1] <= track - half and track + half <= strip[2]):
                low, high = min(strip[1], track - half), max(strip[2], track + half)
                for other_key, other in strips.items():
                    clear = other[1] - high >= r.LI_SPACE - 1e-9 or low - other[2] >= r.LI_SPACE - 1e-9
                    if other_key != key and other_key[0] == index and not clear:
                        raise DrawError(f"{recipe.name}: net {net} at column {index} can't reach the {track} "
                                        f"track past {other[0]}")
                strip[1], strip[2] = low, high
            canvas.rect("mcon", xs[index] - half, track - half, xs[index] + half, track + half)
        for x in pad_points.get(net, []):
            canvas.rect("mcon", x - half, track - half, x + half, track + half)
        places = [xs[index] for index, _ in keys] + pad_points.get(net, [])
        x0 = min(places) - half - r.MET1_ENC_MCON_END
        x1 = max(places) + half + r.MET1_ENC_MCON_END
        for other_net, other_track, other_x0, other_x1 in bars:
            if other_track == track and min(x1, other_x1) - max(x0, other_x0) > -r.MET1_SPACE + 1e-9:
                raise DrawError(f"{recipe.name}: the {net} and {other_net} joins on the {track} track come within "
                                f"{r.MET1_SPACE} um of each other")
        bars.append((net, track, x0, x1))
        canvas.rect("met1", x0, track - half - r.MET1_ENC_MCON, x1, track + half + r.MET1_ENC_MCON)
        if net in labels:
            canvas.label("met1.label", net, round((x0 + x1) / 2 / r.GRID) * r.GRID, track)

    # Only a bar carries the label of a virtual rail, so one without a bar can't be found by the kit.
    unlabelled = [net for net in labels if net not in {bar[0] for bar in bars}]
    if unlabelled:
        raise DrawError(f"{recipe.name}: {', '.join(unlabelled)} has no met1 join bar to carry its label")


def _draw_vt(recipe, canvas, vt_boxes, row_gates, gate_x):
    """Threshold implants, one box per run of gates closer than the implant spacing."""
    for (pol, layer), boxes in vt_boxes.items():
        boxes.sort()
        merged = [boxes[0]]
        for box in boxes[1:]:
            last = merged[-1]
            if box[0] - last[2] < r.VT_WIDTH - 1e-9:
                merged[-1] = [last[0], min(last[1], box[1]), max(last[2], box[2]), max(last[3], box[3])]
            else:
                merged.append(box)
        for box in merged:
            # The row above or below is flipped across the shared rail, so its copy of this box lies as far
            # beyond the rail's centre line as this one lies short of it.
            if box[1] < r.VT_SPACE / 2 - 1e-9 or box[3] > HEIGHT - r.VT_SPACE / 2 + 1e-9:
                raise DrawError(f"{recipe.name}: the {layer} from {box[1]:.3f} to {box[3]:.3f} um comes within "
                                f"{r.VT_SPACE / 2} um of a rail's centre line, closer than half the implant "
                                f"spacing to the flipped row")
            for (_, net), gates in row_gates.items():
                for slot, gate, y0, y1 in gates:
                    if DEVICES[gate.device].vt_layer == layer:
                        continue
                    area = (gate_x[slot] - gate.l / 2, y0, gate_x[slot] + gate.l / 2, y1)
                    if _gap(box, area) < r.VT_ENC_GATE - 1e-9:
                        raise DrawError(f"{recipe.name}: the {layer} of its neighbours comes within "
                                        f"{r.VT_ENC_GATE} um of gate {net} in slot {slot}")
            canvas.rect(layer, *box)


def _strap(recipe, pol, net, gates, rects, row):
    """The poly strap that joins a row's gates of one net on the rail side of the row.

    It must clear every diffusion under it and the endcap of every other gate of the row in its span."""
    slots = [g[0] for g in gates]
    first, last = min(slots), max(slots)
    spanned = [rect for rect in rects if first <= rect[0] <= last]
    if pol == "n":
        top = min(rect[3] for rect in spanned) - r.POLY_TO_DIFF
        strap = (on_grid(top - r.POLY_WIDTH), on_grid(top))
        if strap[0] < STRAP_LIMIT - 1e-9:
            raise DrawError(f"{recipe.name}: the {net} strap falls below {STRAP_LIMIT} um")
    else:
        bottom = max(rect[4] for rect in spanned) + r.POLY_TO_DIFF
        strap = (on_grid(bottom), on_grid(bottom + r.POLY_WIDTH))
        if strap[1] > HEIGHT - STRAP_LIMIT + 1e-9:
            raise DrawError(f"{recipe.name}: the {net} strap rises above {HEIGHT - STRAP_LIMIT:.3f} um")
    for slot, _, _, y0, y1 in spanned:
        gate = row[2 * slot + 1]
        if gate.net == net:
            continue
        clearance = (y0 - r.POLY_ENDCAP - strap[1]) if pol == "n" else (strap[0] - y1 - r.POLY_ENDCAP)
        if clearance < r.POLY_SPACE - 1e-9:
            raise DrawError(f"{recipe.name}: gate {gate.net} in slot {slot} is too wide for the {net} strap "
                            f"to pass ({clearance:.3f} um of {r.POLY_SPACE})")
    return strap


def _li_column(canvas, x, y0, y1):
    canvas.rect("li1", x - r.LI_WIDTH / 2, y0, x + r.LI_WIDTH / 2, y1)


def frame(canvas, width):
    """Rails, wells, implants, outline and supply labels of a logic cell."""
    canvas.rect("met1", 0, -MET1_RAIL_HALF, width, MET1_RAIL_HALF)
    canvas.rect("met1", 0, HEIGHT - MET1_RAIL_HALF, width, HEIGHT + MET1_RAIL_HALF)
    canvas.rect("li1", 0, -LI_RAIL_HALF, width, LI_RAIL_HALF)
    canvas.rect("li1", 0, HEIGHT - LI_RAIL_HALF, width, HEIGHT + LI_RAIL_HALF)
    x = RAIL_MCON_X0
    while x + r.MCON / 2 <= width:
        for y in (0.0, HEIGHT):
            canvas.rect("mcon", x - r.MCON / 2, y - r.MCON / 2, x + r.MCON / 2, y + r.MCON / 2)
        x = on_grid(x + RAIL_MCON_PITCH)
    canvas.rect("nwell", -NWELL_OVERHANG, NWELL_Y0, width + NWELL_OVERHANG, NWELL_Y1)
    canvas.rect("nsdm", 0, IMPLANT_Y0, width, IMPLANT_SPLIT)
    canvas.rect("psdm", 0, IMPLANT_SPLIT, width, NWELL_Y1)
    canvas.rect("areaid.sc", 0, 0, width, HEIGHT)
    canvas.rect("met1.pin", 0, HEIGHT - MET1_RAIL_HALF, width, HEIGHT)
    canvas.rect("met1.pin", 0, 0, width, MET1_RAIL_HALF)
    canvas.rect("nwell.pin", 0, HEIGHT - MET1_RAIL_HALF, width, HEIGHT)
    canvas.rect("pwell.pin", 0, 0, width, MET1_RAIL_HALF)
    middle = on_grid(round(width / 2 / r.GRID) * r.GRID)
    canvas.label("met1.label", "VPWR", middle, 3.205)
    canvas.label("met1.label", "VGND", middle, 0.125)
    canvas.label("nwell.label", "VPB", middle, 3.205)
    canvas.label("pwell.label", "VNB", middle, 0.125)
