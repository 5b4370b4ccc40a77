import pathlib
import re

import pytest

from hushqa import manifest
from hushqa.manifest import ManifestError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli"
INV = "hushqa_hs__inv_1"


def test_real_manifest():
    library = manifest.load(ROOT / "cells" / "library.toml")
    assert (library.name, library.template, library.site) == ("hushqa_hs", "template/sky130hs.toml", "unit")
    assert {name: entry["sites"] for name, entry in library.cells.items()} == {
        "hushqa_hs__slpinv_1": 24, "hushqa_hs__srinv_1": 9, "hushqa_hs__srinv_2": 10,
        "hushqa_hs__srxor2_1": 17, "hushqa_hs__srxnor2_1": 17}


@pytest.mark.parametrize("case, problem", [
    ("duplicate.toml", f"cell {INV} is listed twice"),
    ("nosites.toml", f"cell {INV} lacks sites"),
    ("textsites.toml", f"cell {INV}: sites = '3' is not a positive integer"),
    ("zerosites.toml", f"cell {INV}: sites = 0 is not a positive integer"),
])
def test_damaged_manifest(case, problem):
    path = CASES / case
    with pytest.raises(ManifestError, match=f"^{re.escape(f'{path}: {problem}')}$"):
        manifest.load(path)


def changed(tmp_path, old, new):
    """The case library with the first occurrence of old, which is in inv_1 or the library table, changed."""
    text = (CASES / "library.toml").read_text()
    assert old in text
    path = tmp_path / "changed.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("value", ["-3", "true", "3.0", "[3]"])
def test_sites_not_a_positive_integer(tmp_path, value):
    path = changed(tmp_path, "sites = 3\n", f"sites = {value}\n")
    with pytest.raises(ManifestError, match=f"{INV}: sites = .* is not a positive integer"):
        manifest.load(path)


def test_one_site_loads(tmp_path):
    assert manifest.load(changed(tmp_path, "sites = 3\n", "sites = 1\n")).cells[INV]["sites"] == 1


@pytest.mark.parametrize("key", ["name", "template", "site"])
def test_library_key_missing(tmp_path, key):
    path = changed(tmp_path, f"\n{key} = ", "\nunread = ")
    with pytest.raises(ManifestError, match=re.escape(f"[library] {key} = None is not a name")):
        manifest.load(path)


def test_library_table_missing(tmp_path):
    with pytest.raises(ManifestError, match=r"no \[library\] table"):
        manifest.load(changed(tmp_path, "[library]\n", "[other]\n"))


@pytest.mark.parametrize("old, new, problem", [
    ('inputs = ["A"]', 'inputs = "A"', "inputs = 'A' is not a list of names"),
    ('family = "inv"', "family = 1", "family = 1 is not a string"),
    ("drive = 1", "drive = 0", "drive = 0 is not a positive integer"),
])
def test_cell_value_of_the_wrong_kind(tmp_path, old, new, problem):
    with pytest.raises(ManifestError, match=re.escape(f"cell {INV}: {problem}")):
        manifest.load(changed(tmp_path, old, new))


def test_cell_not_a_table(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text('cell = ["hushqa_hs__inv_1"]\n[library]\nname = "hushqa_hs"\ntemplate = "t.toml"\nsite = "unit"\n')
    with pytest.raises(ManifestError, match=r"list of \[\[cell\]\] tables"):
        manifest.load(path)


# Liberty libraries of the cells

def real(tmp_path, old="", new=""):
    text = (ROOT / "cells" / "library.toml").read_text()
    assert old in text
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_cells_name_their_liberty_library():
    library = manifest.load(ROOT / "cells" / "library.toml")
    assert library.libraries["hushqa_hs_rs"]["slew_pct"] == (30.0, 60.0)
    assert library.liberty("hushqa_hs__slpinv_1") == "hushqa_hs_rs"
    assert library.liberty("hushqa_hs__srinv_1") == "hushqa_hs"


def test_unknown_liberty_library_fails(tmp_path):
    path = real(tmp_path, 'liberty = "hushqa_hs_rs"', 'liberty = "hushqa_hs_lv"')
    with pytest.raises(ManifestError, match="liberty = 'hushqa_hs_lv' is neither hushqa_hs nor a"):
        manifest.load(path)


@pytest.mark.parametrize("slews", ["[60, 30]", "[0, 60]", "[30]", '["30", "60"]', "[30, 100]"])
def test_liberty_slews_out_of_order_or_range_fail(tmp_path, slews):
    with pytest.raises(ManifestError, match="is not \\[lower, upper\\] in %"):
        manifest.load(real(tmp_path, "slew_pct = [30, 60]", f"slew_pct = {slews}"))


def test_liberty_library_without_a_reason_fails(tmp_path):
    with pytest.raises(ManifestError, match="hushqa_hs_rs has no reason"):
        manifest.load(real(tmp_path, 'reason = "the reduced swing', 'why = "the reduced swing'))


def test_liberty_library_named_as_the_library_fails(tmp_path):
    with pytest.raises(ManifestError, match="is not a new library name"):
        manifest.load(real(tmp_path, 'name = "hushqa_hs_rs"', 'name = "hushqa_hs"'))


@pytest.mark.parametrize("old, new", [("step_ns = 10\n", "step_ns = 0\n"), ("step_ns = 10\n", "step_ns = true\n"),
                                      ("max_load_pf = 0.01854", "max_load_pf = -0.01854")])
def test_step_and_heaviest_load_must_be_positive(tmp_path, old, new):
    with pytest.raises(ManifestError, match="is not a positive number"):
        manifest.load(real(tmp_path, old, new))


def test_three_state_must_be_text(tmp_path):
    with pytest.raises(ManifestError, match="three_state = 1 is not a string"):
        manifest.load(real(tmp_path, 'three_state = "SLP & !SLPB"', "three_state = 1"))


# how Y behaves in a retention mode

def test_retention_of_the_real_cells():
    cells = manifest.load(ROOT / "cells" / "library.toml").cells
    assert {name: entry.get("retention") for name, entry in cells.items()} == {
        "hushqa_hs__slpinv_1": None, "hushqa_hs__srinv_1": "follows", "hushqa_hs__srinv_2": "follows",
        "hushqa_hs__srxor2_1": "entered", "hushqa_hs__srxnor2_1": "entered"}


@pytest.mark.parametrize("extra, problem", [
    ("", "retention = None is not one of follows, entered"),
    ('retention = "holds"\n', "retention = 'holds' is not one of follows, entered"),
])
def test_retention_cell_needs_a_known_retention(tmp_path, extra, problem):
    path = changed(tmp_path, 'modes = ["active"]\n',
                   f'modes = ["active", "deep_sleep", "retain1", "retain0"]\n{extra}')
    with pytest.raises(ManifestError, match=re.escape(f"{INV}: {problem}")):
        manifest.load(path)


@pytest.mark.parametrize("word", ["follows", "entered"])
def test_retention_cell_with_a_known_retention_loads(tmp_path, word):
    path = changed(tmp_path, 'modes = ["active"]\n',
                   f'modes = ["active", "deep_sleep", "retain1", "retain0"]\nretention = "{word}"\n')
    assert manifest.load(path).cells[INV]["retention"] == word


def test_retention_without_a_retention_mode_fails(tmp_path):
    path = changed(tmp_path, 'modes = ["active"]\n', 'modes = ["active"]\nretention = "follows"\n')
    with pytest.raises(ManifestError, match="has a retention but no retention mode"):
        manifest.load(path)
