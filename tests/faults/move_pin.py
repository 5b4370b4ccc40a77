# Deliberate test bug: a fault of the kit's pin rules, not a part of the product.
# It moves one pin's li1 and label in a built GDS by a distance in x and leaves the LEF as it is.
import os
import sys

import klayout.db as db

LI1 = (67, 20)
LI1_LABEL = (67, 5)


def move_pin(path, cell_name, pin, shift_um):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    li1 = layout.find_layer(*LI1)
    labels = layout.find_layer(*LI1_LABEL)
    points = [shape.text.trans.disp for shape in cell.shapes(labels).each()
              if shape.is_text() and shape.text.string == pin]
    if not points or li1 is None:
        sys.exit(f"{path}: no li1 label {pin} in {cell_name}")
    shift = db.Trans(db.Vector(round(shift_um / layout.dbu), 0))
    moved = [shape for shape in cell.shapes(li1).each()
             if any(shape.polygon.inside(db.Point(point.x, point.y)) for point in points)]
    for shape in moved:
        shape.transform(shift)
    for shape in list(cell.shapes(labels).each()):
        if shape.is_text() and shape.text.string == pin:
            shape.transform(shift)
    # The damaged file keeps its time stamp, so make takes it as built and remakes nothing from it before the kit
    # reads it.
    stamp = os.stat(path)
    layout.write(path)
    os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    print(f"moved {pin} of {cell_name} by {shift_um} um in {path}: {len(moved)} li1 shapes")


if __name__ == "__main__":
    move_pin(sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]))
