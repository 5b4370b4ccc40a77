import os
import pathlib

import klayout.db as db
import pytest

from hushqa.check import CheckError, inputs, lefread, libscan

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check" / "inputs"
LEF = CASES / "cases_inv_1.lef"
LIBERTY = CASES / "cases__tt_025C_1v80.lib"
CDL = CASES / "cases__inv_1.spice"
PLATFORM = pathlib.Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "sky130hs"
MERGED_LEF = PLATFORM / "lef" / "sky130_fd_sc_hs_merged.lef"
KIT_LIBERTY = PLATFORM / "lib" / "sky130_fd_sc_hs__tt_025C_1v80.lib"

needs_platform = pytest.mark.skipif(not os.environ.get("FLOW_HOME"),
                                    reason="FLOW_HOME is unset, so the sky130hs platform files can't be found")


def garbled(source, tmp_path, old, new, name=None):
    """A copy of a case file with one piece of text replaced."""
    text = source.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


def stops(call, path, *words):
    """The call raises CheckError with one line that begins with the path and holds every word."""
    with pytest.raises(CheckError) as raised:
        call()
    message = str(raised.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: "), message
    for word in words:
        assert word in message, message
    return message


# LEF reader on the case file

def test_lef_case_reads_size_pins_and_obstructions():
    macro = lefread.read(LEF)["cases__inv_1"]
    assert macro.size == (1.44, 3.33)
    assert macro.origin == (0.0, 0.0)
    assert (macro.site, macro.kind, macro.line) == ("unit", "CORE", 12)
    assert list(macro.pins) == ["A", "Y", "VGND", "VPWR"]
    pin = macro.pins["A"]
    assert (pin.direction, pin.use) == ("INPUT", "SIGNAL")
    # RECT 0.125 1.300 0.815 1.780 in um is 125 1300 815 1780 in nm
    assert pin.shapes == {"li1": [db.Box(125, 1300, 815, 1780)]}
    assert macro.pins["VGND"].use == "GROUND"
    assert macro.pins["VGND"].shapes["met1"] == [db.Box(0, -245, 1440, 245)]
    assert len(macro.pins["Y"].shapes["li1"]) == 2
    assert macro.obs == {"li1": [db.Box(0, -85, 1440, 85), db.Box(0, 3245, 1440, 3415)]}


def test_lef_polygon_points():
    polygon = lefread.read(LEF)["cases__inv_1"].pins["Y"].shapes["li1"][1]
    assert polygon == db.Polygon([db.Point(985, 1820), db.Point(1355, 1820), db.Point(1355, 2980),
                                  db.Point(985, 2980)])


def test_lef_coordinates_keep_their_text():
    macro = lefread.read(LEF)["cases__inv_1"]
    # 1.2475 would print as 1.248 or 1.247 at three decimals, and a float of it is 1.2474999...
    assert (33, "1.2475") in macro.coordinates
    assert (16, "1.440") in macro.coordinates
    assert macro.coordinates[:4] == [(14, "0.000"), (14, "0.000"), (16, "1.440"), (16, "3.330")]


LEF_FAULTS = [
    ("rect_of_three", "RECT 0.125 1.300 0.815 1.780 ;", "RECT 0.125 1.300 0.815 ;", "line 25: RECT with 3 numbers"),
    ("rect_of_five", "RECT 0.125 1.300 0.815 1.780 ;", "RECT 0.125 1.300 0.815 1.780 2.0 ;",
     "line 25: RECT with 5 numbers"),
    ("word_for_number", "RECT 0.125 1.300 0.815 1.780 ;", "RECT 0.125 1.300 O.815 1.780 ;",
     "line 25: 'O.815' is not a number"),
    ("size_word", "SIZE 1.440 BY 3.330 ;", "SIZE 1.440 BY three ;", "line 16: 'three' is not a number"),
    ("size_without_by", "SIZE 1.440 BY 3.330 ;", "SIZE 1.440 3.330 ;", "line 16: SIZE must read"),
    ("no_size", "  SIZE 1.440 BY 3.330 ;\n", "", "MACRO cases__inv_1 has no SIZE"),
    ("macro_without_end", "END cases__inv_1\n", "", "line 60: MACRO cases__inv_1 ends with END LIBRARY"),
    ("macro_end_misnamed", "END cases__inv_1\n", "END cases__inv_2\n", "line 60: MACRO cases__inv_1 ends with END"),
    ("pin_without_end", "  END A\n", "", "line 27: PIN A has no END before PIN"),
    ("port_without_end", "        RECT 0.125 1.300 0.815 1.780 ;\n    END\n", "        RECT 0.125 1.300 0.815 1.780 ;\n",
     "line 26: a PORT of PIN A has no END"),
    ("rect_before_layer", "      LAYER li1 ;\n        RECT 0.125", "        RECT 0.125", "line 24: RECT before any LAYER"),
    ("polygon_odd", "POLYGON 0.985 1.820 1.355 1.820 1.355 2.980 0.985 2.980 ;",
     "POLYGON 0.985 1.820 1.355 1.820 1.355 2.980 0.985 ;", "POLYGON with 7 numbers"),
    ("symmetry_without_semicolon", "  SYMMETRY X Y ;", "  SYMMETRY X Y", "line 17: SYMMETRY has no ';' before SITE"),
    ("layer_without_semicolon", "      LAYER li1 ;\n        RECT 0.125", "      LAYER li1\n        RECT 0.125",
     "line 24: LAYER has no ';' before RECT"),
    ("cut_inside_a_pin", "    DIRECTION OUTPUT ;\n", "    DIRECTION OUTPUT", "DIRECTION has no ';' before USE"),
    ("end_library_misnamed", "END LIBRARY", "END LIBRARI", "line 61: END LIBRARI outside any macro"),
    ("two_pins_a", "  PIN Y\n", "  PIN A\n", "line 36: PIN A ends with END Y"),
]


@pytest.mark.parametrize("old, new, words", [case[1:] for case in LEF_FAULTS], ids=[case[0] for case in LEF_FAULTS])
def test_garbled_lef_stops(tmp_path, old, new, words):
    path = garbled(LEF, tmp_path, old, new)
    stops(lambda: lefread.read(path), path, words)


def test_macro_without_end_before_the_next_macro_stops(tmp_path):
    text = LEF.read_text().replace("END LIBRARY\n", "")
    second = text[text.index("MACRO cases__inv_1"):].replace("cases__inv_1", "cases__inv_2")
    text = text.replace("END cases__inv_1\n", "") + second
    path = tmp_path / "two.lef"
    path.write_text(text)
    stops(lambda: lefread.read(path), path, "line 60: MACRO cases__inv_1 has no END before MACRO cases__inv_2")


def test_macro_twice_stops(tmp_path):
    text = LEF.read_text().replace("END LIBRARY\n", "")
    path = tmp_path / "twice.lef"
    path.write_text(text + text[text.index("MACRO cases__inv_1"):])
    stops(lambda: lefread.read(path), path, "MACRO cases__inv_1 appears twice")


def test_cut_short_lef_stops(tmp_path):
    text = LEF.read_text()
    path = tmp_path / LEF.name
    path.write_text(text[:text.index("  END Y")])
    stops(lambda: lefread.read(path), path, "the file ends inside a statement")


def test_unclosed_quote_takes_no_later_line(tmp_path):
    # A quote that spanned lines would pair with the one in the PROPERTY and swallow SIZE and pins A and Y.
    path = garbled(LEF, tmp_path, "FOREIGN cases__inv_1 ;", 'FOREIGN "cases__inv_1 ;')
    text = path.read_text().replace("    ANTENNAGATEAREA 0.252 ;", '    PROPERTY note "one" ;')
    path.write_text(text)
    macro = lefread.read(path)["cases__inv_1"]
    assert macro.size == (1.44, 3.33)
    assert list(macro.pins) == ["A", "Y", "VGND", "VPWR"]


def test_lef_without_macros_stops(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    stops(lambda: lefread.read(path), path, "holds no MACRO")


def test_missing_lef_stops(tmp_path):
    path = tmp_path / "absent.lef"
    stops(lambda: lefread.read(path), path, "no such LEF file")


def test_binary_lef_stops(tmp_path):
    path = tmp_path / "binary.lef"
    path.write_bytes(bytes(range(256)) * 4)
    stops(lambda: lefread.read(path), path, "can't be read")


# Liberty scan on the case file

def test_liberty_case_cells_pins_and_power_pins():
    cells = libscan.read(LIBERTY)
    assert list(cells) == ["cases__inv_1", "cases__dfxtp_1", "cases__dlxtp_1"]
    inverter = cells["cases__inv_1"]
    # 1.44 um x 3.33 um = 4.7952 um2
    assert inverter.area == pytest.approx(1.44 * 3.33) and inverter.area == 4.7952
    assert inverter.pins == ["A", "Y"]
    assert inverter.pg_pins == ["VGND", "VPWR"]
    assert inverter.path == str(LIBERTY)


def test_liberty_group_with_several_quoted_arguments():
    flop = libscan.read(LIBERTY)["cases__dfxtp_1"]
    assert flop.pins == ["CLK", "D", "Q"]
    assert flop.pg_pins == ["VGND", "VPWR"]


@pytest.mark.parametrize("name, area", [("cases__dfxtp_1", 19.1808), ("cases__dlxtp_1", 15.984)],
                         ids=["nested_area_first", "nested_area_after"])
def test_only_the_cells_own_area_counts(name, area):
    # 5.76 um x 3.33 um = 19.1808 um2 and 4.80 um x 3.33 um = 15.984 um2, against 99.0 and 77.0 in the ff and latch
    assert libscan.read(LIBERTY)[name].area == area


def test_pin_group_of_several_pins(tmp_path):
    path = garbled(LIBERTY, tmp_path, '        pin ("GATE") {', '        pin (GATE, "GATE_N") {')
    assert libscan.read(path)["cases__dlxtp_1"].pins == ["D", "GATE", "GATE_N", "Q"]


def test_cell_with_only_a_nested_area_stops(tmp_path):
    path = garbled(LIBERTY, tmp_path, "        area : 19.1808;\n", "")
    stops(lambda: libscan.read(path), path, "line 42: cell cases__dfxtp_1 has no area")


def test_string_continued_with_a_backslash(tmp_path):
    path = garbled(LIBERTY, tmp_path, 'function : "(!A)";', 'function : "(!A) \\\n  ";')
    assert libscan.read(path)["cases__inv_1"].pins == ["A", "Y"]


def test_braces_in_strings_and_comments_are_skipped(tmp_path):
    path = garbled(LIBERTY, tmp_path, 'function : "(!A)";', 'function : "(!A) } }"; /* { { */')
    assert libscan.read(path)["cases__inv_1"].pins == ["A", "Y"]


LIBERTY_FAULTS = [
    ("unmatched_open", '        pin ("A") {\n', '        pin ("A") {\n        {\n', "unmatched '{'"),
    ("unmatched_close", '            capacitance : 0.0023;\n',
     '            capacitance : 0.0023;\n        }\n', ""),
    ("cell_without_area", "        area : 4.7952;\n", "", "line 14: cell cases__inv_1 has no area"),
    ("area_word", "area : 4.7952;", "area : big;", "line 15: area 'big' is not a number"),
    ("cell_twice", 'cell ("cases__dlxtp_1")', 'cell ("cases__inv_1")', "cell cases__inv_1 appears twice"),
    ("unclosed_string", 'related_pin : "A";', 'related_pin : "A;', "line 33: unmatched '\"'"),
    ("area_twice", "        area : 4.7952;\n", "        area : 4.7952;\n        area : 4.8;\n",
     "line 16: cell cases__inv_1 has a second area"),
    ("area_nan", "area : 4.7952;", "area : nan;", "line 15: area 'nan' is not a number"),
    ("area_negative", "area : 4.7952;", "area : -4.7952;", "line 15: area '-4.7952' is negative"),
    ("cell_without_name", 'cell ("cases__inv_1")', 'cell ("")', "line 14: a cell without a name"),
    ("unclosed_comment", 'cell_footprint : "inv";', 'cell_footprint : "inv"; /* no end', "unmatched '/*'"),
    ("cell_outside_library", "library (cases__tt_025C_1v80) {", "cell (cases__tt_025C_1v80) {",
     "line 2: the file begins with a cell group, not a library"),
]


@pytest.mark.parametrize("old, new, words", [case[1:] for case in LIBERTY_FAULTS],
                         ids=[case[0] for case in LIBERTY_FAULTS])
def test_garbled_liberty_stops(tmp_path, old, new, words):
    path = garbled(LIBERTY, tmp_path, old, new)
    stops(lambda: libscan.read(path), path, words)


@pytest.mark.parametrize("share", [0.25, 0.5, 0.75, 0.999])
def test_truncated_liberty_stops(tmp_path, share):
    text = LIBERTY.read_text()
    path = tmp_path / LIBERTY.name
    path.write_text(text[:int(len(text) * share)])
    stops(lambda: libscan.read(path), path)


def test_missing_liberty_stops(tmp_path):
    path = tmp_path / "absent.lib"
    stops(lambda: libscan.read(path), path, "no such Liberty file")


def test_liberty_without_cells_stops(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n    delay_model : table_lookup;\n}\n")
    stops(lambda: libscan.read(path), path, "holds no cell")


# CDL

def test_cdl_ports_across_a_continuation_line():
    assert inputs.read_cdl(CDL, "cases__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_cdl_with_windows_line_ends(tmp_path):
    path = tmp_path / "crlf.spice"
    path.write_bytes(CDL.read_bytes().replace(b"\n", b"\r\n"))
    assert inputs.read_cdl(path, "cases__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_cdl_parameters_are_not_ports(tmp_path):
    path = garbled(CDL, tmp_path, "+ VGND VNB VPB VPWR Y\n", "+ VGND VNB VPB VPWR Y PARAMS: wp=1.12 wn=0.74\n")
    assert inputs.read_cdl(path, "cases__inv_1") == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_our_srinv_1_schematic_ports():
    path = ROOT / "cells" / "srinv" / "hushqa_hs__srinv_1.spice"
    assert inputs.read_cdl(path, "hushqa_hs__srinv_1") == ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]


CDL_FAULTS = [
    ("no_subcircuit", ".subckt cases__inv_1 A", ".subckt cases__inv_2 A", "no subcircuit cases__inv_1"),
    ("no_ends", ".ends\n", "", "subcircuit cases__inv_1 has no .ends"),
    ("next_subcircuit_first", ".ends\n", ".subckt cases__buf_1 A X\n.ends\n", "subcircuit cases__inv_1 has no .ends"),
    ("subcircuit_twice", ".ends\n", ".ends\n.subckt cases__inv_1 A Y\n.ends\n", "subcircuit cases__inv_1 appears twice"),
]


@pytest.mark.parametrize("old, new, words", [case[1:] for case in CDL_FAULTS], ids=[case[0] for case in CDL_FAULTS])
def test_garbled_cdl_stops(tmp_path, old, new, words):
    path = garbled(CDL, tmp_path, old, new)
    stops(lambda: inputs.read_cdl(path, "cases__inv_1"), path, words)


def test_missing_cdl_stops(tmp_path):
    path = tmp_path / "absent.spice"
    stops(lambda: inputs.read_cdl(path, "cases__inv_1"), path, "no such netlist")


# real platform files

@pytest.fixture(scope="module")
def merged_lef():
    return lefread.read(MERGED_LEF)


@pytest.fixture(scope="module")
def kit_liberty():
    return libscan.read(KIT_LIBERTY)


@needs_platform
def test_merged_lef_inv_1(merged_lef):
    macro = merged_lef["sky130_fd_sc_hs__inv_1"]
    assert macro.size == (1.44, 3.33)
    assert (macro.kind, macro.site) == ("CORE", "unit")
    pin = macro.pins["A"]
    assert pin.use == "SIGNAL"
    # RECT 0.125 1.300 0.815 1.780 on li1
    assert pin.shapes == {"li1": [db.Box(125, 1300, 815, 1780)]}


@needs_platform
def test_kit_liberty_inv_1(kit_liberty):
    cell = kit_liberty["sky130_fd_sc_hs__inv_1"]
    # 1.44 um x 3.33 um = 4.7952 um2
    assert cell.area == 4.7952
    assert cell.pins == ["A", "Y"]
    assert cell.pg_pins == ["VGND", "VNB", "VPB", "VPWR"]


@needs_platform
def test_kit_macros_with_and_without_liberty(merged_lef, kit_liberty):
    assert len(merged_lef) == 390
    assert len([name for name in merged_lef if name in kit_liberty]) == 377
    assert set(kit_liberty) <= set(merged_lef)
    physical = {merged_lef[name].kind for name in merged_lef if name not in kit_liberty}
    assert physical == {"CORE SPACER", "CORE WELLTAP"}
