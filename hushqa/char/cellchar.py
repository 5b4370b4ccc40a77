"""The figures of one cell at one corner: tables of every arc, capacitances, energies and leakage."""

from dataclasses import dataclass, field

from hushqa.char import CharError, arcs, waves
from hushqa.char.session import Trial

# Linear interpolation between neighbouring index points must come within 3 % (or 2 ps) of a simulated middle point,
# or the middle point joins the index. The share is taken of the delay or slew plus a quarter of the input's
# slew, since an enabling edge's delay passes through zero at slow inputs.
BEND_SHARE = 0.03
BEND_TIME = 2e-12
EXTRA_POINTS = 6
KIND = {"combinational": "edge", "three_state_enable": "enable", "three_state_disable": "disable"}


@dataclass
class Table:
    slews: list
    loads: list
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Step:
    """A place where a table can't be interpolated, however close its points."""
    arc: object
    kind: str
    axis: int
    fixed: float
    low: float
    high: float
    guess: float
    got: float

    def text(self):
        edge = "rise" if self.arc.edge else "fall"
        if self.axis == 0:
            along, at, scale, unit = "slews", f"load {self.fixed * 1e15:.4g} fF", 1e12, "ps"
        else:
            along, at, scale, unit = "loads", f"slew {self.fixed * 1e12:.4g} ps", 1e15, "fF"
        return (f"{self.arc.related} to {self.arc.output} {edge} {self.kind} jumps between {along} "
                f"{self.low * scale:.4g} and {self.high * scale:.4g} {unit} at {at}: halfway it is "
                f"{self.got * 1e12:.4g} ps where the ends give {self.guess * 1e12:.4g} ps")


@dataclass
class Figures:
    cell: object
    corner: object
    timing: list = field(default_factory=list)        # (arc, its table)
    capacitance: dict = field(default_factory=dict)   # pin: farads
    entry: list = field(default_factory=list)         # (pin, edge, when, slews, joules)
    leakage: list = field(default_factory=list)       # (when, watts)
    steps: list = field(default_factory=list)


def trial(arc, change, slew, load):
    """Every measured edge comes one settling time after the opposite change, as it does in use."""
    kind = KIND[arc.kind]
    return Trial(kind, change.after, change.before, change.after, slew, 0.0 if kind == "disable" else load)


def reading(cells, arc, change, slew, load):
    """(delay, slew, energy share of the related pin) of one change at one point."""
    found = cells.run(trial(arc, change, slew, load))
    delay = found["output"] - found["starts"][arc.related]
    return delay, found.get("slew"), found["energy"] / len(found["starts"])


def slowest(cells, arc, slew, load):
    """(delay, slew, energy) at one point over every side state of the arc: the longest delay, the longest
    slew, and the energy of the side state whose delay is longest."""
    found = {change: reading(cells, arc, change, slew, load) for change in arc.changes}
    chosen = waves.slowest({change: values[0] for change, values in found.items()})
    slopes = [values[1] for values in found.values() if values[1] is not None]
    return found[chosen][0], max(slopes) if slopes else None, found[chosen][2]


def fill(cells, arc, table):
    for slew in table.slews:
        for load in table.loads:
            if (slew, load) not in table.delay:
                delay, slope, energy = slowest(cells, arc, slew, load)
                table.delay[slew, load], table.energy[slew, load] = delay, energy
                if slope is not None:
                    table.slew[slew, load] = slope


def middle(low, high, unit):
    """A point halfway, on the unit's grid of 1e-5, as the index prints it."""
    return round((low + high) / 2 / unit, 5) * unit


def bends(cells, arc, table, unit, grid):
    """Middle points where linear interpolation misses the simulation, one list for slews and one for loads,
    and the misses in intervals already split to the narrowest."""
    missed, steps = ([], []), []
    lines = [(0, load) for load in sorted({table.loads[0], table.loads[-1]})]
    if len(table.loads) > 1:
        lines += [(1, slew) for slew in sorted({table.slews[0], table.slews[-1]})]
    for axis, fixed in lines:
        index = table.slews if axis == 0 else table.loads
        for low, high in zip(index, index[1:]):
            point = middle(low, high, unit[axis])
            if point in (low, high) or point in missed[axis]:
                continue
            ends = [(value, fixed) if axis == 0 else (fixed, value) for value in (low, high)]
            here = (point, fixed) if axis == 0 else (fixed, point)
            delay, slope, _ = slowest(cells, arc, *here)
            for kind, got, figures in (("delay", delay, table.delay), ("slew", slope, table.slew)):
                if got is None:
                    continue
                guess = figures[ends[0]] + (figures[ends[1]] - figures[ends[0]]) * (point - low) / (high - low)
                if abs(guess - got) <= max(BEND_SHARE * (abs(got) + here[0] / 4), BEND_TIME):
                    continue
                # Past three halvings of a grid interval it is a step, not a bend, and more points would
                # only crowd the index about it.
                below = max(value for value in grid[axis] if value <= low)
                above = min(value for value in grid[axis] if value >= high)
                if (high - low) * 4 < (above - below) * (1 - 1e-9):
                    steps.append(Step(arc, kind, axis, fixed, low, high, guess, got))
                elif point not in missed[axis]:
                    missed[axis].append(point)
    return missed, steps


def table_of(cells, arc, slews, loads, unit):
    """The full table of one arc, the slowest side state at each entry, with middle points added where the curves
    bend; and its steps."""
    table = Table(list(slews), list(loads))
    fill(cells, arc, table)
    for _ in range(EXTRA_POINTS + 1):
        missed, steps = bends(cells, arc, table, unit, (slews, loads))
        if not any(missed):
            return table, steps
        table.slews = sorted(set(table.slews) | set(missed[0]))
        table.loads = sorted(set(table.loads) | set(missed[1]))
        fill(cells, arc, table)
    raise CharError(f"{cells.cell.name} at {cells.corner.name}: the {arc.kind} table of {arc.related} to "
                    f"{arc.output} still bends between points after {EXTRA_POINTS} rounds of added points")


def characterise(cells, slews, loads, unit=(1e-9, 1e-12)):
    """Every figure of the cell that its Liberty states, from one session."""
    cell = cells.cell
    figures = Figures(cell, cells.corner)
    light = loads[0]

    # arcs: every side state at every entry
    for arc in cell.arcs():
        table_loads = [light] if arc.kind == "three_state_disable" else loads
        table, steps = table_of(cells, arc, slews, table_loads, unit)
        figures.timing.append((arc, table))
        figures.steps += steps

    # energy of entering the disabled state, for each state of the logic inputs
    entries = []
    for arc in cell.arcs():
        if arc.kind == "three_state_disable":
            entries += [change for change in arc.changes if change not in entries]
    for change in entries:
        logic_levels = {pin: level for pin, level in change.before if pin in cell.logic_inputs}
        spent = [cells.run(Trial("entry", change.after, change.before, change.after, slew, light))["energy"]
                 for slew in slews]
        for pin in change.moved:
            edge = change.level(pin)
            figures.entry.append((pin, edge, arcs.conjunction(logic_levels), list(slews),
                                  [joules / len(change.moved) for joules in spent]))

    # input capacitance as charge over swing, at the fastest slew and lightest load: the mean over both edges in
    # each side state, and the largest side state
    charges = {pin: {} for pin in cell.inputs}
    for done, found in cells.results.items():
        if done.slew == slews[0] and done.load == light and done.kind in ("edge", "enable", "entry"):
            held = tuple((pin, level) for pin, level in done.final if pin not in found["starts"])
            for pin in found["starts"]:
                charges[pin].setdefault(held, []).append(abs(found[f"charge:{pin}"]) / cells.vdd)
    for pin, states in charges.items():
        if not states:
            raise CharError(f"{cell.name} at {cells.corner.name}: no trial moved {pin} at the lightest point")
        figures.capacitance[pin] = max(sum(values) / len(values) for values in states.values())

    # a three-state output's capacitance, driven from outside while the cell is disabled
    if cell.three_state:
        disabled = [vector for vector in cell.vectors if cell.disabled(vector)]
        values = []
        for vector in disabled:
            levels = tuple(vector.items())
            for level in (0, 1):
                found = cells.run(Trial("drive", levels, levels, levels, slews[0], 0.0, level))
                values.append(abs(found[f"charge:{cell.output}"]) / cells.vdd)
        figures.capacitance[cell.output] = sum(values) / len(values)

    # leakage of every legal state, settled
    for vector in cell.vectors:
        figures.leakage.append((arcs.conjunction(vector), cells.standing(vector)[0]))
    return figures
