#!/usr/bin/env python3
"""srinv_1 beside sky130_fd_sc_hs__inv_1, or srinv_2 beside inv_2, both in one ngspice session a corner."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from srinv_cell import MODES, Sizing, cell_lines  # noqa: E402
from studylib import (  # noqa: E402
    CORNERS,
    ROOT,
    Corner,
    Job,
    StudyError,
    deck_header,
    format_table,
    model_library,
    ramp_source,
    run_jobs,
    run_main,
    worker_count,
)

COMMAND = "python3 benches/study/srinv_compare.py"
WORK = ROOT / "build" / "study" / "srinv_compare"
SCHEMATIC = ROOT / "cells" / "srinv" / "hushqa_hs__srinv_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "hushqa_hs__srinv_1.spice"
KITREF = ROOT / "build" / "kitref" / "sky130_fd_sc_hs__inv_1.spice"
MANIFEST = ROOT / "cells" / "library.toml"

SRINV = "hushqa_hs__srinv_1"
INV = "sky130_fd_sc_hs__inv_1"
SHORT = "srinv_1"
INV_SHORT = "inv_1"
DRIVES = (1, 2)
SRINV_PORTS = ["A", "SLP", "SLPB", "Y", "VPWR", "VGND", "VPB", "VNB"]
INV_PORTS = ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
SITE_UM = 0.48
ROW_UM = 3.33
LOADS = 4

# 100 ps from 10 % to 90 % of a linear ramp
SLEW_PS = 100.0
RAMP_NS = SLEW_PS / 0.8 / 1000

# A rises at 1 ns and falls at 6 ns; each output edge's energy is read over the 4 ns after its input edge starts
A_RISE_NS = 1.0
A_FALL_NS = 6.0
WINDOW_NS = 4.0

# then retain 1 entered with Y high and retain 0 with Y low, each read 10 ns after its mode edge
RETAIN1_ENTRY_NS = 11.0
ACTIVE_AGAIN_NS = 23.0
A_RISE_AGAIN_NS = 25.0
RETAIN0_ENTRY_NS = 30.0
READ_AFTER_NS = 10.0
STOP_NS = 41.0

# Leakage is read with .op, the settled state, at the first gmin; the second is printed beside it.
GMIN = (1e-18, 1e-15)
FLOOR_PA = 0.1

BALANCE = (0.9, 1.1)
RETAIN1_MIN = 0.9
RETAIN0_MAX = 0.1
ACTIVE_LEAK_MAX = 1.0
DEEP_SLEEP_LEAK_MAX = 0.01

# The kit's original ngspice models are binned by size, unlike the combined ones that the project uses. They are
# offered only to set our figures beside figures made with them.
MODEL_SETS = {"combined": ("combined", "sky130.lib.spice"), "original": ("ngspice", "sky130.lib.spice")}


@dataclass(frozen=True)
class Cell:
    """The srinv_1 under test: subcircuit srinv_1 with SRINV_PORTS, and its width in sites."""

    label: str
    lines: tuple[str, ...]
    sites: int


def subckt_ports(path: Path, name: str) -> list[str]:
    """The port order of subcircuit `name` in a netlist, continuation lines included."""
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt" or fields[1] != name:
            continue
        ports = fields[2:]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            ports += more[1:].split()
        return [port for port in ports if "=" not in port]
    raise StudyError(f"{path} has no .subckt {name}")


def wrapper(path: Path, name: str, short: str, ports: list[str]) -> list[str]:
    """A subcircuit `short` with our port order around `name` from `path`."""
    found = subckt_ports(path, name)
    if sorted(found) != sorted(ports):
        raise StudyError(f"{path}: {name} has ports {' '.join(found)}, expected {' '.join(sorted(ports))}")
    return [f".include {path}", f".subckt {short} {' '.join(ports)}", f"Xcell {' '.join(found)} {name}", ".ends"]


def manifest_sites() -> int:
    try:
        manifest = tomllib.loads(MANIFEST.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{MANIFEST}: {error}") from None
    for cell in manifest.get("cell", []):
        if cell.get("name") == SRINV:
            return int(cell["sites"])
    raise StudyError(f"{MANIFEST} has no {SRINV}")


def netlist_cell(path: Path, sites: int, label: str) -> Cell:
    return Cell(label, tuple(wrapper(path, SRINV, SHORT, SRINV_PORTS)), sites)


def sizing_cell(sizing: Sizing, sites: int) -> Cell:
    return Cell(sizing.label, tuple(cell_lines(sizing, SHORT)), sites)


def select_drive(drive: int) -> None:
    """Point the bench at srinv_DRIVE and the kit's inv_DRIVE."""
    global SRINV, INV, SHORT, INV_SHORT, SCHEMATIC, EXTRACTED, KITREF
    if drive not in DRIVES:
        raise StudyError(f"no srinv of drive {drive}; drives are {', '.join(map(str, DRIVES))}")
    SHORT, INV_SHORT = f"srinv_{drive}", f"inv_{drive}"
    SRINV, INV = f"hushqa_hs__{SHORT}", f"sky130_fd_sc_hs__{INV_SHORT}"
    SCHEMATIC = ROOT / "cells" / "srinv" / f"{SRINV}.spice"
    EXTRACTED = ROOT / "build" / "extracted" / f"{SRINV}.spice"
    KITREF = ROOT / "build" / "kitref" / f"{INV}.spice"


def kit_area_um2(cell: str | None = None) -> float:
    """SIZE of a kit cell (the selected inverter by default) from the platform's merged LEF."""
    cell = cell or INV
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise StudyError("FLOW_HOME is not set")
    lef = Path(flow) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef"
    if not lef.is_file():
        raise StudyError(f"{lef} is missing")
    return lef_area(lef.read_text(), cell, lef)


def lef_area(text: str, cell: str, where: Path | str = "LEF") -> float:
    match = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not match:
        raise StudyError(f"{where} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.M)
    if not size:
        raise StudyError(f"{where}: MACRO {cell} has no SIZE")
    try:
        return float(size.group(1)) * float(size.group(2))
    except ValueError:
        raise StudyError(f"{where}: garbled SIZE of {cell}: {size.group(0).strip()}") from None


# deck

def pwl(node: str, changes: list[tuple[float, int]], vdd: float) -> str:
    """A source stepping between 0 and vdd at the given times (ns), each step a linear ramp of RAMP_NS."""
    return ramp_source(node, node, [(time_ns, vdd * value) for time_ns, value in changes], RAMP_NS * 1000)


def ramp_middle_ns(time_ns: float) -> float:
    return time_ns + RAMP_NS / 2


def fanout_lines(prefix: str, vdd: float, sleep: bool) -> list[str]:
    """The cell under test with its own supply (VPWR and VPB) and four cells of its kind as load."""
    a_changes = [(0.0, 0), (A_RISE_NS, 1), (A_FALL_NS, 0)]
    if sleep:
        a_changes.append((A_RISE_AGAIN_NS, 1))
    lines = [
        f"V{prefix}_pwr {prefix}_pwr 0 {vdd:g}",
        f"V{prefix}_load {prefix}_load 0 {vdd:g}",
        pwl(f"{prefix}_a", a_changes, vdd),
    ]
    if sleep:
        lines += [
            pwl(f"{prefix}_slp", [(0.0, 0), (RETAIN0_ENTRY_NS, 1)], vdd),
            pwl(f"{prefix}_slpb", [(0.0, 1), (RETAIN1_ENTRY_NS, 0), (ACTIVE_AGAIN_NS, 1)], vdd),
            f"X{prefix}_dut {prefix}_a {prefix}_slp {prefix}_slpb {prefix}_y {prefix}_pwr 0 {prefix}_pwr 0 {SHORT}",
        ]
        lines += [f"X{prefix}_load{index} {prefix}_y 0 high {prefix}_out{index} {prefix}_load 0 {prefix}_load 0 {SHORT}"
                  for index in range(1, LOADS + 1)]
    else:
        lines.append(f"X{prefix}_dut {prefix}_a {prefix}_y {prefix}_pwr 0 {prefix}_pwr 0 {INV_SHORT}")
        lines += [f"X{prefix}_load{index} {prefix}_y {prefix}_out{index} {prefix}_load 0 {prefix}_load 0 {INV_SHORT}"
                  for index in range(1, LOADS + 1)]
    return lines


def level_node(value: int) -> str:
    return "high" if value else "0"


def leakage_lines(cells: tuple[str, ...] = ("srinv", "inv")) -> list[str]:
    """One cell a mode and input level, each with its own supply and Y open."""
    lines = []
    for cell, mode, source, a in leakage_sources(cells):
        node = source.removeprefix("v")
        lines.append(f"V{node} {node} 0 DC {{vdd}}")
        if cell == "srinv":
            slp, slpb = MODES[mode]
            lines.append(f"X{node} {level_node(a)} {level_node(slp)} {level_node(slpb)} {node}_y {node} 0 {node} 0 "
                         f"{SHORT}")
        else:
            lines.append(f"X{node} {level_node(a)} {node}_y {node} 0 {node} 0 {INV_SHORT}")
    return lines


def leakage_sources(cells: tuple[str, ...] = ("srinv", "inv")) -> list[tuple[str, str, str, int]]:
    """(cell, mode, source, A) of every leakage source."""
    sources = []
    if "srinv" in cells:
        sources += [("srinv", mode, f"vlk_{mode}_{a}", a) for mode in MODES for a in (0, 1)]
    if "inv" in cells:
        sources += [("inv", "active", f"vlk_inv_{a}", a) for a in (0, 1)]
    return sources


def gmin_tag(gmin: float) -> str:
    return f"g{round(-math.log10(gmin))}"


def transient_measures(corner: Corner) -> list[tuple[str, str]]:
    # Energy is the charge from the cell's own supply (VPWR and VPB) over the window, times vdd. It includes the
    # charge of the four load inputs and keeps the leakage, which adds under 0.01 fJ in 4 ns.
    half = corner.vdd / 2
    measures = []
    for prefix in ("srinv", "inv"):
        measures += [
            (f"{prefix}_tphl", f"trig v({prefix}_a) val={half:g} rise=1 targ v({prefix}_y) val={half:g} fall=1"),
            (f"{prefix}_tplh", f"trig v({prefix}_a) val={half:g} fall=1 targ v({prefix}_y) val={half:g} rise=1"),
            (f"{prefix}_q_fall", f"integ i(v{prefix}_pwr) from={A_RISE_NS:g}n to={A_RISE_NS + WINDOW_NS:g}n"),
            (f"{prefix}_q_rise", f"integ i(v{prefix}_pwr) from={A_FALL_NS:g}n to={A_FALL_NS + WINDOW_NS:g}n"),
        ]
    measures += [
        ("srinv_retain1", f"find v(srinv_y) at={ramp_middle_ns(RETAIN1_ENTRY_NS) + READ_AFTER_NS:.5f}n"),
        ("srinv_retain0", f"find v(srinv_y) at={ramp_middle_ns(RETAIN0_ENTRY_NS) + READ_AFTER_NS:.5f}n"),
    ]
    return measures


def leakage_names() -> list[str]:
    return [f"leak_{source}_{gmin_tag(gmin)}" for gmin in GMIN for _, _, source, _ in leakage_sources()]


def reading_names(corner: Corner) -> list[str]:
    return [name for name, _ in transient_measures(corner)] + leakage_names()


def leakage_control(cells: tuple[str, ...] = ("srinv", "inv")) -> list[str]:
    """An .op at each gmin, every supply current echoed as a reading."""
    lines = []
    for gmin in GMIN:
        lines += [f"option gmin={gmin:g}", "op"]
        for _, _, source, _ in leakage_sources(cells):
            name = f"leak_{source}_{gmin_tag(gmin)}"
            lines.append(f"let {name} = -i({source})")
            lines.append(f"echo reading {name} $&{name}")
    return lines


def control_lines(corner: Corner) -> list[str]:
    # A 10 ps step limit ends the run at STOP_NS with "timestep too small" on the kit's netlist; 20 ps moves the
    # delays and the rise energy by under 0.5 %.
    lines = [".control", "set num_threads=1", f"tran 5p {STOP_NS:g}n 0 20p"]
    for name, expression in transient_measures(corner):
        lines.append(f"meas tran {name} {expression}")
        lines.append(f"echo reading {name} $&{name}")
    return lines + leakage_control() + [".endc", ".end"]


def model_lines(corner: Corner, models: str) -> list[str]:
    header = deck_header(corner)
    if models == "combined":
        return header
    if models not in MODEL_SETS:
        raise StudyError(f"unknown model set {models!r}")
    folder, name = MODEL_SETS[models]
    library = model_library().parents[1] / folder / name
    if not library.is_file():
        raise StudyError(f"model library missing: {library}")
    return [f".lib {library} {corner.process}", *header[1:]]


def deck(cell: Cell, corner: Corner, models: str = "combined") -> str:
    lines = [
        f"{SHORT} {cell.label} beside {INV}, {corner.name}, fanout of four, {SLEW_PS:g} ps input slew, "
        f"{models} models (written by {COMMAND})",
        *model_lines(corner, models),
        f".param vdd={corner.vdd:g}",
        "",
        *cell.lines,
        *wrapper(KITREF, INV, INV_SHORT, INV_PORTS),
        "",
        f"Vhigh high 0 {corner.vdd:g}",
        *fanout_lines("srinv", corner.vdd, sleep=True),
        *fanout_lines("inv", corner.vdd, sleep=False),
        "",
        *leakage_lines(),
        "",
        *control_lines(corner),
    ]
    return "\n".join(lines) + "\n"


# figures

def leakage(readings: dict[str, float], cell: str, mode: str, gmin: float) -> dict[str, float]:
    """Mean and greatest over A of one mode's leakage, in pA."""
    values = []
    for owner, source_mode, source, _ in leakage_sources():
        if owner == cell and source_mode == mode:
            name = f"leak_{source}_{gmin_tag(gmin)}"
            if name not in readings:
                raise StudyError(f"missing reading {name}")
            value = readings[name] * 1e12
            if value < -FLOOR_PA:
                raise StudyError(f"{name} = {value:.3g} pA: the cell delivers current")
            values.append(value)
    if len(values) != 2:
        raise StudyError(f"{cell} {mode}: {len(values)} leakage readings, expected 2")
    return {"mean": sum(values) / len(values), "worst": max(values)}


def cell_figures(readings: dict[str, float], cell: str, vdd: float, area_um2: float) -> dict[str, float]:
    if vdd <= 0:
        raise StudyError(f"supply must be positive, not {vdd}")
    if area_um2 <= 0:
        raise StudyError(f"{cell}: area must be positive, not {area_um2}")
    names = [f"{cell}_tphl", f"{cell}_tplh", f"{cell}_q_rise", f"{cell}_q_fall"]
    missing = [name for name in names if name not in readings]
    if missing:
        raise StudyError(f"missing readings: {', '.join(missing)}")
    for name in names[:2]:
        if readings[name] <= 0:
            raise StudyError(f"{name} is not positive: {readings[name]}")
    figures = {
        "area_um2": area_um2,
        "tphl_ps": readings[f"{cell}_tphl"] * 1e12,
        "tplh_ps": readings[f"{cell}_tplh"] * 1e12,
        # the supply source's current flows into its + node, so charge drawn is the negative integral
        "energy_rise_fj": -readings[f"{cell}_q_rise"] * vdd * 1e15,
        "energy_fall_fj": -readings[f"{cell}_q_fall"] * vdd * 1e15,
    }
    figures["tp_ps"] = (figures["tphl_ps"] + figures["tplh_ps"]) / 2
    figures["balance"] = figures["tplh_ps"] / figures["tphl_ps"]
    # The falling output edge can return charge to the supply, through the gate capacitance of the rising input,
    # so only the rising edge and the sum must be positive.
    figures["energy_cycle_fj"] = figures["energy_rise_fj"] + figures["energy_fall_fj"]
    for name in ("energy_rise_fj", "energy_cycle_fj"):
        if figures[name] <= 0:
            raise StudyError(f"{cell} {name} is not positive: {figures[name]:.4g}")
    modes = MODES if cell == "srinv" else ("active",)
    for mode in modes:
        for gmin in GMIN:
            values = leakage(readings, cell, mode, gmin)
            figures[f"leak_{mode}_{gmin_tag(gmin)}_pa"] = values["mean"]
            figures[f"leak_{mode}_{gmin_tag(gmin)}_worst_pa"] = values["worst"]
    if cell == "srinv":
        for name in ("retain1", "retain0"):
            key = f"srinv_{name}"
            if key not in readings:
                raise StudyError(f"missing reading {key}")
            figures[name] = readings[key] / vdd
    return figures


RATIO_FIGURES = ["area_um2", "tplh_ps", "tphl_ps", "tp_ps", "energy_rise_fj", "energy_fall_fj", "energy_cycle_fj"]


def ratios(srinv: dict[str, float], inv: dict[str, float]) -> dict[str, float]:
    """srinv over the kit inverter for each figure; every leakage mode over the inverter's active leakage."""
    found = {name: srinv[name] / inv[name] for name in RATIO_FIGURES}
    reference = inv[f"leak_active_{gmin_tag(GMIN[0])}_pa"]
    if reference <= FLOOR_PA:
        raise StudyError(f"{INV} leaks {reference:.3g} pA, at the numerical floor")
    for mode in MODES:
        found[f"leak_{mode}"] = srinv[f"leak_{mode}_{gmin_tag(GMIN[0])}_pa"] / reference
    return found


def figures(readings: dict[str, float], corner: Corner, sites: int, inv_area_um2: float) -> dict:
    srinv = cell_figures(readings, "srinv", corner.vdd, sites * SITE_UM * ROW_UM)
    inv = cell_figures(readings, "inv", corner.vdd, inv_area_um2)
    return {"srinv": srinv, "inv": inv, "ratio": ratios(srinv, inv)}


def goals(result: dict, key: str) -> list[str]:
    """The goals of the resize that one corner's figures miss."""
    srinv, ratio = result["srinv"], result["ratio"]
    missed = []
    if key == "tt" and not BALANCE[0] <= srinv["balance"] <= BALANCE[1]:
        missed.append(f"tpLH/tpHL {srinv['balance']:.3f} outside {BALANCE[0]} to {BALANCE[1]}")
    if srinv["retain1"] < RETAIN1_MIN:
        missed.append(f"retain 1 level {srinv['retain1']:.3f} below {RETAIN1_MIN}")
    if srinv["retain0"] > RETAIN0_MAX:
        missed.append(f"retain 0 level {srinv['retain0']:.3f} above {RETAIN0_MAX}")
    if ratio["leak_active"] > ACTIVE_LEAK_MAX:
        missed.append(f"active leakage {ratio['leak_active']:.3f} of {INV_SHORT}'s")
    if ratio["leak_deep_sleep"] > DEEP_SLEEP_LEAK_MAX:
        missed.append(f"deep-sleep leakage {ratio['leak_deep_sleep']:.4f} of {INV_SHORT}'s, above {DEEP_SLEEP_LEAK_MAX}")
    return missed


# runs and tables

def run(cells: list[Cell], keys: list[str], workers: int, models: str = "combined") -> list[dict[str, dict]]:
    """Figures of every cell at every corner, one ngspice session each."""
    inv_area = kit_area_um2()
    labels = [cell.label for cell in cells]
    if len(set(labels)) != len(labels):
        raise StudyError("two cells share a label, so their runs would share a folder")
    if not KITREF.is_file():
        raise StudyError(f"{KITREF} is missing: run `make kitref` first")
    jobs, plan = [], []
    for cell in cells:
        for key in keys:
            corner = CORNERS[key]
            folder = WORK / SHORT / models / f"{cell.label}_{key}"
            jobs.append(Job(folder, deck(cell, corner, models), reading_names(corner)))
            plan.append((cell, key))
    results, failures = run_jobs(jobs, workers)
    if failures:
        raise StudyError("; ".join(failures))
    found: list[dict[str, dict]] = [{} for _ in cells]
    for (cell, key), readings in zip(plan, results):
        found[cells.index(cell)][key] = figures(readings, CORNERS[key], cell.sites, inv_area)
    return found


def leak_text(value: float) -> str:
    return f"<{FLOOR_PA:g}" if value < FLOOR_PA else f"{value:.3g}" if value < 100 else f"{value:.0f}"


def table(result_by_key: dict[str, dict]) -> str:
    rows = []
    tag, other = gmin_tag(GMIN[0]), gmin_tag(GMIN[1])
    plain = [("area um2", "area_um2", ".2f"), ("tpLH ps", "tplh_ps", ".1f"), ("tpHL ps", "tphl_ps", ".1f"),
             ("mean tp ps", "tp_ps", ".1f"), ("energy rise fJ", "energy_rise_fj", ".2f"),
             ("energy fall fJ", "energy_fall_fj", ".2f"), ("energy rise + fall fJ", "energy_cycle_fj", ".2f")]
    for key, result in result_by_key.items():
        srinv, inv, ratio = result["srinv"], result["inv"], result["ratio"]
        for title, name, style in plain:
            rows.append([key, title, format(srinv[name], style), format(inv[name], style), f"{ratio[name]:.3f}"])
        for mode in MODES:
            inv_value = leak_text(inv[f"leak_active_{tag}_pa"]) if mode == "active" else "-"
            rows.append([key, f"leak {mode} pA", leak_text(srinv[f"leak_{mode}_{tag}_pa"]), inv_value,
                         f"{ratio[f'leak_{mode}']:.4f}"])
        rows.append([key, "tpLH/tpHL", f"{srinv['balance']:.3f}", f"{inv['balance']:.3f}", ""])
        rows.append([key, "retain 1 / 0 level", f"{srinv['retain1']:.3f} / {srinv['retain0']:.3f}", "", ""])
        rows.append([key, "leak active pA, worse A", leak_text(srinv[f"leak_active_{tag}_worst_pa"]),
                     leak_text(inv[f"leak_active_{tag}_worst_pa"]), ""])
        rows.append([key, f"leak active pA, gmin {GMIN[1]:g}", leak_text(srinv[f"leak_active_{other}_pa"]),
                     leak_text(inv[f"leak_active_{other}_pa"]), ""])
        rows.append([key, f"leak deep_sleep pA, gmin {GMIN[1]:g}", leak_text(srinv[f"leak_deep_sleep_{other}_pa"]),
                     "", ""])
    return format_table(["corner", "figure", SHORT, INV_SHORT, "ratio"], rows)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--netlist", type=Path, help="srinv netlist (default: the hand-written schematic of the drive)")
    source.add_argument("--extracted", action="store_true", help="the netlist that `make extract` wrote")
    parser.add_argument("--sites", type=int, help="cell width in sites (default: the manifest's)")
    parser.add_argument("--models", choices=sorted(MODEL_SETS), default="combined",
                        help="model library (default: the combined models)")
    parser.add_argument("--drive", type=int, choices=DRIVES, default=1,
                        help="srinv_1 beside inv_1 (default), or srinv_2 beside inv_2")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (at most 6)")
    arguments = parser.parse_args()

    select_drive(arguments.drive)
    start = time.monotonic()
    path = EXTRACTED if arguments.extracted else arguments.netlist or SCHEMATIC
    sites = arguments.sites or manifest_sites()
    label = "extracted" if arguments.extracted else "schematic" if path == SCHEMATIC else path.stem
    cell = netlist_cell(path.resolve(), sites, label)
    (result,) = run([cell], list(CORNERS), worker_count(arguments.workers), arguments.models)
    print(f"{path} at {sites} sites beside {INV}, {arguments.models} models, leakage by .op at gmin {GMIN[0]:g}")
    print(table(result))
    missed = [f"{key}: {line}" for key, values in result.items() for line in goals(values, key)]
    for line in missed:
        print(f"goal missed: {line}")
    print(f"{len(CORNERS)} ngspice runs in {time.monotonic() - start:.1f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    run_main(main)
