"""Liberty tables against a plain ngspice deck: one cell between a straight ramp and a capacitor, every side state."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass

from hushqa import function, liberty, spicerun
from hushqa import manifest as manifest_mod
from hushqa.liberty import LibertyError
from hushqa.views import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[1]
MANIFEST = "cells/library.toml"
LIBERTY = "build/lib/{library}__{corner}.lib"
COMMAND = "python3 -m hushqa.tables"

# Each measured edge comes this long after the opposite one, which is a sharp edge, as the library header states.
SETTLE_NS = 10.0
LEAD_AT_NS = 0.1
LEAD_RAMP_NS = 0.05
TAIL_NS = 10.0
# A figure within this time of the simulation counts as met, as the arcs check allows.
TIME_PS = 2.0
# The side-state points: the slowest slew of the tables at one light load, where the two side states of an XOR
# input part most.
SIDE_SLEW_NS = 1.5
SIDE_LOAD_PF = 0.01854
SIDE_CELLS = ("hushqa_hs__srxor2_1", "hushqa_hs__srxnor2_1")
# input capacitance as the library defines it: charge over swing at its fastest slew and no load
CHARGE_SLEW_NS = 0.01


class TablesError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One instance of the deck: an edge of one input, or an enabling edge of SLP and SLPB, with the other inputs
    held, driving a capacitor."""

    cell: str
    related: str
    rising: bool          # the output's edge
    side: tuple           # ((pin, level), ...) of the logic inputs that do not move
    slew_ns: float
    load_pf: float
    kind: str = "edge"    # or enable

    @property
    def name(self):
        held = "".join(f"_{pin.lower()}{level}" for pin, level in self.side)
        edge = "rise" if self.rising else "fall"
        short = self.cell.split("__")[-1]
        related = "en" if self.kind == "enable" else self.related.lower()
        return f"{short}_{related}_{edge}{held}_s{self.slew_ns * 1e3:.6g}_c{self.load_pf * 1e3:.6g}"

    @property
    def point(self):
        """The arc and table point that the case belongs to, without the side state."""
        return self.cell, self.related, self.rising, self.slew_ns, self.load_pf


def cases_of(cell, entry, slew_ns, load_pf):
    """Every edge of every logic input of the cell, each side state once."""
    tree = function.parse(entry["function"])
    found = []
    for related in entry["inputs"]:
        others = [pin for pin in entry["inputs"] if pin != related]
        for side in function.vectors(others):
            for level in (0, 1):
                before = dict(side, **{related: 1 - level})
                after = dict(side, **{related: level})
                old, new = function.evaluate(tree, before), function.evaluate(tree, after)
                if old == new:
                    continue
                found.append(Case(cell, related, bool(new), tuple(side.items()), slew_ns, load_pf))
    return found


def enable_cases(cell, entry, slew_ns, load_pf):
    """The enabling edge of SLP and SLPB at every vector of the logic inputs."""
    tree = function.parse(entry["function"])
    return [Case(cell, "SLP", bool(function.evaluate(tree, levels)), tuple(levels.items()), slew_ns, load_pf,
                 "enable") for levels in function.vectors(entry["inputs"])]


def levels_of(case, entry):
    """{pin: (level after the measured edge, level before it)} of every input. SLP and SLPB hold active, or for an
    enabling edge go from deep sleep to active."""
    if case.kind == "enable":
        return {pin: (value, value) for pin, value in case.side} | {"SLP": (0, 1), "SLPB": (1, 0)}
    tree = function.parse(entry["function"])
    side = dict(case.side)
    for level in (0, 1):
        after = dict(side, **{case.related: level})
        if function.evaluate(tree, after) == int(case.rising):
            found = {pin: (value, value) for pin, value in side.items()}
            found[case.related] = (level, 1 - level)
            return found | {"SLP": (0, 0), "SLPB": (1, 1)}
    raise TablesError(f"{case.cell}: {case.related} can't make Y {'rise' if case.rising else 'fall'} "
                      f"with {side}")


# deck

def ramp_ns(slew_ns, lower, upper):
    """How long a straight ramp lasts whose slew between the thresholds is slew_ns."""
    return slew_ns / (upper - lower)


def times(case, lower, upper):
    """(start of the measured edge, end of the window) in ns."""
    start = LEAD_AT_NS + LEAD_RAMP_NS + SETTLE_NS
    return start, start + ramp_ns(case.slew_ns, lower, upper) + TAIL_NS


# A disabled output is pulled to the rail that it does not enable to, through 1 kohm, from a tenth of the settling
# time after the disabling edge until a fiftieth of it before the enabling one.
PULL_SIEMENS = 1e-3
PULL_START = 0.1
PULL_RELEASE = 0.02


def deck(cases, entries, thresholds, header, netlist):
    """One transient with every case side by side; each case has its own sources and capacitor."""
    _, output, lower, upper = thresholds
    end = max(times(case, lower, upper)[1] for case in cases)
    lines = [f"Liberty tables against ngspice, one cell between a ramp and a capacitor (written by {COMMAND})",
             f".include {header}", f".include {netlist}", ".option reltol=1e-4 chgtol=1e-16", "vpwr vpwr 0 {vdd}"]
    for case in cases:
        entry = entries[case.cell]
        levels = levels_of(case, entry)
        start, _ = times(case, lower, upper)
        ramp = ramp_ns(case.slew_ns, lower, upper)
        nets = spicerun.port_nets(case.cell, entry, f"y_{case.name}",
                                  {pin: f"{pin.lower()}_{case.name}" for pin in levels}, TablesError)
        lines.append(f"* {case.name}")
        for pin, (after, before) in levels.items():
            source = f"v{pin.lower()}_{case.name} {pin.lower()}_{case.name} 0"
            if after == before:
                lines.append(f"{source} {{{after}*vdd}}")
                continue
            lines.append(f"{source} pwl(0 {{{after}*vdd}} {LEAD_AT_NS:g}n {{{after}*vdd}} "
                         f"{LEAD_AT_NS + LEAD_RAMP_NS:g}n {{{before}*vdd}} {start:g}n {{{before}*vdd}} "
                         f"{start + ramp:.6g}n {{{after}*vdd}})")
        lines.append(f"x_{case.name} {' '.join(nets)} {case.cell}")
        lines.append(f"c_{case.name} y_{case.name} 0 {case.load_pf:g}p")
        if case.kind == "enable":
            on = LEAD_AT_NS + LEAD_RAMP_NS + PULL_START * SETTLE_NS
            off = start - PULL_RELEASE * SETTLE_NS
            lines += [f"vpull_{case.name} pull_{case.name} 0 pwl(0 0 {on:g}n 0 {on + 0.01:g}n 1 {off:g}n 1 "
                      f"{off + 0.01:g}n 0)",
                      f"bpull_{case.name} y_{case.name} 0 i={PULL_SIEMENS:g}*v(pull_{case.name})*"
                      f"(v(y_{case.name})-{0 if case.rising else 1}*v(vpwr))"]
    lines += ["", ".control", "set num_threads=1", f"tran 2p {end:.6g}n 0 20p",
              "meas tran supply find v(vpwr) at=1n",
              f"let at_in = {thresholds[0]:.6g} * supply", f"let at_out = {output:.6g} * supply",
              f"let at_low = {lower:.6g} * supply", f"let at_high = {upper:.6g} * supply"]
    for case in cases:
        start, stop = times(case, lower, upper)
        name, edge = case.name, "rise" if case.rising else "fall"
        related = f"{case.related.lower()}_{name}"
        pin_edge = "rise" if levels_of(case, entries[case.cell])[case.related][0] else "fall"
        first, second = ("at_low", "at_high") if case.rising else ("at_high", "at_low")
        lines += [f"meas tran d_{name} trig v({related}) val=$&at_in {pin_edge}=1 td={start - 0.01:g}n "
                  f"targ v(y_{name}) val=$&at_out {edge}=1 td={start - 0.01:g}n",
                  f"meas tran t_{name} trig v(y_{name}) val=$&{first} {edge}=1 td={start - 0.01:g}n "
                  f"targ v(y_{name}) val=$&{second} {edge}=1 td={start - 0.01:g}n",
                  f"meas tran q_{name} integ i(v{related}) from={start:g}n to={stop:.6g}n"]
        for kind in ("d", "t", "q"):
            lines.append(f"echo reading {kind}_{name} $&{kind}_{name}")
    lines.append("echo reading supply $&supply")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading_names(cases):
    return [f"{kind}_{case.name}" for case in cases for kind in ("d", "t", "q")] + ["supply"]


def simulate_cells(cases, entries, thresholds, header, netlist, folder):
    """One ngspice run a cell and input slew, side by side on the free cores; every reading of every run.
    thresholds is {cell: (input, output, slew lower, slew upper)}."""
    groups = {}
    for case in cases:
        groups.setdefault((case.cell, case.slew_ns), []).append(case)
    workers = max(1, min(len(groups), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        running = [pool.submit(spicerun.batch, deck(own, entries, thresholds[cell], header, netlist),
                               reading_names(own), folder / f"{cell}_{slew * 1e3:g}ps", "tables", TablesError)
                   for (cell, slew), own in groups.items()]
        readings = {}
        for done in running:
            readings |= done.result()
    return readings


# the Liberty's side

def thresholds_of(library, path):
    """(input, output, slew lower, slew upper) as shares of the supply; rise and fall must agree."""
    found = []
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                "slew_upper_threshold_pct"):
        try:
            rise, fall = (float(library.attributes[f"{key}_{edge}"]) for edge in ("rise", "fall"))
        except (KeyError, ValueError):
            raise LibertyError(f"{path}: no number for {key}_rise or {key}_fall") from None
        if rise != fall:
            raise LibertyError(f"{path}: {key}_rise {rise:g} and _fall {fall:g} differ")
        found.append(rise / 100)
    if float(library.attributes.get("slew_derate_from_library", 1)) != 1:
        raise LibertyError(f"{path}: slew_derate_from_library is not 1")
    return tuple(found)


def combinational(cell, related, path):
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational").strip('"')
            if timing.attributes.get("related_pin", "").strip('"').split() == [related] and \
                    kind == "combinational":
                return timing
    raise LibertyError(f"{path}: {cell.name} has no arc from {related}")


def table_point(library, cell, path, point):
    """(delay, transition) in ns that the tables give at a point, read as STA reads them: at the capacitor plus the
    capacitance that the output pin states."""
    name, related, rising, slew_ns, load_pf = point
    timing = combinational(cell, related, path)
    edge = "rise" if rising else "fall"
    scale = liberty.time_scale(library, path)
    unit = library.complex.get("capacitive_load_unit", [["1", "pf"]])[0]
    to_pf = float(unit[0]) * {"pf": 1.0, "ff": 1e-3}[unit[1].lower()]
    try:
        own = sum(float(pin.attributes.get("capacitance", 0)) for pin in cell.all("pin")
                  if pin.attributes.get("direction", "").strip('"') == "output")
    except ValueError:
        raise LibertyError(f"{path}: {name} has an output capacitance that is not a number") from None
    found = []
    for kind in (f"cell_{edge}", f"{edge}_transition"):
        groups = timing.all(kind)
        if not groups:
            raise LibertyError(f"{path}: {name} arc from {related} has no {kind}")
        found.append(datasheet.at(liberty.table(groups[0], library, path), slew_ns / scale, load_pf / to_pf + own,
                                  path))
    return tuple(found)


def capacitance_of(cell, pin, path):
    group = cell.one("pin", pin)
    if group is None or "capacitance" not in group.attributes:
        raise LibertyError(f"{path}: {cell.name} pin {pin} has no capacitance")
    return float(group.attributes["capacitance"])


def miss_pct(table, simulated):
    """How far the table lies from the simulation, in percent of the simulation; 0 within 2 ps."""
    if abs(table - simulated) * 1e3 <= TIME_PS:
        return 0.0
    return 100 * abs(table - simulated) / simulated


def side_figures(readings, cases, library, cells, path, supply):
    """The table against the slowest side state at each point, and each input's capacitance against the
    largest over its side states, as figures in percent."""
    figures = {}
    points = {}
    for case in cases:
        points.setdefault(case.point, []).append(case)
    timed = [point for point in points if point[3] == SIDE_SLEW_NS]
    for point in timed:
        own = points[point]
        delay = max(readings[f"d_{case.name}"] for case in own) * 1e9
        slew = max(readings[f"t_{case.name}"] for case in own) * 1e9
        table_delay, table_slew = table_point(library, cells[point[0]], path, point)
        short = point[0].split("__")[-1]
        key = f"{short}_{point[1].lower()}_{'rise' if point[2] else 'fall'}"
        figures[f"{key}_delay_miss_pct"] = miss_pct(table_delay, delay)
        figures[f"{key}_slew_miss_pct"] = miss_pct(table_slew, slew)
    # capacitance: the mean of both edges in each side state, the largest side state against the Liberty
    charged = {}
    for point, own in points.items():
        if point[3] != CHARGE_SLEW_NS:
            continue
        for case in own:
            charge = abs(readings[f"q_{case.name}"]) / supply * 1e12
            charged.setdefault((case.cell, case.related, case.side), []).append(charge)
    largest = {}
    for (cell, related, _), values in charged.items():
        mean = sum(values) / len(values)
        largest[cell, related] = max(largest.get((cell, related), 0.0), mean)
    for (cell, related), value in largest.items():
        stated = capacitance_of(cells[cell], related, path)
        figures[f"{cell.split('__')[-1]}_{related.lower()}_capacitance_miss_pct"] = 100 * abs(stated - value) / value
    figures["worst_miss_pct"] = max(figures.values())
    figures["capacitance_worst_miss_pct"] = max(value for key, value in figures.items()
                                                if key.endswith("_capacitance_miss_pct"))
    return figures


# sign-off run

def side_cases(library):
    cases = []
    for cell in SIDE_CELLS:
        entry = library.cells[cell]
        cases += cases_of(cell, entry, SIDE_SLEW_NS, SIDE_LOAD_PF)
        cases += cases_of(cell, entry, CHARGE_SLEW_NS, 0.0)
    return cases


def run_sides(root, environ):
    spicerun.command_bench(environ, TablesError)
    library = manifest_mod.load(root / MANIFEST)
    names = {library.liberty(cell) for cell in SIDE_CELLS}
    if len(names) != 1:
        raise TablesError(f"{', '.join(SIDE_CELLS)} are in more than one Liberty library")
    path = root / LIBERTY.format(library=names.pop(), corner=environ["SIGNOFF_CORNER"])
    if not path.is_file():
        raise TablesError(f"{path} is missing; run make lib")
    lib = liberty.read(path, list(SIDE_CELLS))
    cells = {}
    for cell in SIDE_CELLS:
        cells[cell] = lib.one("cell", cell)
        if cells[cell] is None:
            raise TablesError(f"{path} has no cell {cell}")
    thresholds = thresholds_of(lib, path)
    cases = side_cases(library)
    readings = simulate_cells(cases, library.cells, dict.fromkeys(SIDE_CELLS, thresholds), environ["SIGNOFF_HEADER"],
                              environ["SIGNOFF_NETLIST"], pathlib.Path(environ["SIGNOFF_DIR"]) / "sides")
    return side_figures(readings, cases, lib, cells, path, readings["supply"])


# OpenSTA on the same stage

def sta_script(path, cell, entry, slews_ns, loads_pf):
    """An OpenSTA script that puts the cell between input ports and an output port, and prints the delay
    calculation of every arc from each input at each slew and at each load set on the output port."""
    output = entry["outputs"][0]
    lines = [f"read_liberty {{{path}}}", "read_verilog stage.v", "link_design stage"]
    for slew in slews_ns:
        lines.append(f"set_input_transition {slew:g} [all_inputs]")
        for load in loads_pf:
            lines.append(f"set_load {load:g} [get_ports {output}]")
            for related in entry["inputs"] + entry["sleep"]:
                lines += [f'puts "stage {related} {slew:.10g} {load:.10g}"',
                          f"report_dcalc -from u/{related} -to u/{output} -digits 6"]
    return "\n".join(lines) + "\n"


def stage_verilog(cell, entry):
    pins = entry["inputs"] + entry["sleep"] + entry["outputs"]
    return "\n".join([f"module stage ({', '.join(pins)});",
                      f"  input {', '.join(entry['inputs'] + entry['sleep'])};",
                      f"  output {', '.join(entry['outputs'])};",
                      f"  {cell} u ({', '.join(f'.{pin}({pin})' for pin in pins)});",
                      "endmodule", ""])


STAGE = re.compile(r"^stage (\S+) (\S+) (\S+)$")
ARC = re.compile(r"^(\S+) ([v^]) -> (\S+) (\S+)$")
FIGURE = re.compile(r"^(Delay|Slew) = (\S+)$")
# the output's transition in OpenSTA's words: an edge, an enabling edge from Z, or a disabling one to Z
RISES = {"^": True, "Z1": True, "v": False, "Z0": False, "0Z": None, "1Z": None}


def parse_dcalc(text, output):
    """{(related, rising, slew, load in pF): (delay, slew) in the library's time unit} of every edge and
    enabling edge, the greatest over the input's edges."""
    found, stage, arc, values = {}, None, None, {}
    for line in text.splitlines():
        line = line.strip()
        if match := STAGE.match(line):
            try:
                stage = (match.group(1), round(float(match.group(2)), 9), round(float(match.group(3)), 9))
            except ValueError:
                raise TablesError(f"garbled OpenSTA line {line!r}") from None
            arc = None
        elif match := ARC.match(line):
            if stage is None or match.group(1) != stage[0] or match.group(3) != output:
                raise TablesError(f"OpenSTA printed an arc {line!r} outside its stage")
            if match.group(4) not in RISES:
                raise TablesError(f"OpenSTA printed an output transition {match.group(4)!r} that is not known here")
            arc = RISES[match.group(4)]
            values = {}
        elif (match := FIGURE.match(line)) and arc is not None:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TablesError(f"garbled OpenSTA line {line!r}") from None
            if len(values) == 2:
                key = (stage[0], arc, stage[1], stage[2])
                old = found.get(key, (0.0, 0.0))
                found[key] = (max(old[0], values["Delay"]), max(old[1], values["Slew"]))
                arc = None
    return found


def sta_stage(path, cell, entry, slews_ns, loads_pf, folder):
    """OpenSTA's figures of every edge and enabling edge of the cell at each slew (the library's time unit) and
    load."""
    if shutil.which("sta") is None:
        raise TablesError("sta is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.v").write_text(stage_verilog(cell, entry))
    (folder / "stage.tcl").write_text(sta_script(path, cell, entry, slews_ns, loads_pf))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "stage.tcl"], cwd=folder, capture_output=True,
                          text=True)
    text = done.stdout + done.stderr
    (folder / "stage.log").write_text(text)
    if done.returncode != 0 or re.search(r"(?m)^(Error|Warning)", text):
        raise TablesError(f"OpenSTA on {path} failed or warned, see {folder / 'stage.log'}")
    found = parse_dcalc(text, entry["outputs"][0])
    wanted = [(related, rising, round(slew, 9), round(load, 9)) for related in entry["inputs"] + entry["sleep"]
              for rising in (True, False) for slew in slews_ns for load in loads_pf]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise TablesError(f"OpenSTA gave no delay for {cell} {missing[0]}, see {folder / 'stage.log'}")
    return found


def stage_figures(readings, cases, sta, scales, sleep=("SLP", "SLPB"), between=()):
    """OpenSTA's delay and slew against the slowest side state on the same stage, in percent. An enabling edge is
    set against the arcs of both sleep pins. Points whose (slew in ns, load in pF) is in between have a worst
    figure of their own."""
    points = {}
    for case in cases:
        points.setdefault((case.kind, *case.point), []).append(case)
    figures, off_index = {}, set()
    for (kind, cell, related, rising, slew_ns, load), own in points.items():
        delay = max(readings[f"d_{case.name}"] for case in own) * 1e9
        slew = max(readings[f"t_{case.name}"] for case in own) * 1e9
        for pin in sleep if kind == "enable" else (related,):
            key = (pin, rising, round(slew_ns / scales[cell], 9), round(load, 9))
            sta_delay, sta_slew = (value * scales[cell] for value in sta[cell][key])
            key = (f"{cell.split('__')[-1]}_{pin.lower()}_{'rise' if rising else 'fall'}_{slew_ns * 1e3:g}ps_"
                   f"{load * 1e3:g}ff")
            figures[f"{key}_delay_miss_pct"] = miss_pct(sta_delay, delay)
            figures[f"{key}_slew_miss_pct"] = miss_pct(sta_slew, slew)
            if (slew_ns, load) in between:
                off_index.update({f"{key}_delay_miss_pct", f"{key}_slew_miss_pct"})
    grid = {key: value for key, value in figures.items() if key not in off_index}
    middle = [value for key, value in grid.items() if f"_{MIDDLE_SLEW_NS * 1e3:g}ps_" in key]
    if not grid or (between and not off_index):
        raise TablesError("the stage has no point " + ("between the index points" if grid else "on the grid"))
    figures["middle_worst_miss_pct"] = max(middle, default=0.0)
    figures["worst_miss_pct"] = max(grid.values())
    if between:
        figures["between_worst_miss_pct"] = max(figures[key] for key in off_index)
    return figures


# The stage points: the tables' fastest, middle and slowest slews, and the loads of four srinv_1 inputs and of the
# tables' second index point. A second set lies between the index points of every table, at about one input of
# load and at a light fan-out.
MIDDLE_SLEW_NS = 0.13172
STAGE_SLEWS_NS = (0.01, MIDDLE_SLEW_NS, 1.5)
STAGE_LOADS_PF = (0.0077, 0.01854)
BETWEEN_SLEWS_NS = (0.25, 0.8)
BETWEEN_LOADS_PF = (0.002, 0.013)
STAGE_GROUPS = ((STAGE_SLEWS_NS, STAGE_LOADS_PF), (BETWEEN_SLEWS_NS, BETWEEN_LOADS_PF))


def run_sta(root, environ):
    spicerun.command_bench(environ, TablesError)
    library = manifest_mod.load(root / MANIFEST)
    folder = pathlib.Path(environ["SIGNOFF_DIR"]) / "sta"
    cases, thresholds, sta, scales = [], {}, {}, {}
    for cell, entry in library.cells.items():
        path = root / LIBERTY.format(library=library.liberty(cell), corner=environ["SIGNOFF_CORNER"])
        if not path.is_file():
            raise TablesError(f"{path} is missing; run make lib")
        lib = liberty.read(path, [cell])
        if lib.one("cell", cell) is None:
            raise TablesError(f"{path} has no cell {cell}")
        thresholds[cell] = thresholds_of(lib, path)
        scales[cell] = liberty.time_scale(lib, path)
        sta[cell] = {}
        for group, (slews, loads) in enumerate(STAGE_GROUPS):
            for slew in slews:
                for load in loads:
                    cases += cases_of(cell, entry, slew, load) + enable_cases(cell, entry, slew, load)
            sta[cell] |= sta_stage(path, cell, entry, [slew / scales[cell] for slew in slews], loads,
                                   folder / cell / str(group))
    readings = simulate_cells(cases, library.cells, thresholds, environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                              folder / "ngspice")
    between = {(slew, load) for slew in BETWEEN_SLEWS_NS for load in BETWEEN_LOADS_PF}
    return stage_figures(readings, cases, sta, scales, between=between)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("action", choices=("sides", "sta"),
                        help="sides: the XOR cells' tables and input capacitance against every side state; sta: "
                             "OpenSTA's delay and slew of each cell between a ramp and a capacitor against "
                             "ngspice; both as sign-off's command bench")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        found = (run_sides if arguments.action == "sides" else run_sta)(ROOT, os.environ)
    except (TablesError, LibertyError, manifest_mod.ManifestError, function.FunctionError) as error:
        print(f"tables: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    print(f"tables: {len(found)} figures, {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
