#!/usr/bin/env python3
"""Output levels of hushqa_hs__slpinv_1 against the size of its sleep devices and the bench that reads them."""

from __future__ import annotations

import argparse
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from studylib import (  # noqa: E402
    CORNERS,
    ROOT,
    Corner,
    Device,
    RAMP_PS,
    Job,
    StudyError,
    control_block,
    deck_header,
    format_table,
    ramp_source,
    run_jobs,
    worker_count,
    run_main,
)

COMMAND = "python3 benches/study/slpinv_swing.py"
WORK = ROOT / "build" / "study" / "slpinv_swing"
SCHEMATIC = ROOT / "cells" / "slpinv" / "hushqa_hs__slpinv_1.spice"
EXTRACTED = ROOT / "build" / "extracted" / "hushqa_hs__slpinv_1.spice"

LOW_MAX = 0.25
HIGH_MIN = 0.65
MARGIN = 0.03
STEPS_NS = (6, 10)
LOADS = 4
EDGES = 6

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"


@dataclass(frozen=True)
class Bench:
    """How the cell under test and its loads are powered and driven.

    A starts low from the operating point and toggles every half_period_ns, three cycles in all, because the
    worst low follows the first edge and the worst high a later one."""

    name: str
    load_supply: str = "shared"
    wells: str = "cell"
    load_sleep: str = "shared"
    load_outputs: str = "open"
    ramp_ps: float = RAMP_PS
    half_period_ns: float = 20.0

    CHOICES = {
        "load_supply": {"shared": "loads on the DUT's VPWR source", "own": "loads on a VPWR source of their own"},
        "wells": {
            "cell": "VPB of each cell on its own VPWR",
            "dut": "VPB of every cell on the DUT's VPWR",
            "source": "VPB and VNB on sources of their own",
        },
        "load_sleep": {
            "shared": "loads' SLP and SLPB on the DUT's sources",
            "own": "loads' SLP and SLPB on sources of their own",
        },
        "load_outputs": {"open": "load outputs open", "loaded": "each load output drives one more slpinv_1"},
    }

    def check(self) -> None:
        for field, allowed in self.CHOICES.items():
            value = getattr(self, field)
            if value not in allowed:
                raise StudyError(f"bench {self.name}: {field} = {value!r}, not one of {', '.join(allowed)}")
        if self.ramp_ps <= 0:
            raise StudyError(f"bench {self.name}: ramp of {self.ramp_ps} ps")
        if self.half_period_ns < max(STEPS_NS) + 1:
            raise StudyError(f"bench {self.name}: A toggles every {self.half_period_ns} ns, before the last reading")

    @property
    def wiring(self) -> str:
        self.check()
        return ", ".join(self.CHOICES[field][getattr(self, field)] for field in self.CHOICES)

    @property
    def summary(self) -> str:
        return f"{self.wiring}, {self.ramp_ps:g} ps ramp, A toggles every {self.half_period_ns:g} ns"

    @property
    def edges_ns(self) -> tuple[float, ...]:
        return tuple(1.0 + index * self.half_period_ns for index in range(EDGES))

    @property
    def stop_ns(self) -> float:
        return self.edges_ns[-1] + max(STEPS_NS) + 1.0


# The shared bench puts the DUT and its loads on one supply and one pair of sleep sources. The split bench
# gives the loads a supply of their own and ties every VPB to the DUT's VPWR. The cell must keep its margins
# in both.
BENCHES = {
    "shared": Bench("shared"),
    "split": Bench("split", load_supply="own", wells="dut"),
}

# one change at a time from the shared bench, and the split bench
CHOICE_BENCHES = [
    BENCHES["shared"],
    Bench("own_load_supply", load_supply="own"),
    BENCHES["split"],
    Bench("well_sources", wells="source"),
    Bench("own_load_sleep", load_sleep="own"),
    Bench("loaded_outputs", load_outputs="loaded"),
    Bench("ramp_10ps", ramp_ps=10.0),
    Bench("ramp_500ps", ramp_ps=500.0),
    Bench("toggle_12ns", half_period_ns=12.0),
    Bench("toggle_100ns", half_period_ns=100.0),
]


@dataclass(frozen=True)
class Sizing:
    logic_n: Device
    logic_p: Device
    sleep_n: Device
    sleep_p: Device

    @property
    def cost(self) -> float:
        return sum(device.cost for device in (self.logic_n, self.logic_p, self.sleep_n, self.sleep_p))

    @property
    def label(self) -> str:
        return "_".join([
            f"n{self.sleep_n.fingers}x{round(self.sleep_n.width * 100)}{flavour(self.sleep_n)}",
            f"p{self.sleep_p.fingers}x{round(self.sleep_p.width * 100)}{flavour(self.sleep_p)}",
            f"inv{round(self.logic_n.width * 100)}x{pfet_label(self.logic_p)}{flavour(self.logic_n)}",
        ])

    @property
    def inverter(self) -> str:
        fingers = "" if self.logic_p.fingers == 1 else f"{self.logic_p.fingers}x"
        return f"{self.logic_n.width:.2f}/{fingers}{self.logic_p.width:.2f}"

    @property
    def lines(self) -> list[str]:
        return [
            ".subckt slpinv_1 A SLP SLPB Y VPWR VGND VPB VNB",
            *self.logic_p.lines("inv_p", "Y", "A", "VVPWR", "VPB"),
            *self.logic_n.lines("inv_n", "Y", "A", "VVGND", "VNB"),
            *self.sleep_n.lines("slp_n", "VPWR", "SLPB", "VVPWR", "VNB"),
            *self.sleep_p.lines("slp_p", "VGND", "SLP", "VVGND", "VPB"),
            ".ends",
        ]


@dataclass(frozen=True)
class Netlist:
    """A hand-written or extracted hushqa_hs__slpinv_1 in the study's port order."""

    label: str
    path: Path
    hint: str

    @property
    def lines(self) -> list[str]:
        if not self.path.is_file():
            raise StudyError(f"{self.path} is missing: {self.hint}")
        return [
            f".include {self.path}",
            ".subckt slpinv_1 A SLP SLPB Y VPWR VGND VPB VNB",
            "Xcell A SLP SLPB VGND VNB VPB VPWR Y hushqa_hs__slpinv_1",
            ".ends",
        ]


# the size drawn before the margin became 0.03 at both corners
PREVIOUS = Sizing(Device(NFET, 1, 0.64), Device(PFET, 1, 1.00), Device(NFET_LVT, 6, 0.68),
                  Device(PFET_LVT, 3, 1.00, 0.35))
# the 14-site size, drawn for the swing alone
SWING_ONLY = Sizing(Device(NFET, 1, 0.42), Device(PFET, 1, 0.50), Device(NFET_LVT, 8, 0.68),
                    Device(PFET_LVT, 2, 1.09, 0.35))
DRAWN = Sizing(Device(NFET, 1, 0.42), Device(PFET, 2, 0.55), Device(NFET_LVT, 16, 0.68),
               Device(PFET_LVT, 3, 1.09, 0.35))

# What the two-row layout can draw: lvt nfet fingers of 0.68 um and lvt pfet fingers of 1.09 um at most,
# because their lvtn must stay 0.19 um clear of the rail centre lines.
INVERTERS = ((0.64, 1.00), (0.42, 0.50), (0.42, 0.42))
HEADER_FINGERS = range(6, 11)
FOOTERS = ((2, 1.00), (3, 1.00), (2, 1.09), (3, 1.09))


# The balance sweep keeps the 0.42 um logic nfet and trades the logic pfet against the header: one finger
# of 0.50 to 1.00 um, or two fingers in the narrowest bin of the models (0.42 to 0.55 um), which leak far
# less for their drive. A wider pfet loads Y and lifts the low, so a third footer finger is tried as well.
BALANCE_PFETS = (*((1, width) for width in (0.50, 0.60, 0.70, 0.80, 0.90, 1.00)),
                 *((2, width) for width in (0.42, 0.50, 0.55)))
BALANCE_HEADERS = range(8, 19)
BALANCE_FOOTERS = ((2, 1.09), (3, 1.09))

# tpLH/tpHL at tt on the schematic, inside the locked 0.8 to 1.25 with room for extraction
BALANCE_WINDOW = (0.9, 1.15)


def flavour(device: Device) -> str:
    return "lvt" if device.model.endswith("_lvt") else "std"


def pfet_label(device: Device) -> str:
    width = round(device.width * 100)
    return str(width) if device.fingers == 1 else f"{device.fingers}x{width}"


def sweep() -> list[Sizing]:
    sizings = []
    for (n_width, p_width), n_fingers, (p_fingers, p_width_sleep) in itertools.product(
        INVERTERS, HEADER_FINGERS, FOOTERS
    ):
        sizings.append(Sizing(Device(NFET, 1, n_width), Device(PFET, 1, p_width), Device(NFET_LVT, n_fingers, 0.68),
                              Device(PFET_LVT, p_fingers, p_width_sleep, 0.35)))
    for sizing in (PREVIOUS, DRAWN):
        if sizing not in sizings:
            sizings.append(sizing)
    return sizings


def balance_sweep() -> list[Sizing]:
    return [Sizing(Device(NFET, 1, 0.42), Device(PFET, fingers, width), Device(NFET_LVT, header, 0.68),
                   Device(PFET_LVT, footer, footer_width, 0.35))
            for (footer, footer_width), (fingers, width), header
            in itertools.product(BALANCE_FOOTERS, BALANCE_PFETS, BALANCE_HEADERS)]


def balanced(ratio: float) -> bool:
    low, high = BALANCE_WINDOW
    return low - 1e-9 <= ratio <= high + 1e-9


def narrowest(sizings: list[Sizing], fits: dict[Sizing, bool]) -> Sizing | None:
    """The narrowest size that fits, two narrow pfet fingers first between sizes of one width."""
    found = [sizing for sizing in sizings if fits[sizing]]
    if not found:
        return None
    return min(found, key=lambda sizing: (round(sizing.cost, 6), -sizing.logic_p.fingers, sizing.logic_p.width))


def reading_name(edge: int, step: int) -> str:
    kind = "low" if edge % 2 == 0 else "high"
    return f"{kind}_{edge // 2 + 1}_{step}"


def edge_middle_ns(edge: int, bench: Bench = BENCHES["shared"]) -> float:
    return bench.edges_ns[edge] + 0.5 * bench.ramp_ps / 1000


def measures(bench: Bench = BENCHES["shared"]) -> list[tuple[str, str]]:
    return [
        (reading_name(edge, step), f"find v(y) at={edge_middle_ns(edge, bench) + step:.5f}n")
        for edge in range(EDGES)
        for step in STEPS_NS
    ]


def delay_measures(vdd: float) -> list[tuple[str, str]]:
    """Input to output at half the supply, on the second cycle, away from the operating point."""
    half = f"{vdd / 2:g}"
    return [
        ("tphl", f"trig v(a) val={half} rise=2 targ v(y) val={half} fall=2"),
        ("tplh", f"trig v(a) val={half} fall=2 targ v(y) val={half} rise=2"),
    ]


def supply_lines(bench: Bench, vdd: float) -> tuple[list[str], dict[str, str]]:
    """Sources of the bench and the nodes that the DUT and the loads take for VPWR, SLP, SLPB, VPB and VNB."""
    bench.check()
    sources = [f"Vpwr vpwr 0 {vdd:g}", "Vslp slp 0 0", f"Vslpb slpb 0 {vdd:g}"]
    nodes = {"dut_pwr": "vpwr", "load_pwr": "vpwr", "slp": "slp", "slpb": "slpb"}
    if bench.load_supply == "own":
        sources.append(f"Vload load_pwr 0 {vdd:g}")
        nodes["load_pwr"] = "load_pwr"
    if bench.load_sleep == "own":
        sources += ["Vload_slp load_slp 0 0", f"Vload_slpb load_slpb 0 {vdd:g}"]
        nodes["load_slp"], nodes["load_slpb"] = "load_slp", "load_slpb"
    else:
        nodes["load_slp"], nodes["load_slpb"] = "slp", "slpb"
    if bench.wells == "source":
        sources += [f"Vpb vpb 0 {vdd:g}", "Vnb vnb 0 0"]
        nodes["dut_pb"] = nodes["load_pb"] = "vpb"
        nodes["vnb"] = "vnb"
    else:
        nodes["dut_pb"] = "vpwr"
        nodes["load_pb"] = "vpwr" if bench.wells == "dut" else nodes["load_pwr"]
        nodes["vnb"] = "0"
    return sources, nodes


def deck(cell: Sizing | Netlist, corner: Corner, bench: Bench = BENCHES["shared"]) -> str:
    vdd = corner.vdd
    steps = [(0.0, 0.0)] + [(time, vdd if index % 2 == 0 else 0.0) for index, time in enumerate(bench.edges_ns)]
    sources, node = supply_lines(bench, vdd)
    load_ports = f"{node['load_slp']} {node['load_slpb']}"
    load_rails = f"{node['load_pwr']} 0 {node['load_pb']} {node['vnb']}"
    lines = [
        f"slpinv_1 swing, {cell.label}, {corner.name}, {bench.name} bench: {bench.summary} (written by {COMMAND})",
        *deck_header(corner),
        "",
        *cell.lines,
        "",
        *sources,
        ramp_source("a", "a", steps, bench.ramp_ps),
        "",
        f"Xdut a {node['slp']} {node['slpb']} y {node['dut_pwr']} 0 {node['dut_pb']} {node['vnb']} slpinv_1",
        *(f"Xload{index} y {load_ports} out{index} {load_rails} slpinv_1" for index in range(1, LOADS + 1)),
    ]
    if bench.load_outputs == "loaded":
        lines += [f"Xnext{index} out{index} {load_ports} end{index} {load_rails} slpinv_1"
                  for index in range(1, LOADS + 1)]
    lines += ["", *control_block(bench.stop_ns, measures(bench) + delay_measures(vdd))]
    return "\n".join(lines) + "\n"


def swing_levels(readings: dict[str, float], vdd: float) -> dict[tuple[str, int], float]:
    """Worst low (greatest) and worst high (least) over the edges, as shares of vdd."""
    if vdd <= 0:
        raise StudyError(f"supply must be positive, not {vdd}")
    grouped: dict[tuple[str, int], list[float]] = {}
    for name, value in readings.items():
        kind, _, step = name.split("_")
        grouped.setdefault((kind, int(step)), []).append(value)
    levels = {}
    for step in STEPS_NS:
        if ("low", step) not in grouped or ("high", step) not in grouped:
            raise StudyError(f"no low or no high reading at {step} ns")
        levels[("low", step)] = max(grouped[("low", step)]) / vdd
        levels[("high", step)] = min(grouped[("high", step)]) / vdd
    return levels


def margins(values: dict[tuple[str, int], float]) -> tuple[float, float]:
    """Distance of the 10 ns low and high from their limits; negative past a limit."""
    return LOW_MAX - values[("low", 10)], values[("high", 10)] - HIGH_MIN


def holds(levels: dict[str, dict[tuple[str, int], float]]) -> bool:
    """Both levels keep MARGIN at every corner."""
    missing = [corner for corner in CORNERS if corner not in levels]
    if missing:
        raise StudyError(f"no levels at {', '.join(missing)}")
    return all(min(margins(values)) >= MARGIN - 1e-9 for values in levels.values())


def run_levels(cases: list[tuple[Sizing | Netlist, str, Bench]], workers: int, folder: Path):
    """Levels and readings of every (cell, corner key, bench) case; a failed run stops the study."""
    jobs = [
        Job(folder / f"{cell.label}_{bench.name}_{key}", deck(cell, CORNERS[key], bench),
            [name for name, _ in measures(bench) + delay_measures(CORNERS[key].vdd)])
        for cell, key, bench in cases
    ]
    results, failures = run_jobs(jobs, workers)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        raise StudyError(f"{len(failures)} of {len(jobs)} ngspice runs failed")
    levels = []
    for (_, key, _), readings in zip(cases, results):
        swing = {name: value for name, value in readings.items() if name.startswith(("low_", "high_"))}
        levels.append(swing_levels(swing, CORNERS[key].vdd))
    return levels, results


def edge_ratio(readings: dict[str, float]) -> float:
    missing = [name for name in ("tphl", "tplh") if name not in readings]
    if missing:
        raise StudyError(f"no {' or '.join(missing)} reading")
    if readings["tphl"] <= 0 or readings["tplh"] <= 0:
        raise StudyError(f"delays must be positive: tpHL {readings['tphl']}, tpLH {readings['tplh']}")
    return readings["tplh"] / readings["tphl"]


def study_cells() -> list[Sizing | Netlist]:
    return [DRAWN, Netlist("handwritten", SCHEMATIC, "the hand-written schematic"),
            Netlist("extracted", EXTRACTED, "run `make extract` first")]


def choices(workers: int) -> int:
    cells = study_cells()
    cases = [(cell, key, bench) for cell in cells for bench in CHOICE_BENCHES for key in CORNERS]
    levels, _ = run_levels(cases, workers, WORK / "choices")
    found = {(cell.label, bench.name, key): values for (cell, key, bench), values in zip(cases, levels)}

    headers = ["netlist", "bench"] + [f"{key} {kind}" for key in CORNERS for kind in ("low", "high")]
    rows = []
    for cell in cells:
        for bench in CHOICE_BENCHES:
            row = [cell.label, bench.name]
            for key in CORNERS:
                values = found[(cell.label, bench.name, key)]
                row += [f"{values[('low', 10)]:.3f}", f"{values[('high', 10)]:.3f}"]
            rows.append(row)
        row = [cell.label, "shared, read at 6 ns"]
        for key in CORNERS:
            values = found[(cell.label, "shared", key)]
            row += [f"{values[('low', 6)]:.3f}", f"{values[('high', 6)]:.3f}"]
        rows.append(row)
    print(f"slpinv_1 levels 10 ns after the input edge as shares of the supply, {LOADS} slpinv_1 loads, "
          f"one bench choice at a time")
    print(format_table(headers, rows))
    print()
    for bench in CHOICE_BENCHES:
        print(f"{bench.name}: {bench.summary}")
    return 0


# one rising and one falling input edge, each held for a microsecond
CREEP_EDGES_NS = (1.0, 1001.0)
CREEP_READS_NS = (10, 100, 1000)


def creep_deck(cell: Sizing | Netlist, corner: Corner, bench: Bench = BENCHES["shared"]) -> str:
    vdd = corner.vdd
    sources, node = supply_lines(bench, vdd)
    load_ports = f"{node['load_slp']} {node['load_slpb']}"
    load_rails = f"{node['load_pwr']} 0 {node['load_pb']} {node['vnb']}"
    steps = [(0.0, 0.0), (CREEP_EDGES_NS[0], vdd), (CREEP_EDGES_NS[1], 0.0)]
    measures = []
    for kind, edge in zip(("low", "high"), CREEP_EDGES_NS):
        middle = edge + 0.5 * bench.ramp_ps / 1000
        measures += [(f"{kind}_{step}", f"find v(y) at={middle + step:.5f}n") for step in CREEP_READS_NS]
    lines = [
        f"slpinv_1 creep, {cell.label}, {corner.name}, {bench.name} bench: {bench.wiring}, "
        f"{bench.ramp_ps:g} ps ramp, one edge each way held for 1 us (written by {COMMAND})",
        *deck_header(corner),
        "",
        *cell.lines,
        "",
        *sources,
        ramp_source("a", "a", steps, bench.ramp_ps),
        f"Vlow a_low 0 {vdd:g}",
        "Vhigh a_high 0 0",
        "",
    ]
    # the cell under test on the ramp, and two more held at each input level for the operating point
    for suffix, input_node in (("", "a"), ("_low", "a_low"), ("_high", "a_high")):
        lines.append(f"Xdut{suffix} {input_node} {node['slp']} {node['slpb']} y{suffix} {node['dut_pwr']} 0 "
                     f"{node['dut_pb']} {node['vnb']} slpinv_1")
        lines += [f"Xload{suffix}{index} y{suffix} {load_ports} out{suffix}{index} {load_rails} slpinv_1"
                  for index in range(1, LOADS + 1)]
    stop_ns = CREEP_EDGES_NS[1] + max(CREEP_READS_NS) + 1
    lines += ["", *creep_control(stop_ns, {"low_dc": "y_low", "high_dc": "y_high"}, measures)]
    return "\n".join(lines) + "\n"


def creep_control(stop_ns: float, operating: dict[str, str], measures: list[tuple[str, str]]) -> list[str]:
    """Node voltages at the operating point, then a transient with its measures, all echoed as readings."""
    lines = [".control", "set num_threads=1", "op"]
    for name, node in operating.items():
        lines += [f"let {name} = v({node})", f"echo reading {name} $&{name}"]
    lines.append(f"tran 10p {stop_ns:g}n 0 50p")
    for name, expression in measures:
        lines += [f"meas tran {name} {expression}", f"echo reading {name} $&{name}"]
    return lines + [".endc", ".end"]


def creep_shares(readings: dict[str, float], vdd: float) -> list[float]:
    """Every creep reading as a share of the supply, in the order of creep_names."""
    if vdd <= 0:
        raise StudyError(f"supply must be positive, not {vdd}")
    missing = [name for name in creep_names() if name not in readings]
    if missing:
        raise StudyError(f"no creep reading {', '.join(missing)}")
    return [readings[name] / vdd for name in creep_names()]


def creep_names() -> list[str]:
    return [f"{kind}_{step}" for kind in ("low", "high") for step in (*CREEP_READS_NS, "dc")]


def creep(workers: int) -> int:
    cells = [PREVIOUS, *study_cells()]
    cases = [(cell, key) for cell in cells for key in CORNERS]
    jobs = [Job(WORK / "creep" / f"{cell.label}_{key}", creep_deck(cell, CORNERS[key]), creep_names())
            for cell, key in cases]
    results, failures = run_jobs(jobs, workers)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1
    headers = ["netlist", "corner"] + [f"{kind} {step if step == 'dc' else f'{step} ns'}"
                                       for kind in ("low", "high") for step in (*CREEP_READS_NS, "dc")]
    rows = []
    for (cell, key), readings in zip(cases, results):
        vdd = CORNERS[key].vdd
        rows.append([cell.label, key, *(f"{share:.3f}" for share in creep_shares(readings, vdd))])
    print(f"slpinv_1 levels as shares of the supply after one edge held for 1 us, and at DC, {LOADS} slpinv_1 loads")
    print(format_table(headers, rows))
    return 0


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, help="ngspice processes at once (at most 6)")
    parser.add_argument("--bench", choices=sorted(BENCHES), default="shared",
                        help="the bench of the size sweep (default: shared)")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--choices", action="store_true",
                      help="levels of the drawn size under one bench choice at a time, schematic and extracted")
    mode.add_argument("--creep", action="store_true", help="levels 10 ns to 1 us after an edge, and at DC")
    mode.add_argument("--balance", action="store_true",
                      help="the logic pfet against the header and footer fingers, with the edge ratio")
    arguments = parser.parse_args()
    workers = worker_count(arguments.workers)
    if arguments.choices:
        return choices(workers)
    if arguments.creep:
        return creep(workers)

    bench = BENCHES[arguments.bench]
    if arguments.balance:
        return balance(bench, workers)
    return size_sweep(bench, workers)


def sweep_figures(sizings: list[Sizing], bench: Bench, workers: int, folder: Path):
    """Levels at every corner and the edge ratio at every corner of each size."""
    cases = [(sizing, key, bench) for sizing in sizings for key in CORNERS]
    levels, readings = run_levels(cases, workers, folder)
    by_sizing: dict[Sizing, dict[str, dict]] = {}
    ratios: dict[Sizing, dict[str, float]] = {}
    for (sizing, key, _), values, values_read in zip(cases, levels, readings):
        by_sizing.setdefault(sizing, {})[key] = values
        ratios.setdefault(sizing, {})[key] = edge_ratio(values_read)
    return by_sizing, ratios


def level_cells(values: dict[str, dict]) -> list[str]:
    cells = []
    for key in CORNERS:
        cells += [f"{values[key][('low', 10)]:.3f}", f"{values[key][('high', 10)]:.3f}"]
    return cells


def level_headers() -> list[str]:
    return [f"{key} {kind}" for key in CORNERS for kind in ("low", "high")]


def size_sweep(bench: Bench, workers: int) -> int:
    sizings = sweep()
    by_sizing, ratios = sweep_figures(sizings, bench, workers, WORK / "sweep")
    headers = ["inverter n/p", "sleep nfet", "sleep pfet", "width um", *level_headers(), "tt tpLH/tpHL", "holds"]
    rows = []
    for sizing in sizings:
        rows.append([
            sizing.inverter,
            f"{sizing.sleep_n.fingers}x{sizing.sleep_n.width:.2f}",
            f"{sizing.sleep_p.fingers}x{sizing.sleep_p.width:.2f}",
            f"{sizing.cost:.2f}",
            *level_cells(by_sizing[sizing]),
            f"{ratios[sizing]['tt']:.2f}",
            "yes" if holds(by_sizing[sizing]) else "no",
        ])

    print(f"slpinv_1 levels 10 ns after the input edge as shares of the supply, {LOADS} slpinv_1 loads, "
          f"{bench.name} bench: {bench.summary}")
    print(format_table(headers, rows))
    print(f"holds: low <= {LOW_MAX - MARGIN:.2f} and high >= {HIGH_MIN + MARGIN:.2f} at every corner")
    if not holds(by_sizing[DRAWN]):
        print(f"the drawn size {DRAWN.label} does not hold the limits with margin")
        return 3
    return 0


def balance(bench: Bench, workers: int) -> int:
    sizings = balance_sweep()
    for sizing in (SWING_ONLY, DRAWN):
        if sizing not in sizings:
            sizings.append(sizing)
    by_sizing, ratios = sweep_figures(sizings, bench, workers, WORK / "balance")
    fits = {sizing: holds(by_sizing[sizing]) and balanced(ratios[sizing]["tt"]) for sizing in sizings}
    headers = ["inverter n/p", "header", "footer", "width um", *level_headers(), "tt tpLH/tpHL", "ss tpLH/tpHL",
               "holds", "balanced"]
    rows = []
    for sizing in sizings:
        rows.append([
            sizing.inverter,
            f"{sizing.sleep_n.fingers}x{sizing.sleep_n.width:.2f}",
            f"{sizing.sleep_p.fingers}x{sizing.sleep_p.width:.2f}",
            f"{sizing.cost:.2f}",
            *level_cells(by_sizing[sizing]),
            f"{ratios[sizing]['tt']:.3f}",
            f"{ratios[sizing]['ss']:.3f}",
            "yes" if holds(by_sizing[sizing]) else "no",
            "yes" if balanced(ratios[sizing]["tt"]) else "no",
        ])

    low, high = BALANCE_WINDOW
    print(f"slpinv_1 levels 10 ns after the input edge as shares of the supply and tpLH/tpHL at half the supply, "
          f"{LOADS} slpinv_1 loads, {bench.name} bench: {bench.summary}")
    print(format_table(headers, rows))
    print(f"holds: low <= {LOW_MAX - MARGIN:.2f} and high >= {HIGH_MIN + MARGIN:.2f} at every corner; "
          f"balanced: {low} <= tpLH/tpHL <= {high} at tt")

    # Extraction lifts the low by up to 0.012, so the narrowest size of each footer goes to a trial layout.
    for footer, footer_width in BALANCE_FOOTERS:
        group = [sizing for sizing in sizings
                 if (sizing.sleep_p.fingers, sizing.sleep_p.width) == (footer, footer_width)]
        choice = narrowest(group, fits)
        if choice is None:
            print(f"footer {footer}x{footer_width:.2f}: no size holds the levels and the balance")
            continue
        print(f"footer {footer}x{footer_width:.2f}: narrowest that holds and is balanced is inverter "
              f"{choice.inverter}, header {choice.sleep_n.fingers}x{choice.sleep_n.width:.2f}, {choice.cost:.2f} um")
    if not fits[DRAWN]:
        print(f"the drawn size {DRAWN.label} does not hold the levels and the balance")
        return 3
    return 0


if __name__ == "__main__":
    run_main(main)
