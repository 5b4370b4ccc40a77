import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import srinv2_wake  # noqa: E402
from studylib import Job, StudyError, run_job  # noqa: E402

from hushqa import liberty  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "views" / "lib" / "hushqa_hs__ss_100C_1v60.lib"
ENTRY_SLEW_NS = 0.2881


def readings(**changes):
    values = {}
    for hold in srinv2_wake.HOLDS:
        values.update({f"{hold.name}_low": 10.5e-9, f"{hold.name}_high": 10.55e-9, f"{hold.name}_vvpwr": 0.5,
                       f"{hold.name}_y": 0.0})
    values.update(changes)
    return values


def test_slew_by_hand():
    found = srinv2_wake.slews(readings())
    assert found["signoff"]["slew_ps"] == pytest.approx(50.0)


@pytest.mark.parametrize("high", [10.5e-9, 10.49e-9])
def test_slew_not_positive_fails(high):
    with pytest.raises(StudyError, match="entered: slew"):
        srinv2_wake.slews(readings(entered_high=high))


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(srinv2_wake, "EXTRACTED", tmp_path / "none.spice")
    with pytest.raises(StudyError, match="make extract"):
        srinv2_wake.deck()


def test_every_hold_ends_before_its_wake():
    for hold in srinv2_wake.HOLDS:
        rise, full, fall, off = hold.pull_ns
        assert rise < full < fall < off < hold.wake_ns


def liberty_entry_ns(related):
    library = liberty.read(LIB, ["hushqa_hs__srinv_2"])
    cell = library.one("cell", "hushqa_hs__srinv_2")
    pin = cell.one("pin", "Y")
    for timing in pin.all("timing"):
        if timing.attributes.get("related_pin", "").strip('"') == related and \
                "three_state_enable" in timing.attributes.get("timing_type", ""):
            # the entry simulated with no capacitor is the first load point, Y's own capacitance
            table = liberty.table(timing.one("rise_transition", "delay"), library, LIB)
            slews, loads = table.axes
            return table.values[slews.index(ENTRY_SLEW_NS) * len(loads)]
    pytest.fail(f"{LIB} has no enabling arc from {related}")


@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(["make", "-s", "extract"], cwd=ROOT, capture_output=True, text=True, timeout=900)
    if done.returncode != 0:
        pytest.fail(f"make extract failed: {(done.stdout + done.stderr).strip()[-500:]}")


# second simulation of a Liberty entry: the characteriser's hold gives the table's slew; sign-off's hold gives
# a slew more than 5 % above it, which stands in the pending list
def test_holds_against_the_liberty(extracted, tmp_path):
    found = srinv2_wake.slews(run_job(Job(tmp_path, srinv2_wake.deck(), srinv2_wake.names())))
    for related in ("SLP", "SLPB"):
        table_ps = liberty_entry_ns(related) * 1000
        assert found["entered"]["slew_ps"] == pytest.approx(table_ps, rel=0.03)
        assert found["signoff"]["slew_ps"] > 1.05 * table_ps
    assert found["signoff"]["vvpwr"] > found["entered"]["vvpwr"] + 0.05
