# Deliberate test bug: a fault of the kit's rails rule, not a part of the product.
# It draws a met1 strap in a built GDS from the met1 bar on the given track down to the VGND rail. Our cells join
# VVGND with a bar on the 0.555 um track, so there the strap shorts VVGND to VGND. The LEF is left as it is.
import os
import sys
import tomllib

import klayout.db as db

TEMPLATE = "template/sky130hs.toml"


def strap(path, cell_name, track_um, template=TEMPLATE):
    with open(template, "rb") as file:
        row = tomllib.load(file)
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"{path}: no cell {cell_name}")
    met1 = layout.find_layer(*row["layers"]["met1"])
    if met1 is None:
        sys.exit(f"{path}: no met1 in {cell_name}")

    def nm(value):
        return round(value / layout.dbu)

    rails = row["rails"]["met1"]
    half = nm(rails["width"]) // 2
    ground = db.Box(cell.bbox().left, nm(rails["vgnd_y"]) - half, cell.bbox().right, nm(rails["vgnd_y"]) + half)
    shapes = db.Region(cell.shapes(met1))
    rail = shapes.interacting(db.Region(ground))
    track = nm(track_um)
    line = db.Region(db.Box(cell.bbox().left, track - 1, cell.bbox().right, track + 1))
    bars = [polygon for polygon in (shapes - rail).merged().interacting(line).each()]
    if len(bars) != 1:
        sys.exit(f"{path}: {len(bars)} met1 bars of {cell_name} cross the {track_um} um track, not one")
    bar = bars[0].bbox()

    # The strap keeps the met1 spacing to every other met1 shape, so it joins the bar and the rail only.
    width = nm(row["access"]["met1_width"])
    spacing = nm(row["access"]["met1_spacing"])
    others = shapes - rail - db.Region(bars[0])
    for left in (bar.left, bar.right - width):
        box = db.Box(left, nm(rails["vgnd_y"]), left + width, bar.center().y)
        if others.interacting(db.Region(box.enlarged(spacing - 1, spacing - 1))).is_empty():
            break
    else:
        sys.exit(f"{path}: no room for a strap under the met1 bar at {track_um} um in {cell_name}")
    cell.shapes(met1).insert(box)
    # The damaged file keeps its time stamp, so make takes it as built and remakes nothing from it before the kit
    # reads it.
    stamp = os.stat(path)
    layout.write(path)
    os.utime(path, ns=(stamp.st_atime_ns, stamp.st_mtime_ns))
    print(f"strapped the {track_um} um met1 bar of {cell_name} to VGND in {path}: "
          f"met1 from ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) "
          f"to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: strap_vvgnd.py GDS CELL TRACK_UM")
    strap(sys.argv[1], sys.argv[2], float(sys.argv[3]))
