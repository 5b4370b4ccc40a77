import pytest

from hushqa import liberty, tables
from hushqa.liberty import LibertyError
from hushqa.tables import Case, TablesError

XOR = {"function": "A^B", "inputs": ["A", "B"], "outputs": ["Y"],
       "ports": ["A", "B", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]}
CELL = "hushqa_hs__srxor2_1"

LIB = """library ("t") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template ("delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
    }
    cell ("hushqa_hs__srxor2_1") {
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("B") { direction : "input"; capacitance : 0.005; }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : non_unate;
                cell_rise ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.4, 0.5"); }
                rise_transition ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.4, 0.6"); }
                fall_transition ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.3, 0.3"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : non_unate;
                cell_rise ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.4, 0.5"); }
                rise_transition ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.3, 0.4"); }
                cell_fall ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.4, 0.6"); }
                fall_transition ("delay") { index_1 ("0.1, 1.5"); index_2 ("0, 0.01854");
                    values ("0.1, 0.2", "0.3, 0.3"); }
            }
        }
    }
}
"""


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "t.lib"
    path.write_text(LIB)
    return path, liberty.read(path)


def test_every_edge_of_every_input_in_each_side_state():
    found = tables.cases_of(CELL, XOR, 1.5, 0.01854)
    assert len(found) == 8
    assert {(case.related, case.rising, case.side) for case in found} == {
        (pin, rising, ((other, level),)) for pin, other in (("A", "B"), ("B", "A"))
        for rising in (True, False) for level in (0, 1)}


def test_levels_make_the_named_edge():
    # Y = A ^ B rises when A rises with B low and when A falls with B high
    low = tables.levels_of(Case(CELL, "A", True, (("B", 0),), 1.5, 0.01854), XOR)
    high = tables.levels_of(Case(CELL, "A", True, (("B", 1),), 1.5, 0.01854), XOR)
    assert low["A"] == (1, 0) and high["A"] == (0, 1)
    assert low["SLP"] == (0, 0) and low["SLPB"] == (1, 1)


def test_deck_ramps_over_the_slew_thresholds():
    case = Case(CELL, "A", True, (("B", 0),), 1.5, 0.01854)
    text = tables.deck([case], {CELL: XOR}, (0.5, 0.5, 0.2, 0.8), "h.spice", "n.spice")
    # 1.5 ns between 20 % and 80 % is a 2.5 ns ramp, from 10.15 ns, 10 ns after the 50 ps opposite edge
    assert "10.15n {0*vdd} 12.65n {1*vdd})" in text
    assert "c_srxor2_1_a_rise_b0_s1500_c18.54 y_srxor2_1_a_rise_b0_s1500_c18.54 0 0.01854p" in text
    assert "val=$&at_in rise=1 td=10.14n targ v(y_srxor2_1_a_rise_b0_s1500_c18.54) val=$&at_out rise=1" in text


@pytest.mark.parametrize("table, simulated, pct", [(0.500, 0.500, 0.0), (0.5249, 0.500, 4.98), (0.5251, 0.500, 5.02),
                                                   (0.4751, 0.500, 4.98), (0.4749, 0.500, 5.02),
                                                   (0.0419, 0.040, 0.0), (0.0421, 0.040, 5.25)])
def test_miss_past_five_percent_and_two_picoseconds(table, simulated, pct):
    assert tables.miss_pct(table, simulated) == pytest.approx(pct, abs=0.01)


def readings_of(cases, delays, slews, charges):
    found = {"supply": 1.8}
    for case in cases:
        side = dict(case.side)
        level = side.get("B", side.get("A"))
        found[f"d_{case.name}"] = delays[level] * 1e-9
        found[f"t_{case.name}"] = slews[level] * 1e-9
        found[f"q_{case.name}"] = -charges[level] * 1.8e-12
    return found


@pytest.mark.parametrize("delays", [{0: 0.40, 1: 0.55}, {0: 0.55, 1: 0.40}])
def test_slowest_side_state_is_set_against_the_table_in_either_order(library, delays):
    path, lib = library
    cases = tables.cases_of(CELL, XOR, 1.5, 0.01854) + tables.cases_of(CELL, XOR, 0.01, 0.0)
    readings = readings_of(cases, delays, {0: 0.4, 1: 0.4}, {0: 0.004, 1: 0.004})
    found = tables.side_figures(readings, cases, lib, {CELL: lib.one("cell", CELL)}, path, 1.8)
    # the A rise table gives 0.5 ns at this point; the slower side state reads 0.55 ns, 9.09 % above it
    assert found["srxor2_1_a_rise_delay_miss_pct"] == pytest.approx(100 * 0.05 / 0.55)
    # fall: 0.6 ns against 0.55
    assert found["srxor2_1_a_fall_delay_miss_pct"] == pytest.approx(100 * 0.05 / 0.55)
    assert found["srxor2_1_a_rise_slew_miss_pct"] == 0.0
    # the fall transition table gives 0.3 ns against 0.4, and B's capacitance 5 fF against 4
    assert found["srxor2_1_a_fall_slew_miss_pct"] == pytest.approx(25.0)
    assert found["srxor2_1_b_capacitance_miss_pct"] == pytest.approx(25.0)
    assert found["worst_miss_pct"] == max(value for key, value in found.items() if key.endswith("_miss_pct")
                                          and "worst" not in key)


@pytest.mark.parametrize("charges", [{0: 0.004, 1: 0.006}, {0: 0.006, 1: 0.004}])
def test_largest_capacitance_is_set_against_the_liberty_in_either_order(library, charges):
    path, lib = library
    cases = tables.cases_of(CELL, XOR, 1.5, 0.01854) + tables.cases_of(CELL, XOR, 0.01, 0.0)
    readings = readings_of(cases, {0: 0.5, 1: 0.5}, {0: 0.4, 1: 0.4}, charges)
    found = tables.side_figures(readings, cases, lib, {CELL: lib.one("cell", CELL)}, path, 1.8)
    # 6 fF in the larger side state against 4 fF for A and 5 fF for B in the Liberty
    assert found["srxor2_1_a_capacitance_miss_pct"] == pytest.approx(100 * 2 / 6)
    assert found["srxor2_1_b_capacitance_miss_pct"] == pytest.approx(100 * 1 / 6)
    assert found["capacitance_worst_miss_pct"] == pytest.approx(100 * 2 / 6)


@pytest.mark.parametrize("stated", [0.00503, 0.00521])
def test_capacitance_of_the_mean_side_state_misses(library, stated):
    # B reads 4.84 fF in one side state and 5.22 fF in the other; a Liberty at their mean misses by 3.6 %, and
    # one at the larger state passes
    path, lib = library
    text = path.read_text().replace('pin ("B") { direction : "input"; capacitance : 0.005; }',
                                    f'pin ("B") {{ direction : "input"; capacitance : {stated}; }}')
    assert text != path.read_text()
    path.write_text(text)
    lib = liberty.read(path)
    cases = tables.cases_of(CELL, XOR, 1.5, 0.01854) + tables.cases_of(CELL, XOR, 0.01, 0.0)
    readings = readings_of(cases, {0: 0.5, 1: 0.5}, {0: 0.4, 1: 0.4}, {0: 0.00484, 1: 0.00522})
    found = tables.side_figures(readings, cases, lib, {CELL: lib.one("cell", CELL)}, path, 1.8)
    assert found["srxor2_1_b_capacitance_miss_pct"] == pytest.approx(100 * abs(stated - 0.00522) / 0.00522)
    assert (found["srxor2_1_b_capacitance_miss_pct"] > 1) == (stated < 0.0051)


def test_unequal_thresholds_or_a_missing_one_fail(tmp_path):
    path = tmp_path / "t.lib"
    path.write_text(LIB.replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;"))
    with pytest.raises(LibertyError, match="differ"):
        tables.thresholds_of(liberty.read(path), path)
    path.write_text(LIB.replace("    input_threshold_pct_rise : 50;\n", ""))
    with pytest.raises(LibertyError, match="input_threshold_pct"):
        tables.thresholds_of(liberty.read(path), path)


def test_arc_missing_from_the_liberty_fails(library):
    path, lib = library
    cell = lib.one("cell", CELL)
    with pytest.raises(LibertyError, match="no arc from C"):
        tables.table_point(lib, cell, path, (CELL, "C", True, 1.5, 0.01854))


def test_outside_sign_off_it_refuses_to_run(tmp_path):
    with pytest.raises(TablesError, match="SIGNOFF_HEADER"):
        tables.run_sides(tmp_path, {})


# OpenSTA on the same stage

DCALC = """stage A 0.13172 0.0077
Library: hushqa_hs__tt_025C_1v80
A v -> Y v
Table value = 0.423789
Delay = 0.423789
Table value = 0.365851
Slew = 0.365851
A ^ -> Y v
Delay = {fall_other}
Slew = 0.3
A ^ -> Y ^
Delay = 0.365434
Slew = 0.389023
A v -> Y ^
Delay = 0.365434
Slew = 0.389023
"""


@pytest.mark.parametrize("fall_other, delay", [(0.4, 0.423789), (0.5, 0.5)])
def test_dcalc_takes_the_greater_input_edge_in_either_order(fall_other, delay):
    found = tables.parse_dcalc(DCALC.format(fall_other=fall_other), "Y")
    assert found["A", False, 0.13172, 0.0077] == (pytest.approx(delay), pytest.approx(0.365851))
    assert found["A", True, 0.13172, 0.0077] == (pytest.approx(0.365434), pytest.approx(0.389023))


ENABLE = """stage SLP 0.13172 0.0077
SLP ^ -> Y 0Z
Delay = 0.027461
Slew = 0.000000
SLP v -> Y Z1
Delay = 0.254660
Slew = 0.231526
SLP v -> Y Z0
Delay = 0.259284
Slew = 0.234468
"""


def test_dcalc_reads_enabling_edges_and_leaves_out_disabling_ones():
    found = tables.parse_dcalc(ENABLE, "Y")
    assert found == {("SLP", True, 0.13172, 0.0077): (0.25466, 0.231526),
                     ("SLP", False, 0.13172, 0.0077): (0.259284, 0.234468)}
    with pytest.raises(TablesError, match="not known here"):
        tables.parse_dcalc(ENABLE.replace("Y Z0", "Y X0"), "Y")


def test_dcalc_garbled_or_astray_fails():
    with pytest.raises(TablesError, match="garbled"):
        tables.parse_dcalc(DCALC.format(fall_other="0.4ns"), "Y")
    with pytest.raises(TablesError, match="outside its stage"):
        tables.parse_dcalc(DCALC.format(fall_other=0.4).replace("stage A 0.13172 0.0077\n", ""), "Y")
    with pytest.raises(TablesError, match="outside its stage"):
        tables.parse_dcalc(DCALC.format(fall_other=0.4).replace("A v -> Y v", "B v -> Y v"), "Y")


def test_stage_script_sets_the_load_on_the_output_port():
    entry = dict(XOR, sleep=["SLP", "SLPB"])
    text = tables.sta_script("x.lib", CELL, entry, (0.13172,), (0.0077,))
    assert "set_input_transition 0.13172 [all_inputs]" in text
    assert "set_load 0.0077 [get_ports Y]" in text
    # A, B, SLP and SLPB
    assert text.count("report_dcalc") == 4
    assert ".A(A), .B(B), .SLP(SLP), .SLPB(SLPB), .Y(Y)" in tables.stage_verilog(CELL, entry)


@pytest.mark.parametrize("delays", [{0: 0.30, 1: 0.25}, {0: 0.25, 1: 0.30}])
def test_stage_sets_sta_against_the_slower_side_state(delays):
    cases = tables.cases_of(CELL, XOR, 0.13172, 0.0077)
    readings = readings_of(cases, delays, {0: 0.2, 1: 0.2}, {0: 0.0, 1: 0.0})
    sta = {CELL: {(pin, rising, 0.13172, 0.0077): (0.33, 0.2) for pin in ("A", "B") for rising in (True, False)}}
    found = tables.stage_figures(readings, cases, sta, {CELL: 1.0})
    # OpenSTA's 0.33 ns against the slower 0.30 ns is 10 % over; the slews agree
    assert found["srxor2_1_a_rise_131.72ps_7.7ff_delay_miss_pct"] == pytest.approx(10.0)
    assert found["srxor2_1_b_fall_131.72ps_7.7ff_slew_miss_pct"] == 0.0
    assert found["worst_miss_pct"] == found["middle_worst_miss_pct"] == pytest.approx(10.0)


def test_table_is_read_as_sta_reads_it_with_the_output_capacitance(tmp_path):
    # Y states 9.27 fF, so a 9.27 fF capacitor puts 18.54 fF on the net, the table's second load point
    path = tmp_path / "t.lib"
    path.write_text(LIB.replace('direction : "output";', 'direction : "output";\n            capacitance : 0.00927;'))
    lib = liberty.read(path)
    delay, slew = tables.table_point(lib, lib.one("cell", CELL), path, (CELL, "A", True, 1.5, 0.00927))
    assert (delay, slew) == (pytest.approx(0.5), pytest.approx(0.4))


def test_enabling_edges_at_every_vector_with_y_pulled_to_the_other_rail():
    found = tables.enable_cases(CELL, XOR, 0.13172, 0.0077)
    assert [(dict(case.side)["A"], dict(case.side)["B"], case.rising) for case in found] == [
        (0, 0, False), (0, 1, True), (1, 0, True), (1, 1, False)]
    text = tables.deck(found[1:2], {CELL: XOR}, (0.5, 0.5, 0.2, 0.8), "h.spice", "n.spice")
    name = found[1].name
    # SLP falls and SLPB rises over 0.13172 / 0.6 ns from 10.15 ns; Y is pulled low, away from the high it enables to
    assert f"vslp_{name} slp_{name} 0 pwl(0 {{0*vdd}} 0.1n {{0*vdd}} 0.15n {{1*vdd}} 10.15n {{1*vdd}} 10.3695n" in text
    assert f"vslpb_{name} slpb_{name} 0 pwl(0 {{1*vdd}}" in text
    assert f"vpull_{name} pull_{name} 0 pwl(0 0 1.15n 0 1.16n 1 9.95n 1 9.96n 0)" in text
    assert f"(v(y_{name})-0*v(vpwr))" in text
    assert f"trig v(slp_{name}) val=$&at_in fall=1" in text


def test_an_enabling_edge_is_set_against_both_sleep_pins():
    cases = tables.enable_cases(CELL, XOR, 0.13172, 0.0077)
    readings = {"supply": 1.8}
    for case in cases:
        readings |= {f"d_{case.name}": 0.25e-9, f"t_{case.name}": 0.2e-9, f"q_{case.name}": 0.0}
    sta = {CELL: {(pin, rising, 0.13172, 0.0077): (0.25 if pin == "SLP" else 0.30, 0.2)
                  for pin in ("SLP", "SLPB") for rising in (True, False)}}
    found = tables.stage_figures(readings, cases, sta, {CELL: 1.0})
    assert found["srxor2_1_slp_rise_131.72ps_7.7ff_delay_miss_pct"] == 0.0
    assert found["srxor2_1_slpb_rise_131.72ps_7.7ff_delay_miss_pct"] == pytest.approx(20.0)


@pytest.mark.parametrize("grid, off", [(0.33, 0.36), (0.36, 0.33)])
def test_points_between_the_index_have_a_worst_figure_of_their_own(grid, off):
    cases = tables.cases_of(CELL, XOR, 0.13172, 0.0077) + tables.cases_of(CELL, XOR, 0.25, 0.002)
    readings = readings_of(cases, {0: 0.30, 1: 0.30}, {0: 0.2, 1: 0.2}, {0: 0.0, 1: 0.0})
    sta = {CELL: {(pin, rising, slew, load): (value, 0.2) for pin in ("A", "B") for rising in (True, False)
                  for slew, load, value in ((0.13172, 0.0077, grid), (0.25, 0.002, off))}}
    found = tables.stage_figures(readings, cases, sta, {CELL: 1.0}, between={(0.25, 0.002)})
    # 0.33 ns against 0.30 ns is 10 % over, and 0.36 ns 20 %
    assert found["worst_miss_pct"] == found["middle_worst_miss_pct"] == pytest.approx(100 * (grid - 0.3) / 0.3)
    assert found["between_worst_miss_pct"] == pytest.approx(100 * (off - 0.3) / 0.3)


def test_a_stage_without_its_points_fails():
    cases = tables.cases_of(CELL, XOR, 0.13172, 0.0077)
    readings = readings_of(cases, {0: 0.30, 1: 0.30}, {0: 0.2, 1: 0.2}, {0: 0.0, 1: 0.0})
    sta = {CELL: {(pin, rising, 0.13172, 0.0077): (0.3, 0.2) for pin in ("A", "B") for rising in (True, False)}}
    with pytest.raises(TablesError, match="no point between"):
        tables.stage_figures(readings, cases, sta, {CELL: 1.0}, between={(0.25, 0.002)})
    with pytest.raises(TablesError, match="no point on the grid"):
        tables.stage_figures({}, [], {}, {})
