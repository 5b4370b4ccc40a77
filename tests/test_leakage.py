import re
import subprocess
import sys
from pathlib import Path

import pytest

from hushqa import leakage
from hushqa import manifest as manifest_mod
from hushqa.char import kit
from hushqa.leakage import LeakageError

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = manifest_mod.load(ROOT / leakage.MANIFEST)
CASES = leakage.plan(LIBRARY)
KITREF = {cell: ROOT / leakage.KITREF.format(cell=cell) for cell, *_ in leakage.KIT_CELLS.values()}
XOR_ENTRY = {"inputs": ["A", "B"], "outputs": ["Y"], "function": "A ^ B",
             "modes": ["active", "deep_sleep", "retain1", "retain0"],
             "ports": ["A", "B", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def readings(**changes):
    """Every reading of the session at 10 pA, and 10.001 pA at the second gmin; inputs draw nothing."""
    values = {}
    for name in leakage.reading_names(CASES):
        values[name] = 0.0 if name.endswith("_inputs") else 10.001e-12 if name.startswith("g15") else 10e-12
    values.update(changes)
    return values


def log_text(values):
    return "\n".join(f"reading {name} {value:.6e}" for name, value in values.items()) + "\n"


# cases and deck

def test_srinv_1_cases():
    names = [case.name for case in CASES if case.cell == "hushqa_hs__srinv_1"]
    assert names == ["srinv_1_active_a0", "srinv_1_active_a1", "srinv_1_sleep_a0", "srinv_1_sleep_a1",
                     "srinv_1_retain1_a0", "srinv_1_retain0_a1"]


def test_retention_keeps_the_vectors_of_its_level():
    cases = leakage.cell_cases("hushqa_hs__srxor2_1", XOR_ENTRY)
    vectors = {mode: [case.name.rsplit("_", 1)[1] for case in cases if case.figure == f"srxor2_1_{mode}_pA"]
               for mode in ("active", "sleep", "retain1", "retain0")}
    assert vectors == {"active": ["a0b0", "a0b1", "a1b0", "a1b1"], "sleep": ["a0b0", "a0b1", "a1b0", "a1b1"],
                       "retain1": ["a0b1", "a1b0"], "retain0": ["a0b0", "a1b1"]}
    levels = {case.name: dict(case.levels) for case in cases}
    assert (levels["srxor2_1_retain1_a0b1"]["SLP"], levels["srxor2_1_retain1_a0b1"]["SLPB"]) == (0, 0)
    assert (levels["srxor2_1_retain0_a1b1"]["SLP"], levels["srxor2_1_retain0_a1b1"]["SLPB"]) == (1, 1)
    assert (levels["srxor2_1_sleep_a0b0"]["SLP"], levels["srxor2_1_sleep_a0b0"]["SLPB"]) == (1, 0)


def test_unknown_mode():
    with pytest.raises(LeakageError, match="unknown mode 'nap'"):
        leakage.cell_cases("hushqa_hs__srxor2_1", {**XOR_ENTRY, "modes": ["active", "nap"]})


def test_two_outputs_refused():
    with pytest.raises(LeakageError, match="one output"):
        leakage.cell_cases("hushqa_hs__srcmpgt2_1", {**XOR_ENTRY, "outputs": ["GT", "LT"]})


def test_kit_inv_1_wiring():
    deck = leakage.deck(LIBRARY)
    assert "xhs_inv_1_a1 0 hs_inv_1_a1 hs_inv_1_a1 0 y_hs_inv_1_a1 high sky130_fd_sc_hs__inv_1" in deck
    assert ".nodeset v(y_hs_inv_1_a1)=0" in deck
    assert ".nodeset v(y_hs_inv_1_a0)={vdd}" in deck


def test_srinv_1_retain0_wiring():
    deck = leakage.deck(LIBRARY)
    line = next(line for line in deck.splitlines() if line.startswith("xsrinv_1_retain0_a1 "))
    assert line.split()[1:] == ["high", "high", "high", "0", "0", "srinv_1_retain0_a1", "srinv_1_retain0_a1",
                                "y_srinv_1_retain0_a1", "hushqa_hs__srinv_1"]


def test_committed_deck_is_fresh():
    assert (ROOT / leakage.DECK).read_text() == leakage.deck(LIBRARY), \
        f"{leakage.DECK} is stale: run `{leakage.WRITE}`"


def test_committed_deck_names_its_command():
    assert leakage.WRITE in (ROOT / leakage.DECK).read_text().splitlines()[0]


def test_every_locked_row_of_a_built_cell_is_a_figure():
    limits = (ROOT / "signoff" / "hushqa.limits.toml").read_text()
    rows = set(re.findall(r'figure = "leakage\.(\w+)"', limits))
    figures = {case.figure for case in CASES}
    assert figures <= rows
    built = {name.removeprefix(leakage.PREFIX) for name in LIBRARY.cells} | {"hs_inv_1", "hs_xor2_1"}
    assert {row for row in rows if re.sub(r"_(active|sleep|retain1|retain0)?_?pA$", "", row) in built} == figures


# readings

def test_parse_every_reading():
    values = readings()
    assert leakage.parse(log_text(values), list(values)) == pytest.approx(values)


def test_parse_missing_line():
    values = readings()
    del values["g18_srinv_1_sleep_a1"]
    with pytest.raises(LeakageError, match="missing readings: g18_srinv_1_sleep_a1"):
        leakage.parse(log_text(values), leakage.reading_names(CASES))


@pytest.mark.parametrize("line, word", [
    ("reading g18_srinv_1_sleep_a1 1.2e-1x2", "garbled value"),
    ("reading g18_srinv_1_sleep_a1", "garbled reading line"),
    ("reading g18_srinv_1_sleep_a1 nan", "not finite"),
    ("reading g18_srinv_1_active_a0 1e-12", "read twice"),
])
def test_parse_garbled_line(line, word):
    values = readings()
    del values["g18_srinv_1_sleep_a1"]
    with pytest.raises(LeakageError, match=word):
        leakage.parse(log_text(values) + line + "\n", leakage.reading_names(CASES))


@pytest.mark.parametrize("marker", ["Warning: source stepping failed", "Note: Transient op started",
                                    "doAnalyses: TRAN:  Timestep too small", "Error: no such vector"])
def test_parse_failed_operating_point(marker):
    with pytest.raises(LeakageError, match="ngspice reports"):
        leakage.parse(marker + "\n" + log_text(readings()), leakage.reading_names(CASES))


# figures and checks

@pytest.mark.parametrize("low, high", [(2e-12, 300e-12), (300e-12, 2e-12)])
def test_mean_over_vectors(low, high):
    found = leakage.figures(readings(g18_hs_inv_1_a0=low, g18_hs_inv_1_a1=high), CASES)
    assert found["hs_inv_1_pA"] == pytest.approx(151.0)


def test_mean_over_the_four_xor_vectors():
    values = readings(g18_hs_xor2_1_a0b0=1e-12, g18_hs_xor2_1_a0b1=2e-12, g18_hs_xor2_1_a1b0=3e-12,
                      g18_hs_xor2_1_a1b1=10e-12)
    assert leakage.figures(values, CASES)["hs_xor2_1_pA"] == pytest.approx(4.0)


def test_retention_figure_is_its_one_vector():
    found = leakage.figures(readings(g18_srinv_1_retain0_a1=6e-12), CASES)
    assert found["srinv_1_retain0_pA"] == pytest.approx(6.0)


def test_figures_in_pA_and_every_figure_once():
    found = leakage.figures(readings(), CASES)
    assert list(found) == list(dict.fromkeys(case.figure for case in CASES))
    assert all(value == pytest.approx(10.0) for value in found.values())


@pytest.mark.parametrize("value, fails", [(-0.0999e-12, False), (-0.1001e-12, True)])
def test_delivered_current_past_the_floor(value, fails):
    values = readings(g15_srinv_1_sleep_a0=value)
    if fails:
        with pytest.raises(LeakageError, match="delivers current"):
            leakage.check_signs(values, CASES)
    else:
        leakage.check_signs(values, CASES)


@pytest.mark.parametrize("value, fails", [(0.0999e-12, False), (0.1001e-12, True), (-0.1001e-12, True)])
def test_inputs_draw_nothing(value, fails):
    values = readings(g18_inputs=value)
    if fails:
        with pytest.raises(LeakageError, match="the inputs draw"):
            leakage.check_signs(values, CASES)
    else:
        leakage.check_signs(values, CASES)


def test_gmin_share_by_hand():
    # 1 pA more at 1e-15 than at 1e-18 means 1e-3 pA of gmin current in the reading at 1e-18
    assert leakage.gmin_share_pa(10.0, 11.0) == pytest.approx(1.0 / 999)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
def test_gmin_share_just_past_its_limit(share, fails):
    # a 10 pA reading whose gmin share is just under and just over 1 %
    high = 10e-12 + share * 10e-12 * 999
    values = readings(g15_srinv_1_active_a1=high)
    if fails:
        with pytest.raises(LeakageError, match="gmin carries"):
            leakage.check_gmin(values, CASES)
    else:
        leakage.check_gmin(values, CASES)


def test_gmin_share_not_judged_under_one_pA():
    values = readings(g18_srinv_1_sleep_a0=0.99e-12, g15_srinv_1_sleep_a0=1e-9)
    leakage.check_gmin(values, CASES)


# netlists and environment

def test_ports_in_another_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hushqa_hs__srinv_1 A SLPB SLP VGND VNB VPB VPWR Y\n.ends\n")
    cases = [case for case in CASES if case.cell == "hushqa_hs__srinv_1"]
    with pytest.raises(LeakageError, match="the deck expects A SLP SLPB"):
        leakage.check_ports(cases, {"hushqa_hs__srinv_1": (netlist, netlist.read_text())})


def test_ports_with_continuation():
    text = ".subckt sky130_fd_sc_hs__inv_1 VNB VPB\n+ VPWR VGND Y A\n.ends\n"
    assert leakage.subckt_ports(text, "sky130_fd_sc_hs__inv_1", "x") == ["VNB", "VPB", "VPWR", "VGND", "Y", "A"]


def test_cell_missing_from_the_netlist():
    with pytest.raises(LeakageError, match="has no .subckt hushqa_hs__slpinv_1"):
        leakage.check_ports(CASES, {cell: ("cells.spice", ".subckt other A\n.ends\n") for cell in
                                    {case.cell for case in CASES}})


def test_run_outside_sign_off():
    with pytest.raises(LeakageError, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set"):
        leakage.run(ROOT, {})


def test_run_with_a_stale_deck(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / leakage.MANIFEST).write_text((ROOT / leakage.MANIFEST).read_text())
    (tmp_path / leakage.DECK).write_text(leakage.deck(LIBRARY).replace("{vdd}", "1.8", 1))
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(LeakageError, match="differs from the manifest"):
        leakage.run(tmp_path, environ)


def test_run_without_kitref(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / leakage.MANIFEST).write_text((ROOT / leakage.MANIFEST).read_text())
    (tmp_path / leakage.DECK).write_text(leakage.deck(LIBRARY))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    environ = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(LeakageError, match="kit netlist"):
        leakage.run(tmp_path, environ)


def test_main_fails_outside_sign_off(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert leakage.main(["run"]) == 1
    assert "leakage: error:" in capsys.readouterr().err


# second simulations, at ss, where the compared figures of the schematics are largest

CORNERS = {corner.process: corner for corner in kit.corners(ROOT / "signoff" / "hushqa.limits.toml")[1]}


def header(folder, process="ss"):
    corner = CORNERS[process]
    models = kit.locate("sky130").models
    path = folder / "header.spice"
    path.write_text(f"* {corner.name}\n.lib {models} {corner.process}\n.temp {corner.temp:g}\n"
                    f".param vdd={corner.vdd:g}\n")
    return path


def run_deck(folder, lines, names):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    return leakage.parse(result.stdout + result.stderr, names)


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    """The committed deck at ss on the cells' schematics, with the kit cells from make kitref."""
    missing = [str(path) for path in KITREF.values() if not path.is_file()]
    assert not missing, f"run `make kitref` first: {', '.join(missing)} missing"
    folder = tmp_path_factory.mktemp("leakage")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / entry).read_text() for entry in
                               (f"cells/{LIBRARY.cells[name]['family']}/{name}.spice" for name in LIBRARY.cells)))
    deck = (ROOT / leakage.DECK).read_text()
    return deck, folder, leakage.session(deck, header(folder), netlist, ROOT, folder / "run", CASES)


def test_inv_1_active_is_its_off_transistor(session, tmp_path):
    # Each input level leaves one device of inv_1 off with the whole supply across it; each is simulated alone.
    _, _, found = session
    devices = [line.split() for line in KITREF["sky130_fd_sc_hs__inv_1"].read_text().splitlines()
               if line.startswith("X")]
    pfet = next(fields for fields in devices if "pfet" in fields[5])
    nfet = next(fields for fields in devices if "nfet" in fields[5])
    assert pfet[1:5] == ["Y", "A", "VPWR", "VPB"] and nfet[1:5] == ["Y", "A", "VGND", "VNB"]
    single = run_deck(tmp_path / "single", [
        "inv_1's two transistors, each off alone",
        f".include {header(tmp_path)}",
        "vp p_source 0 {vdd}",
        f"xp 0 p_source p_source p_source {' '.join(pfet[5:])}",
        "vn n_drain 0 {vdd}",
        f"xn n_drain 0 0 0 {' '.join(nfet[5:])}",
        ".control",
        "set num_threads=1",
        "option gmin=1e-18",
        "op",
        "let pfet = -i(vp)",
        "echo reading pfet $&pfet",
        "let nfet = -i(vn)",
        "echo reading nfet $&nfet",
        ".endc",
        ".end",
    ], ["pfet", "nfet"])
    assert single["pfet"] * 1e12 > 10 and single["nfet"] * 1e12 > 10
    assert found["g18_hs_inv_1_a1"] == pytest.approx(single["pfet"], rel=0.01)
    assert found["g18_hs_inv_1_a0"] == pytest.approx(single["nfet"], rel=0.01)
    figure = leakage.figures(found, CASES)["hs_inv_1_pA"]
    assert figure == pytest.approx((single["pfet"] + single["nfet"]) / 2 * 1e12, rel=0.01)


def test_srinv_1_against_the_comparison_bench(session, tmp_path):
    sys.path.insert(0, str(ROOT / "benches" / "study"))
    import srinv_compare
    from studylib import Job, run_job

    _, _, found = session
    cell = srinv_compare.netlist_cell(srinv_compare.SCHEMATIC, 9, "schematic")
    deck = "\n".join([
        "srinv_1 leakage by the comparison bench",
        f".include {header(tmp_path)}",
        *cell.lines,
        "Vhigh high 0 {vdd}",
        *srinv_compare.leakage_lines(("srinv",)),
        ".control",
        "set num_threads=1",
        *srinv_compare.leakage_control(("srinv",)),
        ".endc",
        ".end",
    ]) + "\n"
    names = [f"leak_{source}_g18" for _, _, source, _ in srinv_compare.leakage_sources(("srinv",))]
    other = run_job(Job(tmp_path / "compare", deck, names))
    pairs = {"active_a0": "active_0", "active_a1": "active_1", "sleep_a0": "deep_sleep_0",
             "sleep_a1": "deep_sleep_1", "retain1_a0": "retain1_0", "retain0_a1": "retain0_1"}
    for ours, theirs in pairs.items():
        assert found[f"g18_srinv_1_{ours}"] == pytest.approx(other[f"leak_vlk_{theirs}_g18"], rel=0.01), ours
    figures = leakage.figures(found, CASES)
    for mode, word in (("active", "active"), ("deep_sleep", "sleep")):
        assert figures[f"srinv_1_{word}_pA"] == pytest.approx(
            srinv_compare.leakage(other, "srinv", mode, 1e-18)["mean"], rel=0.01)
    assert figures["srinv_1_active_pA"] > 100


def test_nodeset_does_not_choose_the_state(session):
    # Static cells have one operating point for each input vector, so starting every Y at the other rail must give
    # the same readings.
    deck, folder, found = session
    flipped = re.sub(r"^(\.nodeset v\(\S+\)=)(0|\{vdd\})$",
                     lambda match: match.group(1) + ("{vdd}" if match.group(2) == "0" else "0"), deck, flags=re.M)
    assert flipped.count(".nodeset") == deck.count(".nodeset") and flipped != deck
    again = leakage.session(flipped, folder / "header.spice", folder / "cells.spice", ROOT, folder / "flipped", CASES)
    for case in CASES:
        name = f"g18_{case.name}"
        if found[name] * 1e12 >= leakage.FLOOR_PA:
            assert again[name] == pytest.approx(found[name], rel=0.01), name


def test_retain0_settles_to_the_operating_point(tmp_path):
    # srinv_1 enters retain 0 from active with Y low. Its VVPWR is still far from the operating point's level
    # 1 us later and reaches it within 1 ms, which is why the session reads operating points.
    schematic = ROOT / "cells" / "srinv" / "hushqa_hs__srinv_1.spice"
    lines = [f".include {header(tmp_path, 'tt')}", f".include {schematic}", "vhigh high 0 {vdd}",
             "vpwr pwr 0 {vdd}", "x1 high slp high 0 0 pwr pwr y hushqa_hs__srinv_1"]
    settled = run_deck(tmp_path / "op", [
        "srinv_1 in retain 0 at its operating point", *lines, "vslp slp 0 {vdd}",
        ".control", "set num_threads=1", "option gmin=1e-18", "op", "let rail = v(x1.vvpwr)",
        "echo reading rail $&rail", ".endc", ".end"], ["rail"])["rail"]
    entered = run_deck(tmp_path / "tran", [
        "srinv_1 entering retain 0 from active", *lines, "vslp slp 0 pwl(0 0 1n 0 1.0625n {vdd})",
        ".control", "set num_threads=1", "option gmin=1e-18", "tran 10p 1m 0 10u",
        "meas tran early find v(x1.vvpwr) at=1.001u", "meas tran late find v(x1.vvpwr) at=1m",
        "echo reading early $&early", "echo reading late $&late", ".endc", ".end"], ["early", "late"])
    assert 1.5 < settled < 1.75
    assert entered["late"] == pytest.approx(settled, abs=1e-3)
    assert entered["early"] - settled > 0.03
