import importlib.util
from pathlib import Path

import klayout.db as db

from hushqa import template as template_mod

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("block_stream", ROOT / "block" / "stream.py")
stream = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stream)

PLATFORM = template_mod.kit_dir("sky130hs")
TECH = PLATFORM / "sky130hs.lyt"
LEFS = [PLATFORM / "lef" / "sky130_fd_sc_hs.tlef", PLATFORM / "lef" / "sky130_fd_sc_hs_merged.lef",
        ROOT / "views" / "lef" / "hushqa_hs__srinv_1.lef"]
KIT_GDS = PLATFORM / "gds" / "sky130_fd_sc_hs.gds"


def definition(tmp_path, masters, wire=True):
    """A DEF of one row with a met1 wire, one instance a master."""
    rows = [f"- u{index} {master} + PLACED ( {index * 4800} 0 ) N ;" for index, master in enumerate(masters)]
    wiring = ["NETS 1 ;", "- n1 + ROUTED met1 ( 0 1665 ) ( 4800 1665 ) ;", "END NETS"] if wire else []
    path = tmp_path / "case.def"
    path.write_text("\n".join([
        "VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN case ;",
        "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {len(masters) * 4800} 3330 ) ;",
        f"COMPONENTS {len(masters)} ;", *rows, "END COMPONENTS", *wiring, "END DESIGN", ""]))
    return path


def test_kit_cells_and_wiring_land_on_the_kit_layers(tmp_path):
    out = tmp_path / "case.gds"
    masters = ["sky130_fd_sc_hs__tapvpwrvgnd_1", "sky130_fd_sc_hs__fill_1"]
    assert stream.stream(definition(tmp_path, masters), "case", TECH, LEFS, [KIT_GDS], out) == []
    layout = db.Layout()
    layout.read(str(out))
    top = layout.cell("case")
    layers = {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()
              if not top.shapes(index).is_empty()}
    assert layers == {(68, 20)}
    assert {layout.cell(index).name for index in top.called_cells()} == set(masters)
    tap = layout.cell("sky130_fd_sc_hs__tapvpwrvgnd_1")
    assert not tap.is_empty()


def test_cell_without_layout_fails(tmp_path):
    masters = ["sky130_fd_sc_hs__tapvpwrvgnd_1", "hushqa_hs__srinv_1"]
    problems = stream.stream(definition(tmp_path, masters), "case", TECH, LEFS, [KIT_GDS], tmp_path / "case.gds")
    assert problems == ["hushqa_hs__srinv_1 has no layout in the GDS files given"]


def test_wrong_top_fails(tmp_path):
    path = definition(tmp_path, ["sky130_fd_sc_hs__fill_1"])
    assert stream.stream(path, "other", TECH, LEFS, [KIT_GDS], tmp_path / "case.gds") == [
        f"{path} holds no design other"]


def test_garbled_definition_fails(tmp_path):
    path = definition(tmp_path, ["sky130_fd_sc_hs__fill_1"])
    path.write_text(path.read_text()[:150])
    problems = stream.stream(path, "case", TECH, LEFS, [KIT_GDS], tmp_path / "case.gds")
    assert len(problems) == 1 and "can't be read" in problems[0]


def test_missing_layout_fails(tmp_path):
    path = definition(tmp_path, ["sky130_fd_sc_hs__fill_1"])
    problems = stream.stream(path, "case", TECH, LEFS, [tmp_path / "absent.gds"], tmp_path / "case.gds")
    assert len(problems) == 1 and "absent.gds can't be read" in problems[0]
