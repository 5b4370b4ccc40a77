"""The extracted netlist of a cell: one flat subcircuit whose ports are the manifest's."""

import pathlib
import re

from hushqa.char import CharError

ELEMENT = re.compile(r"[XRCMD]\S*(\s+\S+)+", re.I)


def read(path, cell, ports):
    """The subcircuit's port order, after checking that the file holds exactly that cell."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharError(f"{path}: no netlist of {cell}; run `make extract` first") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: {error}") from None

    order, ended, devices = None, False, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if order is not None:
                raise CharError(f"{path}: line {number}: a second .subckt; the netlist must be flat")
            if len(words) < 2 or words[1] != cell:
                raise CharError(f"{path}: line {number}: .subckt {' '.join(words[1:2])} is not {cell}")
            order = words[2:]
        elif head == ".ends":
            if order is None or ended:
                raise CharError(f"{path}: line {number}: .ends without its .subckt")
            ended = True
        elif head.startswith("+"):
            if order is None or ended:
                raise CharError(f"{path}: line {number}: a continuation outside the subcircuit")
        elif order is not None and not ended and ELEMENT.fullmatch(line.strip()):
            devices += head[0] in "xm"
        else:
            raise CharError(f"{path}: line {number}: unreadable netlist line {line.strip()[:60]!r}")
    if order is None or not ended:
        raise CharError(f"{path}: no complete .subckt {cell}")
    if sorted(order) != sorted(ports) or len(set(order)) != len(order):
        raise CharError(f"{path}: ports {' '.join(order)} differ from the manifest's {' '.join(sorted(ports))}")
    if not devices:
        raise CharError(f"{path}: {cell} holds no transistor")
    return order
