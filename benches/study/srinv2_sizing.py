#!/usr/bin/env python3
"""Device sizes of hushqa_hs__srinv_2, each candidate drawn and set beside sky130_fd_sc_hs__inv_2."""

from __future__ import annotations

import argparse
import importlib.util
import itertools
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import srinv_compare  # noqa: E402
import srinv_sizing  # noqa: E402
from srinv_cell import CHOSEN as SRINV_1, NFET, PFET, PFET_HVT, Sizing, bench_lines, cell_lines  # noqa: E402
from studylib import (  # noqa: E402
    CORNERS,
    ROOT,
    Corner,
    Device,
    RAMP_10_90_PS,
    Job,
    StudyError,
    control_block,
    deck_header,
    format_table,
    run_jobs,
    run_main,
    worker_count,
)

COMMAND = "python3 benches/study/srinv2_sizing.py"
WORK = ROOT / "build" / "study" / "srinv2_sizing"
RECIPE = ROOT / "cells" / "srinv" / "recipe.py"
NAME = "srinv_2"

# srinv_1 with its logic pair, head pfets and foot nfet doubled, and its head nfet and foot pfet kept
BASE = Sizing(
    logic_n=Device(NFET, 2, 0.42),
    logic_p=Device(PFET, 2, 0.83),
    head_p=Device(PFET, 4, 1.13),
    head_n=Device(NFET, 1, 0.42),
    foot_n=Device(NFET, 2, 0.42),
    foot_p=Device(PFET_HVT, 1, 1.09, 0.25),
)

# the pick of this study, which the recipe draws
CHOSEN = BASE

# Twice the drive of srinv_1 at a fanout of four of its own inputs means the delays of srinv_1 at a fanout of four
# of srinv_1's inputs. A logic pfet from the first bin (0.54 um or less) gives only 1.3 times srinv_1's pull-up
# in two fingers, so these rows show what a narrower pfet costs in delay.
DRIVE_SLACK = 1.05
LOGIC_P_WIDTHS = (0.54, 0.64, 0.74, 0.83)
LOGIC_N_WIDTHS = (0.42,)
HEAD_P_FINGERS = (3, 4)
FOOT_N_FINGERS = (1, 2)


def candidates() -> list[Sizing]:
    sizings = []
    for logic_p, logic_n, head, foot in itertools.product(LOGIC_P_WIDTHS, LOGIC_N_WIDTHS, HEAD_P_FINGERS,
                                                          FOOT_N_FINGERS):
        sizings.append(replace(
            BASE,
            logic_p=Device(PFET, 2, logic_p),
            logic_n=Device(NFET, 2, logic_n),
            head_p=Device(PFET, head, 1.13),
            foot_n=Device(NFET, foot, 0.42),
        ))
    return sizings


# drawn width

def recipe_module():
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("srinv_recipe", RECIPE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate(net: str, device: Device):
    from hushqa.draw.rowcell import Gate

    return Gate(net, device.model.removeprefix("sky130_fd_pr__"), device.width, device.length)


def drawn_sites(sizing: Sizing) -> tuple[int | None, str]:
    """Width in sites of the sizing drawn by the srinv_2 recipe, or None and the generator's reason."""
    from hushqa.draw import DrawError, rowcell

    module = recipe_module()
    try:
        recipe = module.recipe_2(
            logic_p=gate("A", sizing.logic_p),
            logic_n=gate("A", sizing.logic_n),
            head_p=gate("SLP", sizing.head_p),
            head_n=gate("SLPB", sizing.head_n),
            foot_n=gate("SLPB", sizing.foot_n),
            foot_p=gate("SLP", sizing.foot_p),
            head_fingers=sizing.head_p.fingers,
            foot_fingers=sizing.foot_n.fingers,
        )
        if sizing.logic_p.fingers != 2 or sizing.logic_n.fingers != 2:
            raise DrawError("the srinv_2 recipe draws two fingers of each logic device")
        if sizing.head_n.fingers != 1 or sizing.foot_p.fingers != 1:
            raise DrawError("the srinv_2 recipe draws one head nfet and one foot pfet")
        _, width = rowcell.draw(recipe)
    except (DrawError, ValueError) as error:
        return None, str(error)
    return round(width / rowcell.SITE), ""


# the 50 ps edge and retention bench of srinv_sizing.py, with srinv_2 as cell and load

def deck(sizing: Sizing, corner: Corner) -> str:
    lines = [
        f"{NAME} edges and retention, {sizing.label}, {corner.name} (written by {COMMAND})",
        *deck_header(corner),
        "",
        *cell_lines(sizing, NAME),
        "",
        *bench_lines(corner, srinv_sizing.A_CHANGES, srinv_sizing.SLP_CHANGES, srinv_sizing.SLPB_CHANGES,
                     name=NAME),
        "",
        *control_block(srinv_sizing.STOP_NS, srinv_sizing.measures(corner)),
    ]
    return "\n".join(lines) + "\n"


def edge_bench(sizings: list[Sizing], keys: list[str], workers: int) -> list[dict[str, dict[str, float]]]:
    plan = [(sizing, key) for sizing in sizings for key in keys]
    jobs = [Job(WORK / f"{sizing.label}_{key}", deck(sizing, CORNERS[key]), srinv_sizing.READINGS)
            for sizing, key in plan]
    results, failures = run_jobs(jobs, workers)
    if failures:
        raise StudyError("; ".join(failures))
    found: list[dict[str, dict[str, float]]] = [{} for _ in sizings]
    for (sizing, key), readings in zip(plan, results):
        found[sizings.index(sizing)][key] = srinv_sizing.figures(readings, CORNERS[key].vdd)
    return found


def reference(workers: int) -> dict[str, float]:
    """srinv_1 as drawn, at tt on the comparison bench: its delays at a fanout of four."""
    srinv_compare.select_drive(1)
    try:
        (result,) = srinv_compare.run([srinv_compare.sizing_cell(SRINV_1, 9)], ["tt"], workers)
    finally:
        srinv_compare.select_drive(2)
    return result["tt"]["srinv"]


def drive_misses(result: dict[str, dict], srinv_1: dict[str, float]) -> list[str]:
    """Each edge at tt must come within DRIVE_SLACK of srinv_1's."""
    found = []
    for name, edge in (("tplh_ps", "tpLH"), ("tphl_ps", "tpHL")):
        ratio = result["tt"]["srinv"][name] / srinv_1[name]
        if ratio > DRIVE_SLACK + 1e-9:
            found.append(f"tt: {edge} {ratio:.3f} of srinv_1's, above {DRIVE_SLACK}")
    return found


def pick(rows: list[tuple[Sizing, int, dict]], srinv_1: dict[str, float]) -> Sizing | None:
    """The narrowest, then fastest, sizing that meets every goal of srinv_1 and the drive; None when none does."""
    good = [row for row in rows if not srinv_sizing.misses(row[2]) and not drive_misses(row[2], srinv_1)]
    if not good:
        return None
    return min(good, key=lambda row: srinv_sizing.edge_rank(row[1], row[2]))[0]


def evaluate(sizings: list[Sizing], workers: int) -> tuple[list[tuple[Sizing, int, dict]], int]:
    drawn = []
    for sizing in sizings:
        sites, reason = drawn_sites(sizing)
        if sites is None:
            print(f"not drawn: {sizing.label}: {reason}")
        else:
            drawn.append((sizing, sites))
    cells = [srinv_compare.sizing_cell(sizing, sites) for sizing, sites in drawn]
    results = srinv_compare.run(cells, list(CORNERS), workers)
    edges = edge_bench([sizing for sizing, _ in drawn], ["tt"], workers)
    for result, edge in zip(results, edges):
        result["edges"] = edge["tt"]
    return [(sizing, sites, result) for (sizing, sites), result in zip(drawn, results)], len(cells) * 3


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, help="ngspice processes at once (at most 6)")
    arguments = parser.parse_args()
    workers = worker_count(arguments.workers)
    srinv_compare.select_drive(2)
    start = time.monotonic()

    srinv_1 = reference(workers)
    rows, runs = evaluate(candidates(), workers)
    runs += 1
    columns = [("logic p", "logic_p"), ("logic n", "logic_n"), ("head p", "head_p"), ("foot n", "foot_n")]
    print("srinv_2 candidates beside inv_2, head nfet 1x0.42, foot pfet 1x1.09/0.25 hvt")
    print(srinv_sizing.search_table(rows, columns).replace("inv_1", "inv_2"))
    print()
    print(f"srinv_1 at tt: tpLH {srinv_1['tplh_ps']:.1f} ps, tpHL {srinv_1['tphl_ps']:.1f} ps")
    table = []
    for sizing, sites, result in rows:
        srinv = result["tt"]["srinv"]
        missed = srinv_sizing.misses(result) + drive_misses(result, srinv_1)
        table.append([srinv_sizing.device_text(sizing.logic_p), srinv_sizing.device_text(sizing.head_p),
                      srinv_sizing.device_text(sizing.foot_n), f"{srinv['tplh_ps'] / srinv_1['tplh_ps']:.3f}",
                      f"{srinv['tphl_ps'] / srinv_1['tphl_ps']:.3f}", "; ".join(missed) or "met"])
    print(format_table(["logic p", "head p", "foot n", "tpLH / srinv_1", "tpHL / srinv_1", "goals"], table))
    chosen = pick(rows, srinv_1)
    if chosen is None:
        print("no sizing meets every goal")
        return 2
    print()
    print("chosen:")
    for name, device in chosen.devices:
        print(f"  {name:8} {device.short}")

    (edges,) = edge_bench([chosen], list(CORNERS), workers)
    runs += len(CORNERS)
    print()
    print(f"chosen sizing on the edge and retention bench, {RAMP_10_90_PS:g} ps input ramps (10 to 90 %)")
    table = []
    for key, values in edges.items():
        table.append([CORNERS[key].name, f"{values['tphl_ps']:.1f}", f"{values['tplh_ps']:.1f}",
                      f"{values['ratio']:.3f}", f"{values['retain1']:.3f}", f"{values['retain0']:.3f}",
                      "yes" if srinv_sizing.retains(values) else "no"])
    print(format_table(["corner", "tpHL ps", "tpLH ps", "tpLH/tpHL", "retain1", "retain0", "retention holds"],
                       table))
    print(f"{runs} ngspice runs in {time.monotonic() - start:.0f} s")

    if not all(srinv_sizing.retains(values) for values in edges.values()):
        print("the chosen sizing does not hold both retention rows")
        return 3
    if chosen != CHOSEN:
        print("the pick differs from CHOSEN in this script, which the recipe draws")
        return 4
    return 0


if __name__ == "__main__":
    run_main(main)
