"""Boolean functions as Liberty and the manifest write them: parsing, evaluation and Verilog text."""

import itertools
import re


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<op>[!'&*|+^()]))")


def _tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                break
            raise FunctionError(f"{text!r}: cannot read {text[position:].strip()[:10]!r}")
        position = match.end()
        found.append((match.lastgroup, match.group(match.lastgroup)))
    return found


def parse(text):
    """A tree of tuples: ("name", A), ("const", 0), ("not", x), ("and" | "or" | "xor", x, y).

    Precedence as in Liberty: ! and ' first, then ^, then & * and juxtaposition, then | and +."""
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            node = ("not", primary())
        elif kind == "op" and value == "(":
            take()
            node = either()
            if peek() != ("op", ")"):
                raise FunctionError(f"{text!r}: unbalanced parentheses")
            take()
        elif kind == "name":
            take()
            node = ("name", value)
        elif kind == "constant":
            take()
            node = ("const", int(value))
        else:
            raise FunctionError(f"{text!r}: expected a pin, a constant or '(' at {value or 'the end'!r}")
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def exclusive():
        node = primary()
        while peek() == ("op", "^"):
            take()
            node = ("xor", node, primary())
        return node

    def both():
        node = exclusive()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif not (kind in ("name", "constant") or (kind == "op" and value in "!(")):
                return node
            node = ("and", node, exclusive())

    def either():
        node = both()
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            node = ("or", node, both())
        return node

    if not tokens:
        raise FunctionError("empty function")
    tree = either()
    if position != len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, values):
    kind = tree[0]
    if kind == "name":
        return values[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], values)
    left, right = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def verilog(tree):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = verilog(tree[1])
        return f"!{inner}" if tree[1][0] in ("name", "const", "not") else f"!({inner})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    parts = []
    for part in tree[1:]:
        text = verilog(part)
        parts.append(text if part[0] in ("name", "const", "not") or part[0] == kind else f"({text})")
    return f"{parts[0]} {symbol} {parts[1]}"


def vectors(pins):
    """Every assignment of 0 and 1 to the pins, in counting order."""
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def same(one, other, pins, where=None):
    """Whether two trees agree on every vector of pins for which where (a tree or None) is true."""
    for values in vectors(pins):
        if where is not None and not evaluate(where, values):
            continue
        if evaluate(one, values) != evaluate(other, values):
            return False
    return True
