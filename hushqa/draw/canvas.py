"""A gdstk cell that refuses shapes off the manufacturing grid."""

import datetime

import gdstk

from . import DrawError, rules
from .layers import LAYERS


def on_grid(value):
    grid = rules.GRID
    steps = round(value / grid)
    if abs(steps * grid - value) > 1e-6:
        raise DrawError(f"{value:.6f} um is off the {grid} um grid")
    return round(steps * grid, 3)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (on_grid(v) for v in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"empty {layer} rectangle ({x0}, {y0}) ({x1}, {y1}) in {self.name}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (on_grid(x), on_grid(y)), layer=number, texttype=datatype))

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        # a fixed timestamp keeps rebuilt layouts byte-identical
        library.write_gds(str(path), timestamp=datetime.datetime(2026, 1, 1))
