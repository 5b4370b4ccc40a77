"""Datasheet figures of library cells beside a kit cell, read from Liberty at one input slew and load."""

import argparse
import bisect
import os
import pathlib
import sys

from hushqa import liberty
from hushqa.liberty import LibertyError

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
    """The table's value at slew (its index unit) and load, bilinear between grid points. A table over the slew
    alone is read at the slew."""
    if len(table.variables) == 1 and table.variables[0] in SLEW:
        low, high, share = _bracket(table.axes[0], slew, "slew", path)
        return table.values[low] * (1 - share) + table.values[high] * share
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


MODES = {(0, 1): "active", (1, 0): "deep_sleep", (0, 0): "retain1", (1, 1): "retain0"}


def point(library, cell, ramp_ns, fanout, path):
    """(slew in ns as the library measures it, load in pF) of a linear ramp of ramp_ns from 0 to 100 % driving
    fanout copies of the cell's input A. The load is the net's, as STA sums it, so it holds the capacitance that
    the output pin states too (a three-state output's)."""
    attributes = library.attributes
    try:
        lower = float(attributes["slew_lower_threshold_pct_rise"])
        upper = float(attributes["slew_upper_threshold_pct_rise"])
        derate = float(attributes.get("slew_derate_from_library", 1))
        capacitance = float(cell.one("pin", "A").attributes["capacitance"])
        own = sum(float(pin.attributes.get("capacitance", 0)) for pin in cell.all("pin")
                  if pin.attributes.get("direction", "").strip('"') == "output")
    except (KeyError, AttributeError, ValueError) as error:
        raise LibertyError(f"{path}: no slew thresholds or no capacitance of {cell.name} pin A ({error})") from None
    unit = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    to_pf = float(unit[0]) * {"pf": 1.0, "ff": 1e-3}[unit[1].lower()]
    return ramp_ns * (upper - lower) / 100 / derate, (fanout * capacitance + own) * to_pf


def _mode(when, path):
    """The mode that a leakage state's `when` fixes by its SLP and SLPB literals, or None."""
    literals = dict((word.lstrip("!"), 0 if word.startswith("!") else 1) for word in when.replace(" ", "").split("&"))
    if "SLP" not in literals or "SLPB" not in literals:
        return None
    return MODES[(literals["SLP"], literals["SLPB"])]


def figures(path, library, name, slew_ns, load_pf, related="A"):
    """{figure: value} of one cell: area, pin capacitances in fF, delays and slews in ps, leakage in pW by
    state and the mean of each mode."""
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
    power_unit = library.attributes.get("leakage_power_unit", "1nW").replace(" ", "").strip('"')
    to_pw = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6, "1mW": 1e9}.get(power_unit)
    if to_pw is None:
        raise LibertyError(f"{path}: leakage_power_unit {power_unit} is not one this reader knows")
    modes, states = {}, []
    for leakage in cell.all("leakage_power"):
        when = leakage.attributes.get("when", "").strip('"')
        value = float(leakage.attributes["value"]) * to_pw
        found[f"leakage_pW[{when or 'all'}]"] = value
        states.append(value)
        mode = _mode(when, path) if when else None
        if mode:
            modes.setdefault(mode, []).append(value)
    for mode, values in modes.items():
        found[f"leakage_pW[{mode}]"] = sum(values) / len(values)
    if states and not modes:
        found["leakage_pW[mean]"] = sum(states) / len(states)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", nargs="+", required=True, help="Liberty files that hold the cells")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--ramp", type=float, default=0.0625, help="input ramp from 0 to 100 %% in ns")
    parser.add_argument("--fanout", type=int, default=4, help="load: this many copies of the cell's own input A")
    parser.add_argument("--kit", nargs="+", default=["sky130_fd_sc_hs__inv_1"],
                        help="kit cells to set beside ours, from the platform's Liberty of the corner")
    parser.add_argument("--no-kit", action="store_true", help="leave out the kit cells, for a corner that the "
                                                               "platform has no Liberty of")
    parser.add_argument("cell", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        sources = []
        if not arguments.no_kit:
            kit = pathlib.Path(os.path.expandvars(KIT_LIBERTY.format(corner=arguments.corner)))
            library = liberty.read(kit, arguments.kit)
            for name in arguments.kit:
                if library.one("cell", name) is None:
                    raise LibertyError(f"{kit} has no cell {name}")
                sources.append((kit, library, name))
        libraries = [(pathlib.Path(path), liberty.read(path)) for path in arguments.lib]
        for name in arguments.cell:
            held = [(path, library) for path, library in libraries if library.one("cell", name)]
            if len(held) != 1:
                raise LibertyError(f"{name} is in {len(held)} of the files {', '.join(arguments.lib)}")
            sources.append((*held[0], name))
        rows = []
        for path, library, name in sources:
            slew, load = point(library, library.one("cell", name), arguments.ramp, arguments.fanout, path)
            rows.append((name, path, slew, load, figures(path, library, name, slew, load)))
    except (LibertyError, KeyError, ValueError) as error:
        print(f"datasheet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"{arguments.corner}, input ramp {arguments.ramp * 1000:g} ps from 0 to 100 %, load {arguments.fanout} "
          f"of the cell's own input A and the output's own capacitance")
    for name, path, slew, load, found in rows:
        print(f"{name} ({path}): slew {slew * 1000:.4g} ps, load {load * 1000:.4g} fF")
        for key, value in found.items():
            print(f"  {key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
