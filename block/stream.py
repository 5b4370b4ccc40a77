"""Stream the routed block to GDS: the DEF's wiring with our cells' GDS and the platform's tap and fill GDS."""

import argparse
import os
import sys

import klayout.db as db


def stream(definition, top, technology, lefs, layouts, out):
    """Write OUT and return the problems found; a cell that no layout holds leaves an empty cell and is one."""
    tech = db.Technology()
    tech.load(technology)
    options = tech.load_layout_options
    # KLayout looks for relative LEF paths beside the DEF
    options.lefdef_config.lef_files = [os.path.abspath(path) for path in lefs]
    options.lefdef_config.read_lef_with_def = False
    # This KLayout reads no suffixes from the platform's technology file, so they are set here to meet its layer
    # map (met1.drawing, met1.pin, met1.label).
    config = options.lefdef_config
    for kind in ("routing", "special_routing", "via_geometry"):
        setattr(config, f"{kind}_suffix", ".drawing")
        setattr(config, f"{kind}_datatype", 0)
    config.pins_suffix, config.special_pins_suffix = ".pin", ".pin"
    config.labels_suffix = ".label"
    config.produce_obstructions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    config.produce_cell_outlines = False

    layout = db.Layout()
    try:
        layout.read(str(definition), options)
    except RuntimeError as error:
        return [f"{definition} can't be read: {error}"]
    if not layout.has_cell(top):
        return [f"{definition} holds no design {top}"]
    top_index = layout.cell(top).cell_index()

    # The DEF reader fills each master with its LEF abstract, which the GDS must replace.
    for cell in layout.each_cell():
        if cell.cell_index() != top_index and not cell.name.startswith("VIA"):
            cell.clear()
    for path in layouts:
        try:
            layout.read(str(path))
        except RuntimeError as error:
            return [f"{path} can't be read: {error}"]

    result = db.Layout()
    result.dbu = layout.dbu
    result.create_cell(top).copy_tree(layout.cell(top))
    problems = [f"{cell.name} has no layout in the GDS files given" for cell in result.each_cell() if cell.is_empty()]
    problems += [f"{cell.name} is placed by no cell" for cell in result.each_cell()
                 if cell.name != top and cell.parent_cells() == 0]
    result.write(out)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="definition", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--tech", required=True, help="the platform's KLayout technology file")
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--gds", action="append", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    problems = stream(args.definition, args.top, args.tech, args.lef, args.gds, args.out)
    for problem in problems:
        print(f"block stream: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"block stream: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
