"""Datasheet figures of library cells beside a kit cell, read from Liberty at one input slew and load."""

import argparse
import bisect
import os
import pathlib
import sys

from hushqa.views import liberty
from hushqa.views.liberty import LibertyError

KIT_LIBERTY = "$FLOW_HOME/platforms/sky130hs/lib/sky130_fd_sc_hs__{corner}.lib"
SLEW = ("input_net_transition", "input_transition_time")
LOAD = ("total_output_net_capacitance",)


def _bracket(axis, value, what, path):
    if not axis[0] <= value <= axis[-1]:
        raise LibertyError(f"{path}: {what} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    lower = upper - 1
    return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])


def at(table, slew, load, path):
    """The table's value at slew (its index unit) and load, bilinear between grid points."""
    if [variable in SLEW for variable in table.variables] != [True, False] or table.variables[1] not in LOAD:
        raise LibertyError(f"{path}: a table over {', '.join(table.variables)} is not one of slew and load")
    first, second = table.axes
    low1, high1, share1 = _bracket(first, slew, "slew", path)
    low2, high2, share2 = _bracket(second, load, "load", path)

    def entry(row, column):
        return table.values[row * len(second) + column]

    near = entry(low1, low2) * (1 - share2) + entry(low1, high2) * share2
    far = entry(high1, low2) * (1 - share2) + entry(high1, high2) * share2
    return near * (1 - share1) + far * share1


def _arc(cell, related, path):
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if timing.attributes.get("related_pin", "").split() == [related] and kind == "combinational":
                return timing
    raise LibertyError(f"{path}: {cell.name} has no arc from {related}")


def figures(path, library, name, slew_ns, load_pf, related="A"):
    """{figure: value} of one cell: area, pin capacitances in fF, delays and slews in ps, leakage by state."""
    cell = library.one("cell", name)
    if cell is None:
        raise LibertyError(f"{path}: no cell {name}")
    scale = liberty.time_scale(library, path)
    unit = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    to_pf = float(unit[0]) * {"pf": 1.0, "ff": 1e-3}[unit[1].lower()]
    found = {"area_um2": float(cell.attributes["area"])}
    for pin in cell.all("pin"):
        if pin.attributes.get("direction") == "input":
            found[f"{pin.name}_cap_fF"] = float(pin.attributes["capacitance"]) * to_pf * 1000
    arc = _arc(cell, related, path)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        groups = arc.all(kind)
        if not groups:
            raise LibertyError(f"{path}: {name} arc from {related} has no {kind}")
        table = liberty.table(groups[0], library, path)
        found[f"{kind}_ps"] = at(table, slew_ns / scale, load_pf / to_pf, path) * 1000
    power_unit = library.attributes.get("leakage_power_unit", "1nW").replace(" ", "")
    to_nw = {"1pW": 1e-3, "1nW": 1.0, "1uW": 1e3, "1mW": 1e6}.get(power_unit)
    if to_nw is None:
        raise LibertyError(f"{path}: leakage_power_unit {power_unit} is not one this reader knows")
    for leakage in cell.all("leakage_power"):
        when = leakage.attributes.get("when", "all")
        found[f"leakage_nW[{when}]"] = float(leakage.attributes["value"]) * to_nw
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", nargs="+", required=True, help="Liberty files that hold the cells")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--slew", type=float, required=True, help="input slew in ns, as the tables index it")
    parser.add_argument("--load", type=float, required=True, help="load in pF")
    parser.add_argument("cell", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        rows = []
        kit = pathlib.Path(os.path.expandvars(KIT_LIBERTY.format(corner=arguments.corner)))
        kit_library = liberty.read(kit, ["sky130_fd_sc_hs__inv_1"])
        rows.append(("sky130_fd_sc_hs__inv_1", figures(kit, kit_library, "sky130_fd_sc_hs__inv_1", arguments.slew,
                                                      arguments.load)))
        libraries = [(pathlib.Path(path), liberty.read(path)) for path in arguments.lib]
        for name in arguments.cell:
            held = [(path, library) for path, library in libraries if library.one("cell", name)]
            if len(held) != 1:
                raise LibertyError(f"{name} is in {len(held)} of the files {', '.join(arguments.lib)}")
            rows.append((name, figures(*held[0], name, arguments.slew, arguments.load)))
    except (LibertyError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.corner}, input slew {arguments.slew:g} ns, load {arguments.load:g} pF")
    for name, found in rows:
        print(name)
        for key, value in found.items():
            print(f"  {key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
