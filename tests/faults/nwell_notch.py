# Deliberate test bug: a fault of the kit's pairs rule, not a part of the product.
# It cuts a notch 1.3 um wide into the top of the nwell of a built GDS, from y = 3.0 um to the top of the well.
# Alone the cell keeps the 1.27 um nwell spacing, and the notch stays 0.18 um clear of every diffusion. Under a
# neighbour flipped across VPWR, whose nwell starts 0.19 um below the rail, the notch becomes a closed gap
# 0.14 um high.
import os
import pathlib
import sys

import klayout.db as db

NWELL = (64, 20)
OUTLINE = (81, 4)
DIFFUSIONS = ((65, 20), (65, 44))

WIDTH = 1.3
BOTTOM = 3.0
CLEARANCE = 0.18
# far enough from each side to leave the side-by-side junctions as they were
MARGIN = 1.5
STEP = 0.005


def cut(path):
    layout = db.Layout()
    layout.read(path)
    name = pathlib.Path(path).stem
    cell = layout.cell(name)
    if cell is None or not cell.is_leaf():
        sys.exit(f"{path}: no flat cell {name}")
    nwell_index = layout.find_layer(*NWELL)
    nwell = db.Region(cell.shapes(nwell_index)).merged()
    outline = db.Region(cell.shapes(layout.find_layer(*OUTLINE))).bbox()
    diffusion = db.Region()
    for layer in DIFFUSIONS:
        index = layout.find_layer(*layer)
        if index is not None:
            diffusion += db.Region(cell.shapes(index))

    def nm(value):
        return round(value / layout.dbu)

    top = nwell.bbox().top
    left = outline.left + nm(MARGIN)
    while left + nm(WIDTH) <= outline.right - nm(MARGIN):
        notch = db.Box(left, nm(BOTTOM), left + nm(WIDTH), top)
        if not diffusion.interacting(db.Region(notch.enlarged(nm(CLEARANCE), nm(CLEARANCE)))).count():
            break
        left += nm(STEP)
    else:
        sys.exit(f"{path}: no room for a {WIDTH} um notch clear of diffusion")

    cell.shapes(nwell_index).clear()
    cell.shapes(nwell_index).insert(nwell - db.Region(notch))
    # The damaged file keeps its time stamp, so make takes it as built and remakes nothing from it before the kit
    # reads it.
    stamp = os.stat(path)
    layout.write(path)
    os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    print(f"cut an nwell notch into {name} at x {notch.left * layout.dbu:.3f} to {notch.right * layout.dbu:.3f}, "
          f"y {BOTTOM} to {top * layout.dbu:.3f} um in {path}")


if __name__ == "__main__":
    cut(sys.argv[1])
