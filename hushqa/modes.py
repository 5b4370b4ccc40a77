"""The Verilog views against the extracted cells through all four modes of SLP and SLPB, with the inputs changed
inside each sleep and retention mode."""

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
from hushqa.char.session import LEAKAGE_GMIN, OP_ITERATIONS
from hushqa.liberty import LibertyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
MANIFEST = "cells/library.toml"
VIEW = "views/verilog/{cell}.v"
LIBERTY = "build/lib/{library}__{corner}.lib"
COMMAND = "python3 -m hushqa.modes"
PREFIX = "hushqa_hs__"

# (SLP, SLPB) of each mode
MODES = {"active": (0, 1), "deep_sleep": (1, 0), "retain1": (0, 0), "retain0": (1, 1)}
# Each phase lasts this long, and Y is read this long before the phase ends. Y drives a capacitor of LOADS times
# the cell's first input.
PHASE_NS = 20.0
READ_BEFORE_NS = 0.1
RAMP_NS = 0.0625
LOADS = 4


class ModesError(Exception):
    pass


@dataclass(frozen=True)
class Sequence:
    """One instance: a list of phases, each a mode and the logic inputs' levels, PHASE_NS long."""

    cell: str
    tag: str
    phases: tuple  # ((mode, ((pin, level), ...)), ...)

    @property
    def name(self):
        return f"{self.cell.removeprefix(PREFIX)}_{self.tag}"

    def readings(self):
        return [f"p{index}_{self.name}" for index in range(len(self.phases))]


def vector_tag(levels):
    return "".join(f"{pin.lower()}{level}" for pin, level in levels.items())


def sequences(cell, entry):
    """Each pair of SLP and SLPB other than active entered from active at every input vector, the first input
    changed and changed back inside it, then active again; and a tour from retain 1 to retain 0, deep sleep and
    back without the active mode between. A pair that is no mode of the cell is visited as well."""
    found = []
    first = entry["inputs"][0]
    for levels in function.vectors(entry["inputs"]):
        start = tuple(levels.items())
        changed = tuple(dict(levels, **{first: 1 - levels[first]}).items())
        for mode in MODES:
            if mode == "active":
                continue
            phases = (("active", start), (mode, start), (mode, changed), (mode, start), ("active", start))
            found.append(Sequence(cell, f"{mode}_{vector_tag(levels)}", phases))
        tour = ("active", "retain1", "retain0", "deep_sleep", "retain0", "retain1", "active")
        found.append(Sequence(cell, f"tour_{vector_tag(levels)}", tuple((mode, start) for mode in tour)))
    return found


def statics(cell, entry):
    """The settled states: each retention mode at every input vector."""
    return [Sequence(cell, f"{mode}_{vector_tag(levels)}", ((mode, tuple(levels.items())),))
            for mode in entry["modes"] if mode.startswith("retain") for levels in function.vectors(entry["inputs"])]


# the decks

def pwl(levels):
    """A PWL source through the phases' levels (0 or 1) in units of vdd, with ramps of RAMP_NS."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        at = index * PHASE_NS
        points += [f"{at:.7g}n {{{levels[index - 1]}*vdd}}", f"{at + RAMP_NS:.7g}n {{{levels[index]}*vdd}}"]
    return f"pwl({' '.join(points)})" if len(points) > 1 else f"{{{levels[0]}*vdd}}"


def instance(run, entry, load_pf, static):
    """The sources, the cell and its load, a capacitor of LOADS times its first input's capacitance."""
    lines, nets = [], {}
    pins = entry["inputs"] + ["SLP", "SLPB"]
    for pin in pins:
        if pin in ("SLP", "SLPB"):
            levels = [MODES[mode][pin == "SLPB"] for mode, _ in run.phases]
        else:
            levels = [dict(vector)[pin] for _, vector in run.phases]
        node = f"{pin.lower()}_{run.name}"
        lines.append(f"v{node} {node} 0 " + (f"{{{levels[0]}*vdd}}" if static else pwl(levels)))
        nets[pin] = node
    ports = spicerun.port_nets(run.cell, entry, f"y_{run.name}", nets, ModesError)
    lines += [f"x_{run.name} {' '.join(ports)} {run.cell}", f"c_{run.name} y_{run.name} 0 {load_pf * LOADS:.6g}p"]
    return lines


def deck(cell, entry, load_pf, header, netlist):
    """The transient of every sequence side by side, Y read just before each phase ends."""
    runs = sequences(cell, entry)
    lines = [f"{cell} through its four modes against its Verilog view (written by {COMMAND})",
             f".include {header}", f".include {netlist}", "vpwr vpwr 0 {vdd}"]
    for run in runs:
        lines += instance(run, entry, load_pf, static=False)
    end = max(len(run.phases) for run in runs) * PHASE_NS
    # Y is read at levels, not at edges, so a long step between edges does; the error control keeps the edges fine.
    lines += ["", ".control", "set num_threads=1", f"tran 10p {end:g}n 0 200p", "meas tran supply find v(vpwr) at=1n",
              "echo reading supply $&supply"]
    for run in runs:
        for index, name in enumerate(run.readings()):
            lines += [f"meas tran {name} find v(y_{run.name}) at={(index + 1) * PHASE_NS - READ_BEFORE_NS:g}n",
                      f"echo reading {name} $&{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_deck(cell, entry, load_pf, header, netlist):
    """Every retention state settled, by an operating point at the leakage session's gmin."""
    states = statics(cell, entry)
    lines = [f"{cell} settled in its retention modes (written by {COMMAND})",
             f".include {header}", f".include {netlist}", "vpwr vpwr 0 {vdd}"]
    for state in states:
        lines += instance(state, entry, load_pf, static=True)
    lines += ["", ".control", "set num_threads=1", f"option itl1={OP_ITERATIONS}", f"option gmin={LEAKAGE_GMIN:g}",
              "op", "let supply_op = v(vpwr)", "echo reading supply_op $&supply_op"]
    for state in states:
        lines += [f"let op_{state.name} = v(y_{state.name})", f"echo reading op_{state.name} $&op_{state.name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def reading_names(cell, entry):
    return ["supply"] + [name for run in sequences(cell, entry) for name in run.readings()]


def op_names(cell, entry):
    return ["supply_op"] + [f"op_{state.name}" for state in statics(cell, entry)]


def spice(cell, entry, load_pf, header, netlist, folder):
    """The readings of the transient and of the settled states."""
    readings = {}
    if statics(cell, entry):
        readings = spicerun.batch(op_deck(cell, entry, load_pf, header, netlist), op_names(cell, entry), folder,
                                  "settled", ModesError)
    return readings | spicerun.batch(deck(cell, entry, load_pf, header, netlist), reading_names(cell, entry), folder,
                                     "modes", ModesError)


# the view

def bench(cell, entry):
    """An Icarus Verilog bench that runs every sequence on the view and prints Y at each reading."""
    pins = entry["inputs"] + ["SLP", "SLPB"]
    lines = ["`timescale 1ns / 1ps", "module modes_bench;"]
    runs = sequences(cell, entry)
    for index, run in enumerate(runs):
        lines += [f"  reg {', '.join(f'{pin}_{index}' for pin in pins)};", f"  wire Y_{index};",
                  f"  {cell} dut_{index} ({', '.join(f'.{pin}({pin}_{index})' for pin in pins)}, "
                  f".{entry['outputs'][0]}(Y_{index}));"]
    for index, run in enumerate(runs):
        lines.append("  initial begin")
        for (mode, vector), name in zip(run.phases, run.readings()):
            levels = dict(vector) | dict(zip(("SLP", "SLPB"), MODES[mode]))
            assigns = " ".join(f"{pin}_{index} = {levels[pin]};" for pin in pins)
            lines += [f"    {assigns}", f"    #{PHASE_NS - READ_BEFORE_NS:g};",
                      f'    $display("seen {name} %b", Y_{index});', f"    #{READ_BEFORE_NS:g};"]
        lines.append("  end")
    lines += ["endmodule", ""]
    return "\n".join(lines)


SEEN = re.compile(r"^seen (\S+) (\S+)$")


def verilog(cell, entry, view, folder):
    """{reading: '0', '1', 'x' or 'z'} of the view."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ModesError(f"{tool} is not on PATH")
    if not pathlib.Path(view).is_file():
        raise ModesError(f"{view} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text(bench(cell, entry))
    done = subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", str(view)], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModesError(f"{cell}: iverilog failed: {(done.stdout + done.stderr).strip()[-300:]}")
    done = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ModesError(f"{cell}: vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    seen = {}
    for line in done.stdout.splitlines():
        if not line.startswith("seen"):
            continue
        match = SEEN.match(line.strip())
        if not match or match.group(2).lower() not in ("0", "1", "x", "z"):
            raise ModesError(f"{cell}: garbled line of the view's bench: {line.strip()!r}")
        seen[match.group(1)] = match.group(2).lower()
    wanted = [name for run in sequences(cell, entry) for name in run.readings()]
    missing = [name for name in wanted if name not in seen]
    if missing:
        raise ModesError(f"{cell}: the view's bench printed no {', '.join(missing[:3])}")
    return seen


# comparison

def stated_levels(cell, entry):
    """(highest low, lowest high) of the output as shares of the supply, from the manifest's levels."""
    output = entry["outputs"][0]
    try:
        low, high = (float(share) for share in entry["levels"][output])
    except (KeyError, TypeError, ValueError):
        raise ModesError(f"{cell}: the manifest states no levels for {output}") from None
    if not 0 <= low < high <= 1:
        raise ModesError(f"{cell}: levels {low} and {high} of {output} are not two shares of the supply")
    return low, high


def level(volts, supply, levels):
    """'0' at or below the stated low, '1' at or above the stated high, else 'mid'."""
    share = volts / supply
    low, high = levels
    if share <= low:
        return "0"
    if share >= high:
        return "1"
    return "mid"


def agrees(view, volts, supply, levels):
    """A view's 0 or 1 must be that level on the cell; x and z claim nothing."""
    return view in ("x", "z") or level(volts, supply, levels) == view


def compare(cell, entry, readings, seen):
    """(misses as lines, number of readings compared, number of x) over the transient and the settled states."""
    misses, count, unknown = [], 0, 0
    levels = stated_levels(cell, entry)
    pairs = [(name, seen[name], readings[name], readings["supply"]) for name in seen]
    # a settled state is the view's reading just after the mode was entered from active with the same inputs
    pairs += [(f"op_{state.name}", seen[f"p1_{state.name}"], readings[f"op_{state.name}"], readings["supply_op"])
              for state in statics(cell, entry)]
    for name, view, volts, supply in pairs:
        count += 1
        unknown += view == "x"
        if not agrees(view, volts, supply, levels):
            misses.append(f"{name}: view {view}, cell {volts / supply:.2f} of the supply")
    return misses, count, unknown


def input_capacitance(root, library, cell, entry, corner):
    """pF of the cell's first input in the Liberty of the corner, which `make lib` has written."""
    path = root / LIBERTY.format(library=library.liberty(cell), corner=corner)
    if not path.is_file():
        raise ModesError(f"{path} is missing; run make lib")
    found = liberty.read(path, [cell]).one("cell", cell)
    if found is None:
        raise ModesError(f"{path} has no cell {cell}")
    pin = found.one("pin", entry["inputs"][0])
    try:
        return float(pin.attributes["capacitance"])
    except (AttributeError, KeyError, ValueError):
        raise ModesError(f"{path}: {cell} pin {entry['inputs'][0]} has no capacitance") from None


def run(root, environ, cells=None):
    spicerun.command_bench(environ, ModesError)
    library = manifest_mod.load(root / MANIFEST)
    names = cells or list(library.cells)
    unknown = [name for name in names if name not in library.cells]
    if unknown:
        raise ModesError(f"{library.path} has no cell {', '.join(unknown)}")
    folder = pathlib.Path(environ["SIGNOFF_DIR"]) / "modes"
    loads = {cell: input_capacitance(root, library, cell, library.cells[cell], environ["SIGNOFF_CORNER"])
             for cell in names}
    results = {}
    workers = max(1, min(len(names), len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        running = {cell: pool.submit(spice, cell, library.cells[cell], loads[cell], environ["SIGNOFF_HEADER"],
                                     environ["SIGNOFF_NETLIST"], folder / cell) for cell in names}
        for cell in names:
            entry = library.cells[cell]
            seen = verilog(cell, entry, root / VIEW.format(cell=cell), folder / cell / "view")
            results[cell] = compare(cell, entry, running[cell].result(), seen)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("cell", nargs="*", help="cells of the manifest (default: every cell)")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        results = run(ROOT, os.environ, arguments.cell)
    except (ModesError, LibertyError, manifest_mod.ManifestError, function.FunctionError) as error:
        print(f"modes: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for cell, (misses, count, unknown) in results.items():
        short = cell.removeprefix(PREFIX)
        for line in misses:
            print(f"modes: {cell}: {line}")
        print(f"{short}_view_misses = {len(misses)}")
        print(f"{short}_view_unknown = {unknown}")
        print(f"{short}_readings = {count}")
    print(f"modes: {len(results)} cells, {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
