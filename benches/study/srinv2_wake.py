#!/usr/bin/env python3
"""Rising slew of the extracted srinv_2 as it wakes from deep sleep with A low, after three ways of holding Y."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from studylib import CORNERS, ROOT, Job, StudyError, deck_header, format_table, run_job, run_main  # noqa: E402

COMMAND = "python3 benches/study/srinv2_wake.py"
WORK = ROOT / "build" / "study" / "srinv2_wake"
EXTRACTED = ROOT / "build" / "extracted" / "hushqa_hs__srinv_2.spice"

# the arcs entry that sign-off reads: 288.1 ps from 20 % to 80 %, so a 480.2 ps ramp, and no load
RAMP_NS = 0.28810 / 0.6
LOW, HIGH = 0.2, 0.8
STOP_NS = 16.0


@dataclass(frozen=True)
class Hold:
    name: str
    about: str
    sleep_ns: float | None  # deep sleep entered at this time, or None for deep sleep at the operating point
    siemens: float
    pull_ns: tuple[float, float, float, float]  # the hold's conductance rises, is full, falls and is off
    wake_ns: float


# The characteriser's hold of an enabling edge (the disabling edge at 0.1 ns, 10 ns of settling, the hold from a
# tenth of it until 0.2 ns before the edge), the same from a settled deep sleep, and sign-off's hold as its arcs
# deck sets it.
HOLDS = [
    Hold("entered", "deep sleep from 0.1 ns, Y held through 1 mS until 0.2 ns before the wake", 0.1, 1e-3,
         (1.1833, 1.1933, 9.9733, 9.9833), 10.1833),
    Hold("settled", "deep sleep at the operating point, held as above", None, 1e-3,
         (1.1833, 1.1933, 9.9733, 9.9833), 10.1833),
    Hold("signoff", "deep sleep at the operating point, Y held through 0.154 mS until 0.28 ns before the wake",
         None, 1.53846154e-4, (0.4312, 0.4624, 1.9288, 1.96), 2.2400833),
]


def lines(hold: Hold, vdd: float) -> list[str]:
    wake = f"{hold.wake_ns:.8g}n {vdd:g} {hold.wake_ns + RAMP_NS:.8g}n 0"
    wake_b = f"{hold.wake_ns:.8g}n 0 {hold.wake_ns + RAMP_NS:.8g}n {vdd:g}"
    if hold.sleep_ns is None:
        slp, slpb = f"pwl(0 {vdd:g} {wake})", f"pwl(0 0 {wake_b})"
    else:
        enter = hold.sleep_ns + 0.0833
        slp = f"pwl(0 0 {hold.sleep_ns:g}n 0 {enter:g}n {vdd:g} {wake})"
        slpb = f"pwl(0 {vdd:g} {hold.sleep_ns:g}n {vdd:g} {enter:g}n 0 {wake_b})"
    rise, full, fall, off = hold.pull_ns
    pull = f"pwl(0 0 {rise:g}n 0 {full:g}n {hold.siemens:g} {fall:g}n {hold.siemens:g} {off:g}n 0)"
    name = hold.name
    return [
        f"vslp_{name} slp_{name} 0 {slp}",
        f"vslpb_{name} slpb_{name} 0 {slpb}",
        f"x{name} 0 slp_{name} slpb_{name} 0 0 vpwr vpwr y_{name} hushqa_hs__srinv_2",
        f"vpull_{name} pull_{name} 0 {pull}",
        f"b{name} y_{name} 0 i=v(pull_{name})*v(y_{name})",
    ]


def deck() -> str:
    corner = CORNERS["ss"]
    vdd = corner.vdd
    if not EXTRACTED.is_file():
        raise StudyError(f"{EXTRACTED} is missing: run `make extract` first")
    body = [f"srinv_2 waking from deep sleep, {corner.name} (written by {COMMAND})", *deck_header(corner),
            f".include {EXTRACTED}", f"vpwr vpwr 0 {vdd:g}"]
    for hold in HOLDS:
        body += lines(hold, vdd)
    control = [".control", "set num_threads=1", f"tran 1p {STOP_NS:g}n 0 5p"]
    for hold in HOLDS:
        y, wake = f"v(y_{hold.name})", f"{hold.wake_ns:.8g}n"
        control += [
            f"meas tran {hold.name}_low when {y}={LOW * vdd:g} rise=1 from={wake}",
            f"meas tran {hold.name}_high when {y}={HIGH * vdd:g} rise=1 from={wake}",
            f"meas tran {hold.name}_vvpwr find v(x{hold.name}.vvpwr) at={wake}",
            f"meas tran {hold.name}_y find {y} at={wake}",
        ]
        control += [f"echo reading {hold.name}_{what} $&{hold.name}_{what}"
                    for what in ("low", "high", "vvpwr", "y")]
    return "\n".join(body + control + [".endc", ".end"]) + "\n"


def names() -> list[str]:
    return [f"{hold.name}_{what}" for hold in HOLDS for what in ("low", "high", "vvpwr", "y")]


def slews(readings: dict[str, float]) -> dict[str, dict[str, float]]:
    found = {}
    for hold in HOLDS:
        slew = readings[f"{hold.name}_high"] - readings[f"{hold.name}_low"]
        if slew <= 0:
            raise StudyError(f"{hold.name}: slew {slew:.3g} s is not positive")
        found[hold.name] = {"slew_ps": slew * 1e12, "vvpwr": readings[f"{hold.name}_vvpwr"],
                            "y": readings[f"{hold.name}_y"]}
    return found


def main() -> int:
    argparse.ArgumentParser(description=__doc__).parse_args()
    readings = run_job(Job(WORK, deck(), names()))
    found = slews(readings)
    rows = [[hold.name, hold.about, f"{found[hold.name]['vvpwr']:.3f}", f"{found[hold.name]['y']:.3f}",
             f"{found[hold.name]['slew_ps']:.1f}"] for hold in HOLDS]
    print(format_table(["hold", "before the wake", "VVPWR V", "Y V", "slew ps"], rows))
    return 0


if __name__ == "__main__":
    run_main(main)
