"""Boolean functions in Liberty's syntax, as the manifest and the Liberty files write them."""

import itertools
import re


class FunctionError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<constant>[01])|(?P<op>[!'&*|+^()])|(?P<bad>.))",
                   re.S)


def _tokens(text):
    found = []
    for match in TOKEN.finditer(text.strip()):
        kind = match.lastgroup
        if kind == "bad":
            raise FunctionError(f"{text!r}: {match.group(kind)!r} is neither a pin, a constant nor an operator")
        found.append((kind, match.group(kind)))
    return found


def parse(text):
    """A tree of tuples: ("name", A), ("const", 0), ("not", x), ("and" | "or" | "xor", x, y).

    Liberty binds ! and ' first, then ^, then & * and juxtaposition, then | and +."""
    if not isinstance(text, str):
        raise FunctionError(f"{text!r} is not the text of a function")
    tokens = _tokens(text)
    if not tokens:
        raise FunctionError(f"{text!r}: empty function")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take(*ops):
        nonlocal position
        if peek()[0] == "op" and peek()[1] in ops:
            position += 1
            return True
        return False

    def primary():
        nonlocal position
        kind, value = peek()
        if take("!"):
            node = ("not", primary())
        elif take("("):
            node = either()
            if not take(")"):
                raise FunctionError(f"{text!r}: a bracket is not closed")
        elif kind in ("name", "constant"):
            position += 1
            node = ("name", value) if kind == "name" else ("const", int(value))
        else:
            where = f"before {value!r}" if value else "at the end"
            raise FunctionError(f"{text!r}: expected a pin, a constant or '(' {where}")
        while take("'"):
            node = ("not", node)
        return node

    def exclusive():
        node = primary()
        while take("^"):
            node = ("xor", node, primary())
        return node

    def both():
        node = exclusive()
        while True:
            kind, value = peek()
            if not (take("&", "*") or kind in ("name", "constant") or value in ("!", "(")):
                return node
            node = ("and", node, exclusive())

    def either():
        node = both()
        while take("|", "+"):
            node = ("or", node, both())
        return node

    tree = either()
    if position < len(tokens):
        raise FunctionError(f"{text!r}: unexpected {tokens[position][1]!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise FunctionError(f"no level for {tree[1]}")
        return 1 if levels[tree[1]] else 0
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def vectors(pins):
    """Every assignment of 0 and 1 to the pins, the first pin slowest."""
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def same(one, other, pins, where=None):
    """Whether two trees agree on every vector of pins for which where (a tree or None) is true."""
    for levels in vectors(pins):
        if where is not None and not evaluate(where, levels):
            continue
        if evaluate(one, levels) != evaluate(other, levels):
            return False
    return True
