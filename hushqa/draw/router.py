"""The li1 channel router, which joins terminals between the two diffusion rows of a row cell."""

from dataclasses import dataclass
import math

from . import layers
from . import rules as r
from .canvas import DrawError, on_grid

HALF = r.LI_WIDTH / 2
PITCH = r.LI_WIDTH + r.LI_SPACE


@dataclass(frozen=True)
class Shape:
    net: str
    box: tuple          # li1 (x0, y0, x1, y1) in um
    what: str = "terminal"


@dataclass
class Routing:
    tracks: tuple       # channel track centres, bottom first
    track_of: dict      # net -> track centre
    boxes: list         # (net, box) of every li1 rectangle the router adds
    labels: dict        # output net -> (x, y) of its label


def channel_tracks(floor, ceiling):
    """Track centres from the first met1 track whose trunk clears the n row, one li1 pitch apart.

    The lowest track sits on a met1 track, so that a pin on its trunk can take an mcon."""
    met1 = layers.ROW["tracks"]["met1"]
    step = math.ceil(round((floor + HALF - met1["offset"]) / met1["pitch"], 6))
    y = on_grid(met1["offset"] + step * met1["pitch"])
    found = []
    while y + HALF <= ceiling + 1e-9:
        found.append(y)
        y = on_grid(y + PITCH)
    return tuple(found)


def gap(a, b):
    """Distance between two boxes, or -1 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
        return -1.0
    return math.hypot(dx, dy)


def _too_close(a, b):
    return gap(a, b) < r.LI_SPACE - 1e-9


def _check_shape(cell, shape, width, height):
    if not isinstance(shape.net, str) or not shape.net:
        raise DrawError(f"{cell}: an li1 shape has no net name ({shape.net!r})")
    box = shape.box
    if not isinstance(box, tuple) or len(box) != 4 or not all(isinstance(v, (int, float)) for v in box):
        raise DrawError(f"{cell}: the {shape.what} of net {shape.net} has a garbled box {box!r}")
    try:
        for value in box:
            on_grid(value)
    except DrawError as error:
        raise DrawError(f"{cell}: the {shape.what} of net {shape.net}: {error}") from None
    if box[2] <= box[0] or box[3] <= box[1]:
        raise DrawError(f"{cell}: the {shape.what} of net {shape.net} is an empty box {box!r}")
    if box[0] < -1e-9 or box[2] > width + 1e-9 or box[1] < -1e-9 or box[3] > height + 1e-9:
        raise DrawError(f"{cell}: the {shape.what} of net {shape.net} at {box!r} lies outside the cell")


def route(cell, channel, shapes, width, height, floor, ceiling, outputs=(), tracks=None):
    """Join the shapes of each channel net in li1 and return what to draw, or raise DrawError naming the net.

    shapes is every li1 shape of the cell with its net, the channel nets' terminals and poly contacts among
    them; floor and ceiling are the edges of the n and p diffusion rows."""
    tracks = tuple(sorted(tracks if tracks is not None else channel_tracks(floor, ceiling)))
    if not tracks:
        raise DrawError(f"{cell}: the channel from {floor} to {ceiling} um holds no li1 track")
    for shape in shapes:
        _check_shape(cell, shape, width, height)
    if len(set(channel)) != len(channel):
        raise DrawError(f"{cell}: the channel names a net twice ({', '.join(channel)})")
    pins = {net: [shape for shape in shapes if shape.net == net] for net in channel}
    for net, found in pins.items():
        if not found:
            raise DrawError(f"{cell}: channel net {net} has no terminal or poly contact")
        if len({(shape.box[0], shape.box[2]) for shape in found}) < 2:
            raise DrawError(f"{cell}: channel net {net} stands in one column only, so there is nothing to join")

    low, high = tracks[0] - HALF, tracks[-1] + HALF
    side = {}
    for net, found in pins.items():
        for shape in found:
            x0, y0, x1, y1 = shape.box
            if x1 - x0 < r.LI_WIDTH - 1e-9:
                raise DrawError(f"{cell}: the {shape.what} of net {net} at x = {x0} is narrower than li1's "
                                f"{r.LI_WIDTH} um")
            if y1 < floor - PITCH - 1e-9 or y0 > ceiling + PITCH + 1e-9:
                raise DrawError(f"{cell}: the {shape.what} of net {net} from y = {y0} to {y1} um lies outside "
                                f"the channel from {floor} to {ceiling} um")
            side[shape] = "n" if y1 <= low + 1e-9 else "p" if y0 >= high - 1e-9 else "wall"

    spans = {net: (min(s.box[0] for s in found), max(s.box[2] for s in found)) for net, found in pins.items()}
    above = _constraints(pins, side, spans)
    _check_cycles(cell, channel, above)

    # left edge, top track first
    order = sorted(channel, key=lambda net: (spans[net][0], spans[net][1], net))
    placed = {}
    drawn = []
    blocked = {}
    for track in reversed(tracks):
        ready = [net for net in order if net not in placed
                 and all(upper in placed for upper in above.get(net, ()))]
        on_track = []
        for net in ready:
            boxes = _geometry(pins[net], spans[net], track)
            trunk = boxes[0]
            if any(_too_close(trunk, other) for other in on_track):
                continue
            clash = _clash(net, boxes, shapes, drawn)
            if clash:
                blocked[net] = clash
                continue
            placed[net] = track
            on_track.append(trunk)
            drawn.extend((net, box) for box in boxes)

    missing = [net for net in order if net not in placed]
    if missing:
        net = missing[0]
        if net in blocked:
            raise DrawError(f"{cell}: net {net} can't be routed, because {blocked[net]}")
        raise DrawError(f"{cell}: net {net} finds no free track; the channel holds {len(tracks)} "
                        f"({', '.join(f'{y:.3f}' for y in tracks)} um)")

    # every drawn box against every other net's li1, as a last guard against a short
    for index, (net, box) in enumerate(drawn):
        for shape in shapes:
            if shape.net != net and _too_close(box, shape.box):
                raise DrawError(f"{cell}: net {net} at {box!r} comes within {r.LI_SPACE} um of {shape.net}")
        for other, other_box in drawn[index + 1:]:
            if other != net and _too_close(box, other_box):
                raise DrawError(f"{cell}: nets {net} and {other} come within {r.LI_SPACE} um near {box!r}")

    labels = {}
    for net in outputs:
        if net in pins:
            labels[net] = _label(cell, net, pins[net], placed[net], drawn)
    return Routing(tracks, placed, drawn, labels)


def _constraints(pins, side, spans):
    """net -> the nets whose trunks must lie above its own.

    A branch climbing from the n row to a net's trunk blocks that column below the trunk, so every other trunk
    crossing the column must lie above; a branch from the p row blocks it above."""
    above = {}
    for net, found in pins.items():
        for shape in found:
            if side[shape] == "wall":
                continue
            x0, _, x1, _ = shape.box
            for other, (left, right) in spans.items():
                if other == net or left - x1 >= r.LI_SPACE - 1e-9 or x0 - right >= r.LI_SPACE - 1e-9:
                    continue
                if side[shape] == "n":
                    above.setdefault(net, set()).add(other)
                else:
                    above.setdefault(other, set()).add(net)
    return above


def _check_cycles(cell, channel, above):
    state = {}

    def visit(net, path):
        state[net] = "open"
        for upper in sorted(above.get(net, ())):
            if state.get(upper) == "open":
                loop = path[path.index(upper):] + [upper]
                raise DrawError(f"{cell}: net {loop[0]} can't be routed, because the vertical constraints "
                                f"form a cycle ({' above '.join(reversed(loop))})")
            if upper not in state:
                visit(upper, path + [upper])
        state[net] = "done"

    for net in sorted(channel):
        if net not in state:
            visit(net, [net])


def _geometry(found, span, track):
    """The trunk on this track first, then a branch from each terminal that doesn't reach it."""
    y0, y1 = on_grid(track - HALF), on_grid(track + HALF)
    boxes = [(span[0], y0, span[1], y1)]
    for shape in found:
        bx0, by0, bx1, by1 = shape.box
        if by0 < y1 and by1 > y0:
            continue
        boxes.append((bx0, min(by0, y0), bx1, max(by1, y1)))
    return boxes


def _clash(net, boxes, obstacles, drawn):
    for box in boxes:
        for shape in obstacles:
            if shape.net != net and _too_close(box, shape.box):
                return (f"on the {box[1] + HALF:.3f} track it would come within {r.LI_SPACE} um of the "
                        f"{shape.what} of {shape.net} at x = {shape.box[0]:.3f}")
        for other, other_box in drawn:
            if other != net and _too_close(box, other_box):
                return f"on the {box[1] + HALF:.3f} track it would come within {r.LI_SPACE} um of {other}"
    return None


def _label(cell, net, found, track, drawn):
    """A label where an mcon on a met1 track fits inside the net's routed li1."""
    met1 = layers.ROW["tracks"]["met1"]
    half = r.MCON / 2
    ys = []
    y = met1["offset"]
    while y <= met1["access_high"] + 1e-9:
        if y >= met1["access_low"] - 1e-9:
            ys.append(on_grid(y))
        y = on_grid(y + met1["pitch"])
    ys.sort(key=lambda y: (abs(y - track), y))
    columns = sorted(_snap((shape.box[0] + shape.box[2]) / 2) for shape in found)
    boxes = [box for other, box in drawn if other == net] + [shape.box for shape in found]
    for y in ys:
        for box in boxes:
            xs = columns if box[2] - box[0] > r.LI_WIDTH + 1e-9 else [_snap((box[0] + box[2]) / 2)]
            for x in xs:
                if (box[0] <= x - half + 1e-9 and x + half <= box[2] + 1e-9
                        and box[1] <= y - half + 1e-9 and y + half <= box[3] + 1e-9):
                    return x, y
    raise DrawError(f"{cell}: output {net} on the {track:.3f} track has no li1 that holds an mcon on a met1 track")


def _snap(value):
    return on_grid(round(value / r.GRID) * r.GRID)
