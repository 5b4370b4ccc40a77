"""The cells of a Liberty file with their area, pins and power pins, read by a scan of its group structure.

The kit's hs Liberty is 72 MB, and a full parse takes over a second a cell, so only group headers, braces and
the cell-level area are read. Strings and comments are skipped whole, and every brace must be matched. A string
must end on its own line unless the line ends in a backslash, so that a lost quote is reported on its line.
"""

import math
import pathlib
import re

from . import CheckError, LibertyCell

# The lookahead on the first character, the lookbehind on a group's name and the possessive repeats keep the
# scan from retrying every alternative inside words and strings. Together they take the hs Liberty from about 7 s
# to under 2 s.
SCAN = re.compile(
    r"""(?=["/{}A-Za-z_])
    (?:(?P<string>"(?:[^"\\\n]++|\\.)*+")
      |(?P<comment>/\*.*?\*/)
      |(?P<open>(?<![\w.])(?P<kind>[A-Za-z_][\w.]*+)\s*\(\s*(?P<args>(?:[^(){}";]|"[^"\n]*")*)\s*\)\s*\{)
      |(?P<area>\barea\s*:\s*(?P<value>[^;\s]+)\s*;)
      |(?P<direction>(?<![\w.])direction\s*:\s*"?(?P<way>\w+)"?\s*;)
      |(?P<close>\})
      |(?P<stray>[{"]|/\*))""",
    re.S | re.X,
)


def _name(args):
    return args.strip().strip('"').strip()


def _names(args):
    """The names of a pin group, which may hold several: pin (A, B)."""
    return [_name(part) for part in args.split(",")]


def read(path):
    """Every cell of a Liberty file by name. A file that can't be read, whose braces don't match, or whose
    cell lacks a number for its area raises CheckError."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't be read ({error})") from None

    def fail(message, position):
        raise CheckError(f"{path}: line {text.count(chr(10), 0, position) + 1}: {message}")

    cells = {}
    stack = []
    current = None
    pin = None
    for match in SCAN.finditer(text):
        kind = match.lastgroup
        if kind in ("string", "comment"):
            continue
        if kind == "stray":
            fail(f"unmatched {match.group()!r}", match.start())
        if match.group("open"):
            group = match.group("kind")
            name = _name(match.group("args"))
            if not stack and group != "library":
                fail(f"the file begins with a {group} group, not a library", match.start())
            if len(stack) == 1 and group == "cell":
                if not name:
                    fail("a cell without a name", match.start())
                if name in cells:
                    fail(f"cell {name} appears twice", match.start())
                current = {"name": name, "line": match.start(), "area": None, "pins": [], "pg_pins": []}
            elif len(stack) == 2 and current is not None:
                if group in ("pin", "bus", "bundle"):
                    pin = _names(match.group("args"))
                    current["pins"].extend(pin)
                elif group == "pg_pin":
                    current["pg_pins"].extend(_names(match.group("args")))
            stack.append(group)
            continue
        if match.group("area"):
            if len(stack) == 2 and current is not None:
                if current["area"] is not None:
                    fail(f"cell {current['name']} has a second area", match.start())
                try:
                    area = float(match.group("value"))
                except ValueError:
                    area = math.nan
                if not math.isfinite(area):
                    fail(f"area {match.group('value')!r} is not a number", match.start())
                if area < 0:
                    fail(f"area {match.group('value')!r} is negative", match.start())
                current["area"] = area
            continue
        if match.group("direction"):
            # an internal pin (the clock gates' M0) is a node of the model, not a port
            if len(stack) == 3 and pin and match.group("way") == "internal":
                current["pins"] = [name for name in current["pins"] if name not in pin]
            continue
        if not stack:
            fail("a closing brace outside any group", match.start())
        group = stack.pop()
        if len(stack) == 2:
            pin = None
        if len(stack) == 1 and group == "cell" and current is not None:
            if current["area"] is None:
                fail(f"cell {current['name']} has no area", current["line"])
            cells[current["name"]] = LibertyCell(current["name"], str(path), current["area"], current["pins"],
                                                 current["pg_pins"])
            current = None
    if stack:
        fail(f"the file ends inside a {stack[-1]} group", len(text))
    if not cells:
        raise CheckError(f"{path}: holds no cell")
    return cells
