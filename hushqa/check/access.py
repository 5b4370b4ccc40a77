"""The access rule: one mcon landing on a met1 track for every signal pin, all landings together."""

import math

import klayout.db as db

from . import failed, not_run, passed
from .geometry import labels, nm, place, region, um

RULE = "access"

SUPPLY_USES = ("POWER", "GROUND")
BODY_PINS = ("VPB", "VNB")

# Candidates made and landings tried, together, before a cell is given up as undecided. No hs cell needs more
# than 719.
SEARCH_STEPS = 20000

# met1 pad of a landing, long side along x or along y
ALONG = ("x", "y")


class Undecided(Exception):
    pass


class Budget:
    def __init__(self, limit):
        self.limit = limit
        self.used = 0

    def step(self):
        self.used += 1
        if self.used > self.limit:
            raise Undecided


def check(cell, row, limit=SEARCH_STEPS):
    if cell.lef is None:
        return failed(RULE, [], reason="no LEF view, so the signal pins are not known")
    pins = sorted(pin.name for pin in cell.lef.pins.values()
                  if pin.use.upper() not in SUPPLY_USES and pin.name not in BODY_PINS)
    if not pins:
        return not_run(RULE, "no signal pins, so there is nothing to reach")
    if row["tracks"]["met1"]["direction"] != "horizontal":
        return failed(RULE, [], reason="the rule reaches pins on horizontal met1 tracks only")

    rules = Rules(row)
    if not rules.tracks:
        return failed(RULE, [], reason="the template leaves no met1 track from access_low to access_high")
    layout = Layout(cell, row)
    places = []
    lines = []
    reachable = {}
    for name in pins:
        li1 = layout.pin_li1(name)
        if li1.is_empty():
            note = f"{name}: no li1 holds a li1.label of the pin"
            if layout.has_met1_label(name):
                note += " (it is labelled on met1 only)"
            places.append(place(layout.lef_box(name), note))
            continue
        fit = {y: centres(li1, y, rules) for y in rules.tracks}
        if not any(fit.values()):
            places.append(place(li1.bbox(), f"{name}: its li1 holds no {rules.text(rules.cut)} um mcon centred on "
                                            f"a met1 track from {rules.text(rules.tracks[0])} to "
                                            f"{rules.text(rules.tracks[-1])} um"))
            continue
        obstacles = layout.obstacles(name, li1)
        intervals = {}
        for y, spans in fit.items():
            for along in ALONG:
                clear = on_grid(clear_of(spans, obstacles, y, along, rules), rules.grid)
                if clear:
                    intervals[y, along] = clear
        if not intervals:
            places.append(place(li1.bbox(), f"{name}: every mcon that its li1 holds has a met1 pad within "
                                            f"{rules.text(rules.spacing)} um of the cell's met1"))
            continue
        reachable[name] = (li1, intervals)

    budget = Budget(limit)
    try:
        landings, groups = choose({name: intervals for name, (_, intervals) in reachable.items()}, rules, budget)
    except Undecided:
        box = db.Box()
        for li1, _ in reachable.values():
            box += li1.bbox()
        places.append(place(box, f"{', '.join(reachable)}: the search stopped at its limit of {limit} steps"))
        return failed(RULE, places, reason=f"undecided: the search stopped at its limit of {limit} steps")

    for group, counts in groups:
        box = db.Box()
        for name in group:
            box += reachable[name][0].bbox()
        places.append(place(box, f"{', '.join(group)}: no choice of their landings keeps "
                                 f"{rules.text(rules.spacing)} um met1 spacing between the pads"))
        lines += [f"{name}: {counts[name]} landing{'s' if counts[name] > 1 else ''} when placed alone"
                  for name in group]
    lines.append(f"search: {budget.used} steps of {limit}")
    if places:
        unreached = len(pins) - len(landings)
        return failed(RULE, places, lines, reason=f"no landings for {unreached} of the {len(pins)} signal pins")
    landing_lines = []
    for name in pins:
        y, along, x = landings[name]
        width, height = rules.pad(along)
        landing_lines.append(f"{name}: mcon at x {rules.text(x)}, y {rules.text(y)} um, pad along {along}, "
                             f"{rules.text(width)} x {rules.text(height)} um")
    return passed(RULE, landing_lines + lines)


class Rules:
    """The template's numbers of a landing, in nm."""

    def __init__(self, row):
        access = row["access"]
        tracks = row["tracks"]["met1"]
        self.grid = nm(row["row"]["grid"])
        self.cut = nm(access["mcon_size"])
        self.spacing = nm(access["met1_spacing"])
        width = nm(access["met1_width"])
        self.across = max(self.cut + 2 * nm(access["enclosure_side"]), width)
        self.length = max(self.cut + 2 * nm(access["enclosure_end"]), width)

        offset, pitch = nm(tracks["offset"]), nm(tracks["pitch"])
        low, high = nm(tracks["access_low"]), nm(tracks["access_high"])
        first = max(0, -((offset - low) // pitch))
        self.tracks = []
        y = offset + first * pitch
        while y <= high:
            self.tracks.append(y)
            y += pitch

    def pad(self, along):
        """Width and height of the pad."""
        return (self.length, self.across) if along == "x" else (self.across, self.length)

    def pad_box(self, x, y, along):
        width, height = self.pad(along)
        left, bottom = x - width // 2, y - height // 2
        return db.Box(left, bottom, left + width, bottom + height)

    def reach(self, gap_y):
        """Least x gap that two pads gap_y apart in y must keep, or None when they can't meet."""
        if gap_y >= self.spacing:
            return None
        return ceil_root(self.spacing ** 2 - max(gap_y, 0) ** 2)

    @staticmethod
    def text(value_nm):
        return f"{um(value_nm):.3f}"


class Layout:
    """The cell's li1, mcon and met1 with their labels."""

    def __init__(self, cell, row):
        self.cell = cell
        self.li1 = region(cell, row, "li1")
        self.mcon = region(cell, row, "mcon")
        self.met1 = list(region(cell, row, "met1").each())
        self.li1_labels = labels(cell, row, "li1.label")
        self.met1_labels = labels(cell, row, "met1.label")

        # Every met1 that the hs library and our cells draw is Manhattan. A slanted shape would be taken by
        # the boxes around its trapezoids, which can only fail a pin.
        self.met1_boxes = [[piece.bbox() for piece in polygon.decompose_trapezoids()] for polygon in self.met1]

    def pin_li1(self, name):
        points = [point for text, point in self.li1_labels if text == name]
        found = db.Region()
        for polygon in self.li1.each():
            if any(polygon.inside(point) for point in points):
                found.insert(polygon)
        return found

    def has_met1_label(self, name):
        return any(text == name for text, _ in self.met1_labels)

    def lef_box(self, name):
        box = db.Box()
        for shapes in self.cell.lef.pins[name].shapes.values():
            for shape in shapes:
                box += shape
        if box.empty():
            box = self.li1.bbox() if not self.li1.is_empty() else self.cell.cell.bbox()
        return box

    def obstacles(self, name, li1):
        """Boxes of every met1 except the pin's own. The pin's own met1, on an mcon of its li1 or labelled with
        its name, is the same net, so its pad may touch it."""
        contacts = self.mcon & li1
        points = [point for text, point in self.met1_labels if text == name]
        found = []
        for polygon, boxes in zip(self.met1, self.met1_boxes):
            own = any(polygon.inside(point) for point in points) or \
                not (contacts & db.Region(polygon)).is_empty()
            if not own:
                found += boxes
        return found


def ceil_root(value):
    root = math.isqrt(value)
    return root if root * root == value else root + 1


def minus(spans, low, high):
    """Closed spans less the open interval (low, high)."""
    kept = []
    for left, right in spans:
        if min(right, low) >= left:
            kept.append((left, min(right, low)))
        if right >= max(left, high):
            kept.append((max(left, high), right))
    return kept


def on_grid(spans, grid):
    kept = []
    for left, right in spans:
        left = -(-left // grid) * grid
        right = right // grid * grid
        if left <= right:
            kept.append((left, right))
    return kept


def centres(li1, y, rules):
    """Spans of x where an mcon centred at (x, y) lies inside li1. An x is lost exactly where the mcon's open
    x range meets the x range of some piece of the strip that li1 leaves uncovered."""
    box = li1.bbox()
    below = rules.cut // 2
    above = rules.cut - below
    strip = db.Box(box.left, y - below, box.right, y + above)
    if strip.bottom < box.bottom or strip.top > box.top:
        return []
    spans = [(box.left + below, box.right - above)] if box.width() >= rules.cut else []
    for polygon in (db.Region(strip) - li1).each():
        gap = polygon.bbox()
        spans = minus(spans, gap.left - above, gap.right + below)
    return spans


def clear_of(spans, obstacles, y, along, rules):
    """Spans of x where the pad keeps the met1 spacing to every obstacle box."""
    pad = rules.pad_box(0, y, along)
    for box in obstacles:
        reach = rules.reach(max(box.bottom - pad.top, pad.bottom - box.top))
        if reach is None:
            continue
        spans = minus(spans, box.left - pad.right - reach, box.right - pad.left + reach)
    return spans


def candidates(intervals, rules, budget):
    """Landings worth trying for each pin, as sorted lists of (y, along, x).

    Take any choice of landings that works, and slide its pads left along their tracks one grid step at a
    time for as long as the choice still works. The sliding ends, and then every pad sits either at the left
    end of its span or at the first grid x that clears a pad to its left, which sits the same way. Starting
    from the ends of every span and adding, for each landing found, the first x of every other pin that
    clears it to the right therefore reaches a choice that works whenever one exists. The right ends are not
    needed for that, but they often give a pin a landing that clashes with nothing."""
    found = {name: set() for name in intervals}
    queue = []
    for name in sorted(intervals):
        for (y, along), spans in sorted(intervals[name].items()):
            for left, right in spans:
                for x in (left, right):
                    if (y, along, x) not in found[name]:
                        budget.step()
                        found[name].add((y, along, x))
                        queue.append((name, (y, along, x)))

    while queue:
        name, (y, along, x) = queue.pop()
        box = rules.pad_box(x, y, along)
        for other in sorted(intervals):
            if other == name:
                continue
            for (other_y, other_along), spans in intervals[other].items():
                pad = rules.pad_box(0, other_y, other_along)
                reach = rules.reach(max(box.bottom - pad.top, pad.bottom - box.top))
                if reach is None:
                    continue
                clear = box.right + reach - pad.left
                clear = -(-clear // rules.grid) * rules.grid
                landing = (other_y, other_along, clear)
                if landing not in found[other] and any(left <= clear <= right for left, right in spans):
                    budget.step()
                    found[other].add(landing)
                    queue.append((other, landing))
    return {name: sorted(found[name], key=lambda landing: (landing[0], ALONG.index(landing[1]), landing[2]))
            for name in found}


def choose(intervals, rules, budget):
    """One landing for each pin, keeping spacing between all pads. Returns the landings and, for every part of
    the cell where none exist, the smallest group of pins that can't be placed together with their counts of
    landings."""
    options = candidates(intervals, rules, budget)
    names = sorted(options)
    landings = []
    owner = []
    for name in names:
        for landing in options[name]:
            landings.append(landing)
            owner.append(name)
    clashes = [set() for _ in landings]
    pads = [rules.pad_box(x, y, along) for y, along, x in landings]
    pads = [(box.left, box.bottom, box.right, box.top) for box in pads]
    square = rules.spacing * rules.spacing

    # pairs of pads closer than the spacing, swept from left to right
    order = sorted(range(len(landings)), key=lambda i: pads[i][0])
    for at, i in enumerate(order):
        left, bottom, right, top = pads[i]
        for j in order[at + 1:]:
            other = pads[j]
            gap_x = other[0] - right
            if gap_x >= rules.spacing:
                break
            gap_x = max(gap_x, left - other[2], 0)
            gap_y = max(other[1] - top, bottom - other[3], 0)
            if owner[i] != owner[j] and gap_x * gap_x + gap_y * gap_y < square:
                clashes[i].add(j)
                clashes[j].add(i)
    domains = {name: [i for i in range(len(landings)) if owner[i] == name] for name in names}

    # A pin with a landing that clashes with nothing left takes it and drops out.
    chosen = {}
    settled = True
    while settled:
        settled = False
        for name in names:
            if name in chosen:
                continue
            for i in domains[name]:
                if all(chosen.get(owner[j], j) != j for j in clashes[i]):
                    chosen[name] = i
                    settled = True
                    break

    # pins that clash, in groups that meet
    groups = []
    left = [name for name in names if name not in chosen]
    while left:
        group = {left[0]}
        grown = True
        while grown:
            grown = False
            for name in left:
                if name not in group and any(owner[j] in group for i in domains[name] for j in clashes[i]):
                    group.add(name)
                    grown = True
        left = [name for name in left if name not in group]
        groups.append(sorted(group))

    failures = []
    for group in groups:
        found = search(group, domains, clashes, owner, budget)
        if found is not None:
            chosen.update(found)
            continue
        # Drop pins one at a time while the rest still can't be placed.
        kept = list(group)
        for name in group:
            trial = [other for other in kept if other != name]
            if trial and search(trial, domains, clashes, owner, budget) is None:
                kept = trial
        failures.append((kept, {name: len(domains[name]) for name in kept}))
    return {name: landings[i] for name, i in chosen.items()}, failures


def search(group, domains, clashes, owner, budget):
    """Backtracking over the group's pins, fewest landings left first, ties by name."""

    def place_next(open_domains):
        if not open_domains:
            return {}
        name = min(open_domains, key=lambda other: (len(open_domains[other]), other))
        for i in open_domains[name]:
            budget.step()
            narrowed = {other: [j for j in choices if j not in clashes[i]]
                        for other, choices in open_domains.items() if other != name}
            if any(not choices for choices in narrowed.values()):
                continue
            found = place_next(narrowed)
            if found is not None:
                found[name] = i
                return found
        return None

    return place_next({name: list(domains[name]) for name in group})
