import os
import pathlib
import random
import shutil

import klayout.db as db
import pytest

from hushqa.check import CheckError, inputs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "check" / "inputs"
LEF = CASES / "cases_inv_1.lef"
LIBERTY = CASES / "cases__tt_025C_1v80.lib"
CDL = CASES / "cases__inv_1.spice"
TEMPLATE = ROOT / "template" / "sky130hs.toml"
MANIFEST = ROOT / "cells" / "library.toml"
OWN_CELLS = ["hushqa_hs__slpinv_1", "hushqa_hs__srinv_1", "hushqa_hs__srinv_2", "hushqa_hs__srxor2_1",
             "hushqa_hs__srxnor2_1"]
SRINV_PORTS = ["A", "SLP", "SLPB", "VGND", "VNB", "VPB", "VPWR", "Y"]

needs_platform = pytest.mark.skipif(not os.environ.get("FLOW_HOME"),
                                    reason="FLOW_HOME is unset, so the sky130hs platform files can't be found")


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


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def write_gds(path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in names:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(235, 4)).insert(db.Box(0, 0, 1440, 3330))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def random_bytes(path):
    path.write_bytes(random.Random(11).randbytes(4096))
    return path


def cut_gds(path, names):
    write_gds(path, names)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


# one cell from its own files

@pytest.fixture
def case_files(tmp_path):
    files = {"gds": write_gds(tmp_path / "cases__inv_1.gds", ["cases__inv_1"])}
    for key, source in (("lef", LEF), ("cdl", CDL), ("lib", LIBERTY)):
        files[key] = tmp_path / source.name
        shutil.copy(source, files[key])
    return files


def single(files, cdl=True, lib=True):
    return inputs.single("cases__inv_1", files["gds"], files["lef"], TEMPLATE, files["cdl"] if cdl else None,
                         files["lib"] if lib else None)


def test_single_reads_every_view(case_files):
    cell, row = single(case_files)
    assert row["row"]["site"] == "unit"
    assert (cell.name, cell.library, cell.absent) == ("cases__inv_1", "cases", {})
    assert cell.cell.name == "cases__inv_1"
    assert cell.lef.size == (1.44, 3.33)
    assert cell.cdl_ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    # 1.44 um x 3.33 um = 4.7952 um2
    assert [liberty.area for liberty in cell.liberty] == [4.7952]


def test_single_without_cdl_and_liberty_lists_them_absent(case_files):
    cell, _ = single(case_files, cdl=False, lib=False)
    assert (cell.cdl_path, cell.cdl_ports, cell.liberty) == (None, None, None)
    assert cell.absent == {"cdl": "no CDL was given", "liberty": "no Liberty was given"}


SINGLE_FAULTS = [
    ("gds_missing", "gds", lambda path: path.unlink(), "no such GDS file"),
    ("gds_random", "gds", random_bytes, "can't be read as GDS"),
    ("gds_cut", "gds", lambda path: cut_gds(path, ["cases__inv_1"]), "can't be read as GDS"),
    ("gds_other_cell", "gds", lambda path: write_gds(path, ["cases__inv_2"]), "no cell cases__inv_1"),
    ("lef_missing", "lef", lambda path: path.unlink(), "no such LEF file"),
    ("lef_rect_of_three", "lef", lambda path: edit(path, "RECT 0.125 1.300 0.815 1.780 ;", "RECT 0.125 1.300 0.815 ;"),
     "line 25: RECT with 3 numbers"),
    ("lef_other_macro", "lef", lambda path: path.write_text(path.read_text().replace("cases__inv_1", "cases__inv_2")),
     "no MACRO cases__inv_1"),
    ("cdl_missing", "cdl", lambda path: path.unlink(), "no such netlist"),
    ("cdl_without_ends", "cdl", lambda path: edit(path, ".ends\n", ""), "subcircuit cases__inv_1 has no .ends"),
    ("cdl_other_subcircuit", "cdl", lambda path: edit(path, ".subckt cases__inv_1", ".subckt cases__inv_2"),
     "no subcircuit cases__inv_1"),
    ("lib_missing", "lib", lambda path: path.unlink(), "no such Liberty file"),
    ("lib_unmatched_brace", "lib", lambda path: edit(path, '        pin ("A") {\n', '        pin ("A") {{\n'),
     "unmatched '{'"),
    ("lib_without_cell", "lib", lambda path: edit(path, 'cell ("cases__inv_1")', 'cell ("cases__inv_2")'),
     "no cell cases__inv_1"),
]


@pytest.mark.parametrize("view, damage, words", [case[1:] for case in SINGLE_FAULTS],
                         ids=[case[0] for case in SINGLE_FAULTS])
def test_single_stops_on_a_bad_view(case_files, view, damage, words):
    damage(case_files[view])
    stops(lambda: single(case_files), case_files[view], words)


def test_single_stops_on_a_missing_template(case_files, tmp_path):
    template = tmp_path / "absent.toml"
    stops(lambda: inputs.single("cases__inv_1", case_files["gds"], case_files["lef"], template), template, "missing")


# hushqa_hs from its views

@pytest.fixture
def own_tree(tmp_path):
    """Copies of our views and schematics, and a GDS a cell with the cell's name in it."""
    tree = {"manifest": MANIFEST, "gds": tmp_path / "gds", "lef": tmp_path / "lef", "lib": tmp_path / "lib",
            "cells": tmp_path / "cells"}
    shutil.copytree(ROOT / "views" / "lef", tree["lef"])
    shutil.copytree(ROOT / "views" / "lib", tree["lib"])
    shutil.copytree(ROOT / "cells", tree["cells"], ignore=shutil.ignore_patterns("__pycache__"))
    for name in OWN_CELLS:
        write_gds(tree["gds"] / f"{name}.gds", [name])
    return tree


def own(tree):
    return inputs.own_source(tree["manifest"], tree["gds"], tree["lef"], tree["lib"], tree["cells"])


def test_own_source_reads_every_view(own_tree):
    source = own(own_tree)
    assert source.library == "hushqa_hs" and source.own
    assert source.cells == OWN_CELLS
    assert pathlib.Path(source.template_path) == TEMPLATE
    cell = inputs.cell_input(source, "hushqa_hs__srinv_1")
    assert cell.absent == {}
    assert cell.cdl_ports == SRINV_PORTS
    assert cell.cdl_path == str(own_tree["cells"] / "srinv" / "hushqa_hs__srinv_1.spice")
    # 9 sites of 0.48 um = 4.32 um wide, 3.33 um high
    assert cell.lef.size == (4.32, 3.33)
    # 4.32 um x 3.33 um = 14.3856 um2 at both corners
    assert [(pathlib.Path(liberty.path).name, liberty.area) for liberty in cell.liberty] == [
        ("hushqa_hs__ss_100C_1v60.lib", 14.3856), ("hushqa_hs__tt_025C_1v80.lib", 14.3856)]
    assert cell.entry["family"] == "srinv"


def test_own_source_takes_slpinv_from_its_own_liberty(own_tree):
    cell = inputs.cell_input(own(own_tree), "hushqa_hs__slpinv_1")
    assert [pathlib.Path(liberty.path).name for liberty in cell.liberty] == [
        "hushqa_hs_rs__ss_100C_1v60.lib", "hushqa_hs_rs__tt_025C_1v80.lib"]
    # 24 sites: 11.52 um x 3.33 um = 38.3616 um2
    assert cell.liberty[0].area == 38.3616


def first_third(text):
    return text[:text.rindex("\n", 0, len(text) // 3) + 1]


def rename_cell(path, old, new):
    path.write_text(path.read_text().replace(old, new))


OWN_FAULTS = [
    ("lef_missing", "lef/hushqa_hs__srinv_2.lef", lambda path: path.unlink(), "no such LEF file"),
    ("lef_rect_of_three", "lef/hushqa_hs__srinv_2.lef",
     lambda path: path.write_text(path.read_text().replace(" 1.490 ;", " ;", 1)), "RECT with 3 numbers"),
    ("lef_without_the_macro", "lef/hushqa_hs__srinv_2.lef",
     lambda path: rename_cell(path, "hushqa_hs__srinv_2", "hushqa_hs__srinv_3"), "no MACRO hushqa_hs__srinv_2"),
    ("cdl_missing", "cells/srxor2/hushqa_hs__srxnor2_1.spice", lambda path: path.unlink(), "no such netlist"),
    ("cdl_without_ends", "cells/srxor2/hushqa_hs__srxnor2_1.spice",
     lambda path: path.write_text(path.read_text().replace(".ends", "")), "has no .ends"),
    ("cdl_without_the_subcircuit", "cells/srxor2/hushqa_hs__srxnor2_1.spice",
     lambda path: rename_cell(path, "hushqa_hs__srxnor2_1", "hushqa_hs__srxnor2_2"),
     "no subcircuit hushqa_hs__srxnor2_1"),
    ("liberty_without_srinv_1", "lib/hushqa_hs__ss_100C_1v60.lib",
     lambda path: rename_cell(path, 'cell ("hushqa_hs__srinv_1")', 'cell ("hushqa_hs__srinv_9")'),
     "no cell hushqa_hs__srinv_1"),
    ("liberty_without_slpinv_1", "lib/hushqa_hs_rs__tt_025C_1v80.lib",
     lambda path: rename_cell(path, 'cell ("hushqa_hs__slpinv_1")', 'cell ("hushqa_hs__slpinv_9")'),
     "no cell hushqa_hs__slpinv_1"),
    ("liberty_cut", "lib/hushqa_hs__tt_025C_1v80.lib",
     lambda path: path.write_text(first_third(path.read_text())), "the file ends inside a"),
    ("liberty_cell_twice", "lib/hushqa_hs__tt_025C_1v80.lib",
     lambda path: rename_cell(path, 'cell ("hushqa_hs__srinv_2")', 'cell ("hushqa_hs__srinv_1")'),
     "cell hushqa_hs__srinv_1 appears twice"),
]


@pytest.mark.parametrize("relative, damage, words", [case[1:] for case in OWN_FAULTS],
                         ids=[case[0] for case in OWN_FAULTS])
def test_own_source_stops_on_a_bad_view(own_tree, tmp_path, relative, damage, words):
    path = tmp_path / relative
    damage(path)
    stops(lambda: own(own_tree), path, words)


def test_own_source_stops_without_the_liberty_of_slpinv(own_tree):
    for path in own_tree["lib"].glob("hushqa_hs_rs__*.lib"):
        path.unlink()
    stops(lambda: own(own_tree), own_tree["lib"], "no Liberty file of hushqa_hs_rs holds hushqa_hs__slpinv_1")


def test_own_source_stops_without_liberty(own_tree):
    shutil.rmtree(own_tree["lib"])
    stops(lambda: own(own_tree), own_tree["lib"], "holds no Liberty file")


def test_own_source_stops_on_a_missing_manifest(own_tree, tmp_path):
    own_tree["manifest"] = tmp_path / "library.toml"
    stops(lambda: own(own_tree), own_tree["manifest"], "no such manifest")


OWN_GDS_FAULTS = [
    ("missing", lambda path: path.unlink(), "no such GDS file"),
    ("random", random_bytes, "can't be read as GDS"),
    ("cut", lambda path: cut_gds(path, ["hushqa_hs__srinv_1"]), "can't be read as GDS"),
    ("other_cell", lambda path: write_gds(path, ["hushqa_hs__srinv_2"]), "no cell hushqa_hs__srinv_1"),
]


@pytest.mark.parametrize("damage, words", [case[1:] for case in OWN_GDS_FAULTS],
                         ids=[case[0] for case in OWN_GDS_FAULTS])
def test_own_cell_input_stops_on_a_bad_gds(own_tree, damage, words):
    path = own_tree["gds"] / "hushqa_hs__srinv_1.gds"
    damage(path)
    source = own(own_tree)
    stops(lambda: inputs.cell_input(source, "hushqa_hs__srinv_1"), path, words)


# a kit library from its platform

KIT_CELLS = [("cases__inv_1", "CORE"), ("cases__dfxtp_1", "CORE"), ("cases__dlxtp_1", "CORE"),
             ("cases__fill_1", "CORE SPACER"), ("cases__tapvpwrvgnd_1", "CORE WELLTAP")]


def merged_lef(cells):
    text = LEF.read_text()
    header = text[:text.index("MACRO cases__inv_1")]
    macro = text[text.index("MACRO cases__inv_1"):text.index("END LIBRARY")]
    body = "".join(macro.replace("cases__inv_1", name).replace("CLASS CORE ;", f"CLASS {kind} ;", 1)
                   for name, kind in cells)
    return header + body + "END LIBRARY\n"


@pytest.fixture
def kit(tmp_path):
    """A platform folder named as the template's, holding a made-up library of five cells."""
    folder = tmp_path / "flow" / "platforms" / "sky130hs"
    paths = {"flow": tmp_path / "flow", "gds": folder / "gds" / "cases.gds", "lef": folder / "lef" / "cases_merged.lef",
             "lib": folder / "lib" / "cases__tt_025C_1v80.lib"}
    write_gds(paths["gds"], [name for name, _ in KIT_CELLS])
    paths["lef"].parent.mkdir(parents=True)
    paths["lef"].write_text(merged_lef(KIT_CELLS))
    paths["lib"].parent.mkdir(parents=True)
    shutil.copy(LIBERTY, paths["lib"])
    return paths


def platform(kit, template=TEMPLATE):
    return inputs.platform_source(template, "cases", flow_home=kit["flow"])


def test_platform_source_reads_every_view(kit):
    source = platform(kit)
    assert not source.own
    assert source.cells == sorted(name for name, _ in KIT_CELLS)
    cell = inputs.cell_input(source, "cases__dfxtp_1")
    assert cell.gds_path == str(kit["gds"])
    assert (cell.cdl_path, cell.cdl_ports) == (None, None)
    assert cell.absent == {"cdl": "the platform ships no CDL for cases"}
    # 5.76 um x 3.33 um = 19.1808 um2
    assert [liberty.area for liberty in cell.liberty] == [19.1808]


@pytest.mark.parametrize("name, kind", [("cases__fill_1", "CORE SPACER"), ("cases__tapvpwrvgnd_1", "CORE WELLTAP")])
def test_platform_physical_cells_without_liberty_are_listed(kit, name, kind):
    cell = inputs.cell_input(platform(kit), name)
    assert cell.liberty is None
    assert cell.absent["liberty"] == f"a physical-only cell (CLASS {kind}) has no Liberty"


def test_platform_logic_cell_without_liberty_stops(kit):
    kit["lef"].write_text(merged_lef(KIT_CELLS + [("cases__buf_1", "CORE")]))
    stops(lambda: platform(kit), kit["lib"], "no cell cases__buf_1")


def test_platform_liberty_cell_without_macro_stops(kit):
    kit["lef"].write_text(merged_lef([cell for cell in KIT_CELLS if cell[0] != "cases__dlxtp_1"]))
    stops(lambda: platform(kit), kit["lef"], "no MACRO cases__dlxtp_1")


PLATFORM_FAULTS = [
    ("gds_missing", "gds", lambda path: path.unlink(), "no such file"),
    ("lef_missing", "lef", lambda path: path.unlink(), "no such file"),
    ("lib_missing", "lib", lambda path: path.unlink(), "no such file"),
    ("lef_word_for_number", "lef", lambda path: path.write_text(path.read_text().replace("1.780 ;", "1.78O ;", 1)),
     "'1.78O' is not a number"),
    ("lef_macro_without_end", "lef", lambda path: path.write_text(path.read_text().replace("END cases__dfxtp_1\n", "")),
     "MACRO cases__dfxtp_1 has no END before MACRO cases__dlxtp_1"),
    ("lib_cut", "lib", lambda path: path.write_text(path.read_text()[:-3]), "the file ends inside a library group"),
    ("lib_cell_without_area", "lib", lambda path: edit(path, "        area : 4.7952;\n", ""),
     "cell cases__inv_1 has no area"),
]


@pytest.mark.parametrize("view, damage, words", [case[1:] for case in PLATFORM_FAULTS],
                         ids=[case[0] for case in PLATFORM_FAULTS])
def test_platform_source_stops_on_a_bad_view(kit, view, damage, words):
    damage(kit[view])
    stops(lambda: platform(kit), kit[view], words)


KIT_GDS_FAULTS = [
    ("random", random_bytes, "can't be read as GDS"),
    ("cut", lambda path: cut_gds(path, [name for name, _ in KIT_CELLS]), "can't be read as GDS"),
    ("without_inv_1", lambda path: write_gds(path, [name for name, _ in KIT_CELLS[1:]]), "no cell cases__inv_1"),
]


@pytest.mark.parametrize("damage, words", [case[1:] for case in KIT_GDS_FAULTS],
                         ids=[case[0] for case in KIT_GDS_FAULTS])
def test_platform_cell_input_stops_on_a_bad_gds(kit, damage, words):
    damage(kit["gds"])
    source = platform(kit)
    stops(lambda: inputs.cell_input(source, "cases__inv_1"), kit["gds"], words)


def test_template_naming_nokit_stops(kit, tmp_path):
    template = tmp_path / "nokit.toml"
    template.write_text(TEMPLATE.read_text().replace('platform = "sky130hs"', 'platform = "nokit"'))
    assert 'platform = "nokit"' in template.read_text()
    missing = kit["flow"] / "platforms" / "nokit" / "gds" / "cases.gds"
    stops(lambda: platform(kit, template), missing, "no such file")


def test_kit_gds_is_the_library_of_the_templates_tap(tmp_path):
    row = inputs.load_template(TEMPLATE)
    # the tap master sky130_fd_sc_hs__tapvpwrvgnd_1 names the library, and the template the platform
    assert inputs.kit_gds(row, TEMPLATE, str(tmp_path)) == tmp_path / "platforms" / "sky130hs" / "gds" / \
        "sky130_fd_sc_hs.gds"


def test_kit_gds_without_flow_home_stops(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    row = inputs.load_template(TEMPLATE)
    stops(lambda: inputs.kit_gds(row, TEMPLATE), TEMPLATE, "FLOW_HOME is unset")


def test_platform_source_without_flow_home_stops(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    stops(lambda: inputs.platform_source(TEMPLATE, "cases"), TEMPLATE, "FLOW_HOME is unset")


@needs_platform
def test_kit_platform_source_on_the_real_files():
    source = inputs.platform_source(TEMPLATE, "sky130_fd_sc_hs")
    assert len(source.cells) == 390
    assert len(source.liberty) == 377
    inverter = inputs.cell_input(source, "sky130_fd_sc_hs__inv_1")
    assert inverter.lef.size == (1.44, 3.33)
    # 1.44 um x 3.33 um = 4.7952 um2
    assert [liberty.area for liberty in inverter.liberty] == [4.7952]
    tap = inputs.cell_input(source, "sky130_fd_sc_hs__tapvpwrvgnd_1")
    assert tap.absent["liberty"] == "a physical-only cell (CLASS CORE WELLTAP) has no Liberty"


@needs_platform
def test_template_naming_nokit_stops_under_flow_home(tmp_path):
    template = tmp_path / "nokit.toml"
    template.write_text(TEMPLATE.read_text().replace('platform = "sky130hs"', 'platform = "nokit"'))
    missing = pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "nokit" / "gds" / "sky130_fd_sc_hs.gds"
    stops(lambda: inputs.platform_source(template, "sky130_fd_sc_hs"), missing, "no such file")
