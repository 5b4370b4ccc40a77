import copy
import pathlib
import random
import re

import klayout.db as db
import pytest

from hushqa.cli import load_recipes
from hushqa.draw import lef, rowcell
from hushqa.draw import rules
from hushqa.draw.canvas import Canvas, DrawError
from hushqa import manifest
from hushqa.manifest import ManifestError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "draw"
MANIFEST = ROOT / "cells" / "library.toml"
RECIPES = {recipe.name: recipe for recipe in load_recipes(ROOT / "cells")}
CELLS = manifest.load(MANIFEST).cells
PADS = "hushqa_hs__pads_1"
PAD_X = {"A": 0.24, "SLP": 0.72, "SLPB": 1.2, "Y": 1.68}


def pin_names(text):
    return re.findall(r"^  PIN (\S+)$", text, re.M)


def pin_rects(text, name):
    block = re.search(rf"^  PIN {name}\n(.*?)^  END {name}$", text, re.M | re.S).group(1)
    return [tuple(round(float(value) * 1000) for value in rect)
            for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", block)]


def obstructions(text, layer):
    block = re.search(r"^  OBS\n(.*?)^  END$", text, re.M | re.S).group(1)
    rects = re.search(rf"^    LAYER {layer} ;\n((?:      RECT .*\n)*)", block, re.M).group(1)
    return [tuple(round(float(value) * 1000) for value in rect)
            for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", rects)]


def label_pad(gds, cell_name, text):
    """Box of the merged li1 under the li1 label text, read back from the GDS."""
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    li1 = db.Region(cell.begin_shapes_rec(layout.find_layer(67, 20))).merged()
    points = [db.Point(shape.text.x, shape.text.y) for shape in cell.shapes(layout.find_layer(67, 5)).each()
              if shape.is_text() and shape.text.string == text]
    assert len(points) == 1
    hits = [polygon for polygon in li1.each() if polygon.inside(points[0])]
    assert len(hits) == 1 and hits[0].is_box()
    box = hits[0].bbox()
    return (box.left, box.bottom, box.right, box.top)


def pad_layout(path, labels=None, name=PADS):
    """Four li1 pads on the li1 tracks of a 4-site frame, labelled at the given points."""
    canvas = Canvas(name)
    rowcell.frame(canvas, 1.92)
    for x in PAD_X.values():
        canvas.rect("li1", x - 0.085, 1.2, x + 0.085, 1.7)
    for text, (x, y) in (labels or pad_labels()).items():
        canvas.label("li1.label", text, x, y)
    canvas.write(path)
    return path


def pad_labels(**moved):
    labels = {text: (x, 1.295) for text, x in PAD_X.items()}
    labels.update(moved)
    return {text: point for text, point in labels.items() if point is not None}


# real cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_real_cell_lef(tmp_path, name):
    canvas, _ = rowcell.draw(copy.deepcopy(RECIPES[name]))
    gds, lef_path = tmp_path / f"{name}.gds", tmp_path / f"{name}.lef"
    canvas.write(gds)
    lef.write(gds, name, lef_path, MANIFEST)
    text = lef_path.read_text()
    size = re.findall(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    assert size == [(f"{CELLS[name]['sites'] * rowcell.SITE:.3f}", f"{rowcell.HEIGHT:.3f}")]
    assert "  SITE unit ;" in text.splitlines()
    assert pin_names(text) == sorted(set(CELLS[name]["ports"]) - {"VPB", "VNB"})
    assert pin_rects(text, "A") == [label_pad(gds, name, "A")]


@pytest.mark.parametrize("name, net", [(name, net) for name in sorted(RECIPES) for net in RECIPES[name].joins])
def test_join_bar_obstruction(tmp_path, name, net):
    drawn = copy.deepcopy(RECIPES[name])
    canvas, _ = rowcell.draw(drawn)
    gds, lef_path = tmp_path / f"{name}.gds", tmp_path / f"{name}.lef"
    canvas.write(gds)
    lef.write(gds, name, lef_path, MANIFEST)
    xs = rowcell.columns(drawn)
    columns = [index // 2 for row in (drawn.n, drawn.p) for index, item in enumerate(row)
               if index % 2 == 0 and item == net]
    # contacts of a gate net on the track join the bar too
    pads = drawn.pads.get(net, [])
    places = [xs[index] for index in columns] + [(xs[slot] + xs[slot + 1]) / 2
                                                 for slot, _, _ in (pads if isinstance(pads, list) else [pads])]
    track = drawn.joins[net]
    reach = rules.MCON / 2 + rules.MET1_ENC_MCON_END
    rise = rules.MCON / 2 + rules.MET1_ENC_MCON
    bar = tuple(round(value * 1000) for value in
                (min(places) - reach, track - rise, max(places) + reach, track + rise))
    assert bar in obstructions(lef_path.read_text(), "met1")


# small layouts

def test_pad_layout_lef(tmp_path):
    gds = pad_layout(tmp_path / "pads.gds")
    lef.write(gds, PADS, tmp_path / "pads.lef", CASES / "library.toml")
    text = (tmp_path / "pads.lef").read_text()
    assert pin_names(text) == ["A", "SLP", "SLPB", "VGND", "VPWR", "Y"]
    assert pin_rects(text, "A") == [(155, 1200, 325, 1700)]


def test_label_off_li1(tmp_path):
    gds = pad_layout(tmp_path / "off.gds", pad_labels(A=(0.24, 0.9)))
    with pytest.raises(DrawError, match="label A lies on no li1"):
        lef.write(gds, PADS, tmp_path / "off.lef", CASES / "library.toml")
    assert not (tmp_path / "off.lef").exists()


def test_label_manifest_lacks(tmp_path):
    gds = pad_layout(tmp_path / "extra.gds", pad_labels(B=(1.2, 1.6)))
    with pytest.raises(DrawError, match="differ from the manifest"):
        lef.write(gds, PADS, tmp_path / "extra.lef", CASES / "library.toml")
    assert not (tmp_path / "extra.lef").exists()


def test_port_layout_lacks(tmp_path):
    gds = pad_layout(tmp_path / "short.gds", pad_labels(SLPB=None))
    with pytest.raises(DrawError, match="differ from the manifest"):
        lef.write(gds, PADS, tmp_path / "short.lef", CASES / "library.toml")
    assert not (tmp_path / "short.lef").exists()


def test_cell_manifest_lacks(tmp_path):
    gds = pad_layout(tmp_path / "other.gds", name="hushqa_hs__other_1")
    with pytest.raises(DrawError, match="no entry for hushqa_hs__other_1"):
        lef.write(gds, "hushqa_hs__other_1", tmp_path / "other.lef", CASES / "library.toml")
    assert not (tmp_path / "other.lef").exists()


# unreadable inputs

def test_missing_gds(tmp_path):
    with pytest.raises(DrawError, match="absent.gds"):
        lef.write(tmp_path / "absent.gds", PADS, tmp_path / "absent.lef", CASES / "library.toml")
    assert not (tmp_path / "absent.lef").exists()


def test_garbled_gds(tmp_path):
    gds = tmp_path / "noise.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(DrawError, match="noise.gds"):
        lef.write(gds, PADS, tmp_path / "noise.lef", CASES / "library.toml")
    assert not (tmp_path / "noise.lef").exists()


def test_missing_manifest(tmp_path):
    gds = pad_layout(tmp_path / "pads.gds")
    with pytest.raises(ManifestError, match="no such manifest"):
        lef.write(gds, PADS, tmp_path / "pads.lef", tmp_path / "absent.toml")
    assert not (tmp_path / "pads.lef").exists()


def test_garbled_manifest(tmp_path):
    gds = pad_layout(tmp_path / "pads.gds")
    with pytest.raises(ManifestError, match="garbled.toml"):
        lef.write(gds, PADS, tmp_path / "pads.lef", CASES / "garbled.toml")
    assert not (tmp_path / "pads.lef").exists()


def test_manifest_of_random_bytes(tmp_path):
    gds = pad_layout(tmp_path / "pads.gds")
    manifest = tmp_path / "noise.toml"
    manifest.write_bytes(random.Random(7).randbytes(512))
    # not UTF-8, so the loader stops before the TOML parser and the error does not name the file
    with pytest.raises(ValueError):
        lef.write(gds, PADS, tmp_path / "pads.lef", manifest)
    assert not (tmp_path / "pads.lef").exists()
