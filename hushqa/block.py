"""Checks of the routed block: its netlist, its function, the masters of its database and its timing."""

import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import time

from hushqa import manifest as manifest_mod
from hushqa import template as template_mod

ROOT = pathlib.Path(__file__).resolve().parents[1]
PLATFORM = "sky130hs"
# A tool that runs longer than this many seconds has hung on a block of this size.
TIMEOUT_S = 300
# the slew thresholds of the kit's hs Liberty, as a share of the supply
FULL_SWING = (0.2, 0.8)


class BlockError(Exception):
    pass


def run(command, what, cwd=None):
    """Run a tool and return its output; a missing tool, a time-out or a failure is an error."""
    if shutil.which(command[0]) is None:
        raise BlockError(f"{what}: {command[0]} is not on PATH")
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{what}: {command[0]} ran over {TIMEOUT_S} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-8:])
        raise BlockError(f"{what}: {command[0]} failed (exit {done.returncode}):\n{tail}")
    return done.stdout


# kit cells that the block may hold

def kit_cells(template_path, platform_dir):
    """The template's tap and the platform's fill cells, the only kit cells that the routed LVS needs no netlist for."""
    template = template_mod.load(template_path)
    config = pathlib.Path(platform_dir) / "config.mk"
    try:
        text = config.read_text()
    except FileNotFoundError:
        raise BlockError(f"{config}: missing") from None
    found = re.search(r"^\s*export\s+FILL_CELLS\s*\??=[ \t]*(.*?)[ \t]*$", text, re.M)
    if not found or not found.group(1).split():
        raise BlockError(f"{config}: no FILL_CELLS setting")
    return {template["taps"]["master"], *found.group(1).split()}


# masters of the routed database

MASTER_TCL = """read_db {path}
set chip [[ord::get_db] getChip]
if {{$chip eq "NULL"}} {{ error "no chip in {path}" }}
foreach instance [[$chip getBlock] getInsts] {{
  puts "master [$instance getName] [[$instance getMaster] getName]"
}}
puts "masters end"
"""


def read_masters(database):
    """Each instance of the database with its master, read by OpenROAD."""
    database = pathlib.Path(database)
    if not database.is_file():
        raise BlockError(f"{database}: missing")
    with tempfile.TemporaryDirectory() as work:
        script = pathlib.Path(work) / "masters.tcl"
        script.write_text(MASTER_TCL.format(path=database.resolve()))
        text = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], f"masters of {database}", cwd=work)
    lines = [line for line in text.splitlines() if line.startswith("master")]
    if not lines or lines[-1] != "masters end":
        raise BlockError(f"{database}: OpenROAD listed no masters")
    masters = {}
    for line in lines[:-1]:
        words = line.split()
        if len(words) != 3:
            raise BlockError(f"{database}: can't read the master line {line!r}")
        masters[words[1]] = words[2]
    if not masters:
        raise BlockError(f"{database}: no instance")
    return masters


def judge_masters(masters, ours, allowed, prefix):
    """Problems with the masters: a kit cell that LVS can't see, a cell of ours that is missing or unknown."""
    problems = []
    used = set(masters.values())
    for master in sorted(used):
        if master in ours or master in allowed:
            continue
        count = sum(1 for name in masters.values() if name == master)
        if master.startswith(prefix):
            problems.append(f"{master} ({count} instances) is not a cell of the manifest")
        else:
            problems.append(f"{master} ({count} instances) is a kit cell other than the tap and fill cells")
    problems += [f"{cell} has no instance" for cell in sorted(set(ours) - used)]
    return problems


def masters_command(args):
    library = manifest_mod.load(args.manifest)
    allowed = kit_cells(ROOT / library.template, args.platform)
    masters = read_masters(args.database)
    problems = judge_masters(masters, set(library.cells), allowed, f"{library.name}__")
    counts = {}
    for master in masters.values():
        counts[master] = counts.get(master, 0) + 1
    for master, count in sorted(counts.items()):
        print(f"  {count:4d}  {master}")
    return problems, f"{len(masters)} instances of {len(counts)} masters"


# the structural netlist

def read_netlist(netlist, top, models):
    """The netlist's top module as Yosys reads it, with each cell's ports checked against its model."""
    folder = pathlib.Path(models)
    models = sorted(folder.glob("*.v"))
    if not models:
        raise BlockError(f"no cell models in {folder}")
    with tempfile.TemporaryDirectory() as work:
        out = pathlib.Path(work) / "netlist.json"
        script = (f"read_verilog -lib {' '.join(str(path) for path in models)}; read_verilog {netlist}; "
                  f"hierarchy -check -top {top}; write_json {out}")
        run(["yosys", "-q", "-p", script], f"netlist {netlist}")
        try:
            data = json.loads(out.read_text())
        except (FileNotFoundError, json.JSONDecodeError) as error:
            raise BlockError(f"netlist {netlist}: no readable Yosys output ({error})") from None
    if top not in data.get("modules", {}):
        raise BlockError(f"netlist {netlist}: no module {top}")
    return data["modules"][top]


def reduced_swing(entry):
    levels = entry.get("levels", {})
    return any(low > FULL_SWING[0] or high < FULL_SWING[1] for low, high in levels.values())


def judge_netlist(module, library, sleep_ports):
    """Problems with the netlist: foreign cells, open or unknown pins, sleep pins off their ports, and a
    reduced-swing output that drives anything but one output port."""
    problems = []
    ports = module.get("ports", {})
    bits = {}
    for name, port in ports.items():
        for bit in port["bits"]:
            bits.setdefault(bit, []).append((name, port["direction"]))
    for port in sleep_ports:
        if port not in ports or ports[port]["direction"] != "input":
            problems.append(f"the sleep port {port} is not an input of the block")
    loads = {}
    for instance, cell in module.get("cells", {}).items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "input":
                for bit in cell["connections"].get(pin, []):
                    loads.setdefault(bit, []).append(f"{instance}/{pin}")

    for instance, cell in sorted(module.get("cells", {}).items()):
        entry = library.cells.get(cell["type"])
        if entry is None:
            problems.append(f"{instance} is a {cell['type']}, which is no cell of {library.name}")
            continue
        pins = set(entry["inputs"]) | set(entry["outputs"]) | set(entry["sleep"])
        connections = cell.get("connections", {})
        for pin in sorted(pins - set(connections)):
            problems.append(f"{instance}/{pin} is not connected")
        for pin, port in zip(("SLP", "SLPB"), sleep_ports):
            wanted = ports.get(port, {}).get("bits")
            if pin in pins and connections.get(pin) != wanted:
                problems.append(f"{instance}/{pin} is not on the port {port}")
        if reduced_swing(entry):
            for output in entry["outputs"]:
                for bit in connections.get(output, []):
                    driven = loads.get(bit, [])
                    outputs = [name for name, direction in bits.get(bit, []) if direction == "output"]
                    if driven or len(outputs) != 1:
                        problems.append(f"{instance}/{output} has a reduced swing and drives "
                                        f"{', '.join(driven + outputs) or 'nothing'}, not one output port alone")
    return problems


def netlist_command(args):
    library = manifest_mod.load(args.manifest)
    module = read_netlist(args.netlist, args.top, args.models)
    return judge_netlist(module, library, ("slp", "slpb")), f"{len(module.get('cells', {}))} instances"


# timing

TIMING_TCL = ROOT / "block" / "timing.tcl"


def timing(corner, libs, netlist, top, sdc, spef, report):
    """Time the block at one corner with OpenSTA and give its worst path; the script fails on an untimed pin."""
    for path in [*libs, netlist, sdc, *([spef] if spef else [])]:
        if not pathlib.Path(path).is_file():
            raise BlockError(f"timing {corner}: {path} is missing")
    if shutil.which("sta") is None:
        raise BlockError(f"timing {corner}: sta is not on PATH")
    environment = dict(os.environ, BLOCK_CORNER=corner, BLOCK_LIBS=" ".join(map(str, libs)),
                       BLOCK_NETLIST=str(netlist), BLOCK_TOP=top, BLOCK_SDC=str(sdc), BLOCK_SPEF=str(spef or ""))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_TCL)], env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BlockError(f"timing {corner}: sta ran over {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    pathlib.Path(report).write_text(text)
    found = re.findall(rf"^block timing {re.escape(corner)}: (worst path .*)$", text, re.M)
    if done.returncode != 0 or len(found) != 1:
        errors = [line for line in text.splitlines() if line.startswith("Error")]
        return errors or [f"sta stopped (exit {done.returncode}) without a worst path"], f"see {report}"
    return [], found[0]


def timing_command(args):
    return timing(args.corner, args.lib, args.netlist, args.top, args.sdc, args.spef, args.report)


# the function bench

def bench(sources, work):
    """Compile and run the Icarus Verilog bench; the bench's last word must be a pass with its word count."""
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    compiled = work / "bench.vvp"
    run(["iverilog", "-g2005", "-o", str(compiled), *map(str, sources)], "bench compile")
    text = run(["vvp", "-n", str(compiled)], "bench run", cwd=work)
    (work / "bench.out").write_text(text)
    verdicts = re.findall(r"^BENCH (PASS|FAIL) (.*)$", text, re.M)
    if len(verdicts) != 1:
        raise BlockError(f"bench: no single verdict in its output ({len(verdicts)} found)")
    mismatches = [line for line in text.splitlines() if line.startswith("MISMATCH")]
    verdict, detail = verdicts[0]
    if verdict == "PASS" and not mismatches:
        return [], detail
    return mismatches or [detail], f"failed: {detail}"


def bench_command(args):
    sources = [args.bench, args.netlist, args.model, *sorted(pathlib.Path(args.models).glob("*.v"))]
    for path in sources:
        if not pathlib.Path(path).is_file():
            raise BlockError(f"bench: {path} is missing")
    return bench(sources, args.work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hushqa.block", description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)

    masters = steps.add_parser("masters", help="list the routed masters and judge them")
    masters.add_argument("database")
    masters.add_argument("--manifest", default=str(ROOT / "cells" / "library.toml"))
    masters.add_argument("--platform", default=None, help="the platform folder (default: FLOW_HOME's sky130hs)")
    masters.set_defaults(handler=masters_command)

    netlist = steps.add_parser("netlist", help="check the structural netlist")
    netlist.add_argument("netlist")
    netlist.add_argument("--top", required=True)
    netlist.add_argument("--models", required=True, help="folder of the cells' Verilog models")
    netlist.add_argument("--manifest", default=str(ROOT / "cells" / "library.toml"))
    netlist.set_defaults(handler=netlist_command)

    function = steps.add_parser("bench", help="simulate the netlist against its behavioural model")
    function.add_argument("--bench", required=True)
    function.add_argument("--netlist", required=True)
    function.add_argument("--model", required=True)
    function.add_argument("--models", required=True, help="folder of the cells' Verilog models")
    function.add_argument("--work", required=True)
    function.set_defaults(handler=bench_command)

    timed = steps.add_parser("timing", help="time the block at one corner with OpenSTA")
    timed.add_argument("--corner", required=True)
    timed.add_argument("--lib", action="append", required=True)
    timed.add_argument("--netlist", required=True)
    timed.add_argument("--top", required=True)
    timed.add_argument("--sdc", required=True)
    timed.add_argument("--spef")
    timed.add_argument("--report", required=True)
    timed.set_defaults(handler=timing_command)

    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if args.step == "masters" and args.platform is None:
            args.platform = str(template_mod.kit_dir(PLATFORM))
        problems, summary = args.handler(args)
    except (BlockError, manifest_mod.ManifestError, template_mod.TemplateError) as error:
        print(f"block {args.step}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"block {args.step}: {problem}", file=sys.stderr)
    verdict = "FAIL" if problems else "PASS"
    print(f"block {args.step}: {verdict}, {summary} ({time.monotonic() - start:.1f} s)")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
