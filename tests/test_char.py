import os
import pathlib
import re
import stat

import pytest

from hushqa import cli, function, liberty
from hushqa.char import CharError, arcs, cellchar, kit, libwrite, netlist, ngspice, waves
from hushqa.char.session import Thresholds

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
SRINV = "hushqa_hs__srinv_1"
PORTS = ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]
VDD = 1.8


def ramp(final, start=0.0):
    """Y from start to final share of the supply between 1 and 2 ns, then flat to 10 ns."""
    time = [0.0, 1e-9, 2e-9, 10e-9]
    volts = [start * VDD, start * VDD, final * VDD, final * VDD]
    return waves.Wave({"time": time, "v(y)": volts}, "case")


def shares(*values):
    return tuple(value * VDD for value in values)


# thresholds

def test_rise_that_stops_short_of_the_upper_threshold_fails():
    with pytest.raises(CharError, match=r"v\(y\) does not rise through 1\.44 V; it reaches 1\.4382 V"):
        waves.edge(ramp(0.799), "v(y)", True, shares(0.2, 0.5, 0.8), 0.5e-9)


def test_rise_just_past_the_upper_threshold_passes():
    middle, slew = waves.edge(ramp(0.801), "v(y)", True, shares(0.2, 0.5, 0.8), 0.5e-9)
    # the ramp makes 0.801 of the supply in 1 ns, so 20 % to 80 % takes 0.6 / 0.801 ns
    assert middle == pytest.approx(1e-9 + 0.5 / 0.801 * 1e-9)
    assert slew == pytest.approx(0.6 / 0.801 * 1e-9)


def test_fall_that_stops_short_of_the_lower_threshold_fails():
    with pytest.raises(CharError, match="does not fall through 0.36 V"):
        waves.edge(ramp(0.201, start=1.0), "v(y)", False, shares(0.2, 0.5, 0.8), 0.5e-9)


def test_fall_just_past_the_lower_threshold_passes():
    _, slew = waves.edge(ramp(0.199, start=1.0), "v(y)", False, shares(0.2, 0.5, 0.8), 0.5e-9)
    assert slew == pytest.approx(0.6 / 0.801 * 1e-9)


def test_reduced_swing_thresholds_inside_the_swing():
    """slpinv_1's levels of about 0.2 and 0.7 of the supply cross 30 % and 60 % but not 80 %."""
    _, slew = waves.edge(ramp(0.7, start=0.2), "v(y)", True, shares(0.3, 0.5, 0.6), 0.5e-9)
    assert slew == pytest.approx(0.3 / 0.5 * 1e-9)
    with pytest.raises(CharError, match="does not rise"):
        waves.edge(ramp(0.7, start=0.2), "v(y)", True, shares(0.2, 0.5, 0.8), 0.5e-9)


def test_output_that_crosses_back_fails():
    wave = waves.Wave({"time": [0, 1e-9, 2e-9, 3e-9, 10e-9], "v(y)": [0, 0, 1.7, 0.5, 0.5]}, "case")
    with pytest.raises(CharError, match="ends at 0.5 V"):
        waves.edge(wave, "v(y)", True, shares(0.2, 0.5, 0.8), 0.5e-9)


def test_straight_ramp_lasts_its_slew_over_the_threshold_span():
    assert Thresholds(0.5, 0.5, 0.2, 0.8).ramp(0.6e-9) == pytest.approx(1e-9)
    assert Thresholds(0.5, 0.5, 0.3, 0.6).ramp(0.3e-9) == pytest.approx(1e-9)


# slowest side state

XOR = {"name": "hushqa_hs__srxor2_1", "inputs": ["A", "B"], "outputs": ["Y"], "sleep": ["SLP", "SLPB"],
       "function": "A ^ B", "legal": "SLP ^ SLPB", "three_state": "SLP & !SLPB"}


class Scripted:
    """Stands in for an ngspice session: every delay is 100 ps, plus an extra for B high."""

    def __init__(self, cell, extra):
        self.cell, self.extra = cell, extra
        self.corner = kit.Corner("tt_025C_1v80", "tt", VDD, 25.0)
        self.vdd = VDD
        self.results = {}

    def run(self, trial):
        final = dict(trial.final)
        moved = [pin for (pin, old), (_, new) in zip(trial.lead, trial.final) if old != new]
        delay = 100e-12 + (self.extra if final.get("B") or dict(trial.lead).get("B") else 0.0) + trial.load * 1e3
        found = {"starts": dict.fromkeys(moved, 1e-9), "output": 1e-9 + delay, "slew": 2 * delay,
                 "energy": 1e-15, **{f"charge:{pin}": 1e-15 for pin in moved}}
        if trial.kind == "drive":
            found["charge:Y"] = 1e-15
        self.results[trial] = found
        return found

    def standing(self, vector):
        return 1e-12, 1e-12


@pytest.mark.parametrize("extra, slower", [(20e-12, 1), (-20e-12, 0)])
def test_slowest_side_state_fills_the_table(extra, slower):
    cell = arcs.Cell(XOR["name"], XOR)
    figures = cellchar.characterise(Scripted(cell, extra), [1e-11, 1e-10, 1e-9], [0.0, 1e-14, 1e-13])
    for arc, table in figures.timing:
        if arc.kind == "combinational" and arc.related == "A":
            assert table.delay[1e-10, 1e-14] == pytest.approx(100e-12 + max(extra, 0) + 1e-11)


class Crossing(Scripted):
    """B's two levels trade places as the slowest across the slews: B high adds a tenth of the slew to 100 ps
    and B low three tenths to 90 ps (or the reverse, with swap), so B high is slower only at 10 ps. B low's
    slew is always the longer, its energy is twice B high's and its charge on the moving pin three times."""

    def __init__(self, cell, swap):
        super().__init__(cell, 0.0)
        self.swap = swap

    def run(self, trial):
        final, lead = dict(trial.final), dict(trial.lead)
        moved = [pin for pin in final if final[pin] != lead[pin]]
        high = bool(final.get("B") if "B" not in moved else final.get("A"))
        if self.swap:
            high = not high
        if high:
            delay, slew, energy, charge = 100e-12 + 0.1 * trial.slew, 50e-12, 1e-15, 1e-15
        else:
            delay, slew, energy, charge = 90e-12 + 0.3 * trial.slew, 60e-12, 2e-15, 3e-15
        found = {"starts": dict.fromkeys(moved, 1e-9), "output": 1e-9 + delay, "slew": slew, "energy": energy,
                 **{f"charge:{pin}": charge for pin in moved}}
        if trial.kind == "drive":
            found["charge:Y"] = 1e-15
        self.results[trial] = found
        return found


@pytest.mark.parametrize("swap", [False, True])
def test_each_entry_holds_the_slowest_side_state_there(swap):
    cell = arcs.Cell(XOR["name"], XOR)
    figures = cellchar.characterise(Crossing(cell, swap), [1e-11, 1e-10, 1e-9], [0.0, 1e-14])
    arc, table = next((arc, table) for arc, table in figures.timing
                      if arc.kind == "combinational" and arc.related == "A" and arc.edge == 1)
    for (slew, load), delay in table.delay.items():
        high, low = 100e-12 + 0.1 * slew, 90e-12 + 0.3 * slew
        assert delay == pytest.approx(max(high, low)), slew
        assert table.slew[slew, load] == pytest.approx(60e-12)
        assert table.energy[slew, load] == pytest.approx(1e-15 if high >= low else 2e-15), slew
    # the slow side state at 10 ps and the other at 100 ps and 1 ns
    assert table.delay[1e-11, 0.0] == pytest.approx(101e-12)
    assert table.delay[1e-9, 0.0] == pytest.approx(390e-12)


@pytest.mark.parametrize("swap", [False, True])
def test_input_capacitance_is_the_largest_side_state(swap):
    cell = arcs.Cell(XOR["name"], XOR)
    figures = cellchar.characterise(Crossing(cell, swap), [1e-11, 1e-10, 1e-9], [0.0, 1e-14])
    # 3 fC over 1.8 V in the side state of the larger charge, whichever level of the other input that is
    assert figures.capacitance["A"] == pytest.approx(3e-15 / VDD)
    assert figures.capacitance["B"] == pytest.approx(3e-15 / VDD)


class MiddleBend(Scripted):
    """Delays that grow linearly with the load, plus a bend of height amplitude that is zero along the first and
    last rows and columns of a table over slews 10 ps to 1 ns and loads 0 to 100 fF, and greatest in its middle.
    The output slew is a flat 50 ps."""

    def __init__(self, cell, amplitude):
        super().__init__(cell, 0.0)
        self.amplitude = amplitude

    def run(self, trial):
        found = super().run(trial)
        across = (trial.slew - 1e-11) / (1e-9 - 1e-11)
        down = trial.load / 1e-13
        bend = self.amplitude * 16 * across * (1 - across) * down * (1 - down)
        found.update({"output": 1e-9 + 100e-12 + trial.load * 1e3 + bend, "slew": 50e-12})
        return found


# A listed miss stays in and must keep failing (strict), so that it leaves the list once it is mended.
INNER_BEND_MISS = ("the bend test looks along the first and last row and column of a table only, so a bend inside "
                   "the table adds no point; open in the pending list as hushqa:spec:sta_stage_between_points")


@pytest.mark.parametrize("amplitude, added", [
    (8.0e-12, False), pytest.param(9.0e-12, True, marks=pytest.mark.xfail(strict=True, reason=INNER_BEND_MISS))])
def test_a_bend_inside_the_table_adds_a_point(amplitude, added):
    # At 505 ps and 50 fF the bend is amplitude on 150 ps, and the allowance is 3 % of the delay plus a quarter
    # of the slew: 8.5 ps, passed by 8 ps and missed by 9 ps. The first and last rows and columns are straight.
    cell = arcs.Cell("hushqa_hs__inv_1", dict(XOR, inputs=["A"], function="!A"))
    figures = cellchar.characterise(MiddleBend(cell, amplitude), [1e-11, 5.05e-10, 1e-9], [0.0, 1e-13])
    arc, table = next((arc, table) for arc, table in figures.timing
                      if arc.kind == "combinational" and arc.edge == 1)
    assert (5e-14 in table.loads) == added, table.loads


def test_sleep_pairs_share_their_energy():
    cell = arcs.Cell("hushqa_hs__inv_1", dict(XOR, inputs=["A"], function="!A"))
    figures = cellchar.characterise(Scripted(cell, 0.0), [1e-11, 1e-10, 1e-9], [0.0, 1e-14, 1e-13])
    # every scripted edge takes 1 fJ, and a pair's edge moves two pins
    assert sorted((pin, edge, when) for pin, edge, when, _, _ in figures.entry) == [
        ("SLP", 1, "!A"), ("SLP", 1, "A"), ("SLPB", 0, "!A"), ("SLPB", 0, "A")]
    assert {value for *_, values in figures.entry for value in values} == {0.5e-15}
    for arc, table in figures.timing:
        share = 1 if arc.kind == "combinational" else 0.5
        assert set(table.energy.values()) == {share * 1e-15}, arc


@pytest.mark.parametrize("delays, slowest", [({"low": 1.0, "high": 2.0}, "high"), ({"high": 2.0, "low": 1.0}, "high"),
                                             ({"first": 3.0, "second": 3.0}, "first")])
def test_slowest_in_either_order(delays, slowest):
    assert waves.slowest(delays) == slowest


def test_slowest_of_nothing_or_of_a_missing_delay_fails():
    with pytest.raises(CharError):
        waves.slowest({})
    with pytest.raises(CharError, match="has no delay"):
        waves.slowest({"state": float("nan")})


def test_xor_arcs_are_non_unate_with_two_side_states():
    found = {(arc.kind, arc.related, arc.edge): arc for arc in arcs.Cell(XOR["name"], XOR).arcs()}
    assert found["combinational", "A", 1].sense == "non_unate"
    assert len(found["combinational", "A", 1].changes) == 2
    assert found["three_state_enable", "SLP", 1].sense == "negative_unate"
    assert found["three_state_disable", "SLPB", 0].sense == "negative_unate"


def test_inverter_arcs_and_senses():
    entry = dict(XOR, inputs=["A"], function="!A")
    found = {(arc.kind, arc.related, arc.edge): arc.sense for arc in arcs.Cell("inv", entry).arcs()}
    assert found == {("combinational", "A", 1): "negative_unate", ("combinational", "A", 0): "negative_unate",
                     ("three_state_enable", "SLP", 1): "negative_unate",
                     ("three_state_enable", "SLP", 0): "negative_unate",
                     ("three_state_enable", "SLPB", 1): "positive_unate",
                     ("three_state_enable", "SLPB", 0): "positive_unate",
                     ("three_state_disable", "SLP", 1): "positive_unate",
                     ("three_state_disable", "SLP", 0): "positive_unate",
                     ("three_state_disable", "SLPB", 1): "negative_unate",
                     ("three_state_disable", "SLPB", 0): "negative_unate"}


def test_no_legal_vector_fails():
    with pytest.raises(CharError, match="no input vector is legal"):
        arcs.Cell("inv", dict(XOR, legal="SLP & !SLP"))


def test_garbled_manifest_function_names_the_cell():
    with pytest.raises(CharError, match=r"inv: function 'A &': expected a pin"):
        arcs.Cell("inv", dict(XOR, function="A &"))


# functions in Liberty's syntax

@pytest.mark.parametrize("text, written", [("!A", "!A"), ("A ^ B", "A^B"), ("A B + !C", "(A&B)|!C"),
                                           ("(A ^ B)'", "!(A^B)")])
def test_functions_in_liberty_syntax(text, written):
    assert libwrite.expression(function.parse(text)) == written


# netlists

def test_netlist_port_order():
    assert netlist.read(ROOT / "cells" / "srinv" / f"{SRINV}.spice", SRINV, PORTS) == PORTS


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match=r"no netlist of hushqa_hs__srinv_1; run `make extract` first"):
        netlist.read(tmp_path / f"{SRINV}.spice", SRINV, PORTS)


@pytest.mark.parametrize("case, problem", [
    ("garbled_netlist.spice", "line 6: unreadable netlist line 'this is not spice'"),
    ("other_ports.spice", "ports A SLP VGND VNB VPB VPWR Y differ"),
    ("nested.spice", "line 5: a second .subckt"),
])
def test_garbled_netlist_fails(case, problem):
    with pytest.raises(CharError, match=re.escape(problem)):
        netlist.read(CASES / case, SRINV, PORTS)


def test_binary_netlist_fails(tmp_path):
    path = tmp_path / f"{SRINV}.spice"
    path.write_bytes(b"\x89PNG\x00\xff\xfe")
    with pytest.raises(CharError, match=str(path)):
        netlist.read(path, SRINV, PORTS)


# ngspice output

COLUMNS = ["time", "v(a)", "i(vvpwr)"]


def test_wrdata_reads(tmp_path):
    path = tmp_path / "trial.txt"
    path.write_text(" time v(a) i(vvpwr)\n 0 0 -1e-12\n 1e-9 1.8 -2e-12\n")
    assert ngspice.read_columns(path, COLUMNS, "case")["v(a)"] == [0.0, 1.8]


@pytest.mark.parametrize("text, problem", [
    (" time v(a)\n 0 0\n 1e-9 1.8\n", "holds time v(a), not time v(a) i(vvpwr)"),
    (" time v(a) i(vvpwr)\n 0 0 -1e-12\n 1e-9 1.8\n", "line 3 has 2 fields, not 3"),
    (" time v(a) i(vvpwr)\n 0 0 -1e-12\n 1e-9 1.8 -2e-1x2\n", "garbled ngspice line 3"),
    (" time v(a) i(vvpwr)\n 0 0 -1e-12\n 1e-9 nan -2e-12\n", "not finite"),
    ("", "is empty"),
])
def test_garbled_wrdata_fails(tmp_path, text, problem):
    path = tmp_path / "trial.txt"
    path.write_text(text)
    with pytest.raises(CharError, match=re.escape(problem)):
        ngspice.read_columns(path, COLUMNS, "case")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice wrote no trial.txt"):
        ngspice.read_columns(tmp_path / "trial.txt", COLUMNS, "case")


def test_printed_values():
    lines = ["ngspice 5 -> print i(vvpwr) i(vvgnd)", "Doing analysis at TEMP = 25.000000", "i(vvpwr) = -5.4e-12",
             "i(vvgnd) = 5.3e-12"]
    assert ngspice.printed_values(lines, ["i(vvpwr)", "i(vvgnd)"], "case") == {"i(vvpwr)": -5.4e-12,
                                                                              "i(vvgnd)": 5.3e-12}


def test_missing_printed_measure_fails():
    with pytest.raises(CharError, match=r"printed i\(vvgnd\) 0 times"):
        ngspice.printed_values(["i(vvpwr) = -5.4e-12"], ["i(vvpwr)", "i(vvgnd)"], "case")


def test_garbled_printed_line_fails():
    with pytest.raises(CharError, match=r"garbled ngspice line 'i\(vvpwr\) = -5.4e-1z'"):
        ngspice.printed_values(["i(vvpwr) = -5.4e-1z"], ["i(vvpwr)"], "case")


def fake_ngspice(tmp_path, answer):
    """A stand-in for ngspice that prints answer for every batch, so the session's checks can be seen."""
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\nwhile read line; do\n  case \"$line\" in\n"
                       f"    echo*) printf '%s\\n' {answer!r}; echo \"${{line#echo }}\";;\n"
                       "    quit) exit 0;;\n  esac\ndone\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    return str(program)


def test_ngspice_error_line_fails(tmp_path):
    with pytest.raises(CharError, match="ngspice failed during loading the models: Error: unknown subckt"):
        ngspice.Session(tmp_path / "run", "* deck\n", program=fake_ngspice(tmp_path, "Error: unknown subckt"))


def test_ngspice_that_stops_fails(tmp_path):
    program = tmp_path / "ngspice"
    program.write_text("#!/bin/sh\nexit 3\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(CharError, match="ngspice (ended|stopped)"):
        ngspice.Session(tmp_path / "run", "* deck\n", program=str(program))


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(CharError, match="can't start"):
        ngspice.Session(tmp_path / "run", "* deck\n", program=str(tmp_path / "no-ngspice"))


# kit and corners

def test_corners_come_from_the_locked_limits():
    name, corners = kit.corners(ROOT / "signoff" / "hushqa.limits.toml")
    assert name == "sky130"
    assert corners == [kit.Corner("tt_025C_1v80", "tt", 1.8, 25.0), kit.Corner("ss_100C_1v60", "ss", 1.6, 100.0)]


def test_corner_without_a_supply_fails():
    with pytest.raises(CharError, match="lacks a name, process, vdd or temp"):
        kit.corners(CASES / "novdd.limits.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(CharError, match="no such limits file"):
        kit.corners(tmp_path / "hushqa.limits.toml")


def test_kit_that_is_not_on_this_machine_fails():
    with pytest.raises(CharError, match="kit nokit is not on this machine"):
        kit.locate("nokit")


def test_kit_without_its_folders_fails():
    with pytest.raises(CharError, match="PDK_ROOT and FLOW_HOME not set"):
        kit.locate("sky130", environ={})


def test_kit_reference_reads_the_index_range():
    found = kit.locate("sky130")
    reference = kit.reference(found.liberty, "sky130")
    assert (reference.slews[0], reference.slews[-1]) == (0.01, 1.5)
    assert reference.loads[0] == 0.0 and 0.2 < reference.loads[-1] < 0.3
    assert kit.grid(reference.slews) == (0.01, 0.03903, 0.13172, 0.44449, 1.5)
    assert reference.supplies == {"VGND": ("primary_ground", False), "VNB": ("primary_ground", False),
                                  "VPB": ("primary_power", True), "VPWR": ("primary_power", True)}


@pytest.mark.parametrize("case, problem", [("garbled_kit.lib", "garbled_kit.lib"),
                                           ("short_kit.lib", "no cell sky130_fd_sc_hs__inv_1")])
def test_garbled_kit_liberty_fails(case, problem):
    with pytest.raises(CharError, match=re.escape(problem)):
        kit.reference(CASES / case, "sky130")


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(CharError, match="No such file"):
        kit.reference(tmp_path / "sky130_fd_sc_hs__tt_025C_1v80.lib", "sky130")


def test_scaled_grid_keeps_the_kit_spacing():
    assert kit.scaled((0.0, 0.01854, 0.04614, 0.09568, 0.23811), 0.01854) == (0.0, 0.00144, 0.00359, 0.00745,
                                                                                 0.01854)


# the command

def char(capsys, tmp_path, *options):
    out = tmp_path / "lib"
    out.mkdir(exist_ok=True)
    stale = out / "hushqa_hs__tt_025C_1v80.lib"
    stale.write_text("old\n")
    code = cli.main(["char", "--out", str(out), "--work", str(tmp_path / "char"), *options])
    return code, capsys.readouterr().err, sorted(path.name for path in out.iterdir())


def test_char_without_netlists_fails_and_writes_no_liberty(capsys, tmp_path):
    code, errors, left = char(capsys, tmp_path, "--netlists", str(tmp_path / "extracted"))
    assert code == 1
    assert "no netlist of hushqa_hs__slpinv_1; run `make extract` first" in errors
    assert left == []


def test_char_with_a_garbled_netlist_fails(capsys, tmp_path):
    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for name in ("hushqa_hs__slpinv_1", SRINV):
        (netlists / f"{name}.spice").write_text((CASES / "garbled_netlist.spice").read_text().replace(SRINV, name))
    code, errors, left = char(capsys, tmp_path, "--netlists", str(netlists))
    assert code == 1 and "unreadable netlist line" in errors and left == []


def test_char_with_a_kit_that_is_not_here_fails(capsys, tmp_path):
    code, errors, left = char(capsys, tmp_path, "--limits", str(CASES / "nokit.limits.toml"))
    assert code == 1 and "kit nokit is not on this machine" in errors and left == []


def test_char_with_a_garbled_kit_liberty_fails(capsys, tmp_path, monkeypatch):
    flow = tmp_path / "flow"
    (flow / "platforms" / "sky130hs" / "lib").mkdir(parents=True)
    (flow / "platforms" / "sky130hs" / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib").write_text(
        (CASES / "garbled_kit.lib").read_text())
    monkeypatch.setenv("FLOW_HOME", str(flow))
    code, errors, left = char(capsys, tmp_path)
    assert code == 1 and "sky130_fd_sc_hs__tt_025C_1v80.lib" in errors and left == []


def test_char_of_an_unknown_cell_fails(capsys, tmp_path):
    code, errors, _ = char(capsys, tmp_path, "hushqa_hs__gone_1")
    assert code == 1 and "has no cell hushqa_hs__gone_1" in errors


# the Liberty text

@pytest.mark.parametrize("value, text", [(0.0, "0"), (-0.0, "0"), (1.5, "1.5"), (0.00012345678, "0.0001234568"),
                                         (3.2e-9, "3.2e-09"), (-0.004461592, "-0.004461592")])
def test_numbers(value, text):
    assert libwrite.number(value) == text


def test_written_library_reads_back():
    cell = arcs.Cell("hushqa_hs__inv_1", dict(XOR, inputs=["A"], function="!A"))
    figures = cellchar.characterise(Scripted(cell, 0.0), [1e-11, 1e-10, 1e-9], [0.0, 1e-14, 1e-13])
    found = kit.locate("sky130")
    reference = kit.reference(found.liberty, "sky130")
    entry = {"supplies": ["VGND", "VNB", "VPB", "VPWR"]}
    text = libwrite.library("hushqa_hs__tt_025C_1v80", figures.corner, reference, Thresholds(0.5, 0.5, 0.2, 0.8),
                            [figures], {cell.name: entry}, "10 ns", lambda name: 1.4386, "generated by a test")
    assert text.splitlines()[0] == "/* generated by a test */"
    library = liberty.parse(text, "written")
    group = library.one("cell", "hushqa_hs__inv_1")
    assert group.attributes.get("area") == "1.4386"
    pin = group.one("pin", "Y")
    assert pin.attributes.get("three_state") == "(SLP&!SLPB)" and pin.attributes.get("function") == "(!A)"
    kinds = sorted((timing.attributes.get("related_pin"), timing.attributes.get("timing_type", "combinational"))
                   for timing in pin.all("timing"))
    assert kinds == [("A", "combinational"), ("SLP", "three_state_disable"), ("SLP", "three_state_enable"),
                     ("SLPB", "three_state_disable"), ("SLPB", "three_state_enable")]
    rise = pin.all("timing")[0].all("cell_rise")[0]
    assert liberty.numbers(rise.complex["index_1"][0][0], "written") == [0.01, 0.1, 1.0]
    # Y's own capacitance with the driver off is 1 fC over 1.8 V, and every load index adds it, as STA does
    own = 1e-3 / VDD
    assert float(pin.attributes["capacitance"]) == pytest.approx(own)
    fall = pin.all("timing")[0].all("fall_transition")[0]
    for table in (rise, fall, pin.all("internal_power")[0].all("rise_power")[0]):
        index = liberty.numbers(table.complex["index_2"][0][0], "written")
        assert index == pytest.approx([own, 0.01 + own, 0.1 + own], rel=1e-6)
    assert float(pin.attributes["max_capacitance"]) == pytest.approx(0.1 + own, rel=1e-6)
    # the table's first entry is the one simulated with no capacitor
    assert liberty.numbers(rise.complex["values"][0][0], "written")[0] == pytest.approx(0.1)
    assert [leakage.attributes.get("when") for leakage in group.all("leakage_power")] == [
        "!A&!SLP&SLPB", "!A&SLP&!SLPB", "A&!SLP&SLPB", "A&SLP&!SLPB"]


class Arc:
    def __init__(self, kind="combinational"):
        self.kind = kind


def slew_table(slews_at_1500ps):
    """A table over slews 10 ps and 1.5 ns and loads 0, 10 fF and 100 fF, with these output slews at 1.5 ns."""
    table = cellchar.Table([1e-11, 1.5e-9], [0.0, 1e-14, 1e-13])
    for load, slew in zip(table.loads, slews_at_1500ps):
        table.slew[1.5e-9, load] = slew
        table.slew[1e-11, load] = slew / 2
    return table


def limited(*tables, kinds=None):
    figures = cellchar.Figures(arcs.Cell("hushqa_hs__inv_1", dict(XOR, inputs=["A"], function="!A")), None)
    figures.timing = [(Arc(kind), table) for kind, table in zip(kinds or ["combinational"] * len(tables), tables)]
    return libwrite.slew_limited_load(figures, 1.5e-9)


def test_max_capacitance_where_the_output_slew_reaches_the_input_limit():
    # 1.0 ns at 10 fF and 2.0 ns at 100 fF: 1.5 ns halfway, at 55 fF
    assert limited(slew_table([0.5e-9, 1.0e-9, 2.0e-9])) == pytest.approx(5.5e-14)
    # just short of the limit at the last load, the last load; just past it, just under
    assert limited(slew_table([0.5e-9, 1.0e-9, 1.499e-9])) == pytest.approx(1e-13)
    assert limited(slew_table([0.5e-9, 1.0e-9, 1.501e-9])) < 1e-13
    # past it at the first load, the first load
    assert limited(slew_table([1.6e-9, 1.8e-9, 2.0e-9])) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_max_capacitance_takes_the_slowest_output_edge_in_either_order(order):
    tables = [slew_table([0.5e-9, 1.0e-9, 2.0e-9]), slew_table([0.5e-9, 1.25e-9, 2.0e-9])][::order]
    # the second reaches 1.5 ns at 10 fF plus a third of 90 fF
    assert limited(*tables) == pytest.approx(1e-14 + 9e-14 / 3)


def test_max_capacitance_reads_logic_edges_only_and_needs_one():
    fast, slow = slew_table([0.5e-9, 1.0e-9, 1.2e-9]), slew_table([1.6e-9, 1.8e-9, 2.0e-9])
    for kind in ("three_state_enable", "three_state_disable"):
        assert limited(fast, slow, kinds=["combinational", kind]) == pytest.approx(1e-13)
    with pytest.raises(CharError, match="no table of a logic edge"):
        limited(slow, kinds=["three_state_enable"])


def stops(job):
    """A session whose output stops short, as the pool's workers see it."""
    raise CharError(f"{job.cell} at {job.corner.name}: v(y) does not rise through 0.96 V")


def test_char_that_fails_in_a_session_writes_no_liberty(capsys, tmp_path, monkeypatch):
    from hushqa.char import run

    netlists = tmp_path / "extracted"
    netlists.mkdir()
    for path in (ROOT / "cells").glob("*/hushqa_hs__*.spice"):
        (netlists / path.name).write_text(path.read_text())
    monkeypatch.setattr(run, "session", stops)
    code, errors, left = char(capsys, tmp_path, "--netlists", str(netlists), "--workers", "1")
    assert code == 1 and "does not rise through 0.96 V" in errors and left == []


# operating points that ngspice reaches by a fallback

def test_stepping_recovered_by_true_gmin():
    answers = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
               "Note: Starting true gmin stepping", "Note: True gmin stepping completed"]
    assert ngspice.recovered(answers, 1)


def test_stepping_recovered_by_source_stepping():
    answers = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
               "Note: Starting source stepping", "Note: Source stepping completed"]
    assert ngspice.recovered(answers, 0)
    assert ngspice.recovered(answers, 1)


def test_stepping_that_every_method_fails():
    answers = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
               "Warning: source stepping failed", "Note: Transient op started"]
    assert not any(ngspice.recovered(answers, index) for index in range(len(answers)))


# settling of a trial

def settling_wave(output_drift):
    """Supply current flat over the window, Y moving by output_drift of the supply in its last quarter."""
    time = [0.0, 4e-9, 6e-9, 10e-9, 12e-9, 17.5e-9, 20e-9]
    current = [0.0, 0.0, 1e-4, 1e-6, 1e-9, 1e-9, 1e-9]
    level = [VDD, VDD, VDD, 0.5 * VDD, 0.1 * VDD, 0.1 * VDD, (0.1 - output_drift) * VDD]
    return waves.Wave({"time": time, "i(vvpwr)": current, "v(y)": level}, "case")


def settled(wave):
    from types import SimpleNamespace

    from hushqa.char.session import CellSession

    owner = SimpleNamespace(supplies={"VPWR": VDD, "VGND": 0.0}, vdd=VDD, cell=SimpleNamespace(outputs=["Y"]))
    return CellSession.settled(owner, wave, 3e-9, 20e-9, 10e-9)


def test_output_still_falling_at_the_window_end_is_not_settled():
    # a falling output discharges into VGND, so VPWR's current is flat while Y still moves
    assert not settled(settling_wave(0.0011))


def test_output_flat_to_a_thousandth_of_the_supply_is_settled():
    assert settled(settling_wave(0.0009))


def test_output_let_go_before_the_edge_is_not_watched():
    # an enable trial releases its pull just before the edge, and the floating output may creep then
    wave = settling_wave(0.0)
    wave.columns["v(y)"] = [0.0, 0.01 * VDD, 0.01 * VDD, 0.5 * VDD, 0.1 * VDD, 0.1 * VDD, 0.1 * VDD]
    assert settled(wave)


def test_floating_output_after_entry_is_not_watched():
    from types import SimpleNamespace

    from hushqa.char.session import CellSession

    owner = SimpleNamespace(supplies={"VPWR": VDD, "VGND": 0.0}, vdd=VDD, cell=SimpleNamespace(outputs=["Y"]))
    assert CellSession.settled(owner, settling_wave(0.01), 3e-9, 20e-9, 10e-9, driven=False)
    assert not CellSession.settled(owner, settling_wave(0.01), 3e-9, 20e-9, 10e-9, driven=True)


def test_settling_without_the_output_vector_fails():
    wave = settling_wave(0.0)
    del wave.columns["v(y)"]
    with pytest.raises(CharError, match=r"no vector v\(y\)"):
        settled(wave)
