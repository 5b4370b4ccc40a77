"""The characteriser's figures against plain ngspice decks and a hand calculation, on the schematics at tt."""

import pathlib
import re
import subprocess

import pytest

from hushqa import manifest
from hushqa.char import arcs, cellchar, kit, netlist, ngspice, run
from hushqa.char.session import CellSession, deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "char"
LIBRARY = manifest.load(ROOT / "cells" / "library.toml")
KIT_NAME, CORNERS = kit.corners(ROOT / "signoff" / "hushqa.limits.toml")
KIT = kit.locate(KIT_NAME)
REFERENCE = kit.reference(KIT.liberty, KIT_NAME)
TT = next(corner for corner in CORNERS if corner.process == "tt")


def schematic(name):
    return ROOT / "cells" / LIBRARY.cells[name]["family"] / f"{name}.spice"


@pytest.fixture(scope="module")
def sessions(tmp_path_factory):
    """One characteriser session a cell, on its schematic, as `hushqa char` opens them."""
    opened = {}

    def open_session(name):
        if name not in opened:
            entry = LIBRARY.cells[name]
            cell = arcs.Cell(name, entry)
            ports = netlist.read(schematic(name), name, entry["ports"])
            supplies = {port: TT.vdd if REFERENCE.supplies[port][1] else 0.0 for port in entry["supplies"]}
            thresholds = run.library_thresholds(LIBRARY, REFERENCE, LIBRARY.liberty(name))
            folder = tmp_path_factory.mktemp(name)
            spice = ngspice.Session(folder, deck(cell, ports, schematic(name), KIT.models, TT, supplies))
            settle = entry.get("step_ns", run.SETTLE_NS) * 1e-9
            opened[name] = (spice, CellSession(spice, cell, TT, supplies, thresholds, settle,
                                               fixed="step_ns" in entry))
        return opened[name][1]

    yield open_session
    for spice, _ in opened.values():
        spice.close()


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    """What a plain deck prints, as {name: value}."""
    found = {}

    def figures(name):
        if name not in found:
            text = (CASES / f"plain_{name.removeprefix('hushqa_hs__')}.sp").read_text()
            text = text.replace("@MODELS@", str(KIT.models)).replace("@NETLIST@", str(schematic(name)))
            folder = tmp_path_factory.mktemp(f"plain_{name}")
            (folder / "deck.sp").write_text(text)
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            printed = done.stdout + done.stderr
            assert done.returncode == 0 and not re.search(r"\berror\b", printed, re.I), printed[-2000:]
            found[name] = {match[1]: float(match[2]) for match in
                           re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", printed)}
        return found[name]

    return figures


def arc_of(cells, kind, related, edge):
    return next(arc for arc in cells.cell.arcs() if (arc.kind, arc.related, arc.edge) == (kind, related, edge))


def near(value, reference, share, floor):
    return abs(value - reference) <= max(share * abs(reference), floor)


# one table entry of srinv_1 against the plain deck, at 131.72 ps and 18.54 fF

def test_delay_and_slew_match_a_plain_deck_and_not_the_other_edge(sessions, plain):
    cells = sessions("hushqa_hs__srinv_1")
    mine = {}
    for edge, name in ((1, "rise"), (0, "fall")):
        arc = arc_of(cells, "combinational", "A", edge)
        mine[name] = cellchar.reading(cells, arc, arc.changes[0], 131.72e-12, 18.54e-15)[:2]
    theirs = plain("hushqa_hs__srinv_1")
    for name in ("rise", "fall"):
        other = "fall" if name == "rise" else "rise"
        for index, kind in enumerate(("delay", "slew")):
            value, reference = mine[name][index], theirs[f"y_{name}_{kind}"]
            swapped = theirs[f"y_{other}_{kind}"]
            # within 1 % or 1 ps, and the other edge's figure would be out of that
            assert near(value, reference, 0.01, 1e-12), (name, kind, value, reference)
            assert not near(value, swapped, 0.01, 1e-12), (name, kind, value, swapped)


# input capacitance against the gate area of the schematic times the kit's oxide capacitance

EPSILON_OX = 3.9 * 8.854e-12


def oxide_capacitance(device):
    """Farads a square metre of the device's first model bin, from toxe in the kit's models."""
    models = (KIT.models.parent / "continuous" / "models_fet.spice").read_text()
    start = re.search(rf"(?m)^\.subckt\s+{re.escape(device)}\s", models)
    assert start, device
    model = re.search(r"(?m)^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", models[start.end():])[1]
    block = re.search(rf"(?m)^\.model\s+{re.escape(model)}\.1\s", models)
    toxe = float(re.search(r"toxe\s*=\s*([0-9.eE+-]+)", models[block.end():])[1])
    return EPSILON_OX / toxe


def gate_capacitance(name, pin):
    """Hand figure: width times length times the oxide capacitance, over the pin's gates."""
    total = 0.0
    for line in schematic(name).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) >= 6 and words[2] == pin:
            sizes = dict(word.split("=") for word in words[6:])
            total += float(sizes["w"]) * 1e-6 * float(sizes["l"]) * 1e-6 * oxide_capacitance(words[5])
    return total


# A listed miss stays in and must keep failing (strict), so that it leaves the list once it is understood.
SLPINV_CAPACITANCE_MISS = (
    "the 24-site slpinv_1 reads 1.47 fF against 1.87 fF of gate area, 0.78 of it; its logic pfet now holds "
    "three quarters of that area, and its source sits on VVPWR, well below VPWR, so the pfet channel forms over "
    "only part of the input swing; a hand figure for such a device is not written yet")


@pytest.mark.parametrize("name", ["hushqa_hs__srinv_1", pytest.param(
    "hushqa_hs__slpinv_1", marks=pytest.mark.xfail(strict=True, reason=SLPINV_CAPACITANCE_MISS))])
def test_input_capacitance_against_gate_area(sessions, name):
    cells = sessions(name)
    charges = []
    for edge in (1, 0):
        arc = arc_of(cells, "combinational", "A", edge)
        found = cells.run(cellchar.trial(arc, arc.changes[0], 10e-12, 0.0))
        charges.append(abs(found["charge:A"]) / cells.vdd)
    measured = sum(charges) / len(charges)
    hand = gate_capacitance(name, "A")
    # Overlap capacitance adds to the gate area and the depleted channel takes from it; 0.8 to 1.5 times the
    # hand figure holds both and leaves out half and double.
    assert 0.8 * hand <= measured <= 1.5 * hand, f"{measured * 1e15:.3f} fF against {hand * 1e15:.3f} fF by hand"


# figures that the sign-off does not simulate: disable delay, sleep energy, output capacitance

def test_disable_delay_matches_a_plain_deck_and_not_the_other_level(sessions, plain):
    cells = sessions("hushqa_hs__srinv_1")
    theirs = plain("hushqa_hs__srinv_1")
    for edge, name, other in ((1, "disable", "disable_low"), (0, "disable_low", "disable")):
        arc = arc_of(cells, "three_state_disable", "SLP", edge)
        delay = cellchar.reading(cells, arc, arc.changes[0], 131.72e-12, 0.0)[0]
        assert near(delay, theirs[name], 0.02, 2e-12), (name, delay, theirs[name])
        assert not near(delay, theirs[other], 0.02, 2e-12), (name, delay, theirs[other])


def test_sleep_entry_energy_matches_a_plain_deck(sessions, plain):
    cells = sessions("hushqa_hs__srinv_1")
    change = arc_of(cells, "three_state_disable", "SLP", 1).changes[0]
    from hushqa.char.session import Trial

    spent = cells.run(Trial("entry", change.after, change.before, change.after, 131.72e-12, 0.0))["energy"]
    # The Liberty puts half on each pin of the pair; the deck measures the whole, and leakage over its 10 ns is
    # under 0.01 fJ at tt.
    assert near(spent, plain("hushqa_hs__srinv_1")["entry_energy"], 0.03, 0.05e-15)


def test_output_capacitance_matches_a_plain_deck(sessions, plain):
    cells = sessions("hushqa_hs__srinv_1")
    from hushqa.char.session import Trial

    values = []
    for vector in (vector for vector in cells.cell.vectors if cells.cell.disabled(vector)):
        levels = tuple(vector.items())
        for level in (0, 1):
            found = cells.run(Trial("drive", levels, levels, levels, 10e-12, 0.0, level))
            values.append(abs(found["charge:Y"]) / cells.vdd)
    measured = sum(values) / len(values)
    assert near(measured, plain("hushqa_hs__srinv_1")["y_cap"], 0.03, 0.0)


# the own checks that stand in where the sign-off can't judge slpinv_1

def test_slpinv_energies_match_a_plain_deck(sessions, plain):
    cells = sessions("hushqa_hs__slpinv_1")
    theirs = plain("hushqa_hs__slpinv_1")
    for edge, name in ((1, "rise_energy"), (0, "fall_energy")):
        arc = arc_of(cells, "combinational", "A", edge)
        energy = cellchar.reading(cells, arc, arc.changes[0], 10e-12, 0.0)[2]
        assert near(energy, theirs[name], 0.03, 0.03e-15), (name, energy, theirs[name])


def test_slpinv_leakage_with_a_low_holds_at_a_smaller_gmin(sessions, plain):
    cells = sessions("hushqa_hs__slpinv_1")
    mine = cells.standing({"A": 0, "SLP": 0, "SLPB": 1})[0]
    assert near(mine, plain("hushqa_hs__slpinv_1")["leakage_gmin_20"], 0.05, 0.0)
