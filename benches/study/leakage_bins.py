#!/usr/bin/env python3
"""Off-state leakage and on-current of every device that the primitives draw, against finger width."""

from __future__ import annotations

import argparse
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from studylib import (  # noqa: E402
    CORNERS,
    MODEL_WIDTH_MIN,
    ROOT,
    Corner,
    Device,
    StudyError,
    deck_header,
    format_table,
    parse_readings,
    run_main,
    worker_count,
)

COMMAND = "python3 benches/study/leakage_bins.py"
WORK = ROOT / "build" / "study" / "leakage_bins"
TIMEOUT_S = 300

# The first gmin gives the figures. The second is run in the same session to show that gmin adds nothing
# to them, and ngspice's default is kept beside them because it hides every leakage under about 2 pA.
GMINS = (1e-18, 1e-15, 1e-12)
GMIN_AGREEMENT = 0.02
FLOOR_PA = 0.1

# Sleep pfets may use a longer hvt device, so it is studied at four lengths.
HVT_LENGTHS = (0.15, 0.25, 0.35, 0.50)

# The devices of the primitives with their polarity, lengths and widest finger in the row. A threshold
# implant must stay 0.19 um (half its spacing) clear of the rail's centre line, which holds the lvt nfet
# to 0.68 um and the lvt and hvt pfets to 1.09 um, short of the row's 0.81 and 1.22 um.
DEVICES = {
    "nfet_01v8": ("n", (0.15,), 0.81),
    "nfet_01v8_lvt": ("n", (0.15,), 0.68),
    "pfet_01v8": ("p", (0.15,), 1.22),
    "pfet_01v8_lvt": ("p", (0.35,), 1.09),
    "pfet_01v8_hvt": ("p", HVT_LENGTHS, 1.09),
}

KEY_WIDTHS = (0.42, 0.54, 0.55, 0.64, 0.68, 0.74, 0.86, 0.99, 1.00, 1.12, 1.13, 1.22)
BEST_COUNT = 3


@dataclass(frozen=True)
class Study:
    name: str
    polarity: str
    length: float
    widest: float

    @property
    def model(self) -> str:
        return f"sky130_fd_pr__{self.name}"

    @property
    def label(self) -> str:
        return f"{self.name} L {self.length:.2f}"

    @property
    def folder(self) -> str:
        return f"{self.name}_l{round(self.length * 100):03d}"

    def widths(self) -> list[float]:
        steps = round((self.widest - MODEL_WIDTH_MIN) * 100)
        return [round(MODEL_WIDTH_MIN + index / 100, 2) for index in range(steps + 1)]


def studies() -> list[Study]:
    return [
        Study(name, polarity, length, widest)
        for name, (polarity, lengths, widest) in DEVICES.items()
        for length in lengths
    ]


def tag(width: float) -> str:
    return f"{round(width * 100):03d}"


def gmin_tag(gmin: float) -> str:
    return f"g{-round(math.log10(gmin))}"


def reading_names(widths: list[float]) -> list[str]:
    return [
        f"{gmin_tag(gmin)}_{state}_{tag(width)}"
        for gmin in GMINS
        for width in widths
        for state in ("off", "on", "body")
    ]


# deck

def deck(study: Study, corner: Corner, widths: list[float]) -> str:
    """Every width is an instance of its own, so each one picks its model bin when the deck is read."""
    lines = [
        f"leakage and drive of {study.label}, {corner.name} (written by {COMMAND})",
        *deck_header(corner),
        "",
        f"Vdd vdd 0 {corner.vdd:g}",
    ]
    for width in widths:
        device = Device(study.model, 1, width, study.length)
        off, on = f"off_{tag(width)}", f"on_{tag(width)}"
        if study.polarity == "n":
            lines += device.lines(off, f"d_{off}", "0", "0", f"b_{off}")
            lines += device.lines(on, f"d_{on}", "vdd", "0", "0")
            drain, source = "vdd", "0"
        else:
            lines += device.lines(off, f"d_{off}", "vdd", "vdd", f"b_{off}")
            lines += device.lines(on, f"d_{on}", "0", "vdd", "vdd")
            drain, source = "0", "vdd"
        lines += [f"V{off} d_{off} {drain} 0", f"V{on} d_{on} {drain} 0", f"Vbody_{tag(width)} b_{off} {source} 0"]

    lines += ["", ".control", "set num_threads=1"]
    for gmin in GMINS:
        lines += [f"option gmin={gmin:g}", "op"]
        for width in widths:
            for state in ("off", "on", "body"):
                lines.append(f"echo reading {gmin_tag(gmin)}_{state}_{tag(width)} $&i(v{state}_{tag(width)})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

FATAL = re.compile(r"Fatal error: detected during \S+ parameter checking for\s+model (\S+) of device instance (\S+)")
FATAL_PARAMETER = re.compile(r"^Fatal: (.+)$", re.MULTILINE)
INSTANCE = re.compile(r"^m\.x(?:off|on)_(\d{3})_0\.")


def fatal_width(log: str) -> tuple[float, str] | None:
    """The width whose model parameters ngspice refused, with the bin and the parameters, if any."""
    match = FATAL.search(log)
    if not match:
        if "Fatal" in log:
            raise StudyError("ngspice reports a fatal error that names no device")
        return None
    instance = INSTANCE.match(match.group(2))
    if not instance:
        raise StudyError(f"fatal model error on an instance the study did not write: {match.group(2)}")
    model_bin = match.group(1).split(":")[-1]
    block = log[log.rfind("Checking parameters", 0, match.start()):match.start()]
    parameters = "; ".join(text.rstrip(".") for text in FATAL_PARAMETER.findall(block)) or "no parameter named"
    return int(instance.group(1)) / 100, f"{model_bin}: {parameters}"


def run_ngspice(folder: Path, text: str) -> tuple[str, int]:
    folder.mkdir(parents=True, exist_ok=True)
    # The model check stays on. ng_nomodcheck, which the other studies set, hides the fatal parameter
    # errors that some bins have, and those widths would then give figures of no meaning.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise StudyError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{folder}: ngspice ran longer than {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "deck.out").write_text(log)
    return log, result.returncode


@dataclass
class Session:
    readings: dict[str, float] = field(default_factory=dict)
    invalid: dict[float, str] = field(default_factory=dict)
    runs: int = 0


def run_session(study: Study, key: str, folder: Path) -> Session:
    """One ngspice session; a width whose model ngspice refuses is set aside and the session run again."""
    session = Session()
    while True:
        widths = [width for width in study.widths() if width not in session.invalid]
        if not widths:
            raise StudyError(f"{study.label} {key}: no width has a valid model")
        log, code = run_ngspice(folder, deck(study, CORNERS[key], widths))
        session.runs += 1
        refused = fatal_width(log)
        if refused is None:
            if code != 0:
                raise StudyError(f"{folder}: ngspice exit code {code}")
            break
        width, reason = refused
        if width in session.invalid or width not in widths:
            raise StudyError(f"{study.label} {key}: fatal model error at W {width:.2f}, which is not in the deck")
        session.invalid[width] = reason
    try:
        session.readings = parse_readings(log, reading_names(widths))
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None
    return session


def run_sessions(cases: list[tuple[Study, str]], workers: int) -> tuple[list[Session | None], list[str]]:
    sessions: list[Session | None] = [None] * len(cases)
    failures: list[str] = []

    def one(index: int) -> None:
        study, key = cases[index]
        try:
            sessions[index] = run_session(study, key, WORK / f"{study.folder}_{key}")
        except StudyError as error:
            failures.append(str(error))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, range(len(cases))))
    runs = sum(session.runs for session in sessions if session)
    print(f"{runs} ngspice runs in {len(cases)} sessions on {workers} workers in {time.monotonic() - start:.1f} s",
          file=sys.stderr)
    return sessions, failures


# figures

@dataclass(frozen=True)
class Figure:
    off_pa: float
    on_ua: float
    body_pa: float = 0.0

    @property
    def at_floor(self) -> bool:
        return self.off_pa < FLOOR_PA

    @property
    def ratio(self) -> float:
        """Leakage per unit of drive in pA/uA; a leakage at the floor counts as the floor."""
        return max(self.off_pa, FLOOR_PA) / self.on_ua


def drain_magnitude(branch: float, polarity: str) -> float:
    """The drain current in its expected sense, from the branch current of the drain's own source.

    That current leaves an nfet's drain source and enters a pfet's, so a current of the wrong sense comes
    out negative."""
    return -branch if polarity == "n" else branch


def figures(readings: dict[str, float], study: Study, gmin: float, widths: list[float]) -> dict[float, Figure]:
    result = {}
    for width in widths:
        names = [f"{gmin_tag(gmin)}_{state}_{tag(width)}" for state in ("off", "on", "body")]
        missing = [name for name in names if name not in readings]
        if missing:
            raise StudyError(f"{study.label}: missing readings {', '.join(missing)}")
        off = drain_magnitude(readings[names[0]], study.polarity) * 1e12
        on = drain_magnitude(readings[names[1]], study.polarity) * 1e6
        # the drain junction's current runs on to the body, so the body's source reads it with the other sign
        body = -drain_magnitude(readings[names[2]], study.polarity) * 1e12
        if off < -FLOOR_PA:
            raise StudyError(f"{study.label} W {width:.2f}: off current of {off:.3g} pA flows the wrong way")
        if on <= 0:
            raise StudyError(f"{study.label} W {width:.2f}: on current of {on:.3g} uA is not positive")
        result[width] = Figure(off, on, body)
    return result


def gmin_change(low: Figure, high: Figure) -> float:
    """Relative change of the drive between two gmins, or of the leakage when it is larger and not at the floor."""
    change = abs(high.on_ua - low.on_ua) / low.on_ua
    if low.at_floor and high.at_floor:
        return change
    return max(change, abs(high.off_pa - low.off_pa) / max(low.off_pa, FLOOR_PA))


def best_widths(figures: dict[float, Figure], count: int = BEST_COUNT) -> list[float]:
    """Widths with the least leakage per unit of drive, narrower first among equals."""
    if not figures:
        raise StudyError("no figures to rank")
    return sorted(figures, key=lambda width: (figures[width].ratio, width))[:count]


def worst_width(figures: dict[float, Figure]) -> float:
    if not figures:
        raise StudyError("no figures to rank")
    return min(figures, key=lambda width: (-figures[width].ratio, width))


# tables

def leakage_text(figure: Figure, width: float = 1.0) -> str:
    """Leakage, or per um of width; a figure at the floor is given as its bound."""
    if figure.at_floor:
        return f"< {FLOOR_PA / width:.3g}"
    return f"{figure.off_pa / width:.3g}"


def ratio_text(figure: Figure) -> str:
    text = f"{figure.ratio:.3g}"
    return f"< {text}" if figure.at_floor else text


def width_table(results: dict[str, dict[float, Figure]], invalid: dict[str, dict[float, str]],
                widths: list[float]) -> str:
    headers = ["W um"]
    for key in CORNERS:
        headers += [f"{key} off pA", f"{key} pA/um", f"{key} on uA", f"{key} uA/um", f"{key} pA/uA"]
    rows = []
    for width in widths:
        row = [f"{width:.2f}"]
        for key in CORNERS:
            if width in invalid[key]:
                row += ["no model", "", "", "", ""]
                continue
            figure = results[key][width]
            row += [
                leakage_text(figure),
                leakage_text(figure, width),
                f"{figure.on_ua:.1f}",
                f"{figure.on_ua / width:.1f}",
                ratio_text(figure),
            ]
        rows.append(row)
    return format_table(headers, rows)


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, help="ngspice processes at once (at most 6)")
    parser.add_argument("--full", action="store_true", help="print every width, not only the key widths")
    arguments = parser.parse_args()

    cases = [(study, key) for study in studies() for key in CORNERS]
    sessions, failures = run_sessions(cases, worker_count(arguments.workers))
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    results: dict[Study, dict[float, dict[str, dict[float, Figure]]]] = {}
    invalid: dict[Study, dict[str, dict[float, str]]] = {}
    for (study, key), session in zip(cases, sessions):
        widths = [width for width in study.widths() if width not in session.invalid]
        invalid.setdefault(study, {})[key] = session.invalid
        for gmin in GMINS:
            results.setdefault(study, {}).setdefault(gmin, {})[key] = figures(session.readings, study, gmin, widths)

    print(f"Off-state drain leakage and on-current of one finger at gmin {GMINS[0]:g}. Leakage under "
          f"{FLOOR_PA:g} pA is at the numerical floor.")
    for study in studies():
        widths = study.widths()
        if not arguments.full:
            widths = [width for width in widths if width in KEY_WIDTHS or width == study.widest]
        print()
        print(f"{study.label} um, widths {study.widths()[0]:.2f} to {study.widest:.2f} um")
        print(width_table(results[study][GMINS[0]], invalid[study], widths))

    print()
    print(f"Leakage in pA at three gmin values, at the least and widest finger, and the share of it that flows "
          f"to the body at gmin {GMINS[0]:g}. Every leakage of at least {FLOOR_PA:g} pA and every on-current must "
          f"agree within {GMIN_AGREEMENT:.0%} between gmin {GMINS[0]:g} and {GMINS[1]:g}.")
    headers = ["device", "W um"]
    for key in CORNERS:
        headers += [f"{key} {gmin:g}" for gmin in GMINS] + [f"{key} body"]
    rows = []
    moved = []
    largest = (0.0, "")
    for study in studies():
        for width in (study.widths()[0], study.widest):
            row = [study.label, f"{width:.2f}"]
            for key in CORNERS:
                if width in invalid[study][key]:
                    row += ["no model"] * len(GMINS) + [""]
                    continue
                row += [f"{results[study][gmin][key][width].off_pa:.4g}" for gmin in GMINS]
                figure = results[study][GMINS[0]][key][width]
                row.append("floor" if figure.at_floor else f"{figure.body_pa / figure.off_pa:.0%}")
            rows.append(row)
        for key in CORNERS:
            low, high = results[study][GMINS[0]][key], results[study][GMINS[1]][key]
            for width in low:
                change = gmin_change(low[width], high[width])
                place = f"{study.label} W {width:.2f} {key}"
                if change > largest[0]:
                    largest = (change, place)
                if change > GMIN_AGREEMENT:
                    moved.append(f"{place}: {change:.2%}")
    print(format_table(headers, rows))
    print(f"largest change between gmin {GMINS[0]:g} and {GMINS[1]:g}: {largest[0]:.2%} ({largest[1]})")

    print()
    print(f"Least leakage per unit of drive in pA/uA, with a leakage at the floor counted as {FLOOR_PA:g} pA.")
    headers = ["device"]
    for key in CORNERS:
        headers += [f"{key} best W um", f"{key} pA/uA", f"{key} worst W um", f"{key} pA/uA"]
    rows = []
    for study in studies():
        row = [study.label]
        for key in CORNERS:
            here = results[study][GMINS[0]][key]
            best = best_widths(here)
            worst = worst_width(here)
            row += [
                " ".join(f"{width:.2f}" for width in best),
                " ".join(ratio_text(here[width]) for width in best),
                f"{worst:.2f}",
                ratio_text(here[worst]),
            ]
        rows.append(row)
    print(format_table(headers, rows))

    refused = [
        f"{study.label} W {width:.2f} {key}: {reason}"
        for study in studies()
        for key in CORNERS
        for width, reason in sorted(invalid[study][key].items())
    ]
    if refused:
        print()
        print(f"ngspice refuses the model parameters of {len(refused)} widths, which have no figures:")
        for line in refused:
            print(f"  {line}")
    if moved:
        print()
        print(f"gmin {GMINS[1]:g} moves {len(moved)} figures by more than {GMIN_AGREEMENT:.0%}:")
        for line in moved:
            print(f"  {line}")
    return 2 if refused or moved else 0


if __name__ == "__main__":
    run_main(main)
