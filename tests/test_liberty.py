import os
from pathlib import Path

import pytest

from hushqa import function, liberty
from hushqa.liberty import LibertyError

SRINV_LIB = Path(__file__).resolve().parent / "cases" / "verilog" / "lib" / "hushqa_hs__tt_025C_1v80.lib"
KIT_LIB = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib"


# faults in the file

def test_cut_short_liberty_fails(tmp_path):
    path = tmp_path / SRINV_LIB.name
    text = SRINV_LIB.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(LibertyError) as error:
        liberty.read(path)
    message = str(error.value)
    assert "\n" not in message and str(path) in message


def test_attribute_closed_by_a_brace_fails():
    with pytest.raises(LibertyError, match=r"text: line 2: attribute area ends in '\}'"):
        liberty.parse('library (x) {\n    area : 1.5 }\n', "text")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "absent.lib")


# the kit's Liberty

@pytest.fixture(scope="module")
def kit():
    if not KIT_LIB.is_file():
        pytest.fail(f"the kit's hs Liberty is missing: {KIT_LIB}")
    return liberty.read(KIT_LIB, ["sky130_fd_sc_hs__inv_1", "sky130_fd_sc_hs__ebufn_1"])


def timing(kit, cell, related, kind=None):
    pin = [pin for pin in kit.one("cell", cell).all("pin") if pin.attributes["direction"] == "output"][0]
    return [group for group in pin.all("timing") if group.attributes["related_pin"] == related
            and group.attributes.get("timing_type") == kind][0]


def test_kit_inv_1_middle_entries(kit):
    arc = timing(kit, "sky130_fd_sc_hs__inv_1", "A")
    rise = liberty.table(arc.all("cell_rise")[0], kit, KIT_LIB)
    fall = liberty.table(arc.all("cell_fall")[0], kit, KIT_LIB)
    # row 7 of 13 (0.13172 ns) and column 11 of 20 (0.04614 pF) of the kit's tables, read off by hand
    assert rise.middle() == (pytest.approx(0.24863), {"input_net_transition": 0.13172,
                                                      "total_output_net_capacitance": 0.04614})
    assert fall.middle()[0] == pytest.approx(0.17111)
    assert fall.span() == (pytest.approx(-0.0375), pytest.approx(1.1268))


def test_kit_ebufn_1_three_state_arcs(kit):
    pin = kit.one("cell", "sky130_fd_sc_hs__ebufn_1").one("pin", "Z")
    assert pin.attributes["three_state"] == "(TE_B)"
    enable = timing(kit, "sky130_fd_sc_hs__ebufn_1", "TE_B", "three_state_enable")
    disable = timing(kit, "sky130_fd_sc_hs__ebufn_1", "TE_B", "three_state_disable")
    assert liberty.table(enable.all("cell_rise")[0], kit, KIT_LIB).middle()[0] == pytest.approx(0.35738)
    assert liberty.table(disable.all("cell_fall")[0], kit, KIT_LIB).middle()[0] == pytest.approx(0.11069)
    assert function.same(function.parse(pin.attributes["function"]), ("name", "A"), ["A", "TE_B"])
