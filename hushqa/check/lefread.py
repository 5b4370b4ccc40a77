"""A reader for the macros of a cell LEF: size, site, pins with their shapes, and obstructions."""

import pathlib
import re

import klayout.db as db

from . import CheckError, LefMacro, LefPin

TOKEN = re.compile(r'"[^"\n]*"|#[^\n]*|[^\s;]+|;')
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?$")
DBU = 1000

# A statement that holds one of these past its first word has lost its semicolon, and what follows would be
# read as its arguments.
MACRO_WORDS = {"MACRO", "END", "PIN", "OBS", "PORT", "SIZE", "ORIGIN", "SITE", "FOREIGN", "SYMMETRY", "CLASS",
               "DIRECTION", "USE", "SHAPE"}
SHAPE_WORDS = {"END", "LAYER", "RECT", "POLYGON", "PATH", "VIA"}


def _tokens(text):
    line = 1
    position = 0
    for match in TOKEN.finditer(text):
        line += text.count("\n", position, match.start())
        position = match.start()
        token = match.group()
        if not token.startswith("#"):
            yield line, token


class _Reader:
    def __init__(self, text, path):
        self.path = path
        self.items = list(_tokens(text))
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.items[min(self.index, len(self.items) - 1)][0] if self.items else 1
        raise CheckError(f"{self.path}: line {line}: {message}")

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self):
        if self.index >= len(self.items):
            self.fail("the file ends inside a statement")
        item = self.items[self.index]
        self.index += 1
        return item

    def statement(self, first, keywords):
        """The words of a statement up to its semicolon, beginning with the one already taken."""
        words = [first]
        while True:
            line, token = self.take()
            if token == ";":
                return words
            if token in keywords:
                self.fail(f"{first[1]} has no ';' before {token}", first[0])
            words.append((line, token))

    def number(self, line, text, macro):
        if not NUMBER.match(text):
            self.fail(f"{text!r} is not a number", line)
        macro.coordinates.append((line, text))
        return float(text)

    def skip_block(self, name):
        """Skip a block that ends with END name, such as PROPERTYDEFINITIONS or SITE."""
        while True:
            line, token = self.take()
            if token == "END":
                _, closing = self.take()
                if closing == name:
                    return

    def shapes(self, macro, into, closers):
        """LAYER, RECT and POLYGON statements up to END; returns the line of the END."""
        layer = None
        while True:
            line, token = self.take()
            if token == "END" and closers:
                return line
            words = self.statement((line, token), SHAPE_WORDS)
            keyword = words[0][1]
            if keyword == "LAYER":
                if len(words) < 2:
                    self.fail("LAYER without a name", line)
                layer = words[1][1]
                into.setdefault(layer, [])
            elif keyword in ("RECT", "POLYGON"):
                if layer is None:
                    self.fail(f"{keyword} before any LAYER", line)
                values = words[1:]
                if values and values[0][1] == "MASK":
                    values = values[2:]
                numbers = [self.number(at, text, macro) for at, text in values]
                if keyword == "RECT":
                    if len(numbers) != 4:
                        self.fail(f"RECT with {len(numbers)} numbers", line)
                    left, bottom, right, top = (round(value * DBU) for value in numbers)
                    into[layer].append(db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))
                else:
                    if len(numbers) < 6 or len(numbers) % 2:
                        self.fail(f"POLYGON with {len(numbers)} numbers", line)
                    points = [db.Point(round(numbers[i] * DBU), round(numbers[i + 1] * DBU))
                              for i in range(0, len(numbers), 2)]
                    into[layer].append(db.Polygon(points))
            elif keyword in ("WIDTH", "VIA", "CLASS", "DESIGNRULEWIDTH", "SPACING"):
                continue
            else:
                self.fail(f"unexpected {keyword} among shapes", line)

    def pin(self, macro, line):
        _, name = self.take()
        pin = LefPin(name)
        while True:
            at, token = self.take()
            if token == "END":
                _, closing = self.take()
                if closing != name:
                    self.fail(f"PIN {name} ends with END {closing}", at)
                return pin
            if token == "PORT":
                self.shapes(macro, pin.shapes, True)
                continue
            if token in ("PIN", "OBS", "MACRO"):
                self.fail(f"PIN {name} has no END before {token}", at)
            if token == name:
                # the END of a PORT without its own END was taken as the PORT's, leaving the pin's name
                self.fail(f"a PORT of PIN {name} has no END", at)
            words = self.statement((at, token), MACRO_WORDS)
            if token == "DIRECTION":
                pin.direction = " ".join(word for _, word in words[1:])
            elif token == "USE":
                pin.use = " ".join(word for _, word in words[1:])

    def macro(self, line):
        _, name = self.take()
        macro = LefMacro(name, str(self.path), line)
        while True:
            at, token = self.take()
            if token == "END":
                _, closing = self.take()
                if closing != name:
                    self.fail(f"MACRO {name} ends with END {closing}", at)
                if macro.size is None:
                    self.fail(f"MACRO {name} has no SIZE", line)
                return macro
            if token == "MACRO":
                self.fail(f"MACRO {name} has no END before MACRO {self.peek()[1]}", at)
            if token == "PIN":
                pin = self.pin(macro, at)
                if pin.name in macro.pins:
                    self.fail(f"PIN {pin.name} appears twice in {name}", at)
                macro.pins[pin.name] = pin
                continue
            if token == "OBS":
                self.shapes(macro, macro.obs, True)
                continue
            words = self.statement((at, token), MACRO_WORDS)
            if token == "SIZE":
                if len(words) != 4 or words[2][1] != "BY":
                    self.fail("SIZE must read SIZE width BY height", at)
                macro.size = (self.number(*words[1], macro), self.number(*words[3], macro))
            elif token == "ORIGIN":
                if len(words) != 3:
                    self.fail("ORIGIN must hold two numbers", at)
                macro.origin = (self.number(*words[1], macro), self.number(*words[2], macro))
            elif token == "SITE":
                macro.site = words[1][1] if len(words) > 1 else ""
            elif token == "CLASS":
                macro.kind = " ".join(word for _, word in words[1:])

    def macros(self):
        found = {}
        while self.index < len(self.items):
            line, token = self.take()
            if token == "MACRO":
                macro = self.macro(line)
                if macro.name in found:
                    self.fail(f"MACRO {macro.name} appears twice", line)
                found[macro.name] = macro
            elif token in ("PROPERTYDEFINITIONS", "SITE", "UNITS"):
                if token == "SITE":
                    self.take()
                self.skip_block(token if token != "SITE" else self.items[self.index - 1][1])
            elif token == "END":
                _, closing = self.take()
                if closing != "LIBRARY":
                    self.fail(f"END {closing} outside any macro", line)
            else:
                self.statement((line, token), {"MACRO", "END"})
        return found


def read(path):
    """Every macro of a LEF file by name. A file that can't be read or parsed raises CheckError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such LEF file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't be read ({error})") from None
    macros = _Reader(text, path).macros()
    if not macros:
        raise CheckError(f"{path}: holds no MACRO")
    return macros
