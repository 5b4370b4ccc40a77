"""The sign-off benches' delays against the committed Liberty, at the benches' own ramp and four A inputs.

The bench loads Y with four real inputs and the Liberty with a capacitor of four times A's capacitance (charge
over swing), and slpinv_1's edges depend on how long the output has crept since the last one, so the two
agree only to some 20 %. That still tells a delay from half or twice itself. A swapped edge is told by the
ratio tpLH/tpHL, which must lie nearer the Liberty's ratio than its inverse."""

import math
import re
import subprocess
from pathlib import Path

import pytest

from hushqa import liberty
from hushqa.views import datasheet

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
# the benches' linear input ramp, 0 to 100 % (50 ps from 10 % to 90 %)
RAMP_NS = 0.0625
LOADS = 4
DELAY_SHARE = 0.25
# A listed miss stays in and must keep failing (strict), so that it leaves the list once it is mended.
SLPINV_MISS = ("slpinv_1's Liberty starts each edge 10 ns after a single opposite change from a settled state, "
               "where its virtual rails are fuller than in a cell that toggles every 10 ns as the bench's does: "
               "the bench reads tpLH 238.8 ps against the Liberty's 147.8 ps, and a ratio on the inverse side; "
               "open in the pending list as plan:char:slpinv_1_history")
CASES = [
    ("srinv_1", "hushqa_hs__srinv_1", f"hushqa_hs__{CORNER}.lib"),
    ("srinv_2", "hushqa_hs__srinv_2", f"hushqa_hs__{CORNER}.lib"),
    pytest.param("slpinv_1", "hushqa_hs__slpinv_1", f"hushqa_hs_rs__{CORNER}.lib",
                 marks=pytest.mark.xfail(strict=True, reason=SLPINV_MISS)),
]


def disagreements(tphl, tplh, falling, rising):
    """What keeps the bench's delays from the Liberty's: each within DELAY_SHARE, and the ratio nearer."""
    found = []
    for name, bench, table in (("tpHL", tphl, falling), ("tpLH", tplh, rising)):
        if not abs(bench - table) <= DELAY_SHARE * table:
            found.append(f"{name} {bench:.4g} ns against {table:.4g} ns")
    ratio, expected = tplh / tphl, rising / falling
    if not abs(math.log(ratio / expected)) < abs(math.log(ratio * expected)):
        found.append(f"tpLH/tpHL {ratio:.3g} lies nearer the inverse of the Liberty's {expected:.3g}")
    return found


@pytest.mark.parametrize("tphl, tplh, words", [
    (0.092, 0.101, []),
    (0.101, 0.092, ["nearer the inverse"]),
    (0.046, 0.0505, ["tpHL", "tpLH"]),
    (0.184, 0.202, ["tpHL", "tpLH"]),
    (0.0776, 0.101, ["tpHL"]),
    (0.092, 0.1358, ["tpLH"]),
])
def test_disagreements_on_known_figures(tphl, tplh, words):
    # against srinv_1-like tables: 103.5 ps falling and 108.6 ps rising
    found = disagreements(tphl, tplh, 0.1035, 0.1086)
    assert len(found) == len(words)
    for text, word in zip(found, words):
        assert word in text


@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(["make", "-s", "extract"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    if done.returncode != 0:
        pytest.fail(f"make extract failed: {(done.stdout + done.stderr).strip()[-500:]}")


def bench_delays(bench):
    """tpHL and tpLH in ns from `signoff sim` of the bench at the typical corner."""
    log = ROOT / "build" / "signoff" / f"hushqa.sim.{bench}" / "spec" / bench / CORNER / "run.log"
    log.unlink(missing_ok=True)
    # signoff sim exits non-zero when a row is missed, so the run is judged by its log
    done = subprocess.run(["signoff", "sim", "signoff/hushqa.toml", bench, "--corner", CORNER], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    if not log.is_file():
        pytest.fail(f"signoff sim {bench} failed: {(done.stdout + done.stderr).strip()[-500:]}")
    found = dict(re.findall(r"(?m)^(tphl|tplh)\s*=\s*(\S+)", log.read_text()))
    if set(found) != {"tphl", "tplh"}:
        pytest.fail(f"{log} holds no tphl or tplh")
    return float(found["tphl"]) * 1e9, float(found["tplh"]) * 1e9


@pytest.mark.parametrize("bench, cell, name", CASES)
def test_bench_delays_match_the_liberty(extracted, bench, cell, name):
    path = ROOT / "views" / "lib" / name
    if not path.is_file():
        pytest.fail(f"no committed Liberty {path}")
    library = liberty.read(path)
    group = library.one("cell", cell)
    if group is None:
        pytest.fail(f"{path} has no {cell}")
    slew, load = datasheet.point(library, group, RAMP_NS, LOADS, path)
    found = datasheet.figures(path, library, cell, slew, load)
    tphl, tplh = bench_delays(bench)
    assert disagreements(tphl, tplh, found["cell_fall_ps"] / 1000, found["cell_rise_ps"] / 1000) == []
