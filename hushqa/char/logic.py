"""Boolean expressions in Liberty's syntax, as the manifest writes functions and legal modes."""

import itertools
import re

from hushqa.char import CharError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class Expression:
    def __init__(self, text, tree):
        self.text = text
        self.tree = tree
        self.names = sorted(_names(tree))

    def __call__(self, levels):
        missing = [name for name in self.names if name not in levels]
        if missing:
            raise CharError(f"{self.text!r} needs a level for {', '.join(missing)}")
        return _evaluate(self.tree, levels)

    def liberty(self):
        """The expression as Liberty writes it, with its own names."""
        return _write(self.tree)


def parse(text):
    if not isinstance(text, str) or not text.strip():
        raise CharError(f"{text!r} is no boolean expression")
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif other in "!'&*|+^()":
            tokens.append(("op", other))
        else:
            raise CharError(f"{text!r}: {other!r} is no operator of Liberty's functions")
    parser = _Parser(text, tokens)
    tree = parser.either()
    if parser.at < len(tokens):
        raise CharError(f"{text!r}: unexpected {tokens[parser.at][1]!r}")
    return Expression(text, tree)


class _Parser:
    # Liberty binds ! and ' first, then ^, then & (or * or a space), then | (or +).
    def __init__(self, text, tokens):
        self.text = text
        self.tokens = tokens
        self.at = 0

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None)

    def take(self, *ops):
        if self.peek() in [("op", op) for op in ops]:
            self.at += 1
            return True
        return False

    def either(self):
        tree = self.both()
        while self.take("|", "+"):
            tree = ("or", tree, self.both())
        return tree

    def both(self):
        tree = self.differ()
        while True:
            if self.take("&", "*"):
                tree = ("and", tree, self.differ())
            elif self.peek()[0] in ("name", "const") or self.peek() in (("op", "!"), ("op", "(")):
                tree = ("and", tree, self.differ())
            else:
                return tree

    def differ(self):
        tree = self.unary()
        while self.take("^"):
            tree = ("xor", tree, self.unary())
        return tree

    def unary(self):
        if self.take("!"):
            return ("not", self.unary())
        kind, value = self.peek()
        if kind in ("name", "const"):
            self.at += 1
            tree = (kind, value)
        elif self.take("("):
            tree = self.either()
            if not self.take(")"):
                raise CharError(f"{self.text!r}: a bracket is not closed")
        else:
            where = f" before {value!r}" if value else " at the end"
            raise CharError(f"{self.text!r}: an operand is missing{where}")
        while self.take("'"):
            tree = ("not", tree)
        return tree


def _names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(_names(part) for part in tree[1:]))


def _evaluate(tree, levels):
    kind = tree[0]
    if kind == "name":
        return int(bool(levels[tree[1]]))
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)
    left, right = _evaluate(tree[1], levels), _evaluate(tree[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def _write(tree, outer=None):
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return str(tree[1])
    if kind == "not":
        inner = _write(tree[1], "not")
        return f"!{inner}"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    text = f"{_write(tree[1], kind)}{symbol}{_write(tree[2], kind)}"
    return text if outer in (None, kind) else f"({text})"


def conjunction(levels):
    """The `when` of one vector: every pin at its level, as in "!A&SLP&!SLPB"."""
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def vectors(names):
    """Every assignment of 0 and 1 to the names, the first name slowest."""
    for values in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, values))
