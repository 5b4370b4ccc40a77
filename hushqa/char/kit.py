"""The kit's side of characterisation: corners of the locked limits, device models and the hs Liberty."""

import os
import pathlib
import re
import tomllib
from dataclasses import dataclass

from hushqa import liberty
from hushqa.char import CharError

# the cell whose tables give our index range
REFERENCE = "{kit}_fd_sc_hs__inv_1"
KIT_LIBERTY = "platforms/{kit}hs/lib/{kit}_fd_sc_hs__tt_025C_1v80.lib"
MODELS = "{kit}A/libs.tech/combined/{kit}.lib.spice"
POINTS = 5

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Kit:
    name: str
    models: pathlib.Path
    liberty: pathlib.Path


@dataclass(frozen=True)
class Reference:
    """What our Liberty takes from the kit's: units, thresholds, supplies and the index range."""
    units: dict
    scale: dict
    thresholds: dict
    supplies: dict
    related: tuple
    slews: tuple
    loads: tuple


def corners(path):
    """The kit name and the corners that the locked limits file names."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: {error}") from None
    kit = data.get("kit")
    if not isinstance(kit, str) or not re.fullmatch(r"\w+", kit):
        raise CharError(f"{path}: kit = {kit!r} is not a kit name")
    found = []
    for entry in data.get("corner", []):
        name, process, vdd, temp = (entry.get(key) for key in ("name", "process", "vdd", "temp"))
        if not (isinstance(name, str) and isinstance(process, str) and _number(vdd) and _number(temp)) or vdd <= 0:
            raise CharError(f"{path}: corner {entry!r} lacks a name, process, vdd or temp")
        found.append(Corner(name, process, float(vdd), float(temp)))
    if not found:
        raise CharError(f"{path}: no [[corner]]")
    return kit, found


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def locate(kit, environ=os.environ):
    """The kit's device models and hs Liberty, which must be on this machine."""
    missing = [name for name in ("PDK_ROOT", "FLOW_HOME") if not environ.get(name)]
    if missing:
        raise CharError(f"{' and '.join(missing)} not set, so kit {kit} can't be found")
    models = pathlib.Path(environ["PDK_ROOT"]) / MODELS.format(kit=kit)
    library = pathlib.Path(environ["FLOW_HOME"]) / KIT_LIBERTY.format(kit=kit)
    for path, what in ((models, "device models"), (library, "hs Liberty")):
        if not path.is_file():
            raise CharError(f"kit {kit} is not on this machine: its {what} {path} are missing")
    return Kit(kit, models, library)


def _unit(text, origin, what):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([fpnumk]?)(s|V|A|W|ohm|F)\s*", text or "", re.I)
    if not match:
        raise CharError(f"{origin}: {what} {text!r} is not a unit")
    number, prefix, _ = match.groups()
    return float(number) * SI[prefix]


def reference(path, kit):
    """Units, thresholds, supplies and index range of the kit's hs Liberty and its inv_1."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: {error}") from None
    name = REFERENCE.format(kit=kit)
    library = liberty.parse(text, path, [name])
    cell = library.one("cell", name)
    if cell is None:
        raise CharError(f"{path}: no cell {name}")
    attributes = library.attributes

    # units
    units = {key: attributes.get(key) for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                                                  "pulling_resistance_unit")}
    load = library.complex.get("capacitive_load_unit")
    if any(value is None for value in units.values()) or not load or len(load[0]) != 2:
        raise CharError(f"{path}: the units are incomplete")
    units["capacitive_load_unit"] = tuple(load[0])
    try:
        load_scale = float(load[0][0]) * SI[load[0][1][:-1].lower()]
    except (ValueError, KeyError, IndexError):
        raise CharError(f"{path}: capacitive_load_unit {load[0]!r} is not a unit") from None
    scale = {"time": _unit(units["time_unit"], path, "time_unit"),
             "voltage": _unit(units["voltage_unit"], path, "voltage_unit"),
             "power": _unit(units["leakage_power_unit"], path, "leakage_power_unit"),
             "capacitance": load_scale}
    scale["energy"] = scale["capacitance"] * scale["voltage"] ** 2

    # thresholds
    thresholds = {}
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            try:
                thresholds[f"{key}_{edge}"] = float(attributes.get(f"{key}_{edge}"))
            except (TypeError, ValueError):
                raise CharError(f"{path}: {key}_{edge} is missing or not a number") from None
    thresholds["slew_derate_from_library"] = float(attributes.get("slew_derate_from_library", 1))

    # supplies: levels from voltage_map, kinds from the reference cell
    levels = {}
    for entry in library.complex.get("voltage_map", []):
        try:
            levels[entry[0]] = float(entry[1])
        except (ValueError, IndexError):
            raise CharError(f"{path}: voltage_map {entry!r} is garbled") from None
    supplies = {}
    for group in cell.all("pg_pin"):
        kind = group.attributes.get("pg_type")
        if kind not in ("primary_power", "primary_ground") or group.name not in levels:
            raise CharError(f"{path}: {name} pg_pin {group.name} has no supply level")
        supplies[group.name] = (kind, levels[group.name] > 0)
    inputs = [pin.attributes for pin in cell.all("pin") if pin.attributes.get("direction") == "input"]
    if not inputs or not inputs[0].get("related_power_pin") or not inputs[0].get("related_ground_pin"):
        raise CharError(f"{path}: {name} has no input pin with related supply pins")
    related = (inputs[0]["related_power_pin"], inputs[0]["related_ground_pin"])

    # index range, from the delay tables of the reference
    slews, loads = set(), set()
    for timing in (group for pin in cell.all("pin") for group in pin.all("timing")):
        for table in timing.groups:
            if table.kind in ("cell_rise", "cell_fall"):
                try:
                    slew_text, load_text = table.complex["index_1"][0][0], table.complex["index_2"][0][0]
                except (KeyError, IndexError):
                    raise CharError(f"{path}: {name} {table.kind} has no index_1 and index_2") from None
                slews.update(liberty.numbers(slew_text, path, table.line, f"{name} {table.kind} index_1"))
                loads.update(liberty.numbers(load_text, path, table.line, f"{name} {table.kind} index_2"))
    if len(slews) < 2 or len(loads) < 2:
        raise CharError(f"{path}: {name} has no delay tables to take an index range from")
    return Reference(units, scale, thresholds, supplies, related, tuple(sorted(slews)), tuple(sorted(loads)))


def scaled(points, most):
    """A grid that ends at a cell's heaviest load instead, spaced as the kit's, on the index's 1e-5 steps."""
    if most is None:
        return tuple(points)
    return tuple(round(value * most / points[-1], 5) for value in points)


def grid(index, count=POINTS):
    """count values of the kit's index, evenly spaced by position, ends included."""
    if len(index) < count:
        return tuple(index)
    return tuple(index[round(k * (len(index) - 1) / (count - 1))] for k in range(count))
