"""The arcs of a cell and the side states of each, from its manifest entry."""

from dataclasses import dataclass

from hushqa import function
from hushqa.char import CharError


@dataclass(frozen=True)
class Change:
    before: tuple  # ((pin, level), ...) over every input
    after: tuple

    @property
    def moved(self):
        return tuple(pin for (pin, old), (_, new) in zip(self.before, self.after) if old != new)

    def level(self, pin, after=True):
        return dict(self.after if after else self.before)[pin]


@dataclass(frozen=True)
class Arc:
    kind: str      # combinational, three_state_enable or three_state_disable
    output: str
    related: str
    edge: int      # 1 rise, 0 fall, as Liberty names the table (0 to Z is a rise of a disable arc)
    sense: str
    changes: tuple  # every side state's change, in a fixed order


class Cell:
    def __init__(self, name, entry):
        self.name = name
        self.inputs = list(entry["inputs"]) + list(entry["sleep"])
        self.logic_inputs = list(entry["inputs"])
        self.outputs = list(entry["outputs"])
        if len(self.outputs) != 1:
            raise CharError(f"{name}: the characteriser takes cells of one output, not {len(self.outputs)}")
        self.output = self.outputs[0]
        legal, three_state = entry.get("legal", "1"), entry.get("three_state")
        self.function = _tree(name, "function", entry["function"], self.inputs)
        self.legal = _tree(name, "legal", legal, self.inputs)
        self.three_state = _tree(name, "three_state", three_state, self.inputs) if three_state else None
        self.vectors = [vector for vector in function.vectors(self.inputs) if function.evaluate(self.legal, vector)]
        if not self.vectors:
            raise CharError(f"{name}: no input vector is legal by {legal!r}")

    def disabled(self, vector):
        return bool(self.three_state and function.evaluate(self.three_state, vector))

    def value(self, vector):
        return None if self.disabled(vector) else function.evaluate(self.function, vector)

    def arcs(self):
        """Every arc of the output, each with all the side states that make it."""
        found = {}
        for before in self.vectors:
            for after in self.vectors:
                if before == after:
                    continue
                change = Change(tuple(before.items()), tuple(after.items()))
                moved = change.moved
                old, new = self.value(before), self.value(after)
                if old is not None and new is not None:
                    # one pin at a time, as a logic input switches alone
                    if len(moved) != 1 or old == new:
                        continue
                    kind, edge = "combinational", new
                elif old is None and new is not None:
                    if any(pin in self.logic_inputs for pin in moved):
                        continue
                    kind, edge = "three_state_enable", new
                elif old is not None and new is None:
                    if any(pin in self.logic_inputs for pin in moved):
                        continue
                    kind, edge = "three_state_disable", 1 - old
                else:
                    continue
                for pin in moved:
                    rising = after[pin] == 1
                    if kind == "combinational":
                        sense = "positive_unate" if rising == bool(new) else "negative_unate"
                    else:
                        sense = "positive_unate" if rising else "negative_unate"
                    found.setdefault((kind, pin, edge), []).append((change, sense))
        # one sense for a timing group, which holds both edges
        senses = {}
        for (kind, pin, _), made in found.items():
            senses.setdefault((kind, pin), set()).update(sense for _, sense in made)
        order = {"combinational": 0, "three_state_enable": 1, "three_state_disable": 2}
        arcs = []
        for (kind, pin, edge), made in found.items():
            group = senses[kind, pin]
            sense = next(iter(group)) if len(group) == 1 else "non_unate"
            arcs.append(Arc(kind, self.output, pin, edge, sense, tuple(change for change, _ in made)))
        return sorted(arcs, key=lambda arc: (order[arc.kind], self.inputs.index(arc.related), -arc.edge))


def _tree(cell, key, text, inputs):
    try:
        tree = function.parse(text)
    except function.FunctionError as error:
        raise CharError(f"{cell}: {key} {error}") from None
    unknown = sorted(function.names(tree) - set(inputs))
    if unknown:
        raise CharError(f"{cell}: {text!r} names {', '.join(unknown)}, which are no inputs")
    return tree


def conjunction(levels):
    """The `when` of one vector: every pin at its level, as in "!A&SLP&!SLPB"."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())
