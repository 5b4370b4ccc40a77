import copy
import json
import os
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from hushqa import template
from hushqa.template import TemplateError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "template" / "sky130hs.toml"


# helpers

def write_toml(data, path):
    def value(item):
        if isinstance(item, bool):
            return "true" if item else "false"
        if isinstance(item, (int, float)):
            return repr(item)
        if isinstance(item, str):
            return json.dumps(item)
        return "[" + ", ".join(value(part) for part in item) + "]"

    def key(name):
        return name if re.fullmatch(r"[A-Za-z0-9_-]+", name) else json.dumps(name)

    lines = []

    def table(prefix, data):
        plain = {name: item for name, item in data.items() if not isinstance(item, dict)}
        if prefix and plain:
            lines.append(f"[{prefix}]")
        lines.extend(f"{key(name)} = {value(item)}" for name, item in plain.items())
        for name, item in data.items():
            if isinstance(item, dict):
                table(f"{prefix}.{key(name)}" if prefix else key(name), item)

    table("", data)
    path.write_text("\n".join(lines) + "\n")
    return path


def leaves(data, name="", path=()):
    if isinstance(data, dict):
        for key, item in data.items():
            yield from leaves(item, f"{name}.{key}" if name else key, path + (key,))
    elif isinstance(data, list):
        for index, item in enumerate(data):
            yield from leaves(item, f"{name}[{index}]", path + (index,))
    else:
        yield name, path, data


def changed(data, path, value):
    data = copy.deepcopy(data)
    holder = data
    for step in path[:-1]:
        holder = holder[step]
    holder[path[-1]] = value
    return data


def platform_copy(platform, tmp_path):
    folder = tmp_path / "sky130hs"
    for name in template.SOURCES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(platform / name, folder / name)
    return folder


REAL = template.load(TEMPLATE)
NUMBERS = [(name, path, value) for name, path, value in leaves(REAL.data)
           if isinstance(value, (int, float)) and not isinstance(value, bool)]
WORDS = [(name, path, value) for name, path, value in leaves(REAL.data)
         if isinstance(value, (str, bool)) and name not in template.CHOSEN]


@pytest.fixture(scope="session")
def platform():
    """The platform folder under FLOW_HOME; only the tests that read the platform need it."""
    try:
        return template.kit_dir(REAL["kit"]["platform"])
    except TemplateError as error:
        pytest.fail(f"the sky130hs platform can't be read: {error}", pytrace=False)


# read-back of the real template

def test_real_template_reads_back_clean(platform):
    assert template.readback(REAL, platform) == []


@pytest.mark.parametrize("direction", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("name, path, value", NUMBERS, ids=[name for name, _, _ in NUMBERS])
def test_number_one_step_off(platform, tmp_path, name, path, value, direction):
    step = 1 if isinstance(value, int) else 0.005
    moved = round(value + direction * step, 6) if isinstance(value, float) else value + direction * step
    copy_path = write_toml(changed(REAL.data, path, moved), tmp_path / "moved.toml")
    mismatches = template.readback(template.load(copy_path), platform)
    assert [(m.name, m.template) for m in mismatches] == [(name, moved)]
    assert mismatches[0].platform == pytest.approx(value)


@pytest.mark.parametrize("name, path, value", WORDS, ids=[name for name, _, _ in WORDS])
def test_word_changed(platform, tmp_path, name, path, value):
    other = (not value) if isinstance(value, bool) else value + "x"
    copy_path = write_toml(changed(REAL.data, path, other), tmp_path / "changed.toml")
    mismatches = template.readback(template.load(copy_path), platform)
    assert [(m.name, m.template, m.platform) for m in mismatches] == [(name, other, value)]


def test_number_left_out_of_template(platform, tmp_path):
    data = copy.deepcopy(REAL.data)
    del data["widest"]["inner_sites"]
    path = write_toml(data, tmp_path / "short.toml")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: widest.inner_sites is missing")):
        template.load(path)

    # the read-back reports it too, for a template that was not loaded through the key check
    mismatches = template.readback(template.Template(path, data), platform)
    assert [(m.name, m.template, m.platform) for m in mismatches] == [("widest.inner_sites", None, 57)]


def test_implant_edge_moved_in_platform_gds(platform, tmp_path):
    folder = platform_copy(platform, tmp_path)
    layout = kdb.Layout()
    layout.read(str(folder / template.GDS))
    cell = layout.cell("sky130_fd_sc_hs__tapvpwrvgnd_1")
    shapes = cell.shapes(layout.find_layer(93, 44))
    upper = next(shape for shape in shapes.each() if shape.box.bottom == 2040)
    upper.box = kdb.Box(0, 2045, 480, 3140)
    layout.write(str(folder / template.GDS))
    mismatches = template.readback(REAL, folder)
    assert [(m.name, m.template, m.platform) for m in mismatches] == [("edges.tap.nsdm[1][0]", 2.04, 2.045)]


@pytest.mark.parametrize("name, pattern, replacement, value", [
    ("access.mcon_size", r"(LAYER mcon\n\s*TYPE CUT ;\n\s*WIDTH) 0\.17", r"\1 0.175", 0.175),
    ("access.enclosure_side", r"RECT -0\.145 -0\.115 0\.145 0\.115 ;", "RECT -0.145 -0.11 0.145 0.11 ;", 0.025),
    ("access.enclosure_end", r"ENCLOSURE ABOVE 0\.03 0\.06 ;", "ENCLOSURE ABOVE 0.03 0.065 ;", 0.065),
])
def test_mcon_landing_changed_in_technology_lef(platform, tmp_path, name, pattern, replacement, value):
    folder = platform_copy(platform, tmp_path)
    path = folder / template.TECH_LEF
    text, count = re.subn(pattern, replacement, path.read_text())
    assert count
    path.write_text(text)
    mismatches = template.readback(REAL, folder)
    assert [m.name for m in mismatches] == [name]
    assert value in mismatches[0].platform


# spacing rules of the PDK's KLayout deck

def pdk_copy(tmp_path):
    """The PDK files that the read-back uses, copied to tmp_path/sky130A."""
    real = template.kit_dir(REAL["kit"]["pdk"])
    folder = tmp_path / real.name
    for name in (f"libs.tech/magic/{real.name}.tech", template.DECK.format(pdk=real.name)):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(real / name, folder / name)
    return folder


def deck_readback(platform, folder):
    readings = template.read_platform(platform, folder, REAL["edges"]["logic"]["cell"])
    return template.compare(REAL, readings)


def edit_deck(folder, pattern, replacement):
    path = folder / template.DECK.format(pdk=folder.name)
    text, count = re.subn(pattern, replacement, path.read_text())
    assert count
    path.write_text(text)
    return path


def test_spacings_of_the_deck():
    spacings = {key: value for key, value, _ in template.deck_spacings(template.kit_dir(REAL["kit"]["pdk"]))}
    assert spacings == REAL["spacing"]
    assert spacings["nwell"] == 1.27 and spacings["met1"] == 0.14


@pytest.mark.parametrize("key, pattern, replacement, value", [
    ("nwell", r"nwell\.space\(1\.27,", "nwell.space(1.275,", 1.275),
    ("poly", r"space\(0\.21, euclidian\)\.output\(\"poly\.2\"", 'space(0.205, euclidian).output("poly.2"', 0.205),
    ("mcon", r"mcon\.space\(0\.19,", "mcon.space(0.195,", 0.195),
])
def test_spacing_changed_in_deck(platform, tmp_path, key, pattern, replacement, value):
    folder = pdk_copy(tmp_path)
    edit_deck(folder, pattern, replacement)
    mismatches = deck_readback(platform, folder)
    assert [(m.name, m.platform) for m in mismatches] == [(f"spacing.{key}", value)]


def test_spacing_that_disagrees_within_the_deck(platform, tmp_path):
    # nsdm.1 is written twice, once for each SRAM setting; change one of them
    folder = pdk_copy(tmp_path)
    edit_deck(folder, r"(not_sram_nsdm\.not\(areaid_ce\)\.space)\(0\.38,", r"\1(0.385,")
    mismatches = deck_readback(platform, folder)
    assert [(m.name, m.platform) for m in mismatches] == [("spacing.nsdm", (0.385, 0.38))]


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"\.output\(\"ct\.2\"", '.output("ct.2x"', "no space rule ct.2"),
    (r"li_outside_or_touching_areaidce\.space\(0\.17,", "li_outside_or_touching_areaidce.space(0.l7,", "li.3 '0.l7'"),
])
def test_garbled_deck(platform, tmp_path, pattern, replacement, message):
    folder = pdk_copy(tmp_path)
    path = edit_deck(folder, pattern, replacement)
    with pytest.raises(TemplateError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)):
        deck_readback(platform, folder)


def test_missing_deck(platform, tmp_path):
    folder = pdk_copy(tmp_path)
    path = folder / template.DECK.format(pdk=folder.name)
    path.unlink()
    with pytest.raises(TemplateError, match=re.escape(f"{path}: missing")):
        deck_readback(platform, folder)


# derived numbers

def test_tap_pitches_from_distance():
    assert template.tap_pitches(14, 0.48) == (27840, 13920, 13920)
    assert template.tap_pitches(14.4, 0.48) == (28800, 14400, 14400)
    assert template.tap_pitches(14.395, 0.48) == (28320, 13920, 14400)


def test_access_range_at_spacing_limit():
    assert template.access_range(0.185, 0.37, 0.14, 0.14, 0.245, 3.085) == (0.555, 2.775)
    assert template.access_range(0.185, 0.37, 0.14, 0.14, 0.345, 2.985) == (0.555, 2.775)
    assert template.access_range(0.185, 0.37, 0.14, 0.14, 0.350, 2.980) == (0.925, 2.405)


def test_mcon_row_in_either_order():
    assert template.mcon_row([0.72, 0.24, 1.2]) == (0.24, {0.48})
    assert template.mcon_row([1.2, 0.72, 0.24]) == (0.24, {0.48})
    assert template.mcon_row([0.24, 0.72, 1.25]) == (0.24, {0.48, 0.53})


@pytest.mark.parametrize("order", [(0.49, 0.5), (0.5, 0.49)])
def test_disagreeing_platform_cells_both_reported(order):
    readings = {"rails.met1.width": [(order[0], "cell a"), (order[1], "cell b")]}
    data = {"rails": {"met1": {"width": 0.49}}}
    mismatches = template.compare(template.Template(TEMPLATE, data), readings)
    assert [(m.name, m.platform) for m in mismatches] == [("rails.met1.width", order)]
    assert "cell a" in mismatches[0].source and "cell b" in mismatches[0].source


# sites rule

def test_width_of_57_sites_fits():
    assert template.check_width(REAL, 57 * 0.48) is None
    assert template.check_width(REAL, 0.48) is None


def test_width_of_58_sites_fails():
    finding = template.check_width(REAL, 58 * 0.48)
    assert finding.rule == "sites" and "58 sites" in finding.message


@pytest.mark.parametrize("width", [27.365, 27.355, 1.445, 0.0])
def test_width_off_site_grid_fails(width):
    assert template.check_width(REAL, width).rule == "sites"


def test_height_is_exactly_row_height():
    assert template.check_height(REAL, 3.33) is None
    for height in (3.335, 3.325, 6.66):
        assert template.check_height(REAL, height).rule == "sites"


# missing and garbled inputs

@pytest.mark.parametrize("name", template.SOURCES)
def test_missing_platform_file(platform, tmp_path, name):
    folder = platform_copy(platform, tmp_path)
    (folder / name).unlink()
    with pytest.raises(TemplateError, match=re.escape(name)):
        template.readback(REAL, folder)


@pytest.mark.parametrize("name, pattern, replacement", [
    (template.TRACKS, r"(make_tracks li1 .*-x_pitch) 0\.48", r"\1 0.4.8"),
    (template.TRACKS, r"(make_tracks li1 -x_offset 0\.24) -x_pitch 0\.48", r"\1"),
    (template.TRACKS, r"make_tracks li1", "make_track li1"),
    (template.TECH_LEF, r"SIZE 0\.48 BY 3\.33 ;", "SIZE 0.48 BY 3,33 ;"),
    (template.TECH_LEF, r"MANUFACTURINGGRID 0\.005 ;", "MANUFACTURINGGRID ;"),
    (template.TECH_LEF, r"ENCLOSURE ABOVE 0\.03 0\.06 ;", "ENCLOSURE ABOVE 0.03 ;"),
    (template.TECH_LEF, r"RECT -0\.115 -0\.145 0\.115 0\.145 ;", "RECT -0.115 -0.145 0.115 0.l45 ;"),
    (template.TECH_LEF, r"(LAYER met1 ;\n\s*)ENCLOSURE 0\.06 0\.03 ;", r"\1ENCLOSURE 0.06 ;"),
    (template.TAPCELL, r"-distance 14", "-distance fourteen"),
    (template.CONFIG, r"(export TAP_CELL_NAME =).*", r"\1"),
    (template.CELL_LEF, r"MACRO sky130_fd_sc_hs__fill_1\n", "MACRO sky130_fd_sc_hs__fill_1x\n"),
    (template.LAYER_MAP, r"'[\w.]+ : \d+/\d+'", ""),
])
def test_garbled_platform_file(platform, tmp_path, name, pattern, replacement):
    folder = platform_copy(platform, tmp_path)
    path = folder / name
    text, count = re.subn(pattern, replacement, path.read_text())
    assert count
    path.write_text(text)
    with pytest.raises(TemplateError, match=re.escape(name)):
        template.readback(REAL, folder)


def test_truncated_platform_gds(platform, tmp_path):
    folder = platform_copy(platform, tmp_path)
    path = folder / template.GDS
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(TemplateError, match=re.escape(template.GDS)):
        template.readback(REAL, folder)


def test_logic_cell_missing_from_gds(platform, tmp_path):
    data = changed(REAL.data, ("edges", "logic", "cell"), "sky130_fd_sc_hs__nocell_1")
    with pytest.raises(TemplateError, match="nocell"):
        template.readback(template.load(write_toml(data, tmp_path / "nocell.toml")), platform)


def test_garbled_template(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[row\nheight = 3.33\n")
    with pytest.raises(TemplateError, match="garbled.toml"):
        template.load(path)


def test_template_without_section(tmp_path):
    data = copy.deepcopy(REAL.data)
    del data["taps"]
    with pytest.raises(TemplateError, match=r"\[taps\]"):
        template.load(write_toml(data, tmp_path / "notaps.toml"))


def test_missing_template(tmp_path):
    with pytest.raises(TemplateError, match="absent.toml"):
        template.load(tmp_path / "absent.toml")


# keys and kinds of value

LEAVES = [(name, path, value) for name, path, value in leaves(REAL.data) if path[0] != "layers" and "[" not in name]


@pytest.mark.parametrize("name, path, value", LEAVES, ids=[name for name, _, _ in LEAVES])
def test_every_key_required(tmp_path, name, path, value):
    data = copy.deepcopy(REAL.data)
    holder = data
    for step in path[:-1]:
        holder = holder[step]
    del holder[path[-1]]
    path = write_toml(data, tmp_path / "short.toml")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: {name} is missing")):
        template.load(path)


@pytest.mark.parametrize("name, path, value", LEAVES, ids=[name for name, _, _ in LEAVES])
def test_every_key_of_the_wrong_kind(tmp_path, name, path, value):
    other = "3.33" if not isinstance(value, str) else 3.33
    path = write_toml(changed(REAL.data, path, other), tmp_path / "kind.toml")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: {name} = {other!r} is not ")):
        template.load(path)


@pytest.mark.parametrize("name, value", [
    ("row.height", True),
    ("row.height", [3.33]),
    ("widest.inner_sites", 57.0),
    ("widest.inner_sites", False),
    ("outline.boundary", 0),
    ("edges.tap.nsdm", []),
    ("edges.tap.nsdm", [[-0.19, 0.19], [2.04]]),
    ("edges.tap.nsdm", [-0.19, 0.19]),
    ("edges.logic.psdm", [[1.66, "3.52"]]),
])
def test_value_of_the_wrong_kind(tmp_path, name, value):
    path = write_toml(changed(REAL.data, tuple(name.split(".")), value), tmp_path / "kind.toml")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: {name} = {value!r} is not ")):
        template.load(path)


def test_whole_number_is_a_number(tmp_path):
    assert template.load(write_toml(changed(REAL.data, ("taps", "distance"), 14), tmp_path / "whole.toml"))


@pytest.mark.parametrize("value", [[68, -1], [68], [68, 20, 0], ["68", 20], [68.0, 20]])
def test_layer_not_a_pair(tmp_path, value):
    path = write_toml(changed(REAL.data, ("layers", "met1"), value), tmp_path / "layer.toml")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: layers.met1 = {value!r} is not")):
        template.load(path)


@pytest.mark.parametrize("name", template.DRAWN_LAYERS)
def test_drawn_layer_required(tmp_path, name):
    data = copy.deepcopy(REAL.data)
    del data["layers"][name]
    path = write_toml(data, tmp_path / "layers.toml")
    with pytest.raises(TemplateError, match=re.escape(f"{path}: layers.{name} is missing")):
        template.load(path)


# kit names

def test_kit_names_on_this_machine(platform):
    assert template.kit_dir("sky130hs") == Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs"
    assert template.kit_dir("sky130A") == Path(os.environ["PDK_ROOT"]) / "sky130A"


@pytest.mark.parametrize("name", ["nokit", "../sky130A", ""])
def test_kit_not_on_this_machine(name):
    with pytest.raises(TemplateError, match="not on this machine"):
        template.kit_dir(name)


def test_template_naming_nokit(platform, tmp_path):
    data = changed(REAL.data, ("kit", "pdk"), "nokit")
    with pytest.raises(TemplateError, match="nokit"):
        template.readback(template.load(write_toml(data, tmp_path / "nokit.toml")), platform)
