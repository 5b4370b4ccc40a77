import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import leakage_bins  # noqa: E402
from leakage_bins import (  # noqa: E402
    CORNERS,
    FLOOR_PA,
    GMIN_AGREEMENT,
    Figure,
    Study,
    best_widths,
    deck,
    fatal_width,
    figures,
    gmin_change,
    run_session,
    worst_width,
)
from studylib import FINGER_LIMITS, StudyError, parse_readings  # noqa: E402

from hushqa.draw import rowcell, rules  # noqa: E402
from hushqa.draw.devices import DEVICES  # noqa: E402

NFET = Study("nfet_01v8", "n", 0.15, 0.43)
PFET = Study("pfet_01v8", "p", 0.15, 0.43)
NAMES = leakage_bins.reading_names([0.42, 0.43])

# an nfet's drain source carries its current out, so its readings are negative
GOOD_LOG = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
reading g18_off_042 -3.07167E-14
reading g18_on_042 -0.000185374
reading g18_body_042 1.1e-14
reading g18_off_043 -2.5e-12
reading g18_on_043 -1.9e-04
reading g18_body_043 5e-13
reading g15_off_042 -3.25139E-14
reading g15_on_042 -0.000185374
reading g15_body_042 1.3e-14
reading g15_off_043 -2.502e-12
reading g15_on_043 -1.9e-04
reading g15_body_043 5.02e-13
reading g12_off_042 -1.83071E-12
reading g12_on_042 -0.000185374
reading g12_body_042 1.81e-12
reading g12_off_043 -4.3e-12
reading g12_on_043 -1.9e-04
reading g12_body_043 2.3e-12
"""

FATAL_LOG = """
Checking parameters for BSIM 4.5 model xon_046_0:phighvt_model.45
Warning: Pdibl2 = -7.4e-05 is negative.

Checking parameters for BSIM 4.5 model xon_045_0:phighvt_model.45
Fatal: Pclm = -0.00712492 is not positive.
Warning: A2 = 1.03548 is larger than 1. A2 is set to 1 and A1 is set to 0.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xon_045_0:phighvt_model.45 of device instance m.xon_045_0.msky130_fd_pr__pfet_01v8_hvt

op simulation(s) aborted
"""


# devices and widths

def test_devices_are_those_of_the_primitives():
    assert set(leakage_bins.DEVICES) == set(DEVICES)
    for name, (polarity, lengths, _) in leakage_bins.DEVICES.items():
        assert polarity == DEVICES[name].polarity
        assert min(lengths) == DEVICES[name].l_min


def test_widest_finger_follows_the_row():
    clearance = rules.VT_ENC_GATE + rules.VT_WIDTH / 2
    implant_limit = {
        "n": rowcell.N_TOP - clearance,
        "p": rowcell.HEIGHT - clearance - rowcell.P_BOTTOM,
    }
    for name, (polarity, _, widest) in leakage_bins.DEVICES.items():
        expected = FINGER_LIMITS[polarity][1]
        if DEVICES[name].vt_layer:
            expected = min(expected, implant_limit[polarity])
        assert widest == pytest.approx(expected, abs=1e-9), name


def test_widths_step_by_a_hundredth_from_the_least_bin():
    widths = Study("pfet_01v8", "p", 0.15, 1.22).widths()
    assert widths[0] == 0.42 and widths[-1] == 1.22 and len(widths) == 81
    assert all(round(b - a, 6) == 0.01 for a, b in zip(widths, widths[1:]))


def test_deck_has_every_width_and_one_thread():
    text = deck(PFET, CORNERS["tt"], PFET.widths())
    assert "set num_threads=1" in text
    for width in ("042", "043"):
        assert f"Xoff_{width}_0 d_off_{width} vdd vdd b_off_{width} sky130_fd_pr__pfet_01v8 w=0.{width[1:]}" in text
        assert f"Xon_{width}_0 d_on_{width} 0 vdd vdd" in text
        assert f"Vbody_{width} b_off_{width} vdd 0" in text
    assert text.index("option gmin=1e-18") < text.index("option gmin=1e-15") < text.index("option gmin=1e-12")
    assert text.count("\nop\n") == 3


# readings

def test_parser_reads_a_good_log():
    readings = parse_readings(GOOD_LOG, NAMES)
    result = figures(readings, NFET, 1e-18, [0.42, 0.43])
    assert result[0.43].off_pa == pytest.approx(2.5)
    assert result[0.43].on_ua == pytest.approx(190.0)
    assert result[0.43].body_pa == pytest.approx(0.5)
    assert result[0.42].at_floor


def test_parser_fails_on_a_garbled_line():
    with pytest.raises(StudyError, match="garbled"):
        parse_readings(GOOD_LOG.replace("-2.5e-12", "-2.5e-1x"), NAMES)


def test_parser_fails_on_a_missing_reading():
    with pytest.raises(StudyError, match="g15_on_043"):
        parse_readings(GOOD_LOG.replace("reading g15_on_043 -1.9e-04\n", ""), NAMES)


def test_figures_fail_on_a_missing_width():
    readings = parse_readings(GOOD_LOG, NAMES)
    with pytest.raises(StudyError, match="missing"):
        figures(readings, NFET, 1e-18, [0.42, 0.43, 0.44])


def test_leakage_of_the_wrong_sense_fails():
    # the same log read as a pfet's: 2.5 pA flows the wrong way
    readings = parse_readings(GOOD_LOG, NAMES)
    with pytest.raises(StudyError, match="wrong way"):
        figures(readings, PFET, 1e-18, [0.43])


def test_leakage_under_the_floor_may_carry_either_sign():
    readings = {"g18_off_042": 5e-14, "g18_on_042": -1e-4, "g18_body_042": 0.0}
    assert figures(readings, NFET, 1e-18, [0.42])[0.42].at_floor


def test_on_current_of_the_wrong_sense_fails():
    readings = {"g18_off_042": -1e-12, "g18_on_042": 1e-4, "g18_body_042": 0.0}
    with pytest.raises(StudyError, match="not positive"):
        figures(readings, NFET, 1e-18, [0.42])


# refused models

def test_fatal_model_error_names_its_width():
    width, reason = fatal_width(FATAL_LOG)
    assert width == 0.45
    assert reason == "phighvt_model.45: Pclm = -0.00712492 is not positive"


def test_clean_log_has_no_fatal_width():
    assert fatal_width(GOOD_LOG) is None


def test_fatal_error_on_a_foreign_instance_fails():
    with pytest.raises(StudyError, match="did not write"):
        fatal_width(FATAL_LOG.replace("m.xon_045_0.", "m.xload_1."))


def test_fatal_error_without_a_device_fails():
    with pytest.raises(StudyError, match="names no device"):
        fatal_width("Fatal error: out of memory\n")


def test_refused_width_is_set_aside_and_the_session_run_again(monkeypatch, tmp_path):
    study = Study("pfet_01v8_hvt", "p", 0.50, 0.46)
    left = [0.42, 0.43, 0.44, 0.46]
    good = "".join(f"reading {name} 3e-13\n" for name in leakage_bins.reading_names(left))
    logs = iter([FATAL_LOG, good])
    decks = []

    def fake(folder, text):
        decks.append(text)
        return next(logs), 0

    monkeypatch.setattr(leakage_bins, "run_ngspice", fake)
    session = run_session(study, "ss", tmp_path)
    assert session.runs == 2
    assert list(session.invalid) == [0.45]
    assert "Xoff_045_0" in decks[0] and "Xoff_045_0" not in decks[1]
    assert sorted(figures(session.readings, study, 1e-18, left)) == left


def test_width_refused_twice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(leakage_bins, "run_ngspice", lambda folder, text: (FATAL_LOG, 1))
    with pytest.raises(StudyError, match="not in the deck"):
        run_session(Study("pfet_01v8_hvt", "p", 0.50, 0.46), "ss", tmp_path)


def test_failed_run_without_a_fatal_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(leakage_bins, "run_ngspice", lambda folder, text: (GOOD_LOG, 1))
    with pytest.raises(StudyError, match="exit code 1"):
        run_session(NFET, "tt", tmp_path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="model library missing"):
        run_session(NFET, "tt", tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StudyError, match="ngspice not found"):
        run_session(NFET, "tt", tmp_path)


# ranking and gmin

@pytest.mark.parametrize("first, second", [(0.2, 0.3), (0.3, 0.2)])
def test_best_width_has_the_least_ratio(first, second):
    result = {0.42: Figure(first, 100.0), 0.43: Figure(second, 100.0)}
    expected = 0.42 if first < second else 0.43
    assert best_widths(result, 1) == [expected]
    assert worst_width(result) == (0.43 if expected == 0.42 else 0.42)


def test_ratio_is_leakage_over_drive():
    # 12.6 pA over 75.9 uA is 0.166 pA/uA
    assert Figure(12.6, 75.9).ratio == pytest.approx(0.1660, abs=1e-4)


def test_leakage_at_the_floor_counts_as_the_floor():
    # 0.01 pA at 100 uA ranks as 0.1 pA, behind 0.15 pA at 200 uA
    result = {0.42: Figure(0.01, 100.0), 0.43: Figure(0.15, 200.0)}
    assert best_widths(result, 1) == [0.43]


def test_ranking_without_figures_fails():
    with pytest.raises(StudyError):
        best_widths({})


@pytest.mark.parametrize("moved, inside", [(0.99 * GMIN_AGREEMENT, True), (1.01 * GMIN_AGREEMENT, False)])
def test_gmin_agreement_limit(moved, inside):
    low = Figure(10.0, 100.0)
    assert (gmin_change(low, Figure(10.0 * (1 + moved), 100.0)) <= GMIN_AGREEMENT) == inside
    assert (gmin_change(low, Figure(10.0, 100.0 * (1 - moved))) <= GMIN_AGREEMENT) == inside


def test_gmin_change_under_the_floor_is_not_counted():
    assert gmin_change(Figure(0.030, 100.0), Figure(0.032, 100.0)) == 0.0
    assert gmin_change(Figure(0.099, 100.0), Figure(0.2, 100.0)) == pytest.approx(1.01)


# second simulation

SINGLE_DECK = """single pfet_01v8 0.86/0.15 at tt
.lib {library} tt
.temp 25
.option gmin=1e-18
X1 d g s s sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.300 ps=2.300
Vs s 0 1.8
Vg g 0 1.8
Vd d 0 0
.control
set num_threads=1
op
echo reading off $&i(vd)
alter vg dc=0
op
echo reading on $&i(vd)
.endc
.end
"""


def test_one_width_against_a_single_device(tmp_path):
    study = Study("pfet_01v8", "p", 0.15, 1.22)
    session = run_session(study, "tt", tmp_path / "study")
    result = figures(session.readings, study, 1e-18, study.widths())[0.86]

    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    single = tmp_path / "single"
    single.mkdir()
    (single / "deck.sp").write_text(SINGLE_DECK.format(library=library))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=single, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    readings = parse_readings(run.stdout + run.stderr, ["off", "on"])

    # the pfet's current enters the drain source, so both readings are positive
    assert result.off_pa > FLOOR_PA
    assert 0 < result.body_pa < result.off_pa
    assert result.off_pa == pytest.approx(readings["off"] * 1e12, rel=0.02)
    assert result.on_ua == pytest.approx(readings["on"] * 1e6, rel=0.02)
