"""ngspice batch runs whose decks echo each figure as a line 'reading NAME VALUE'."""

import math
import re
import subprocess

READING = re.compile(r"^reading\b(.*)$")
# When gmin and source stepping both fail, ngspice takes the end of a short transient as the operating point and
# goes on, which is exactly the unsettled state that an operating point is run to avoid.
ABORTS = ("simulation(s) aborted", "Timestep too small", "singular matrix", "source stepping failed",
          "Transient op", "Error", "ERROR")


def parse(text, names, error):
    """Every name once, as a finite number, from an ngspice log; anything else raises error."""
    for marker in ABORTS:
        if marker in text:
            raise error(f"ngspice reports {marker!r}")
    values = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 2:
            raise error(f"garbled reading line: {line.strip()!r}")
        name, raw = fields
        try:
            value = float(raw)
        except ValueError:
            raise error(f"garbled value of {name}: {raw!r}") from None
        if not math.isfinite(value):
            raise error(f"{name} is not finite: {raw}")
        if name in values:
            raise error(f"{name} is read twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"missing readings: {', '.join(missing[:5])}{' and more' if len(missing) > 5 else ''}")
    return values


def batch(text, names, folder, deck, error):
    """Runs the deck text as folder/DECK.sp in ngspice's batch mode, keeps its log beside it as DECK.log, and
    returns its readings."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{deck}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise error("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / f"{deck}.log").write_text(log)
    if done.returncode != 0:
        raise error(f"ngspice exit code {done.returncode}, see {folder / f'{deck}.log'}")
    return parse(log, names, error)


def command_bench(environ, error, names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")):
    """Fails unless the environment is that of sign-off's command bench."""
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise error(f"{', '.join(missing)} not set: this runs as sign-off's command bench")


def port_nets(cell, entry, output, inputs, error):
    """The nets of the cell's ports in the manifest's order: VPWR and VPB on vpwr, VGND and VNB on ground, the
    output on output and each input on its net in inputs."""
    nets = []
    for port in entry["ports"]:
        if port in ("VPWR", "VPB"):
            nets.append("vpwr")
        elif port in ("VGND", "VNB"):
            nets.append("0")
        elif port in entry["outputs"]:
            nets.append(output)
        elif port in inputs:
            nets.append(inputs[port])
        else:
            raise error(f"{cell}: port {port} is neither a supply, an input nor the output")
    return nets
