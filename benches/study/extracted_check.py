"""The swing and edge balance of slpinv_1 in both of its benches and the edge balance and retention of srinv_1,
read on the netlists that `signoff extract signoff/hushqa.toml` writes, with the study benches. Run `make extract`
first."""

from __future__ import annotations

import argparse
import sys

import slpinv_swing
import srinv_sizing
from studylib import CORNERS, ROOT, Job, StudyError, format_table, run_jobs, run_main, worker_count

COMMAND = "python3 benches/study/extracted_check.py"
WORK = ROOT / "build" / "study" / "extracted"
EXTRACTED = ROOT / "build" / "extracted"
PORTS = "A SLP SLPB VGND VNB VPB VPWR Y"


def wrapper(short: str) -> list[str]:
    """The study benches' port order around the extracted cell."""
    netlist = EXTRACTED / f"hushqa_hs__{short}.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing: run `make extract` first")
    return [
        f".include {netlist}",
        f".subckt {short} A SLP SLPB Y VPWR VGND VPB VNB",
        f"Xcell {PORTS} hushqa_hs__{short}",
        ".ends",
    ]


class Extracted:
    """Stands in for a study sizing: its cell lines are the extracted netlist."""

    def __init__(self, short: str):
        self.label = f"{short}_extracted"
        self.lines = wrapper(short)


# the locked rows that these benches read: swing at every corner, edge balance at tt, retention at every corner
LIMITS = {
    ("slpinv_1", "low"): ("max", 0.25, None),
    ("slpinv_1", "high"): ("min", 0.65, None),
    ("slpinv_1", "ratio_low"): ("min", 0.8, "tt"),
    ("slpinv_1", "ratio_high"): ("max", 1.25, "tt"),
    ("srinv_1", "ratio_low"): ("min", 0.8, "tt"),
    ("srinv_1", "ratio_high"): ("max", 1.25, "tt"),
    ("srinv_1", "retain1"): ("min", 0.9, None),
    ("srinv_1", "retain0"): ("max", 0.1, None),
}


def short_of_margin(bench: str, corner: str, low: float, high: float) -> list[str]:
    """slpinv_1 levels that keep less than the swing study's margin from the locked limits."""
    found = []
    for kind, margin in zip(("low", "high"), slpinv_swing.margins({("low", 10): low, ("high", 10): high})):
        if margin < slpinv_swing.MARGIN - 1e-9:
            found.append(f"slpinv_1 {corner}, {bench} bench: {kind} keeps {margin:.3f} of margin, "
                         f"less than {slpinv_swing.MARGIN}")
    return found


def misses(cell: str, corner: str, figures: dict[str, float]) -> list[str]:
    """The limits that a cell's figures at one corner miss; a figure that is absent is a miss too."""
    found = []
    for (name, figure), (sense, bound, only) in LIMITS.items():
        if name != cell or (only and only != corner):
            continue
        key = figure.replace("_low", "").replace("_high", "") if figure.startswith("ratio") else figure
        if key not in figures:
            if f"{cell} {corner}: no {key}" not in found:
                found.append(f"{cell} {corner}: no {key}")
            continue
        value = figures[key]
        if (sense == "max" and value > bound) or (sense == "min" and value < bound):
            found.append(f"{cell} {corner}: {key} = {value:.3f}, limit {sense} {bound}")
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, help="ngspice processes at once (at most 6)")
    arguments = parser.parse_args()

    slpinv = Extracted("slpinv_1")
    srinv = Extracted("srinv_1")
    srinv_sizing.cell_lines = lambda sizing: sizing.lines
    jobs, keys = [], []
    for key, corner in CORNERS.items():
        for bench in slpinv_swing.BENCHES.values():
            names = [name for name, _ in slpinv_swing.measures(bench) + slpinv_swing.delay_measures(corner.vdd)]
            jobs.append(Job(WORK / f"slpinv_1_{bench.name}_{key}", slpinv_swing.deck(slpinv, corner, bench), names))
            keys.append(("slpinv_1", key, bench.name))
        names = [name for name, _ in srinv_sizing.measures(corner)]
        jobs.append(Job(WORK / f"srinv_1_{key}", srinv_sizing.deck(srinv, corner), names))
        keys.append(("srinv_1", key, ""))
    results, failures = run_jobs(jobs, worker_count(arguments.workers))
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    rows = []
    missed, short = [], []
    for (cell, key, bench), readings in zip(keys, results):
        vdd = CORNERS[key].vdd
        if cell == "slpinv_1":
            swing = {name: value for name, value in readings.items() if name.startswith(("low_", "high_"))}
            levels = slpinv_swing.swing_levels(swing, vdd)
            low, high = levels[("low", 10)], levels[("high", 10)]
            ratio = slpinv_swing.edge_ratio(readings)
            found = misses(cell, key, {"low": low, "high": high, "ratio": ratio})
            missed += [f"{line}, {bench} bench" for line in found]
            short += short_of_margin(bench, key, low, high)
            rows.append([cell, key, bench, f"{low:.3f}", f"{high:.3f}", f"{readings['tplh'] * 1e12:.1f}",
                         f"{readings['tphl'] * 1e12:.1f}", f"{ratio:.3f}", ""])
        else:
            values = srinv_sizing.figures(readings, vdd)
            missed += misses(cell, key, values)
            rows.append([cell, key, "", "", "", f"{values['tplh_ps']:.1f}", f"{values['tphl_ps']:.1f}",
                         f"{values['ratio']:.3f}", f"{values['retain1']:.3f} / {values['retain0']:.3f}"])
    print(format_table(["cell", "corner", "bench", "low 10 ns", "high 10 ns", "tpLH ps", "tpHL ps", "tpLH/tpHL",
                        "retain 1 / 0"], rows))
    for line in missed:
        print(f"miss: {line}")
    for line in short:
        print(f"short: {line}")
    return 1 if missed or short else 0


if __name__ == "__main__":
    run_main(main)
