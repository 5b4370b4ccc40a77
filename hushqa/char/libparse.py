"""A small reader of Liberty files: groups, simple and complex attributes."""

import re

from hushqa.char import CharError

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"((?:[^"\\]|\\.)*)"|([^\s(){}:;,"]+)|([(){}:;,])', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def get(self, key, default=None):
        return self.attributes.get(key, default)


def tokens(text, origin):
    at = 0
    found = []
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match:
            line = text.count("\n", 0, at) + 1
            raise CharError(f"{origin}: line {line}: unreadable text {text[at:at + 20]!r}")
        quoted, word, mark = match.groups()
        if quoted is not None:
            found.append(("text", quoted, at))
        elif word is not None:
            found.append(("word", word, at))
        elif mark is not None:
            found.append(("mark", mark, at))
        at = match.end()
    return found


def parse(text, origin="Liberty"):
    """The first top-level group of the text."""
    items = tokens(text, origin)
    position = [0]

    def where():
        offset = items[min(position[0], len(items) - 1)][2] if items else 0
        return f"{origin}: line {text.count(chr(10), 0, offset) + 1}"

    def take(kind=None, value=None):
        if position[0] >= len(items):
            raise CharError(f"{origin}: the text ends inside a group")
        item = items[position[0]]
        if (kind and item[0] != kind) or (value and item[1] != value):
            raise CharError(f"{where()}: expected {value or kind}, found {item[1]!r}")
        position[0] += 1
        return item

    def peek():
        return items[position[0]] if position[0] < len(items) else (None, None, None)

    def arguments():
        take("mark", "(")
        values = []
        while peek()[1] != ")" or peek()[0] != "mark":
            kind, value, _ = take()
            if kind == "mark" and value == ",":
                continue
            if kind == "mark":
                raise CharError(f"{where()}: unexpected {value!r} in a list")
            values.append(value)
        take("mark", ")")
        return values

    def group(kind):
        made = Group(kind, arguments())
        take("mark", "{")
        while not (peek()[0] == "mark" and peek()[1] == "}"):
            key = take("word")[1]
            if peek()[1] == ":" and peek()[0] == "mark":
                take()
                made.attributes[key] = take()[1]
                while peek()[0] == "word" and peek()[1] not in (";",):
                    # an expression such as 1.8 * 2 stays one text
                    made.attributes[key] += " " + take()[1]
                take("mark", ";")
            elif peek()[1] == "(":
                mark = position[0]
                values = arguments()
                if peek()[0] == "mark" and peek()[1] == "{":
                    position[0] = mark
                    made.groups.append(group(key))
                else:
                    made.complex.setdefault(key, []).append(values)
                    if peek()[0] == "mark" and peek()[1] == ";":
                        take()
            else:
                raise CharError(f"{where()}: {key!r} is neither an attribute nor a group")
        take("mark", "}")
        return made

    if not items:
        raise CharError(f"{origin}: no Liberty text")
    top = take("word")[1]
    return group(top)


def numbers(text, origin):
    """The numbers of an index or values string such as "0.01, 0.02"."""
    try:
        return [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise CharError(f"{origin}: {text!r} is not a list of numbers") from None


def cell_text(text, name, origin):
    """The text of one cell group, found without parsing the whole library."""
    match = re.search(r'\n\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        raise CharError(f"{origin}: no cell {name}")
    depth, at = 0, match.end() - 1
    quoted = False
    for at in range(match.end() - 1, len(text)):
        char = text[at]
        if char == '"':
            quoted = not quoted
        elif not quoted and char == "{":
            depth += 1
        elif not quoted and char == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():at + 1]
    raise CharError(f"{origin}: cell {name} is not closed")
