#!/usr/bin/env python3
"""Enabling delay of an extracted cell after deep sleeps of several lengths, as the characteriser and sign-off see it."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from studylib import CORNERS, ROOT, Job, StudyError, deck_header, format_table, run_job, run_main  # noqa: E402

COMMAND = "python3 benches/study/enable_history.py"
WORK = ROOT / "build" / "study" / "enable_history"
SLEEPS_NS = (3.2, 10, 20, 40, 80)
ENTRY_NS = 2.0


def deck(cell: str, netlist: Path, ramp_ns: float, sleeps_ns, vdd: float, corner) -> str:
    # A and B low; Y is pulled low through 1 kohm in deep sleep and let go 0.1 ns before SLP starts to fall, as
    # the characteriser does, so that Y starts at the other rail.
    entry = ENTRY_NS
    lines = [
        f"{cell} enabling delay after deep sleeps of several lengths (written by {COMMAND})",
        *deck_header(corner),
        f".include {netlist}",
        f".param tsleep={sleeps_ns[0]}n",
        f"Vpwr vpwr 0 {vdd:g}",
        "Va a 0 0",
        "Vb b 0 0",
        f"Vslp slp 0 pwl(0 0 {entry}n 0 {entry + 0.05}n {vdd:g} '{entry + 0.05}n+tsleep' {vdd:g} "
        f"'{entry + 0.05}n+tsleep+{ramp_ns}n' 0)",
        f"Vslpb slpb 0 pwl(0 {vdd:g} {entry}n {vdd:g} {entry + 0.05}n 0 '{entry + 0.05}n+tsleep' 0 "
        f"'{entry + 0.05}n+tsleep+{ramp_ns}n' {vdd:g})",
        f"Vpull pull 0 pwl(0 0 {entry + 0.2}n 0 {entry + 0.25}n 1 '{entry - 0.1}n+tsleep' 1 '{entry - 0.05}n+tsleep' 0)",
        "Gpull y 0 cur='v(pull) * v(y) * 1m'",
        f"Xdut a b slp slpb 0 0 vpwr vpwr y {cell}",
        ".control",
        "set num_threads=1",
    ]
    half = vdd / 2
    for index, sleep in enumerate(sleeps_ns):
        lines += [f"alterparam tsleep={sleep}n", "reset", f"tran 5p {entry + sleep + ramp_ns + 5:g}n 0 20p",
                  f"meas tran d{index} trig v(slp) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
                  f"echo reading d{index} $&d{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="hushqa_hs__srxnor2_1")
    parser.add_argument("--slew-ps", type=float, default=1500.0, help="20 to 80 %% slew of SLP and SLPB")
    arguments = parser.parse_args()
    netlist = ROOT / "build" / "extracted" / f"{arguments.cell}.spice"
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing; run make extract")
    corner = CORNERS["tt"]
    ramp_ns = arguments.slew_ps / 0.6 / 1000
    names = [f"d{index}" for index in range(len(SLEEPS_NS))]
    readings = run_job(Job(WORK / arguments.cell, deck(arguments.cell, netlist, ramp_ns, SLEEPS_NS, corner.vdd, corner),
                           names))
    rows = [[f"{sleep:g}", f"{readings[name] * 1e12:.1f}"] for sleep, name in zip(SLEEPS_NS, names)]
    print(f"{arguments.cell} at {corner.name}, A and B low, SLP and SLPB slew {arguments.slew_ps:g} ps, no load")
    print(format_table(["deep sleep ns", "SLP to Y rise ps"], rows))
    return 0


if __name__ == "__main__":
    run_main(main)
