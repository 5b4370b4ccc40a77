"""The rails rule: no extracted net joins a virtual rail to VPWR or VGND, and every rail labels a net."""

import collections

import klayout.db as db

from . import failed, not_run, passed
from .geometry import layer_index, nm, place, um

RULE = "rails"

RAILS = ("VPWR", "VGND")

# conductors, in the order the search below walks them; pwell is derived, not drawn
CONDUCTORS = ("sd", "ntap", "ptap", "poly", "licon1", "li1", "mcon", "met1", "nwell", "pwell")

CONNECTIONS = (("sd", "licon1"), ("ntap", "licon1"), ("ptap", "licon1"), ("poly", "licon1"), ("licon1", "li1"),
               ("li1", "mcon"), ("mcon", "met1"), ("ntap", "nwell"), ("ptap", "pwell"))

# label layer -> the conductor its texts attach to
LABELS = {"li1.label": "li1", "met1.label": "met1", "nwell.label": "nwell", "pwell.label": "pwell"}

DRAWN = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm")


def check(cell, row):
    if cell.entry is None:
        return not_run(RULE, "a kit cell has no manifest entry, so its virtual rails are unknown")
    virtual = cell.entry.get("virtual_rails")
    if not isinstance(virtual, list) or not all(isinstance(name, str) and name for name in virtual):
        return failed(RULE, [], reason=f"the manifest entry of {cell.name} gives no list of virtual_rails")
    clash = sorted(set(virtual) & set(RAILS))
    if clash:
        return failed(RULE, [], reason=f"the manifest names {', '.join(clash)} as a virtual rail of {cell.name}")

    extraction = Extraction(cell, row)
    wanted = set(RAILS) | set(virtual)
    places = []

    # gates that no implant types
    for polygon in extraction.untyped:
        places.append(place(polygon, "poly crosses diff with neither nsdm nor psdm, so no device is "
                                     "extracted there"))

    # one net, a rail and a virtual rail
    for net in extraction.nets:
        names = {label.text for label in net.labels}
        rails = sorted(names & set(RAILS))
        virtuals = sorted(names & set(virtual))
        if rails and virtuals:
            box = extraction.joint(net, rails, virtuals)
            where = "; ".join(label.text_at() for label in net.labels if label.text in wanted)
            places.append(place(box, f"{', '.join(sorted(names))} are one net: {', '.join(rails)} joins "
                                     f"{', '.join(virtuals)} ({where})"))

    # two virtual rails on one net
    for net in extraction.nets:
        virtuals = sorted({label.text for label in net.labels} & set(virtual))
        if len(virtuals) > 1:
            where = "; ".join(label.text_at() for label in net.labels if label.text in virtuals)
            places.append(place(net_box(net), f"{', '.join(virtuals)} are one net ({where})"))

    # Each virtual rail must lie across a sleep device from its own rail, the one whose name it ends with, so a
    # label on the wrong net is found as well as a short.
    for name in virtual:
        labelled = [net for net in extraction.nets if any(label.text == name for label in net.labels)]
        if not labelled:
            continue
        own = [rail for rail in RAILS if name.endswith(rail)]
        if len(own) != 1:
            places.append(place(extraction.extent, f"{name}: its name ends in neither {' nor '.join(RAILS)}, so "
                                                   f"its own rail is unknown"))
            continue
        reached = extraction.across(own[0])
        for net in labelled:
            if net.key not in reached:
                where = "; ".join(label.text_at() for label in net.labels if label.text == name)
                places.append(place(net_box(net), f"{name} labels a net that no transistor joins to {own[0]} "
                                                  f"({where})"))

    # a rail that labels no net
    attached = {label.text for net in extraction.nets for label in net.labels}
    for name in list(RAILS) + list(virtual):
        if name in attached:
            continue
        loose = [label for label in extraction.loose if label.text == name]
        for label in loose:
            places.append(place(db.Box(label.point, label.point).enlarged(extraction.mark),
                                f"{name}: its {label.layer} label at {label.position()} lies on no "
                                f"{LABELS[label.layer]}"))
        if not loose:
            places.append(place(extraction.extent, f"{name}: no label on {', '.join(LABELS)} names it, so it "
                                                   f"labels no net"))

    lines = extraction.lines(wanted)
    if places:
        return failed(RULE, places, lines)
    return passed(RULE, lines)


class Label:
    def __init__(self, text, layer, point):
        self.text = text
        self.layer = layer
        self.point = point

    def position(self):
        return f"({um(self.point.x):.3f}, {um(self.point.y):.3f})"

    def text_at(self):
        return f"{self.text} on {self.layer} at {self.position()}"


class Net:
    def __init__(self, name, labels, shapes, key=None):
        self.name = name
        self.key = key
        self.labels = labels
        # conductor -> [db.Polygon]
        self.shapes = shapes


class Extraction:
    """The cell's nets from LayoutToNetlist, each with every label attached to its shapes."""

    def __init__(self, cell, row):
        layout = cell.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.cell, []))
        # The runner keeps a process on each core, and worker threads on top of that only wait for each other.
        l2n.threads = 0
        drawn = {}
        for name in DRAWN:
            index = layer_index(cell, row, name)
            drawn[name] = l2n.make_polygon_layer(index, name) if index is not None else l2n.make_layer(name)
        texts = {}
        for name in LABELS:
            index = layer_index(cell, row, name)
            texts[name] = l2n.make_text_layer(index, name) if index is not None else l2n.make_text_layer(name)

        # The cells draw no pwell, so we take the substrate as the cell's extent outside the nwell. It joins the
        # p taps and carries the pwell.label texts (VNB), and it is the body of the nfets.
        self.extent = cell.cell.bbox()
        self.mark = nm(row["row"]["grid"])
        conductors = {"poly": drawn["poly"], "licon1": drawn["licon1"], "li1": drawn["li1"], "mcon": drawn["mcon"],
                      "met1": drawn["met1"], "nwell": drawn["nwell"]}
        conductors["pwell"] = db.Region(self.extent) - drawn["nwell"]
        conductors["sd"] = drawn["diff"] - drawn["poly"]
        conductors["ntap"] = drawn["tap"] & drawn["nwell"]
        conductors["ptap"] = drawn["tap"] - drawn["nwell"]
        for name in ("pwell", "sd", "ntap", "ptap"):
            l2n.register(conductors[name], name)

        # Source and drain are diff less poly, so the two sides of a gate stay two nets.
        gate = drawn["diff"] & drawn["poly"]
        ngate = gate & drawn["nsdm"]
        pgate = gate & drawn["psdm"]
        # kept as plain polygons, because the deep regions go with l2n
        self.untyped = list((gate - drawn["nsdm"] - drawn["psdm"]).merged().each())
        l2n.register(ngate, "ngate")
        l2n.register(pgate, "pgate")
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nfet"),
                            {"SD": conductors["sd"], "G": ngate, "P": drawn["poly"], "W": conductors["pwell"]})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pfet"),
                            {"SD": conductors["sd"], "G": pgate, "P": drawn["poly"], "W": drawn["nwell"]})

        for name in CONDUCTORS:
            l2n.connect(conductors[name])
        for lower, upper in CONNECTIONS:
            l2n.connect(conductors[lower], conductors[upper])
        for name, conductor in LABELS.items():
            l2n.connect(conductors[conductor], texts[name])
        l2n.extract_netlist()

        # the deep regions and the netlist live as long as l2n does
        self.l2n = l2n
        self.circuit = circuit = l2n.netlist().circuit_by_name(cell.cell.name)
        self.devices = collections.Counter(device.device_class().name for device in circuit.each_device())
        self.nets = []
        seen = collections.Counter()
        for net in circuit.each_net():
            shapes = {}
            for name in CONDUCTORS:
                found = l2n.shapes_of_net(net, conductors[name], True)
                if not found.is_empty():
                    shapes[name] = list(found.each())
            labels = []
            for name in LABELS:
                found = db.Shapes()
                l2n.shapes_of_net(net, texts[name], True, found)
                for shape in found.each():
                    if shape.is_text():
                        labels.append(Label(shape.text.string, name, db.Point(shape.text.x, shape.text.y)))
            # a text that lies on no conductor is no net, whatever it names
            if not shapes:
                continue
            labels.sort(key=lambda label: (label.text, label.layer, label.point.x, label.point.y))
            seen.update((label.text, label.layer, label.point.x, label.point.y) for label in labels)
            self.nets.append(Net(net.expanded_name(), labels, shapes, net.cluster_id))

        self.loose = []
        for name in LABELS:
            index = layer_index(cell, row, name)
            if index is None:
                continue
            shapes = cell.cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                    key = (shape.text.string, name, point.x, point.y)
                    if seen[key]:
                        seen[key] -= 1
                    else:
                        self.loose.append(Label(shape.text.string, name, point))
                shapes.next()

    def across(self, rail):
        """The keys of the nets that a transistor joins, source to drain, to a net labelled rail."""
        keyed = {net.key: net for net in self.nets}
        found = set()
        for device in self.circuit.each_device():
            kind = device.device_class()
            ends = [device.net_for_terminal(kind.terminal_id(name)) for name in ("S", "D")]
            keys = [end.cluster_id if end is not None else None for end in ends]
            for this, other in (keys, keys[::-1]):
                if this in keyed and other in keyed and any(label.text == rail for label in keyed[this].labels):
                    found.add(other)
        return found

    def lines(self, wanted):
        found = [f"devices: {self.devices['nfet']} nfet, {self.devices['pfet']} pfet; nets: {len(self.nets)}"]
        for net in sorted(self.nets, key=lambda net: [label.text for label in net.labels]):
            if any(label.text in wanted for label in net.labels):
                names = ", ".join(label.text_at() for label in net.labels)
                found.append(f"net {net.name}: {names}")
        for label in self.loose:
            if label.text in wanted:
                found.append(f"no net: {label.text_at()}")
        return found

    def joint(self, net, rails, virtuals):
        """The box of the shapes that join a rail's labelled shape to a virtual rail's, along a shortest chain
        of touching shapes, without the two labelled ends. When the ends touch, their common box."""
        nodes = [(name, polygon) for name in CONDUCTORS for polygon in net.shapes.get(name, [])]
        pairs = {(a, b) for a, b in CONNECTIONS} | {(b, a) for a, b in CONNECTIONS} | {(c, c) for c in CONDUCTORS}
        regions = [db.Region(polygon) for _, polygon in nodes]
        neighbours = [[] for _ in nodes]
        for i, (layer, polygon) in enumerate(nodes):
            for j in range(i + 1, len(nodes)):
                other_layer, other = nodes[j]
                if (layer, other_layer) not in pairs or not polygon.bbox().touches(other.bbox()):
                    continue
                if not regions[i].interacting(regions[j]).is_empty():
                    neighbours[i].append(j)
                    neighbours[j].append(i)

        def seeds(names):
            found = []
            for label in net.labels:
                if label.text not in names:
                    continue
                conductor = LABELS[label.layer]
                found += [i for i, (layer, polygon) in enumerate(nodes)
                          if layer == conductor and polygon.inside(label.point)]
            return sorted(set(found))

        starts = seeds(rails)
        ends = set(seeds(virtuals))
        before = {i: None for i in starts}
        queue = collections.deque(starts)
        last = None
        while queue:
            i = queue.popleft()
            if i in ends:
                last = i
                break
            for j in neighbours[i]:
                if j not in before:
                    before[j] = i
                    queue.append(j)
        if last is None:
            return net_box(net)
        chain = [last]
        while before[chain[-1]] is not None:
            chain.append(before[chain[-1]])
        inner = chain[1:-1]
        box = db.Box()
        if inner:
            for i in inner:
                box += nodes[i][1].bbox()
            return box
        if len(chain) == 1:
            return nodes[last][1].bbox()
        first, second = regions[chain[0]], regions[chain[-1]]
        common = (first & second).bbox()
        if common.empty():
            # shapes that only abut meet along an edge, which a 1 nm sizing turns into a thin box
            common = (first.sized(1) & second.sized(1)).bbox()
        return common


def net_box(net):
    box = db.Box()
    for polygons in net.shapes.values():
        for polygon in polygons:
            box += polygon.bbox()
    return box
