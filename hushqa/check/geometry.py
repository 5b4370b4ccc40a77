"""Shapes and labels of a cell by the template's layer names, in database units of 1 nm."""

import klayout.db as db

from . import CheckError, Place

DBU = 1000


def nm(value_um):
    return round(value_um * DBU)


def um(value_nm):
    return value_nm / DBU


def layer_index(cell, row, name):
    """The layout's index of a template layer, or None when the layout has no shape on it."""
    if name not in row["layers"]:
        raise CheckError(f"the row template has no layer {name}")
    number, datatype = row["layers"][name]
    return cell.layout.find_layer(number, datatype)


def region(cell, row, name):
    """Every shape of a template layer in the cell and its children, merged."""
    index = layer_index(cell, row, name)
    if index is None:
        return db.Region()
    found = db.Region(cell.cell.begin_shapes_rec(index))
    found.merged_semantics = True
    return found.merged()


def labels(cell, row, name):
    """(text, point) of every label on a template layer, the cell's own and its children's."""
    index = layer_index(cell, row, name)
    found = []
    if index is None:
        return found
    shapes = cell.cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
            found.append((shape.text.string, point))
        shapes.next()
    return found


def place(box, note):
    """A Place from a klayout.db Box, Polygon or Edge in nm."""
    if not isinstance(box, db.Box):
        box = box.bbox()
    return Place(um(box.left), um(box.bottom), um(box.right), um(box.top), note)
