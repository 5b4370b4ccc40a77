"""Devices, decks, ngspice runs and readings shared by the schematic studies."""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MAX_WORKERS = 6

# 50 ps from 10 % to 90 % of a linear ramp
RAMP_10_90_PS = 50.0
RAMP_PS = RAMP_10_90_PS / 0.8

NFET_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PFET_MODELS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt")
FINGER_LIMITS = {"n": (0.42, 0.81), "p": (0.42, 1.22)}

# The combined models have no bin below 0.42 um at these lengths, so a 0.36 um
# nfet finger is legal in layout but cannot be simulated.
MODEL_WIDTH_MIN = 0.42

# junction geometry for the schematic, 0.29 um of diffusion on each side of a finger
DIFFUSION_UM = 0.29


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt_025C_1v80", "tt", 1.8, 25.0),
    "ss": Corner("ss_100C_1v60", "ss", 1.6, 100.0),
}


@dataclass(frozen=True)
class Device:
    model: str
    fingers: int
    width: float
    length: float = 0.15

    @property
    def kind(self) -> str:
        if self.model in NFET_MODELS:
            return "n"
        if self.model in PFET_MODELS:
            return "p"
        raise StudyError(f"unknown device model {self.model}")

    @property
    def pitch(self) -> float:
        # cell width of one finger, 0.45 um at L = 0.15 and 0.65 um at L = 0.35
        return 0.30 + self.length

    @property
    def cost(self) -> float:
        return self.fingers * self.pitch

    @property
    def short(self) -> str:
        flavour = self.model.removeprefix("sky130_fd_pr__")
        return f"{flavour} {self.fingers}x{self.width:.2f}/{self.length:.2f}"

    def check(self) -> None:
        kind = self.kind
        low, high = FINGER_LIMITS[kind]
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise StudyError(f"{self.model}: finger count {self.fingers} is not a positive integer")
        if not low - 1e-9 <= self.width <= high + 1e-9:
            raise StudyError(f"{self.model}: finger width {self.width} um outside {low} to {high} um")
        if self.width < MODEL_WIDTH_MIN - 1e-9:
            raise StudyError(f"{self.model}: no model bin for a {self.width} um finger (least {MODEL_WIDTH_MIN} um)")
        if abs(self.width * 100 - round(self.width * 100)) > 1e-6:
            raise StudyError(f"{self.model}: finger width {self.width} um is off the 0.01 um step")
        if self.model == "sky130_fd_pr__pfet_01v8_lvt":
            if self.length < 0.35 - 1e-9:
                raise StudyError(f"{self.model}: L = {self.length} um is below 0.35 um")
        elif self.model == "sky130_fd_pr__pfet_01v8_hvt":
            if self.length < 0.15 - 1e-9:
                raise StudyError(f"{self.model}: L = {self.length} um is below 0.15 um")
        elif abs(self.length - 0.15) > 1e-9:
            raise StudyError(f"{self.model}: L must be 0.15 um, not {self.length}")

    def lines(self, name: str, drain: str, gate: str, source: str, body: str) -> list[str]:
        """One instance a finger, so that no model option decides what w means."""
        self.check()
        area = self.width * DIFFUSION_UM
        perimeter = 2 * (self.width + DIFFUSION_UM)
        return [
            f"X{name}_{index} {drain} {gate} {source} {body} {self.model} "
            f"w={self.width:.2f} l={self.length:.2f} ad={area:.4f} as={area:.4f} "
            f"pd={perimeter:.3f} ps={perimeter:.3f}"
            for index in range(self.fingers)
        ]


def model_library() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"model library missing: {library}")
    return library


def deck_header(corner: Corner) -> list[str]:
    return [
        f".lib {model_library()} {corner.process}",
        f".temp {corner.temp:g}",
    ]


def ramp_source(name: str, node: str, points: list[tuple[float, float]], ramp_ps: float = RAMP_PS) -> str:
    """A PWL source from (time in ns, level in V) steps, each step a linear ramp of ramp_ps."""
    text = [f"0 {points[0][1]:g}"]
    level = points[0][1]
    for time_ns, value in points[1:]:
        if value == level:
            continue
        text.append(f"{time_ns:g}n {level:g}")
        text.append(f"{time_ns + ramp_ps / 1000:g}n {value:g}")
        level = value
    return f"V{name} {node} 0 PWL({' '.join(text)})"


def control_block(stop_ns: float, measures: list[tuple[str, str]]) -> list[str]:
    """Transient, then every measure echoed as 'reading NAME VALUE' for the parser."""
    lines = [".control", "set num_threads=1", f"tran 10p {stop_ns:g}n 0 50p"]
    for name, expression in measures:
        lines.append(f"meas tran {name} {expression}")
        lines.append(f"echo reading {name} $&{name}")
    lines += [".endc", ".end"]
    return lines


READING = re.compile(r"^reading\b(.*)$")
ABORTS = ("simulation(s) aborted", "Timestep too small", "singular matrix")


def parse_readings(text: str, names: list[str]) -> dict[str, float]:
    """Every name once, as a finite number, from an ngspice log; anything else raises."""
    for marker in ABORTS:
        if marker in text:
            raise StudyError(f"ngspice run did not finish ({marker})")
    values: dict[str, float] = {}
    for line in text.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        fields = match.group(1).split()
        if len(fields) != 2:
            raise StudyError(f"garbled reading line: {line.strip()!r}")
        name, raw = fields
        try:
            value = float(raw)
        except ValueError:
            raise StudyError(f"garbled value for {name}: {raw!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{name} is not finite: {raw}")
        if name in values:
            raise StudyError(f"{name} read twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"missing readings: {', '.join(missing)}")
    return {name: values[name] for name in names}


@dataclass
class Job:
    folder: Path
    deck: str
    names: list[str]


def run_job(job: Job) -> dict[str, float]:
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (job.folder / "deck.sp").write_text(job.deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=job.folder, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise StudyError("ngspice not found on PATH") from None
    log = result.stdout + result.stderr
    (job.folder / "deck.out").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{job.folder}: ngspice exit code {result.returncode}")
    try:
        return parse_readings(log, job.names)
    except StudyError as error:
        raise StudyError(f"{job.folder}: {error}") from None


def run_jobs(jobs: list[Job], workers: int = MAX_WORKERS) -> tuple[list[dict[str, float] | None], list[str]]:
    """Runs every job, at most `workers` ngspice processes at once; returns readings and failures."""
    workers = max(1, min(workers, MAX_WORKERS))
    results: list[dict[str, float] | None] = [None] * len(jobs)
    failures: list[str] = []

    def one(index: int) -> None:
        try:
            results[index] = run_job(jobs[index])
        except StudyError as error:
            failures.append(str(error))

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(one, range(len(jobs))))
    print(f"{len(jobs)} ngspice runs on {workers} workers in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return results, failures


def worker_count(requested: int | None = None) -> int:
    if requested is not None:
        return max(1, min(requested, MAX_WORKERS))
    return max(1, min(MAX_WORKERS, (os.cpu_count() or 1) - 2))


def format_table(headers: list[str], rows: list[list[str]]) -> str:
    """Plain text and reStructuredText simple table at once."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(headers), rule, *(line(row) for row in rows), rule])


def run_main(main) -> None:
    """Exit with main's code, or 1 with the message of a StudyError."""
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
