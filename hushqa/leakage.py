"""The leakage session: every cell of the manifest and two kit cells at an operating point, in one ngspice run."""

import argparse
import math
import os
import pathlib
import subprocess
import sys
import time
from dataclasses import dataclass

from hushqa import manifest as manifest_mod
from hushqa import function, spicerun
from hushqa.char.session import OP_ITERATIONS

ROOT = pathlib.Path(__file__).resolve().parents[1]
MANIFEST = "cells/library.toml"
DECK = "benches/leakage.sp"
WRITE = "python3 -m hushqa.leakage write"
PREFIX = "hushqa_hs__"

# The kit ships no netlist of its hs cells; `make kitref` extracts these from the platform GDS.
KIT_CELLS = {
    "hs_inv_1": ("sky130_fd_sc_hs__inv_1", ["VNB", "VPB", "VPWR", "VGND", "Y", "A"], ["A"], "Y", "!A"),
    "hs_xor2_1": ("sky130_fd_sc_hs__xor2_1", ["VNB", "VPB", "VPWR", "VGND", "A", "B", "X"], ["A", "B"], "X",
                  "A ^ B"),
}
KITREF = "build/kitref/{cell}.spice"

# (SLP, SLPB) of each mode, and its word in the figure names
MODES = {"active": (0, 1), "deep_sleep": (1, 0), "retain1": (0, 0), "retain0": (1, 1)}
MODE_WORDS = {"active": "active", "deep_sleep": "sleep", "retain1": "retain1", "retain0": "retain0"}

# Figures come from the first gmin. gmin adds a current in proportion to itself at every node, and an extracted
# cell has dozens of nodes, so the second gmin is there to measure that share rather than to agree with the first:
# gmin's share of a reading of at least CHECKED_PA must stay under GMIN_SHARE, or the session fails. Below
# FLOOR_PA a reading is at the numerical floor.
GMINS = (1e-18, 1e-15)
CHECKED_PA = 1.0
GMIN_SHARE = 0.01
FLOOR_PA = 0.1
MINUTES = 10


class LeakageError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One instance of the session: a cell in one mode at one input vector."""

    figure: str
    cell: str
    ports: tuple[str, ...]
    levels: tuple[tuple[str, int], ...]
    output: str
    output_level: int

    @property
    def name(self):
        vector = "".join(f"{pin.lower()}{level}" for pin, level in self.levels if pin not in ("SLP", "SLPB"))
        return f"{self.figure.removesuffix('_pA')}_{vector}"


def kit_cases():
    cases = []
    for short, (cell, ports, inputs, output, text) in KIT_CELLS.items():
        tree = function.parse(text)
        for values in function.vectors(inputs):
            cases.append(Case(f"{short}_pA", cell, tuple(ports), tuple(values.items()), output,
                              function.evaluate(tree, values)))
    return cases


def cell_cases(name, entry):
    """A cell's cases: every input vector in the active mode and deep sleep, and in each retention mode the
    vectors whose active output is the level that the mode holds."""
    if len(entry["outputs"]) != 1:
        raise LeakageError(f"{name}: the session handles cells with one output, not {entry['outputs']}")
    output = entry["outputs"][0]
    tree = function.parse(entry["function"])
    short = name.removeprefix(PREFIX)
    cases = []
    for mode in entry["modes"]:
        if mode not in MODES:
            raise LeakageError(f"{name}: unknown mode {mode!r}")
        slp, slpb = MODES[mode]
        for values in function.vectors(entry["inputs"]):
            level = function.evaluate(tree, values)
            if (mode == "retain1" and level != 1) or (mode == "retain0" and level != 0):
                continue
            cases.append(Case(f"{short}_{MODE_WORDS[mode]}_pA", name, tuple(entry["ports"]),
                              tuple(values.items()) + (("SLP", slp), ("SLPB", slpb)), output, level))
    return cases


def plan(library):
    cases = [case for name, entry in library.cells.items() for case in cell_cases(name, entry)]
    return cases + kit_cases()


# deck

def instance_lines(case):
    levels = dict(case.levels)
    node = case.name
    nets = []
    for port in case.ports:
        if port in ("VPWR", "VPB"):
            nets.append(node)
        elif port in ("VGND", "VNB"):
            nets.append("0")
        elif port == case.output:
            nets.append(f"y_{node}")
        elif port in levels:
            nets.append("high" if levels[port] else "low")
        else:
            raise LeakageError(f"{case.cell}: port {port} is neither a supply, an input nor the output")
    start = "{vdd}" if case.output_level else "0"
    return [f"v{node} {node} 0 {{vdd}}", f"x{node} {' '.join(nets)} {case.cell}", f".nodeset v(y_{node})={start}"]


def deck(library):
    cases = plan(library)
    cells = list(library.cells)
    lines = [
        f"hushqa_hs leakage session (written by {WRITE})",
        "* Leakage of every cell in each of its modes, beside sky130_fd_sc_hs__inv_1 and xor2_1 in the active",
        "* mode. Each instance holds one mode and one input vector, with its own VPWR and VPB source and Y open.",
        "* An operating point gives the settled state, which a transient of 1 us does not reach after a mode",
        "* change. Y starts from its active level (.nodeset), as if the mode had been entered from active.",
        "* Leakage is the current drawn from VPWR and VPB. The inputs come from two shared sources, low and high.",
        "",
        ".include $SIGNOFF_HEADER",
        ".include $SIGNOFF_NETLIST",
        *[f".include $ROOT/{KITREF.format(cell=cell)}" for cell, *_ in KIT_CELLS.values()],
        "",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
    ]
    for cell in cells + [cell for cell, *_ in KIT_CELLS.values()]:
        own = [case for case in cases if case.cell == cell]
        lines += ["", f"* {cell} ({' '.join(own[0].ports)})"]
        for case in own:
            lines += instance_lines(case)
    # the characteriser's Newton iterations before stepping, for the same sleeping nodes
    lines += ["", ".control", "set num_threads=1", f"option itl1={OP_ITERATIONS}"]
    for gmin in GMINS:
        tag = gmin_tag(gmin)
        lines += [f"option gmin={gmin:g}", "op"]
        for case in cases:
            lines += [f"let {tag}_{case.name} = -i(v{case.name})", f"echo reading {tag}_{case.name} $&{tag}_{case.name}"]
        lines += [f"let {tag}_inputs = -i(vhigh) - i(vlow)", f"echo reading {tag}_inputs $&{tag}_inputs"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmin_tag(gmin):
    return f"g{round(-math.log10(gmin))}"


def reading_names(cases):
    return [f"{gmin_tag(gmin)}_{case.name}" for gmin in GMINS for case in cases] + \
        [f"{gmin_tag(gmin)}_inputs" for gmin in GMINS]


# readings and figures

def parse(text, names):
    """Every name once, as a finite number, from the session's log; anything else raises."""
    return spicerun.parse(text, names, LeakageError)


def gmin_share_pa(low, high):
    """gmin's own current in the reading at the first gmin, from the readings at both, which grow in step with
    gmin."""
    return (high - low) * GMINS[0] / (GMINS[1] - GMINS[0])


def check_gmin(readings, cases):
    first, second = (gmin_tag(gmin) for gmin in GMINS)
    for case in cases:
        low, high = (readings[f"{tag}_{case.name}"] * 1e12 for tag in (first, second))
        share = gmin_share_pa(low, high)
        if abs(low) >= CHECKED_PA and abs(share) > GMIN_SHARE * abs(low):
            raise LeakageError(f"{case.name}: {low:.4g} pA at gmin {GMINS[0]:g} and {high:.4g} pA at {GMINS[1]:g}, "
                               f"so gmin carries {share:.3g} pA, over {GMIN_SHARE:.0%} of the reading")


def check_signs(readings, cases):
    """No instance delivers current and the inputs draw none, at either gmin."""
    for gmin in GMINS:
        tag = gmin_tag(gmin)
        for case in cases:
            value = readings[f"{tag}_{case.name}"] * 1e12
            if value < -FLOOR_PA:
                raise LeakageError(f"{case.name}: {value:.3g} pA at gmin {gmin:g}, so the cell delivers current")
        inputs = readings[f"{tag}_inputs"] * 1e12
        if abs(inputs) >= FLOOR_PA:
            raise LeakageError(f"the inputs draw {inputs:.3g} pA at gmin {gmin:g}, which no figure counts")


def figures(readings, cases):
    """The mean over each figure's cases at the first gmin, in pA, in the order of the plan."""
    tag = gmin_tag(GMINS[0])
    found = {}
    for case in cases:
        found.setdefault(case.figure, []).append(readings[f"{tag}_{case.name}"] * 1e12)
    return {figure: sum(values) / len(values) for figure, values in found.items()}


# sign-off run

def subckt_ports(text, cell, where):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != cell:
            continue
        ports = fields[2:]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        return [port for port in ports if "=" not in port]
    raise LeakageError(f"{where} has no .subckt {cell}")


def check_ports(cases, netlists):
    """Each cell's subcircuit in the netlists, with the port order that the deck uses."""
    for cell, ports in dict((case.cell, case.ports) for case in cases).items():
        where = netlists.get(cell)
        if where is None:
            raise LeakageError(f"no netlist holds {cell}")
        path, text = where
        found = subckt_ports(text, cell, path)
        if found != list(ports):
            raise LeakageError(f"{path}: {cell} has ports {' '.join(found)}, the deck expects {' '.join(ports)}")


def read(path, what):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise LeakageError(f"{what} {path}: {error.strerror}") from None


def run(root, environ):
    """Runs the committed deck with sign-off's header and netlist; returns the readings and the figures."""
    spicerun.command_bench(environ, LeakageError, ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    library = manifest_mod.load(root / MANIFEST)
    committed = read(root / DECK, "deck")
    if committed != deck(library):
        raise LeakageError(f"{DECK} differs from the manifest's cells and modes: run `{WRITE}`")
    cases = plan(library)

    header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
    netlist_text = read(netlist, "sign-off netlist")
    netlists = {cell: (netlist, netlist_text) for cell in library.cells}
    for cell, *_ in KIT_CELLS.values():
        path = root / KITREF.format(cell=cell)
        netlists[cell] = (path, read(path, "kit netlist (make kitref)"))
    check_ports(cases, netlists)

    readings = session(committed, header, netlist, root, pathlib.Path(environ["SIGNOFF_DIR"]), cases)
    return readings, figures(readings, cases)


def session(text, header, netlist, root, folder, cases):
    """Runs a session deck in folder with its includes resolved, and returns its checked readings."""
    text = text.replace(".include $SIGNOFF_HEADER", f".include {header}")
    text = text.replace(".include $SIGNOFF_NETLIST", f".include {netlist}")
    text = text.replace(".include $ROOT/", f".include {root}/")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "leakage.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=MINUTES * 60)
    except FileNotFoundError:
        raise LeakageError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LeakageError(f"ngspice did not finish within {MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / "leakage.log").write_text(log)
    if result.returncode != 0:
        raise LeakageError(f"ngspice exit code {result.returncode}, see {folder / 'leakage.log'}")
    readings = parse(log, reading_names(cases))
    check_signs(readings, cases)
    check_gmin(readings, cases)
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hushqa.leakage", description=__doc__)
    parser.add_argument("action", choices=("write", "run"),
                        help=f"write: {DECK} from the manifest; run: the session, as sign-off's command bench")
    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if arguments.action == "write":
            (ROOT / DECK).write_text(deck(manifest_mod.load(ROOT / MANIFEST)))
            print(f"wrote {DECK}")
            return 0
        readings, found = run(ROOT, os.environ)
    except (LeakageError, manifest_mod.ManifestError, function.FunctionError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 1
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")
    inputs_pa = readings[f"{gmin_tag(GMINS[0])}_inputs"] * 1e12
    print(f"leakage: {len(found)} figures, inputs draw {inputs_pa:.3g} pA in all, "
          f"{time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
