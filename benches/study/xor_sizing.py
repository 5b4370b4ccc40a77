#!/usr/bin/env python3
"""Device sizes of hushqa_hs__srxor2_1 and srxnor2_1 for balanced edges and matched inputs (schematic)."""

from __future__ import annotations

import argparse
import itertools
import sys
import time
from dataclasses import dataclass, fields, replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from studylib import (  # noqa: E402
    CORNERS,
    ROOT,
    Corner,
    Device,
    Job,
    StudyError,
    deck_header,
    format_table,
    ramp_source,
    run_jobs,
    run_main,
    worker_count,
)

COMMAND = "python3 benches/study/xor_sizing.py"
WORK = ROOT / "build" / "study" / "xor_sizing"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
LOADS = 4
WORKERS_MAX = 3

RATIO_LIMITS = (0.8, 1.25)
SKEW_LIMIT_PCT = 10.0
RETAIN1_MIN = 0.9
RETAIN0_MAX = 0.1

# (time in ns, A, B): every edge comes 10 ns after the one before, and each of the eight arcs is taken once
STEPS = [(0, 0, 0), (1, 1, 0), (11, 0, 0), (21, 0, 1), (31, 1, 1), (41, 0, 1), (51, 0, 0), (61, 1, 0),
         (71, 1, 1), (81, 1, 0)]
STOP_NS = 91.0
RETAIN_AT_NS = 2.0
RETAIN_READ_NS = 12.03125


@dataclass(frozen=True)
class Sizing:
    inv_n: Device
    inv_p: Device
    stack_n: Device
    stack_p: Device
    head_p: Device
    head_n: Device
    foot_n: Device
    foot_p: Device

    @property
    def label(self) -> str:
        parts = []
        for field in fields(self):
            device = getattr(self, field.name)
            tag = "h" if device.model == PFET_HVT else ""
            if abs(device.length - 0.15) > 1e-9:
                tag += f"l{round(device.length * 100)}"
            parts.append(f"{field.name.replace('_', '')}{device.fingers}x{round(device.width * 100)}{tag}")
        return "_".join(parts)


# the retention network of srinv_1
RETENTION = dict(
    head_p=Device(PFET, 2, 1.13),
    head_n=Device(NFET, 1, 0.42),
    foot_n=Device(NFET, 1, 0.42),
    foot_p=Device(PFET_HVT, 1, 1.09, 0.25),
)

CHOSEN = Sizing(inv_n=Device(NFET, 1, 0.42), inv_p=Device(PFET, 1, 0.64), stack_n=Device(NFET, 1, 0.42),
                stack_p=Device(PFET, 1, 1.22), **RETENTION)


def stacks(kind: str) -> tuple[list[tuple[str, str]], list[tuple[str, str]]]:
    """Series pairs (near Y, near the rail) of the pull-up and the pull-down, as drawn."""
    if kind == "xor":
        return [("BN", "A"), ("AN", "B")], [("A", "B"), ("BN", "AN")]
    if kind == "xnor":
        return [("BN", "AN"), ("A", "B")], [("AN", "B"), ("BN", "A")]
    raise StudyError(f"no cell kind {kind!r}")


def cell_lines(sizing: Sizing, kind: str) -> list[str]:
    pull_up, pull_down = stacks(kind)
    lines = [
        f".subckt sr{kind}2_1 A B SLP SLPB Y VPWR VGND VPB VNB",
        *sizing.inv_p.lines("ia_p", "AN", "A", "VVPWR", "VPB"),
        *sizing.inv_n.lines("ia_n", "AN", "A", "VVGND", "VNB"),
        *sizing.inv_p.lines("ib_p", "BN", "B", "VVPWR", "VPB"),
        *sizing.inv_n.lines("ib_n", "BN", "B", "VVGND", "VNB"),
    ]
    for index, (near, far) in enumerate(pull_up):
        lines += sizing.stack_p.lines(f"up{index}y", "Y", near, f"UP{index + 1}", "VPB")
        lines += sizing.stack_p.lines(f"up{index}r", f"UP{index + 1}", far, "VVPWR", "VPB")
    for index, (near, far) in enumerate(pull_down):
        lines += sizing.stack_n.lines(f"dn{index}y", "Y", near, f"DN{index + 1}", "VNB")
        lines += sizing.stack_n.lines(f"dn{index}r", f"DN{index + 1}", far, "VVGND", "VNB")
    lines += [
        *sizing.head_p.lines("head_p", "VVPWR", "SLP", "VPWR", "VPB"),
        *sizing.head_n.lines("head_n", "VPWR", "SLPB", "VVPWR", "VNB"),
        *sizing.foot_n.lines("foot_n", "VVGND", "SLPB", "VGND", "VNB"),
        *sizing.foot_p.lines("foot_p", "VGND", "SLP", "VVGND", "VPB"),
        ".ends",
    ]
    return lines


def value(kind: str, a: int, b: int) -> int:
    return (a ^ b) if kind == "xor" else 1 - (a ^ b)


def arcs(kind: str) -> list[dict]:
    """Each input edge of STEPS with the pin, side level, edge and the output edge it makes."""
    found = []
    for (_, a0, b0), (time_ns, a1, b1) in zip(STEPS, STEPS[1:]):
        pin, side = ("A", b1) if a0 != a1 else ("B", a1)
        rising = (a1 if pin == "A" else b1) == 1
        out_rising = value(kind, a1, b1) == 1
        arc = {"pin": pin, "side": side, "in_rise": rising, "out_rise": out_rising, "at": time_ns}
        if all(arc_name(arc) != arc_name(other) for other in found):
            found.append(arc)
    return found


def arc_name(arc: dict) -> str:
    return f"{arc['pin'].lower()}_{'r' if arc['in_rise'] else 'f'}_side{arc['side']}"


def deck(sizing: Sizing, kind: str, corner: Corner) -> tuple[str, list[str]]:
    vdd = corner.vdd
    half = vdd / 2
    cell = f"sr{kind}2_1"
    lines = [f"{cell} edges and retention, {sizing.label}, {corner.name} (written by {COMMAND})",
             *deck_header(corner), "", *cell_lines(sizing, kind), "",
             f"Vpwr vpwr 0 {vdd:g}", "Vlslp lslp 0 0", f"Vlslpb lslpb 0 {vdd:g}", "Vslp_on slp_on 0 0",
             f"Vslpb_on slpb_on 0 {vdd:g}",
             ramp_source("a", "a", [(t, vdd * a) for t, a, _ in STEPS]),
             ramp_source("b", "b", [(t, vdd * b) for t, _, b in STEPS]),
             ramp_source("slp_rise", "slp_rise", [(0, 0), (RETAIN_AT_NS, vdd)]),
             ramp_source("slpb_fall", "slpb_fall", [(0, vdd), (RETAIN_AT_NS, 0)]),
             f"Vhigh high 0 {vdd:g}", "Vlow low 0 0"]

    def dut(name, a, b, slp, slpb):
        lines.append(f"X{name} {a} {b} {slp} {slpb} y_{name} vpwr 0 vpwr 0 {cell}")
        for index in range(1, LOADS + 1):
            lines.append(f"X{name}_l{index} y_{name} low lslp lslpb nc_{name}_{index} vpwr 0 vpwr 0 {cell}")

    dut("edge", "a", "b", "slp_on", "slpb_on")
    # retain 1 and retain 0, from each input vector that gives the matching output
    retains = []
    for a, b in itertools.product((0, 1), repeat=2):
        mode = "ret1" if value(kind, a, b) else "ret0"
        name = f"{mode}_{a}{b}"
        slp, slpb = ("slp_on", "slpb_fall") if mode == "ret1" else ("slp_rise", "slpb_on")
        dut(name, "high" if a else "low", "high" if b else "low", slp, slpb)
        retains.append(name)

    measures = []
    for arc in arcs(kind):
        pin = arc["pin"].lower()
        start = arc["at"] - 0.5
        measures.append((arc_name(arc), f"trig v({pin}) val={half:g} td={start:g}n {'rise' if arc['in_rise'] else 'fall'}=1 "
                         f"targ v(y_edge) val={half:g} td={start:g}n {'rise' if arc['out_rise'] else 'fall'}=1"))
    for name in retains:
        measures.append((name, f"find v(y_{name}) at={RETAIN_READ_NS:g}n"))
    lines += ["", ".control", "set num_threads=1", f"tran 10p {STOP_NS:g}n 0 50p"]
    for name, expression in measures:
        lines += [f"meas tran {name} {expression}", f"echo reading {name} $&{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in measures]


def figures(readings: dict[str, float], kind: str, vdd: float) -> dict[str, float]:
    """tpLH/tpHL of each arc (pin and side level), the input skew and the retention levels."""
    delays = {}
    for arc in arcs(kind):
        delay = readings[arc_name(arc)]
        if not delay > 0:
            raise StudyError(f"{arc_name(arc)} is not positive: {delay}")
        delays[(arc["pin"], arc["side"], arc["out_rise"])] = delay
    ratios = [delays[(pin, side, True)] / delays[(pin, side, False)] for pin in "AB" for side in (0, 1)]
    spreads = [abs(delays[("A", side, rise)] - delays[("B", side, rise)])
               / min(delays[("A", side, rise)], delays[("B", side, rise)])
               for side in (0, 1) for rise in (True, False)]
    ones = [readings[name] / vdd for name in readings if name.startswith("ret1")]
    zeros = [readings[name] / vdd for name in readings if name.startswith("ret0")]
    return {
        "ratio_min": min(ratios), "ratio_max": max(ratios), "skew_pct": 100 * max(spreads),
        "tp_max_ps": 1e12 * max(delays.values()), "tp_min_ps": 1e12 * min(delays.values()),
        "retain1": min(ones), "retain0": max(zeros),
    }


def misses(values: dict[str, dict[str, float]]) -> list[str]:
    found = []
    tt = values["tt"]
    if tt["ratio_min"] < RATIO_LIMITS[0] or tt["ratio_max"] > RATIO_LIMITS[1]:
        found.append("ratio")
    if tt["skew_pct"] > SKEW_LIMIT_PCT:
        found.append("skew")
    for key, corner in values.items():
        if corner["retain1"] < RETAIN1_MIN or corner["retain0"] > RETAIN0_MAX:
            found.append(f"retention {key}")
    return sorted(set(found))


def candidates() -> list[Sizing]:
    found = []
    for inv_p, stack_n, stack_p, heads in itertools.product((0.42, 0.64, 0.84), (0.42, 0.54), (0.64, 0.84, 1.00, 1.22),
                                                             (2, 3)):
        found.append(replace(CHOSEN, inv_p=Device(PFET, 1, inv_p), stack_n=Device(NFET, 1, stack_n),
                             stack_p=Device(PFET, 1, stack_p), head_p=Device(PFET, heads, 1.13)))
    return found


def evaluate(sizings: list[Sizing], kind: str, keys: list[str], workers: int) -> list[dict[str, dict[str, float]]]:
    plan = [(sizing, key) for sizing in sizings for key in keys]
    jobs = []
    for sizing, key in plan:
        text, names = deck(sizing, kind, CORNERS[key])
        jobs.append(Job(WORK / f"{kind}_{sizing.label}_{key}", text, names))
    results, failures = run_jobs(jobs, workers)
    if failures:
        raise StudyError("; ".join(failures))
    found: list[dict[str, dict[str, float]]] = [{} for _ in sizings]
    for index, ((sizing, key), readings) in enumerate(zip(plan, results)):
        found[index // len(keys)][key] = figures(readings, kind, CORNERS[key].vdd)
    return found


def width_text(device: Device) -> str:
    return f"{device.width:.2f}"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, help=f"ngspice processes at once (at most {WORKERS_MAX})")
    parser.add_argument("--kind", choices=("xor", "xnor"), default="xor")
    parser.add_argument("--chosen", action="store_true", help="run only the chosen sizing, at both corners")
    arguments = parser.parse_args()
    workers = min(worker_count(arguments.workers), WORKERS_MAX)
    start = time.monotonic()

    sizings = [CHOSEN] if arguments.chosen else candidates()
    keys = list(CORNERS) if arguments.chosen else ["tt"]
    results = evaluate(sizings, arguments.kind, keys, workers)
    rows = []
    for sizing, values in zip(sizings, results):
        for key, corner in values.items():
            rows.append([str(sizing.head_p.fingers), width_text(sizing.inv_p), width_text(sizing.stack_n), width_text(sizing.stack_p),
                         CORNERS[key].name, f"{corner['ratio_min']:.3f}", f"{corner['ratio_max']:.3f}",
                         f"{corner['skew_pct']:.1f}", f"{corner['tp_min_ps']:.1f}", f"{corner['tp_max_ps']:.1f}",
                         f"{corner['retain1']:.3f}", f"{corner['retain0']:.3f}"])
    print(f"sr{arguments.kind}2_1, schematic, inverter nfet 0.42 um, four own A inputs as load")
    print(format_table(["head p", "inv p", "stack n", "stack p", "corner", "ratio min", "ratio max", "skew %", "tp min ps",
                        "tp max ps", "retain1", "retain0"], rows))
    print(f"{len(sizings) * len(keys)} ngspice runs in {time.monotonic() - start:.0f} s")
    if arguments.chosen:
        missed = misses(results[0]) if len(results[0]) == len(CORNERS) else ["corners"]
        if missed:
            print(f"the chosen sizing misses: {', '.join(missed)}")
            return 2
    return 0


if __name__ == "__main__":
    run_main(main)
