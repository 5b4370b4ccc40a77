from pathlib import Path

import pytest

from hushqa import liberty
from hushqa.liberty import LibertyError
from hushqa.views import datasheet

LIB = Path(__file__).resolve().parent / "cases" / "verilog" / "lib" / "hushqa_hs__tt_025C_1v80.lib"
CELL = "hushqa_hs__srinv_1"


@pytest.fixture(scope="module")
def library():
    return liberty.read(LIB)


def test_grid_point_is_the_entry(library):
    found = datasheet.figures(LIB, library, CELL, 0.1, 0.01)
    assert found["cell_rise_ps"] == pytest.approx(101.0)
    assert found["cell_fall_ps"] == pytest.approx(92.0)
    assert found["A_cap_fF"] == pytest.approx(2.5)
    assert found["area_um2"] == pytest.approx(14.3856)


def test_between_grid_points_by_hand(library):
    # slew 0.055 ns is halfway from 0.01 to 0.1, load 0.055 pF halfway from 0.01 to 0.1:
    # cell_rise is the mean of 0.060, 0.400, 0.101 and 0.450 ns
    found = datasheet.figures(LIB, library, CELL, 0.055, 0.055)
    assert found["cell_rise_ps"] == pytest.approx((60 + 400 + 101 + 450) / 4)


@pytest.mark.parametrize("slew, load", [(0.009, 0.01), (1.01, 0.01), (0.1, -0.001), (0.1, 0.11)])
def test_point_outside_the_tables_fails(library, slew, load):
    with pytest.raises(LibertyError, match="outside the table"):
        datasheet.figures(LIB, library, CELL, slew, load)


def test_missing_cell_fails(library):
    with pytest.raises(LibertyError, match="no cell"):
        datasheet.figures(LIB, library, "hushqa_hs__absent_1", 0.1, 0.01)


def test_point_of_the_benches(library):
    # 62.5 ps from 0 to 100 %, 20 % to 80 % is 37.5 ps; four A inputs of 2.5 fF
    slew, load = datasheet.point(library, library.one("cell", CELL), 0.0625, 4, LIB)
    assert slew == pytest.approx(0.0375)
    assert load == pytest.approx(0.010)


def test_library_without_slew_thresholds_fails(tmp_path):
    path = tmp_path / LIB.name
    path.write_text(LIB.read_text().replace("    slew_lower_threshold_pct_rise : 20;\n", ""))
    library = liberty.read(path)
    with pytest.raises(LibertyError, match="no slew thresholds"):
        datasheet.point(library, library.one("cell", CELL), 0.0625, 4, path)


def test_leakage_by_mode_is_the_mean_over_a(tmp_path):
    text = LIB.read_text().replace("        area : 14.3856;", """        area : 14.3856;
        leakage_power () { value : 0.002; when : "!A&!SLP&SLPB"; }
        leakage_power () { value : 0.004; when : "A&!SLP&SLPB"; }
        leakage_power () { value : 0.0001; when : "A&SLP&!SLPB"; }""")
    path = tmp_path / LIB.name
    path.write_text(text)
    found = datasheet.figures(path, liberty.read(path), CELL, 0.1, 0.01)
    assert found["leakage_pW[active]"] == pytest.approx(3.0)
    assert found["leakage_pW[deep_sleep]"] == pytest.approx(0.1)
    assert found["leakage_pW[A&SLP&!SLPB]"] == pytest.approx(0.1)


def test_command_fails_on_one_line_for_a_missing_file(tmp_path, capsys):
    assert datasheet.main(["--lib", str(tmp_path / "absent.lib"), "--", CELL]) == 1
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1 and "absent.lib" in error


def test_command_prints_the_kit_cell_first(capsys):
    assert datasheet.main(["--lib", str(LIB), "--", CELL]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].startswith("sky130_fd_sc_hs__inv_1 ")
    assert f"{CELL} ({LIB}): slew 37.5 ps, load 10 fF" in lines


def test_command_without_the_kit_cell(capsys):
    assert datasheet.main(["--no-kit", "--corner", "ss_100C_1v60", "--lib", str(LIB), "--", CELL]) == 0
    assert "sky130_fd_sc_hs__inv_1" not in capsys.readouterr().out


def test_corner_without_a_kit_liberty_fails(capsys):
    assert datasheet.main(["--corner", "ss_100C_1v60", "--lib", str(LIB), "--", CELL]) == 1
    assert "no such Liberty file" in capsys.readouterr().err


def test_command_sets_the_named_kit_cells_first(capsys):
    assert datasheet.main(["--lib", str(LIB), "--kit", "sky130_fd_sc_hs__inv_2", "--", CELL]) == 0
    names = [line.split()[0] for line in capsys.readouterr().out.splitlines() if not line.startswith(" ")][1:]
    assert names == ["sky130_fd_sc_hs__inv_2", CELL]


def test_kit_cell_that_the_kit_lacks_fails(capsys):
    assert datasheet.main(["--lib", str(LIB), "--kit", "sky130_fd_sc_hs__nokit_1", "--", CELL]) == 1
    assert "has no cell sky130_fd_sc_hs__nokit_1" in capsys.readouterr().err


def test_load_holds_the_output_pins_own_capacitance(tmp_path):
    # STA sums Y's stated capacitance into the net: four A inputs of 2.5 fF and Y's 2 fF make 12 fF
    path = tmp_path / LIB.name
    text = LIB.read_text()
    start = text.index('pin ("Y")')
    marker = 'direction : "output";'
    at = text.index(marker, start) + len(marker)
    path.write_text(text[:at] + "\n            capacitance : 0.002;" + text[at:])
    library = liberty.read(path)
    _, load = datasheet.point(library, library.one("cell", CELL), 0.0625, 4, path)
    assert load == pytest.approx(0.012)
