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
        "hushqa_hs__slpinv_1": 24, "hushqa_hs__srinv_1": 9}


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
