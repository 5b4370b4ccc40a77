import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "study"))

import retention_disturb  # noqa: E402
import slpinv_swing  # noqa: E402
import srinv_sizing  # noqa: E402
import studylib  # noqa: E402
from studylib import Device, Job, StudyError, control_block, parse_readings, run_job  # noqa: E402

NAMES = ["low_1_6", "low_1_10", "high_1_6", "high_1_10"]
GOOD_LOG = """
No. of Data Rows : 1437
reading low_1_6 0.441
reading low_1_10 0.4123
reading high_1_6 1.2
reading high_1_10 1.23e+00
"""


# level parser

def test_parser_reads_every_name():
    assert parse_readings(GOOD_LOG, NAMES) == {
        "low_1_6": 0.441, "low_1_10": 0.4123, "high_1_6": 1.2, "high_1_10": 1.23
    }


def test_parser_fails_on_empty_output():
    with pytest.raises(StudyError, match="missing"):
        parse_readings("", NAMES)


def test_parser_fails_on_failed_measure():
    # ngspice echoes the name alone when the measure did not make a vector
    log = GOOD_LOG.replace("reading low_1_10 0.4123", "reading low_1_10")
    with pytest.raises(StudyError, match="garbled"):
        parse_readings(log, NAMES)


def test_parser_fails_on_garbled_value():
    log = GOOD_LOG.replace("0.4123", "0.41x3")
    with pytest.raises(StudyError, match="garbled"):
        parse_readings(log, NAMES)


def test_parser_fails_on_missing_line():
    log = GOOD_LOG.replace("reading high_1_10 1.23e+00\n", "")
    with pytest.raises(StudyError, match="high_1_10"):
        parse_readings(log, NAMES)


def test_parser_fails_on_aborted_run():
    log = GOOD_LOG + "doAnalyses: TRAN:  Timestep too small; time = 4.1e-08\nrun simulation(s) aborted\n"
    with pytest.raises(StudyError, match="did not finish"):
        parse_readings(log, NAMES)


def test_parser_fails_on_repeated_name():
    with pytest.raises(StudyError, match="twice"):
        parse_readings(GOOD_LOG + "reading low_1_6 0.3\n", NAMES)


def test_parser_fails_on_nan():
    with pytest.raises(StudyError, match="finite"):
        parse_readings(GOOD_LOG.replace("0.441", "nan"), NAMES)


# worst levels over the edges

@pytest.mark.parametrize("first, second", [(0.40, 0.36), (0.36, 0.40)])
def test_worst_low_is_the_greatest(first, second):
    readings = {"low_1_10": first, "low_2_10": second, "high_1_10": 1.0, "low_1_6": 0.5, "high_1_6": 1.0}
    levels = slpinv_swing.swing_levels(readings, 1.6)
    assert levels[("low", 10)] == pytest.approx(0.40 / 1.6)


@pytest.mark.parametrize("first, second", [(1.10, 1.02), (1.02, 1.10)])
def test_worst_high_is_the_least(first, second):
    readings = {"high_1_10": first, "high_2_10": second, "low_1_10": 0.3, "low_1_6": 0.5, "high_1_6": 1.0}
    levels = slpinv_swing.swing_levels(readings, 1.6)
    assert levels[("high", 10)] == pytest.approx(1.02 / 1.6)


def test_levels_fail_without_high_readings():
    with pytest.raises(StudyError):
        slpinv_swing.swing_levels({"low_1_6": 0.4, "low_1_10": 0.4}, 1.8)


def test_levels_fail_on_zero_supply():
    with pytest.raises(StudyError):
        slpinv_swing.swing_levels({"low_1_6": 0.4, "low_1_10": 0.4, "high_1_6": 1.0, "high_1_10": 1.0}, 0.0)


# swing limits, with the 0.03 margin at both corners

def levels_at(low, high):
    return {("low", 10): low, ("high", 10): high}


def test_limits_fail_without_ss():
    with pytest.raises(StudyError):
        slpinv_swing.holds({"tt": levels_at(0.2, 0.7)})


def test_limits_hold_just_inside():
    assert slpinv_swing.holds({"tt": levels_at(0.219, 0.681), "ss": levels_at(0.219, 0.681)})


def test_limits_hold_at_the_margin():
    assert slpinv_swing.holds({"tt": levels_at(0.22, 0.68), "ss": levels_at(0.22, 0.68)})


@pytest.mark.parametrize(
    "tt, ss",
    [
        ((0.221, 0.70), (0.20, 0.70)),
        ((0.20, 0.679), (0.20, 0.70)),
        ((0.20, 0.70), (0.221, 0.70)),
        ((0.20, 0.70), (0.20, 0.679)),
    ],
)
def test_limits_fail_just_past(tt, ss):
    assert not slpinv_swing.holds({"tt": levels_at(*tt), "ss": levels_at(*ss)})


def test_margins_hand_calculation():
    assert slpinv_swing.margins(levels_at(0.213, 0.714)) == pytest.approx((0.037, 0.064))


# benches

def bench_deck(name, corner="ss"):
    return slpinv_swing.deck(slpinv_swing.DRAWN, studylib.CORNERS[corner], slpinv_swing.BENCHES[name])


def instance_lines(deck, prefix):
    return [line for line in deck.splitlines() if line.startswith(prefix)]


def test_both_benches_build_with_their_choice_in_the_title():
    shared, split = bench_deck("shared"), bench_deck("split")
    assert "shared bench: loads on the DUT's VPWR source, VPB of each cell on its own VPWR" in shared.splitlines()[0]
    assert ("split bench: loads on a VPWR source of their own, VPB of every cell on the DUT's VPWR"
            in split.splitlines()[0])


def test_shared_bench_wiring():
    deck = bench_deck("shared")
    assert instance_lines(deck, "Xdut") == ["Xdut a slp slpb y vpwr 0 vpwr 0 slpinv_1"]
    assert instance_lines(deck, "Xload1 ") == ["Xload1 y slp slpb out1 vpwr 0 vpwr 0 slpinv_1"]
    assert not instance_lines(deck, "Vload")


def test_split_bench_wiring():
    deck = bench_deck("split")
    assert instance_lines(deck, "Xdut") == ["Xdut a slp slpb y vpwr 0 vpwr 0 slpinv_1"]
    assert instance_lines(deck, "Xload1 ") == ["Xload1 y slp slpb out1 load_pwr 0 vpwr 0 slpinv_1"]
    assert instance_lines(deck, "Vload") == ["Vload load_pwr 0 1.6"]


def test_loaded_outputs_add_a_second_rank():
    deck = slpinv_swing.deck(slpinv_swing.DRAWN, studylib.CORNERS["tt"],
                             slpinv_swing.Bench("loaded", load_outputs="loaded"))
    assert instance_lines(deck, "Xnext4") == ["Xnext4 out4 slp slpb end4 vpwr 0 vpwr 0 slpinv_1"]


def test_choice_benches_change_one_thing_each():
    shared = slpinv_swing.BENCHES["shared"]
    names = [field for field in vars(shared) if field != "name"]
    for bench in slpinv_swing.CHOICE_BENCHES:
        changed = [field for field in names if getattr(bench, field) != getattr(shared, field)]
        if bench.name == "split":
            assert changed == ["load_supply", "wells"]
        elif bench.name != "shared":
            assert len(changed) == 1, bench.name


@pytest.mark.parametrize("bench", [
    slpinv_swing.Bench("garbled", wells="nwell"),
    slpinv_swing.Bench("garbled", load_supply=""),
    slpinv_swing.Bench("no ramp", ramp_ps=0.0),
    slpinv_swing.Bench("too fast", half_period_ns=10.9),
])
def test_garbled_bench_fails(bench):
    with pytest.raises(StudyError):
        slpinv_swing.deck(slpinv_swing.DRAWN, studylib.CORNERS["tt"], bench)


def test_fastest_toggle_that_still_reads_at_10_ns():
    slpinv_swing.Bench("fast", half_period_ns=11.0).check()


def test_missing_netlist_fails(tmp_path):
    netlist = slpinv_swing.Netlist("extracted", tmp_path / "none.spice", "run `make extract` first")
    with pytest.raises(StudyError, match="make extract"):
        slpinv_swing.deck(netlist, studylib.CORNERS["tt"])


# edge ratio: Y falls 100 ps after A rises and rises 200 ps after A falls, so tpLH/tpHL is 2

def test_edge_ratio_second_simulation(tmp_path):
    bench = slpinv_swing.BENCHES["shared"]
    ramp = bench.ramp_ps / 1000
    a_points, y_points = ["0 0"], ["0 1.8"]
    for index, edge in enumerate(bench.edges_ns):
        rising = index % 2 == 0
        delay = 0.1 if rising else 0.2
        a_points += [f"{edge:g}n {0 if rising else 1.8}", f"{edge + ramp:g}n {1.8 if rising else 0}"]
        y_points += [f"{edge + delay:g}n {1.8 if rising else 0}", f"{edge + delay + ramp:g}n {0 if rising else 1.8}"]
    deck = "\n".join([
        "edge ratio",
        f"Va a 0 PWL({' '.join(a_points)})",
        f"Vy y 0 PWL({' '.join(y_points)})",
        *control_block(bench.stop_ns, slpinv_swing.delay_measures(1.8)),
    ]) + "\n"
    readings = run_job(Job(tmp_path / "ratio", deck, ["tphl", "tplh"]))
    assert readings["tphl"] == pytest.approx(100e-12, rel=1e-3)
    assert slpinv_swing.edge_ratio(readings) == pytest.approx(2.0, rel=1e-3)


def test_zero_edge_delay_fails():
    with pytest.raises(StudyError):
        slpinv_swing.edge_ratio({"tphl": 0.0, "tplh": 80e-12})


@pytest.mark.parametrize("tplh, tphl, ratio", [(200e-12, 100e-12, 2.0), (100e-12, 200e-12, 0.5)])
def test_edge_ratio_is_rise_over_fall(tplh, tphl, ratio):
    assert slpinv_swing.edge_ratio({"tplh": tplh, "tphl": tphl}) == pytest.approx(ratio)


@pytest.mark.parametrize("readings", [{"tphl": 80e-12}, {"tplh": 80e-12}, {}])
def test_edge_ratio_fails_without_a_delay(readings):
    with pytest.raises(StudyError, match="no tp"):
        slpinv_swing.edge_ratio(readings)


# balance sweep: logic pfet against header fingers, tt edge ratio in 0.9 to 1.15 on the schematic

@pytest.mark.parametrize("ratio, inside", [(0.899, False), (0.901, True), (1.149, True), (1.151, False)])
def test_balance_window(ratio, inside):
    assert slpinv_swing.balanced(ratio) is inside


def test_balance_sweep_covers_the_pfet_and_the_header():
    sizings = slpinv_swing.balance_sweep()
    pfets = {(sizing.logic_p.fingers, sizing.logic_p.width) for sizing in sizings}
    assert {(1, 0.50), (1, 1.00), (2, 0.42), (2, 0.55)} <= pfets
    assert all(0.50 <= width <= 1.00 if fingers == 1 else 0.42 <= width <= 0.55 for fingers, width in pfets)
    assert {sizing.sleep_n.fingers for sizing in sizings} == set(range(8, 19))
    assert {(sizing.sleep_p.fingers, sizing.sleep_p.width) for sizing in sizings} == {(2, 1.09), (3, 1.09)}
    assert len({sizing.label for sizing in sizings}) == len(sizings)


def balance_size(pfet_fingers, pfet_width, header):
    return slpinv_swing.Sizing(
        Device(slpinv_swing.NFET, 1, 0.42), Device(slpinv_swing.PFET, pfet_fingers, pfet_width),
        Device(slpinv_swing.NFET_LVT, header, 0.68), Device(slpinv_swing.PFET_LVT, 2, 1.09, 0.35))


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_takes_the_fewest_header_fingers(order):
    wide, narrow = balance_size(1, 1.00, 16), balance_size(1, 1.00, 14)
    sizings = [wide, narrow][::order]
    assert slpinv_swing.narrowest(sizings, {wide: True, narrow: True}) == narrow


@pytest.mark.parametrize("order", [1, -1])
def test_narrowest_prefers_two_narrow_fingers_at_one_width(order):
    # two pfet fingers and one header finger less take the same estimated width as one finger
    one, two = balance_size(1, 1.00, 15), balance_size(2, 0.50, 14)
    assert one.cost == pytest.approx(two.cost)
    sizings = [one, two][::order]
    assert slpinv_swing.narrowest(sizings, {one: True, two: True}) == two


def test_narrowest_skips_what_does_not_fit():
    wide, narrow = balance_size(1, 1.00, 16), balance_size(1, 1.00, 14)
    assert slpinv_swing.narrowest([wide, narrow], {wide: True, narrow: False}) == wide
    assert slpinv_swing.narrowest([wide, narrow], {wide: False, narrow: False}) is None


# creep readings: a 1k and 3k divider on 1.6 V, read at the operating point and in the transient

def test_creep_readings_hand_calculation(tmp_path):
    measures = [(name, "find v(low) at=1n") for name in slpinv_swing.creep_names() if not name.endswith("dc")]
    deck = "\n".join([
        "creep shares",
        "Vpwr vpwr 0 1.6",
        "Rtop vpwr low 3k",
        "Rbottom low 0 1k",
        *slpinv_swing.creep_control(2.0, {"low_dc": "low", "high_dc": "vpwr"}, measures),
    ]) + "\n"
    readings = run_job(Job(tmp_path / "creep", deck, slpinv_swing.creep_names()))
    shares = dict(zip(slpinv_swing.creep_names(), slpinv_swing.creep_shares(readings, 1.6)))
    assert shares["low_dc"] == pytest.approx(0.25, abs=1e-6)
    assert shares["high_dc"] == pytest.approx(1.0, abs=1e-6)
    assert shares["high_1000"] == pytest.approx(0.25, abs=1e-5)


def test_creep_fails_on_a_missing_reading():
    readings = {name: 0.5 for name in slpinv_swing.creep_names() if name != "high_dc"}
    with pytest.raises(StudyError, match="high_dc"):
        slpinv_swing.creep_shares(readings, 1.6)


def test_creep_fails_on_zero_supply():
    with pytest.raises(StudyError):
        slpinv_swing.creep_shares({name: 0.5 for name in slpinv_swing.creep_names()}, 0.0)


# hand calculation: dividers of 1k and 3k on 1.6 V give exactly a quarter and three quarters

def test_divider_shares(tmp_path):
    deck = "\n".join([
        "divider shares",
        "Vpwr vpwr 0 1.6",
        "Rlow_top vpwr low 3k",
        "Rlow_bottom low 0 1k",
        "Rhigh_top vpwr high 1k",
        "Rhigh_bottom high 0 3k",
        *control_block(2.0, [
            ("low_1_6", "find v(low) at=1n"),
            ("low_1_10", "find v(low) at=1.5n"),
            ("high_1_6", "find v(high) at=1n"),
            ("high_1_10", "find v(high) at=1.5n"),
        ]),
    ]) + "\n"
    readings = run_job(Job(tmp_path / "divider", deck, NAMES))
    levels = slpinv_swing.swing_levels(readings, 1.6)
    assert levels[("low", 10)] == pytest.approx(0.25, abs=1e-5)
    assert levels[("high", 10)] == pytest.approx(0.75, abs=1e-5)


def test_broken_deck_fails(tmp_path):
    deck = "broken\nX1 a b nomodel\n" + "\n".join(control_block(1.0, [("low_1_6", "find v(a) at=0.5n")])) + "\n"
    with pytest.raises(StudyError):
        run_job(Job(tmp_path / "broken", deck, ["low_1_6"]))


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = "no simulator\nR1 a 0 1k\n" + "\n".join(control_block(1.0, [("low_1_6", "find v(a) at=0.5n")])) + "\n"
    with pytest.raises(StudyError, match="not found"):
        run_job(Job(tmp_path / "nosim", deck, ["low_1_6"]))


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(StudyError, match="missing"):
        studylib.model_library()


# device limits

@pytest.mark.parametrize(
    "device",
    [
        Device("sky130_fd_pr__nfet_01v8", 1, 0.81),
        Device("sky130_fd_pr__nfet_01v8", 1, 0.42),
        Device("sky130_fd_pr__pfet_01v8", 1, 1.22),
        Device("sky130_fd_pr__pfet_01v8", 1, 0.42),
        Device("sky130_fd_pr__pfet_01v8_lvt", 2, 1.00, 0.35),
        Device("sky130_fd_pr__nfet_01v8_lvt", 1, 0.64),
        Device("sky130_fd_pr__pfet_01v8_hvt", 1, 1.00, 0.25),
        Device("sky130_fd_pr__pfet_01v8_hvt", 1, 1.00, 0.15),
        Device("sky130_fd_pr__nfet_01v8", 1, 0.51),
    ],
)
def test_device_inside_limits(device):
    # lines() checks the device first, and gives one instance a finger at the checked size
    lines = device.lines("m", "d", "g", "s", "b")
    assert len(lines) == device.fingers
    for index, line in enumerate(lines):
        assert line.startswith(f"Xm_{index} d g s b {device.model} w={device.width:.2f} l={device.length:.2f} ")


@pytest.mark.parametrize(
    "device",
    [
        Device("sky130_fd_pr__nfet_01v8", 1, 0.82),
        Device("sky130_fd_pr__nfet_01v8", 1, 0.41),
        Device("sky130_fd_pr__pfet_01v8", 1, 1.23),
        Device("sky130_fd_pr__pfet_01v8", 1, 0.41),
        Device("sky130_fd_pr__pfet_01v8_lvt", 1, 1.00, 0.34),
        Device("sky130_fd_pr__pfet_01v8_hvt", 1, 1.00, 0.14),
        Device("sky130_fd_pr__nfet_01v8_lvt", 1, 0.64, 0.16),
        Device("sky130_fd_pr__nfet_01v8", 1, 0.505),
        Device("sky130_fd_pr__nfet_01v8", 0, 0.64),
        Device("sky130_fd_pr__nfet_nokit", 1, 0.64),
    ],
)
def test_device_past_limits_fails(device):
    with pytest.raises(StudyError):
        device.check()


# edge ratio and retention rows of srinv_1

def test_ratio_hand_calculation():
    values = srinv_sizing.figures({"tphl": 80e-12, "tplh": 88e-12, "retain1": 1.7, "retain0": 0.05}, 1.8)
    assert values["ratio"] == pytest.approx(1.1)
    assert values["retain1"] == pytest.approx(1.7 / 1.8)


@pytest.mark.parametrize("ratio, inside", [(0.899, False), (0.901, True), (1.099, True), (1.101, False)])
def test_ratio_window(ratio, inside):
    assert srinv_sizing.balanced({"ratio": ratio}) is inside


@pytest.mark.parametrize(
    "retain1, retain0, held", [(0.901, 0.099, True), (0.899, 0.05, False), (0.95, 0.101, False)]
)
def test_retention_rows(retain1, retain0, held):
    assert srinv_sizing.retains({"retain1": retain1, "retain0": retain0}) is held


def test_zero_delay_fails():
    with pytest.raises(StudyError):
        srinv_sizing.figures({"tphl": 0.0, "tplh": 80e-12, "retain1": 1.8, "retain0": 0.0}, 1.8)


# pulse sizing

@pytest.mark.parametrize("before, pulsed", [(1.6, 1.1), (0.1, 0.6)])
def test_capacitance_hand_calculation(before, pulsed):
    assert retention_disturb.capacitance_ff(5.0, before, pulsed) == pytest.approx(10.0)


def test_capacitance_fails_without_swing():
    with pytest.raises(StudyError):
        retention_disturb.capacitance_ff(5.0, 1.6, 1.6)
