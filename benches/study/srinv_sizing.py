#!/usr/bin/env python3
"""Device sizes of hushqa_hs__srinv_1 for balanced edges and low leakage, each candidate drawn and set beside
sky130_fd_sc_hs__inv_1."""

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
from srinv_cell import CHOSEN, NFET, PFET, PFET_HVT, Sizing, bench_lines, cell_lines, middle_ns  # noqa: E402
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
    worker_count,
    run_main,
)

COMMAND = "python3 benches/study/srinv_sizing.py"
WORK = ROOT / "build" / "study" / "srinv_sizing"
RECIPE = ROOT / "cells" / "srinv" / "recipe.py"

RETAIN1_MIN = 0.9
RETAIN0_MAX = 0.1

# The edge and retention bench with a 50 ps input ramp, which extracted_check also runs: edges for the delays,
# then retain 1 from Y high and retain 0 from Y low.
A_CHANGES = [(0.0, 0), (1.0, 1), (6.0, 0), (25.0, 1)]
SLP_CHANGES = [(0.0, 0), (30.0, 1)]
SLPB_CHANGES = [(0.0, 1), (11.0, 0), (23.0, 1)]
RETAIN1_READ_NS = middle_ns(11.0) + 10
RETAIN0_READ_NS = middle_ns(30.0) + 10
STOP_NS = 41.0
READINGS = ["tphl", "tplh", "retain1", "retain0"]

# the sizing drawn before this search
PREVIOUS = Sizing(
    logic_n=Device(NFET, 1, 0.42),
    logic_p=Device(PFET, 1, 0.86),
    head_p=Device(PFET, 2, 1.13),
    head_n=Device(NFET, 1, 0.42),
    foot_n=Device(NFET, 1, 0.42),
    foot_p=Device(PFET, 1, 1.13),
)

# First the foot pfet, whose gate-induced drain leakage sets the deep-sleep floor; then the devices of the edges.
# Every nfet stays at 0.42 um, the narrowest width with a model bin, except the foot nfet, which may be widened
# to speed the falling edge without loading the input.
# The hvtp over a foot pfet wider than 1.09 um comes within 0.19 um of the VPWR rail's centre line, which the
# generator refuses; the 1.13 um hvt row shows it.
FOOT_P_CHOICES = (
    Device(PFET, 1, 1.13),
    Device(PFET_HVT, 1, 1.13, 0.25),
    Device(PFET_HVT, 1, 1.09),
    Device(PFET_HVT, 1, 1.09, 0.25),
    Device(PFET_HVT, 1, 1.09, 0.35),
)
LOGIC_P_WIDTHS = (0.86, 0.83, 0.80, 0.74, 0.64, 0.55)
FOOT_N_WIDTHS = (0.42, 0.45, 0.48)
# hvt head pfets carry hvtp up to the VPWR rail as well, so they stop at 1.09 um too
HEAD_P_CHOICES = (Device(PFET, 2, 1.13), Device(PFET_HVT, 2, 1.09))


def foot_candidates() -> list[Sizing]:
    return [replace(PREVIOUS, foot_p=foot_p) for foot_p in FOOT_P_CHOICES]


def edge_candidates(foot_p: Device) -> list[Sizing]:
    sizings = []
    for logic_p, foot_n, head_p in itertools.product(LOGIC_P_WIDTHS, FOOT_N_WIDTHS, HEAD_P_CHOICES):
        sizings.append(replace(
            PREVIOUS,
            logic_p=Device(PFET, 1, logic_p),
            foot_n=Device(NFET, 1, foot_n),
            head_p=head_p,
            foot_p=foot_p,
        ))
    return sizings


# drawn width

def recipe_module():
    # this tree's hushqa, ahead of any installed copy
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("srinv_recipe", RECIPE)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def gate(net: str, device: Device, fingers: int):
    from hushqa.draw.rowcell import Gate

    if device.fingers != fingers:
        raise StudyError(f"{device.short}: the srinv_1 layout draws {fingers} finger(s) of this device")
    return Gate(net, device.model.removeprefix("sky130_fd_pr__"), device.width, device.length)


def drawn_sites(sizing: Sizing) -> tuple[int | None, str]:
    """Width in sites of the sizing drawn by the srinv_1 recipe, or None and the generator's reason."""
    from hushqa.draw import DrawError, rowcell

    module = recipe_module()
    recipe = module.recipe(
        logic_p=gate("A", sizing.logic_p, 1),
        logic_n=gate("A", sizing.logic_n, 1),
        head_p=gate("SLP", sizing.head_p, 2),
        head_n=gate("SLPB", sizing.head_n, 1),
        foot_n=gate("SLPB", sizing.foot_n, 1),
        foot_p=gate("SLP", sizing.foot_p, 1),
    )
    try:
        _, width = rowcell.draw(recipe)
    except DrawError as error:
        return None, str(error)
    return round(width / rowcell.SITE), ""


# the 50 ps edge and retention bench

def measures(corner: Corner) -> list[tuple[str, str]]:
    half = corner.vdd / 2
    return [
        ("tphl", f"trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1"),
        ("tplh", f"trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1"),
        ("retain1", f"find v(y) at={RETAIN1_READ_NS:.5f}n"),
        ("retain0", f"find v(y) at={RETAIN0_READ_NS:.5f}n"),
    ]


def deck(sizing: Sizing, corner: Corner) -> str:
    lines = [
        f"srinv_1 edges and retention, {sizing.label}, {corner.name} (written by {COMMAND})",
        *deck_header(corner),
        "",
        *cell_lines(sizing),
        "",
        *bench_lines(corner, A_CHANGES, SLP_CHANGES, SLPB_CHANGES),
        "",
        *control_block(STOP_NS, measures(corner)),
    ]
    return "\n".join(lines) + "\n"


def figures(readings: dict[str, float], vdd: float) -> dict[str, float]:
    if vdd <= 0:
        raise StudyError(f"supply must be positive, not {vdd}")
    for name in ("tphl", "tplh"):
        if readings[name] <= 0:
            raise StudyError(f"{name} is not positive: {readings[name]}")
    return {
        "tphl_ps": readings["tphl"] * 1e12,
        "tplh_ps": readings["tplh"] * 1e12,
        "ratio": readings["tplh"] / readings["tphl"],
        "retain1": readings["retain1"] / vdd,
        "retain0": readings["retain0"] / vdd,
    }


def balanced(values: dict[str, float]) -> bool:
    low, high = srinv_compare.BALANCE
    return low <= values["ratio"] <= high


def retains(values: dict[str, float]) -> bool:
    return values["retain1"] >= RETAIN1_MIN and values["retain0"] <= RETAIN0_MAX


def edge_bench(sizings: list[Sizing], keys: list[str], workers: int) -> list[dict[str, dict[str, float]]]:
    plan = [(sizing, key) for sizing in sizings for key in keys]
    jobs = [Job(WORK / f"{sizing.label}_{key}", deck(sizing, CORNERS[key]), READINGS) for sizing, key in plan]
    results, failures = run_jobs(jobs, workers)
    if failures:
        raise StudyError("; ".join(failures))
    found: list[dict[str, dict[str, float]]] = [{} for _ in sizings]
    for (sizing, key), readings in zip(plan, results):
        found[sizings.index(sizing)][key] = figures(readings, CORNERS[key].vdd)
    return found


# search

def misses(result: dict[str, dict]) -> list[str]:
    """The goals of the comparison bench at each corner, and the edge balance of the 50 ps bench at tt."""
    found = [f"{key}: {line}" for key, values in result.items() if key in CORNERS
             for line in srinv_compare.goals(values, key)]
    if not balanced(result["edges"]):
        low, high = srinv_compare.BALANCE
        found.append(f"tt: tpLH/tpHL {result['edges']['ratio']:.3f} with {RAMP_10_90_PS:g} ps ramps, outside "
                     f"{low} to {high}")
    return found


def deep_sleep_rank(result: dict[str, dict]) -> float:
    """The foot pfet is judged at tt, where its gate-induced drain leakage dominates deep sleep."""
    return result["tt"]["ratio"]["leak_deep_sleep"]


def edge_rank(sites: int, result: dict[str, dict]) -> tuple[int, float, float]:
    """Narrowest first, then the mean delay and the energy of a cycle nearest inv_1's at tt."""
    ratio = result["tt"]["ratio"]
    return (sites, abs(ratio["tp_ps"] - 1.0), abs(ratio["energy_cycle_fj"] - 1.0))


def pick(rows: list[tuple[Sizing, int, dict]], key) -> Sizing | None:
    """The best row by `key` among those that meet every goal; None when there is none."""
    good = [(sizing, sites, result) for sizing, sites, result in rows if not misses(result)]
    if not good:
        return None
    return min(good, key=lambda row: key(row[1], row[2]))[0]


def evaluate(sizings: list[Sizing], workers: int) -> tuple[list[tuple[Sizing, int, dict]], int]:
    """Every sizing that the recipe draws, with its width and figures, and the number of ngspice runs."""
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


def device_text(device: Device) -> str:
    flavour = "hvt" if device.model == PFET_HVT else "svt"
    return f"{device.fingers}x{device.width:.2f}/{device.length:.2f} {flavour}" if device.kind == "p" else \
        f"{device.fingers}x{device.width:.2f}"


def search_table(rows, columns: list[tuple[str, str]]) -> str:
    headers = [title for title, _ in columns] + [
        "sites", "tt tpLH ps", "tt tpHL ps", "tt tpLH/tpHL", "50 ps tpLH/tpHL", "tt tp / inv_1", "tt energy / inv_1", "tt active / inv_1", "tt deep sleep / inv_1",
        "ss deep sleep / inv_1", "ss tpLH/tpHL", "goals"]
    lines = []
    for sizing, sites, result in rows:
        tt, ss = result["tt"], result["ss"]
        missed = misses(result)
        lines.append([device_text(getattr(sizing, name)) for _, name in columns] + [
            str(sites),
            f"{tt['srinv']['tplh_ps']:.1f}",
            f"{tt['srinv']['tphl_ps']:.1f}",
            f"{tt['srinv']['balance']:.3f}",
            f"{result['edges']['ratio']:.3f}",
            f"{tt['ratio']['tp_ps']:.3f}",
            f"{tt['ratio']['energy_cycle_fj']:.3f}",
            f"{tt['ratio']['leak_active']:.3f}",
            f"{tt['ratio']['leak_deep_sleep']:.4f}",
            f"{ss['ratio']['leak_deep_sleep']:.4f}",
            f"{ss['srinv']['balance']:.3f}",
            f"{len(missed)} missed" if missed else "met",
        ])
    return format_table(headers, lines)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, help="ngspice processes at once (at most 6)")
    arguments = parser.parse_args()
    workers = worker_count(arguments.workers)
    start = time.monotonic()
    runs = 0

    rows, count = evaluate(foot_candidates(), workers)
    runs += count
    print("foot pfet, the other devices as drawn before")
    print(search_table(rows, [("foot p", "foot_p")]))
    foot = pick(rows, lambda sites, result: deep_sleep_rank(result))
    if foot is None:
        print("no foot pfet meets every goal")
        return 2
    print(f"foot pfet: {device_text(foot.foot_p)}")

    rows, count = evaluate(edge_candidates(foot.foot_p), workers)
    runs += count
    print()
    print(f"edges, foot pfet {device_text(foot.foot_p)}, head nfet and logic nfet 1x0.42")
    print(search_table(rows, [("logic p", "logic_p"), ("foot n", "foot_n"), ("head p", "head_p")]))
    chosen = pick(rows, edge_rank)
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
                      "yes" if retains(values) else "no"])
    print(format_table(["corner", "tpHL ps", "tpLH ps", "tpLH/tpHL", "retain1", "retain0", "retention holds"], table))
    print(f"{runs} ngspice runs in {time.monotonic() - start:.0f} s")

    if not all(retains(values) for values in edges.values()):
        print("the chosen sizing does not hold both retention rows")
        return 3
    if chosen != CHOSEN:
        print("the pick differs from CHOSEN in srinv_cell.py, which the other studies use")
        return 4
    return 0


if __name__ == "__main__":
    run_main(main)
