"""A small Liberty reader: groups, simple and complex attributes, and the tables of timing groups."""

import pathlib
import re
from dataclasses import dataclass, field


class LibertyError(ValueError):
    pass


TOKEN = re.compile(
    r"""(?P<skip>[ \t\r\n]+|\\\r?\n|/\*.*?\*/|//[^\n]*)
      |(?P<string>"(?:[^"\\\n]|\\.|\\\r?\n)*")
      |(?P<punct>[(){}:;,])
      |(?P<word>[^\s(){}:;,"\\/]+(?:/(?![/*])[^\s(){}:;,"\\/]*)*)
      |(?P<bad>.)""",
    re.S | re.X,
)


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        for group in self.groups:
            if group.kind == kind and group.name == name:
                return group
        return None


@dataclass
class Table:
    """A delay table in ns against its axes, with the template's variable names."""

    axes: list
    variables: list
    values: list

    def middle(self):
        """(value, {variable: index value}) at the middle entry of every axis."""
        position = [len(axis) // 2 for axis in self.axes]
        flat = 0
        for axis, index in zip(self.axes, position):
            flat = flat * len(axis) + index
        point = {variable: axis[index] for variable, axis, index in zip(self.variables, self.axes, position)}
        return self.values[flat], point

    def span(self):
        return min(self.values), max(self.values)


class _Parser:
    def __init__(self, text, path, start=0):
        self.text = text
        self.path = path
        self.position = start
        self.peeked = None

    def fail(self, message, position=None):
        position = self.position if position is None else position
        line = self.text.count("\n", 0, position) + 1
        raise LibertyError(f"{self.path}: line {line}: {message}")

    def next(self):
        if self.peeked is not None:
            token, self.peeked = self.peeked, None
            return token
        while self.position < len(self.text):
            match = TOKEN.match(self.text, self.position)
            start = self.position
            self.position = match.end()
            kind = match.lastgroup
            if kind == "skip":
                continue
            if kind == "bad":
                if self.text.startswith("/*", start):
                    self.fail("unterminated comment", start)
                if match.group() == '"':
                    self.fail("unterminated string", start)
                self.fail(f"unexpected {match.group()!r}", start)
            value = match.group()
            if kind == "string":
                value = re.sub(r"\\\r?\n", "", value[1:-1])
            return kind, value, start
        return "end", "", len(self.text)

    def peek(self):
        if self.peeked is None:
            self.peeked = self.next()
        return self.peeked

    def arguments(self):
        args, current = [], []
        while True:
            kind, value, start = self.next()
            if kind == "end":
                self.fail("unterminated argument list", start)
            if kind == "punct" and value == ")":
                if current or args:
                    args.append(" ".join(current))
                return args
            if kind == "punct" and value == ",":
                args.append(" ".join(current))
                current = []
            elif kind == "punct":
                self.fail(f"unexpected {value!r} in an argument list", start)
            else:
                current.append(value)

    def statement(self):
        kind, name, start = self.next()
        if kind != "word":
            self.fail(f"expected a name, found {name or 'the end of the file'!r}", start)
        line = self.text.count("\n", 0, start) + 1
        after, value, where = self.next()
        if after == "punct" and value == ":":
            words = []
            while True:
                kind, value, where = self.next()
                if kind == "punct" and value == ";":
                    break
                if kind in ("end", "punct"):
                    self.fail(f"attribute {name} ends in {value or 'the end of the file'!r}", where)
                words.append(value)
            if not words:
                self.fail(f"attribute {name} has no value", start)
            return ("simple", name, " ".join(words))
        if after == "punct" and value == "(":
            args = self.arguments()
            kind, value, where = self.peek()
            if kind == "punct" and value == "{":
                self.next()
                group = Group(name, args, line)
                while True:
                    kind, value, where = self.peek()
                    if kind == "punct" and value == "}":
                        self.next()
                        return ("group", name, group)
                    if kind == "end":
                        self.fail(f"group {name} is not closed", start)
                    item = self.statement()
                    if item[0] == "simple":
                        group.attributes[item[1]] = item[2]
                    elif item[0] == "complex":
                        group.complex.setdefault(item[1], []).append(item[2])
                    else:
                        group.groups.append(item[2])
            if kind == "punct" and value == ";":
                self.next()
            return ("complex", name, args)
        self.fail(f"{name} is followed by {value or 'the end of the file'!r}", where)


def _parse_group(text, path, start=0):
    parser = _Parser(text, path, start)
    item = parser.statement()
    if item[0] != "group":
        parser.fail(f"expected a group, found the attribute {item[1]}", start)
    return item[2], parser


def read(path, cells=None):
    """The library group of a Liberty file, read as parse() reads a text."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: {error}") from None
    return parse(text, path, cells)


def parse(text, origin, cells=None):
    """The library group of a Liberty text. With cells, only the library's own attributes and templates and
    those cells are read, which keeps a large kit library quick."""
    if cells is None:
        library, parser = _parse_group(text, origin)
        kind, value, start = parser.next()
        if kind != "end":
            parser.fail(f"text after the library group: {value!r}", start)
    else:
        first = re.search(r"(?m)^\s*cell\s*\(", text)
        header = text[: first.start()] if first else text
        library, _ = _parse_group(header + "\n}\n", origin)
        for name in cells:
            found = re.search(rf'(?m)^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)', text)
            if found:
                cell, _ = _parse_group(text, origin, found.start())
                library.groups.append(cell)
    if library.kind != "library":
        raise LibertyError(f"{origin}: line {library.line}: the file holds a {library.kind} group, not a library")
    return library


def numbers(text, origin, line=None, what="a list"):
    """The numbers of an index or values string such as "0.01, 0.02"."""
    words = [word for word in re.split(r"[\s,]+", text.strip()) if word]
    try:
        return [float(word) for word in words]
    except ValueError:
        where = f"{origin}: line {line}" if line else origin
        raise LibertyError(f"{where}: {what} holds a word that is not a number: {text.strip()[:60]!r}") from None


TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0, "10ns": 10.0, "100ns": 100.0, "1us": 1e3}


def time_scale(library, path):
    """Factor from the library's time unit to ns."""
    unit = library.attributes.get("time_unit", "1ns").replace(" ", "").strip('"')
    if unit not in TIME_UNITS:
        raise LibertyError(f"{path}: line {library.line}: time_unit {unit!r} is not one this reader knows")
    return TIME_UNITS[unit]


def table(group, library, path):
    """The table of a cell_rise or similar group, in ns, with its axes named from its template."""
    template_name = group.name
    template = library.one("lu_table_template", template_name)
    variables, axes = [], []
    for index in (1, 2, 3):
        own = group.complex.get(f"index_{index}")
        inherited = template.complex.get(f"index_{index}") if template else None
        if template:
            variable = template.attributes.get(f"variable_{index}")
            if variable and not (own or inherited):
                raise LibertyError(f"{path}: line {group.line}: {group.kind} has no index_{index} for {variable}")
        else:
            variable = None
        source = own or inherited
        if not source:
            break
        if len(source) != 1 or len(source[0]) != 1:
            raise LibertyError(f"{path}: line {group.line}: {group.kind} index_{index} is not one list")
        axis = numbers(source[0][0], path, group.line, f"{group.kind} index_{index}")
        if not axis:
            raise LibertyError(f"{path}: line {group.line}: {group.kind} index_{index} is empty")
        axes.append(axis)
        variables.append(variable or f"index_{index}")
    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"{path}: line {group.line}: {group.kind} has no values")
    values = []
    for row in rows[0]:
        values += numbers(row, path, group.line, f"{group.kind} values")
    expected = 1
    for axis in axes:
        expected *= len(axis)
    if template_name == "scalar" and not axes:
        expected = 1
    if len(values) != expected:
        raise LibertyError(f"{path}: line {group.line}: {group.kind} holds {len(values)} values for "
                           f"{' x '.join(str(len(axis)) for axis in axes) or 'one'} entries")
    scale = time_scale(library, path)
    return Table(axes, variables, [value * scale for value in values])
