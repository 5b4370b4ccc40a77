"""Y's max_capacitance against a second simulation: the stage bench's deck, not the characteriser's session."""

import pathlib

import pytest

from hushqa import liberty, tables
from hushqa import manifest as manifest_mod
from test_leakage import header

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = "hushqa_hs__srinv_1"
LIBERTY = ROOT / "build" / "lib" / "hushqa_hs__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"


def test_slower_output_slew_at_max_capacitance_is_the_input_limit(tmp_path):
    missing = [str(path) for path in (LIBERTY, NETLIST) if not path.is_file()]
    assert not missing, f"run make lib first: {', '.join(missing)} missing"
    library = liberty.read(LIBERTY, [CELL])
    pin = library.one("cell", CELL).one("pin", "Y")
    limit, own = float(pin.attributes["max_capacitance"]), float(pin.attributes["capacitance"])
    slowest = float(library.one("cell", CELL).one("pin", "A").attributes["max_transition"])
    entry = manifest_mod.load(ROOT / "cells" / "library.toml").cells[CELL]

    # a capacitor of the limit less Y's own, driven at the slowest input slew of the tables
    cases = tables.cases_of(CELL, entry, slowest, limit - own)
    readings = tables.simulate_cells(cases, {CELL: entry}, {CELL: tables.thresholds_of(library, LIBERTY)},
                                     header(tmp_path, "tt"), NETLIST, tmp_path / "run")
    slower = max(readings[f"t_{case.name}"] for case in cases) * 1e9
    # 1.497 ns when the limit was set
    assert slower == pytest.approx(slowest, rel=0.05)
