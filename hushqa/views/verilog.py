"""Verilog models of the library's cells: the function and modes from the manifest, the specify delays
from the Liberty of one corner."""

import pathlib

from hushqa import function, liberty
from hushqa.liberty import LibertyError
from hushqa.views import datasheet

# (SLP, SLPB) of each mode of the manifest
MODES = {"active": (0, 1), "deep_sleep": (1, 0), "retain1": (0, 0), "retain0": (1, 1)}
# how Y behaves in a retention mode, by the manifest's `retention`
RETENTION = ("follows", "entered")
SLEEP = ["SLP", "SLPB"]
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLES = ("total_output_net_capacitance",)


class ModelError(ValueError):
    pass


def find_libraries(folder, corner):
    """Every Liberty of the corner in the folder, named LIBRARY__CORNER.lib."""
    folder = pathlib.Path(folder)
    found = sorted(folder.glob(f"*__{corner}.lib"))
    if not found:
        raise ModelError(f"{folder}: no Liberty file of corner {corner} (*__{corner}.lib)")
    return found


def cell_groups(paths, names):
    """{cell: (path, library group, cell group)}; each cell must be in exactly one file."""
    found = {}
    for path in paths:
        library = liberty.read(path)
        for cell in library.all("cell"):
            if cell.name in names:
                if cell.name in found:
                    raise ModelError(f"{path}: {cell.name} is also in {found[cell.name][0]}")
                found[cell.name] = (path, library, cell)
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{', '.join(map(str, paths))}: no cell {', '.join(missing)}")
    return found


def _tree(text, path, where):
    try:
        return function.parse(text.strip('"'))
    except function.FunctionError as error:
        raise LibertyError(f"{path}: {where}: {error}") from None


def _check_pins(entry, cell, path):
    name = entry["name"]
    pins = {pin.name: pin.attributes.get("direction", "").strip('"') for pin in cell.all("pin")}
    wanted = {pin: "input" for pin in entry["inputs"] + entry["sleep"]} | {pin: "output" for pin in entry["outputs"]}
    if set(pins) != set(wanted):
        raise ModelError(f"{path}: {name} has pins {' '.join(sorted(pins)) or 'none'}, and the manifest "
                         f"{' '.join(sorted(wanted))}")
    for pin, direction in wanted.items():
        if pins[pin] != direction:
            raise ModelError(f"{path}: {name} pin {pin} is {pins[pin] or 'without direction'}, and an {direction} "
                             f"in the manifest")
    supplies = {pin.name for pin in cell.all("pg_pin")}
    if supplies and supplies != set(entry["supplies"]):
        raise ModelError(f"{path}: {name} has supply pins {' '.join(sorted(supplies))}, and the manifest "
                         f"{' '.join(sorted(entry['supplies']))}")


def _check_function(entry, cell, path):
    """The Liberty function and three_state of each output agree with the manifest on its legal vectors."""
    name = entry["name"]
    pins = entry["inputs"] + entry["sleep"]
    legal = _tree(entry["legal"], path, f"{name} legal")
    wanted = _tree(entry["function"], path, f"{name} function")
    for output in entry["outputs"]:
        pin = cell.one("pin", output)
        if "function" not in pin.attributes:
            raise LibertyError(f"{path}: line {pin.line}: {name} pin {output} has no function")
        stated = _tree(pin.attributes["function"], path, f"{name} pin {output} function")
        if not function.names(stated) <= set(pins):
            raise LibertyError(f"{path}: line {pin.line}: {name} pin {output} function names a pin that is no input")
        if not function.same(stated, wanted, pins, legal):
            raise ModelError(f"{path}: {name} pin {output} function {pin.attributes['function']} differs from the "
                             f"manifest's {entry['function']}")
        floats = "deep_sleep" in entry["modes"]
        if floats != ("three_state" in pin.attributes):
            raise ModelError(f"{path}: {name} pin {output} "
                             + ("has no three_state, though the manifest has deep sleep" if floats
                                else "is three-state, though the manifest has no deep sleep"))
        if floats:
            condition = _tree(pin.attributes["three_state"], path, f"{name} pin {output} three_state")
            sleeping = ("and", ("name", "SLP"), ("not", ("name", "SLPB")))
            if not function.same(condition, sleeping, pins, legal):
                raise ModelError(f"{path}: {name} pin {output} three_state {pin.attributes['three_state']} is not "
                                 f"deep sleep (SLP & !SLPB)")
            if "three_state" in entry and not function.same(_tree(entry["three_state"], path, f"{name} three_state"),
                                                            sleeping, pins, legal):
                raise ModelError(f"{name}: three_state {entry['three_state']} of the manifest is not deep sleep "
                                 f"(SLP & !SLPB)")


def _related(timing):
    return timing.attributes.get("related_pin", "").strip('"').split()


CAPACITANCE_UNITS = {"pf": "pF", "ff": "fF"}


def _point(timings, library, path, cell, output, source):
    """The one point of a cell, (slew, load) in the library's units: the middle entry of its first input's
    cell_rise table."""
    groups = timings[0].all("cell_rise")
    if not groups:
        raise LibertyError(f"{path}: line {timings[0].line}: {cell} arc {source} to {output} has no cell_rise table")
    _, point = liberty.table(groups[0], library, path).middle()
    slews = [level for variable, level in point.items() if variable in SLEW_VARIABLES]
    loads = [level for variable, level in point.items() if variable in LOAD_VARIABLES]
    if len(slews) != 1 or len(loads) != 1:
        raise LibertyError(f"{path}: line {groups[0].line}: {cell} arc {source} to {output} has a cell_rise table "
                           f"over {', '.join(point)}, not one of slew and load")
    return slews[0], loads[0]


def _words(library, path, slew, load):
    scale = liberty.time_scale(library, path)
    unit = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    if len(unit) != 2 or unit[1].lower() not in CAPACITANCE_UNITS:
        raise LibertyError(f"{path}: line {library.line}: capacitive_load_unit {unit} is not one this reader knows")
    return f"{slew * scale:.4g} ns input slew and {load * float(unit[0]):.4g} {CAPACITANCE_UNITS[unit[1].lower()]}"


def _at(timings, kind, library, path, cell, pin, related, point):
    """The greatest value of the kind of table over the timing groups (the slowest side state) at the point."""
    found = []
    for timing in timings:
        groups = timing.all(kind)
        if not groups:
            raise LibertyError(f"{path}: line {timing.line}: {cell} arc {related} to {pin} has no {kind} table")
        found.append(datasheet.at(liberty.table(groups[0], library, path), *point, path))
    return max(found)


def delays(entry, library, cell, path):
    """([(related pin, output, [delays in ns])] for every arc of the cell, the words for the one point that every
    delay is read at)."""
    name = entry["name"]
    paths = []
    for output in entry["outputs"]:
        pin = cell.one("pin", output)
        timings = pin.all("timing")
        known = set(entry["inputs"] + entry["sleep"])
        for timing in timings:
            related = _related(timing)
            if not related:
                raise LibertyError(f"{path}: line {timing.line}: {name} pin {output} has a timing group without "
                                   f"related_pin")
            unknown = [item for item in related if item not in known]
            if unknown:
                raise ModelError(f"{path}: line {timing.line}: {name} arc from {' '.join(unknown)} to {output}, "
                                 f"which is no input of the manifest")
        point = None
        for source in entry["inputs"]:
            logic = [timing for timing in timings if source in _related(timing)
                     and timing.attributes.get("timing_type", "combinational").strip('"') == "combinational"]
            if not logic:
                raise LibertyError(f"{path}: {name} has no arc from {source} to {output}")
            point = point or _point(logic, library, path, name, output, source)
            rise = _at(logic, "cell_rise", library, path, name, output, source, point)
            fall = _at(logic, "cell_fall", library, path, name, output, source, point)
            paths.append((source, output, [rise, fall]))
        if "deep_sleep" not in entry["modes"]:
            continue
        for source in entry["sleep"]:
            kinds = {}
            for kind in ("three_state_enable", "three_state_disable"):
                chosen = [timing for timing in timings if source in _related(timing)
                          and timing.attributes.get("timing_type", "").strip('"') == kind]
                if not chosen:
                    raise LibertyError(f"{path}: {name} has no {kind} arc from {source} to {output}")
                kinds[kind] = chosen
            enable = kinds["three_state_enable"]
            enable_rise = _at(enable, "cell_rise", library, path, name, output, source, point)
            enable_fall = _at(enable, "cell_fall", library, path, name, output, source, point)
            # In a disable arc, cell_rise is the delay from low to Z and cell_fall from high to Z.
            disable = kinds["three_state_disable"]
            low_to_z = _at(disable, "cell_rise", library, path, name, output, source, point)
            high_to_z = _at(disable, "cell_fall", library, path, name, output, source, point)
            # Verilog's six path delays: 0->1, 1->0, 0->z, z->1, 1->z, z->0
            paths.append((source, output, [enable_rise, enable_fall, low_to_z, enable_rise, high_to_z, enable_fall]))
    return paths, _words(library, path, *point)


def expression(tree):
    """A function tree as a Verilog expression, bracketed wherever the operator changes."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = expression(tree[1])
        return f"!{inner}" if tree[1][0] in ("name", "const", "not") else f"!({inner})"
    symbol = {"and": "&", "or": "|", "xor": "^"}[kind]
    parts = []
    for part in tree[1:]:
        text = expression(part)
        parts.append(text if part[0] in ("name", "const", "not", kind) else f"({text})")
    return f"{parts[0]} {symbol} {parts[1]}"


def _number(value):
    return f"{max(value, 0.0):.4g}"


def model(entry, library, cell, path, corner, command):
    """The text of one cell's Verilog model."""
    name = entry["name"]
    if entry["sleep"] != SLEEP:
        raise ModelError(f"{name}: sleep pins {entry['sleep']} are not SLP and SLPB")
    unknown = [mode for mode in entry["modes"] if mode not in MODES]
    if unknown:
        raise ModelError(f"{name}: unknown modes {', '.join(unknown)}")
    if any(mode in entry["modes"] for mode in ("retain1", "retain0")) and \
            entry.get("retention") not in RETENTION:
        raise ModelError(f"{name}: retention = {entry.get('retention')!r} is not one of {', '.join(RETENTION)}")
    if len(entry["outputs"]) != 1:
        raise ModelError(f"{name}: one function for {len(entry['outputs'])} outputs")
    _check_pins(entry, cell, path)
    _check_function(entry, cell, path)
    arcs, point = delays(entry, library, cell, path)

    output = entry["outputs"][0]
    logic = expression(function.parse(entry["function"]))
    inputs = entry["inputs"] + entry["sleep"]
    retains = any(mode in entry["modes"] for mode in ("retain1", "retain0"))
    floats = "deep_sleep" in entry["modes"]
    lines = [
        f"// Written by {command} from {path}, do not edit.",
        "`timescale 1ns / 1ps",
        f"module {name} ({', '.join(inputs + entry['outputs'])});",
        f"  input {', '.join(inputs)};",
        f"  output {output};",
    ]
    if retains and entry["retention"] == "follows":
        lines += [
            "",
            "  // Retain 1 keeps VVPWR strong and VVGND weak, and retain 0 the reverse. Y is the function's value",
            "  // where the strong rail drives it, and unknown where only the weak rail holds it.",
            f"  assign {output} = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? {logic} :",
            f"             !SLP ? (({logic}) ? 1'b1 : 1'bx) : (({logic}) ? 1'bx : 1'b0);",
        ]
    elif retains:
        sensitivity = " or ".join(entry["inputs"])
        lines += [
            "  reg held, was_active;",
            "",
            "  // Inner stages sit on the virtual rails too, so a retention mode keeps only the strong level that Y had",
            "  // when the mode was entered straight from active, and only while the inputs stay. Y is unknown",
            "  // otherwise, because a level that a weak rail holds, or that a stage on the weak rail gates, is slow.",
            f"  always @({sensitivity}) held = (!SLP && SLPB) ? {logic} : 1'bx;",
            "  always @(SLP or SLPB) begin",
            f"    held = (!SLP && SLPB) ? {logic} : was_active ? held : 1'bx;",
            "    was_active = !SLP && SLPB;",
            "  end",
            f"  assign {output} = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? {logic} :",
            "             !SLP ? ((held === 1'b1) ? 1'b1 : 1'bx) : ((held === 1'b0) ? 1'b0 : 1'bx);",
        ]
    elif floats:
        lines += [
            "",
            "  // SLP equal to SLPB is no mode of this cell, where one virtual rail is cut and the other kept, so Y",
            "  // is unknown there.",
            f"  assign {output} = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? {logic} : 1'bx;",
        ]
    else:
        lines += ["", f"  assign {output} = {logic};"]
    lines += [
        "",
        f"  // every table of {corner} at {point} on {output}'s net,",
        "  // the slowest side state where there are several",
        "  specify",
    ]
    for source, target, values in arcs:
        # Verilog takes no negative path delay, so a negative entry (a disable that is over before the input's
        # 50 % point) is written as 0.
        note = "  // negative entries as 0" if min(values) < 0 else ""
        lines.append(f"    ({source} => {target}) = ({', '.join(map(_number, values))});{note}")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)
