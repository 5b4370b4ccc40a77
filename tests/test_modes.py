import shutil

import pytest

from hushqa import modes
from hushqa.modes import ModesError

INV = {"function": "!A", "inputs": ["A"], "outputs": ["Y"], "sleep": ["SLP", "SLPB"],
       "ports": ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"],
       "modes": ["active", "deep_sleep", "retain1", "retain0"], "levels": {"Y": [0.1, 0.9]}}
# a cell without retention modes and with a reduced swing
SLPINV = dict(INV, modes=["active", "deep_sleep"], levels={"Y": [0.25, 0.65]})
XOR = dict(INV, function="A^B", inputs=["A", "B"], ports=["A", "B", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"])
CELL = "hushqa_hs__srinv_1"

# a view that latches Y on entering a retention mode, and one that follows A to the strong rail
LATCHING = """module hushqa_hs__srinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;
  reg held;
  always @(*) if (!SLP && SLPB) held = !A;
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !A : held;
endmodule
"""
FOLLOWING = """module hushqa_hs__srinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;
  assign Y = (SLP && !SLPB) ? 1'bz : (!SLP && SLPB) ? !A : !SLP ? (!A ? 1'b1 : 1'bx) : (!A ? 1'bx : 1'b0);
endmodule
"""


def test_every_mode_at_every_vector_and_the_tours():
    found = modes.sequences(CELL, INV)
    # three modes other than active at two vectors, and a tour from each vector
    assert len(found) == 8
    assert len(modes.sequences("hushqa_hs__srxor2_1", XOR)) == 16
    retain = next(run for run in found if run.tag == "retain1_a0")
    assert [mode for mode, _ in retain.phases] == ["active", "retain1", "retain1", "retain1", "active"]
    assert [dict(vector)["A"] for _, vector in retain.phases] == [0, 0, 1, 0, 0]
    tour = next(run for run in found if run.tag == "tour_a1")
    assert [mode for mode, _ in tour.phases] == ["active", "retain1", "retain0", "deep_sleep", "retain0", "retain1",
                                                 "active"]


def test_pairs_that_are_no_mode_of_the_cell_are_visited_too():
    found = modes.sequences("hushqa_hs__slpinv_1", SLPINV)
    assert [run.tag for run in found] == ["deep_sleep_a0", "retain1_a0", "retain0_a0", "tour_a0", "deep_sleep_a1",
                                          "retain1_a1", "retain0_a1", "tour_a1"]
    assert modes.statics("hushqa_hs__slpinv_1", SLPINV) == []


def test_settled_states_are_the_retention_modes():
    assert [state.tag for state in modes.statics(CELL, INV)] == ["retain1_a0", "retain1_a1", "retain0_a0",
                                                                  "retain0_a1"]


def test_sources_ramp_at_each_phase_change():
    assert modes.pwl([0, 1, 1, 0]) == "pwl(0 {0*vdd} 20n {0*vdd} 20.0625n {1*vdd} 60n {1*vdd} 60.0625n {0*vdd})"
    assert modes.pwl([1, 1]) == "{1*vdd}"


def test_deck_loads_y_with_four_inputs_and_reads_before_each_phase_ends():
    text = modes.deck(CELL, INV, 0.002, "h.spice", "n.spice")
    assert "c_srinv_1_retain1_a0 y_srinv_1_retain1_a0 0 0.008p" in text
    assert "meas tran p0_srinv_1_retain1_a0 find v(y_srinv_1_retain1_a0) at=19.9n" in text
    assert "meas tran p4_srinv_1_retain1_a0 find v(y_srinv_1_retain1_a0) at=99.9n" in text
    settled = modes.op_deck(CELL, INV, 0.002, "h.spice", "n.spice")
    assert "vslp_srinv_1_retain0_a1 slp_srinv_1_retain0_a1 0 {1*vdd}" in settled
    assert "tran" not in settled and "\nop\n" in settled


@pytest.mark.parametrize("levels, share, level", [((0.1, 0.9), 0.0999, "0"), ((0.1, 0.9), 0.1001, "mid"),
                                                  ((0.1, 0.9), 0.8999, "mid"), ((0.1, 0.9), 0.9001, "1"),
                                                  ((0.25, 0.65), 0.2499, "0"), ((0.25, 0.65), 0.2501, "mid"),
                                                  ((0.25, 0.65), 0.6499, "mid"), ((0.25, 0.65), 0.6501, "1")])
def test_levels_just_either_side_of_the_stated_shares(levels, share, level):
    assert modes.level(share * 1.8, 1.8, levels) == level


@pytest.mark.parametrize("view, share, agree", [("1", 0.95, True), ("1", 0.85, False), ("0", 0.05, True),
                                                ("0", 0.15, False), ("0", 0.95, False), ("x", 0.5, True),
                                                ("x", 0.0, True), ("z", 0.4, True)])
def test_a_level_of_the_view_must_be_met_and_x_or_z_claims_nothing(view, share, agree):
    assert modes.agrees(view, share * 1.6, 1.6, (0.1, 0.9)) == agree


@pytest.mark.parametrize("levels", [None, {"Y": [0.9, 0.1]}, {"Y": ["low", 0.9]}, {"Y": [0.1]}, {"Z": [0.1, 0.9]}])
def test_missing_or_garbled_levels_fail(levels):
    entry = {key: value for key, value in INV.items() if key != "levels"}
    if levels is not None:
        entry["levels"] = levels
    with pytest.raises(ModesError, match="levels"):
        modes.stated_levels(CELL, entry)


def test_misses_counted_by_hand():
    runs, states = modes.sequences(CELL, INV), modes.statics(CELL, INV)
    seen = {name: "x" for run in runs for name in run.readings()}
    readings = {"supply": 1.8, "supply_op": 1.8, **{name: 0.9 for name in seen},
                **{f"op_{state.name}": 0.9 for state in states}}
    run = next(run for run in runs if run.tag == "retain1_a1")
    # the view: low, low (entered), low after A falls, low after A rises again, low; the cell: low, low, high,
    # 0.69 of the supply, low
    seen |= dict(zip(run.readings(), ["0", "0", "0", "0", "0"]))
    readings |= dict(zip(run.readings(), [0.0, 0.0, 1.8, 1.24, 0.0]))
    misses, count, unknown = modes.compare(CELL, INV, readings, seen)
    # p2 and p3 miss, and so does the settled retain 1 state with A high (view 0 on entry, cell 0.5)
    assert [line.split(":")[0] for line in misses] == ["p2_srinv_1_retain1_a1", "p3_srinv_1_retain1_a1",
                                                       "op_srinv_1_retain1_a1"]
    # 8 sequences of 5 or 7 readings, and 4 settled states
    assert count == 6 * 5 + 2 * 7 + 4
    assert unknown == count - 5 - 1


def view_of(tmp_path, text):
    path = tmp_path / f"{CELL}.v"
    path.write_text(text)
    return path


def test_a_latching_view_keeps_its_entered_level_and_a_following_view_does_not(tmp_path):
    latching = modes.verilog(CELL, INV, view_of(tmp_path, LATCHING), tmp_path / "latching")
    following = modes.verilog(CELL, INV, view_of(tmp_path, FOLLOWING), tmp_path / "following")
    # retain 1 entered with A high (Y low), A falls, then rises again
    names = ["p1_srinv_1_retain1_a1", "p2_srinv_1_retain1_a1", "p3_srinv_1_retain1_a1"]
    assert [latching[name] for name in names] == ["0", "0", "0"]
    assert [following[name] for name in names] == ["x", "1", "x"]
    assert following["p2_srinv_1_deep_sleep_a0"] == "z"


# slpinv_1 as an inverter in every pair but deep sleep, and as its cut rail leaves it
SLPINV_INVERTS = """module hushqa_hs__slpinv_1 (A, SLP, SLPB, Y);
  input A, SLP, SLPB;
  output Y;
  assign Y = (SLP && !SLPB) ? 1'bz : !A;
endmodule
"""
SLPINV_UNKNOWN = SLPINV_INVERTS.replace("1'bz : !A;", "1'bz : (!SLP && SLPB) ? !A : 1'bx;")


def test_a_view_that_inverts_where_a_rail_is_cut_misses(tmp_path):
    cell = "hushqa_hs__slpinv_1"
    runs = modes.sequences(cell, SLPINV)
    # the cell: 0.21 and 0.69 of the supply when active, high with VVGND cut (SLP and SLPB high) whatever A is,
    # and mid with VVPWR cut
    readings = {"supply": 1.8}
    for run in runs:
        for name, (mode, vector) in zip(run.readings(), run.phases):
            active = 0.21 if dict(vector)["A"] else 0.69
            readings[name] = 1.8 * {"active": active, "retain0": 0.83, "retain1": 0.45}.get(mode, 0.5)
    for text, wanted in ((SLPINV_INVERTS, 1), (SLPINV_UNKNOWN, 0)):
        path = tmp_path / f"{cell}.v"
        path.write_text(text)
        seen = modes.verilog(cell, SLPINV, path, tmp_path / str(wanted))
        misses, count, _ = modes.compare(cell, SLPINV, readings, seen)
        # Retain 1 reads mid, so its three readings in each of two sequences and its two in each tour miss (10).
        # Retain 0 reads high and misses where A is high: p2 entered with A low, p1 and p3 entered with A high,
        # and two in the tour with A high (5).
        assert len(misses) == 15 * wanted, misses
        assert count == 6 * 5 + 2 * 7


def test_missing_view_or_simulator_fails(tmp_path, monkeypatch):
    with pytest.raises(ModesError, match="is missing"):
        modes.verilog(CELL, INV, tmp_path / "absent.v", tmp_path / "out")
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(ModesError, match="iverilog is not on PATH"):
        modes.verilog(CELL, INV, view_of(tmp_path, FOLLOWING), tmp_path / "out")


def test_view_that_prints_no_reading_fails(tmp_path, monkeypatch):
    bench = modes.bench
    monkeypatch.setattr(modes, "bench", lambda cell, entry: bench(cell, entry).replace("$display", "if (0) $display"))
    with pytest.raises(ModesError, match="printed no"):
        modes.verilog(CELL, INV, view_of(tmp_path, FOLLOWING), tmp_path / "out")


def test_outside_sign_off_it_refuses_to_run(tmp_path):
    with pytest.raises(ModesError, match="SIGNOFF_HEADER"):
        modes.run(tmp_path, {})


def test_missing_liberty_fails(tmp_path):
    from hushqa import manifest as manifest_mod
    library = manifest_mod.load(modes.ROOT / modes.MANIFEST)
    with pytest.raises(ModesError, match="run make lib"):
        modes.input_capacitance(tmp_path, library, CELL, library.cells[CELL], "tt_025C_1v80")
