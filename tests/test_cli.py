import pathlib
import re
import subprocess
import sys

import pytest

from hushqa import cli
from hushqa.draw import layers, rowcell

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli"
CELLS = CASES / "cells"
RECIPES = CASES / "recipes"
INV = ("hushqa_hs__inv_1", "hushqa_hs__inv_2")
VIEWS = sorted(f"{kind}/{name}.{kind}" for kind in ("gds", "lef") for name in INV)


def draw(capsys, out, *names, manifest=CASES / "library.toml", cells=CELLS):
    code = cli.main(["draw", "--cells", str(cells), "--manifest", str(manifest), "--out", str(out), *names])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def stale(out, names=INV):
    """A build left by an older draw, with a cell that the library no longer has."""
    for kind in ("gds", "lef"):
        (out / kind).mkdir(parents=True, exist_ok=True)
        for name in (*names, "hushqa_hs__gone_1"):
            (out / kind / f"{name}.{kind}").write_text("old\n")
    return out


def contents(out):
    return {str(path.relative_to(out)): path.read_bytes() for path in sorted(out.rglob("*")) if path.is_file()}


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The views of the case library, drawn into an empty folder."""
    out = tmp_path_factory.mktemp("fresh")
    assert cli.main(["draw", "--cells", str(CELLS), "--manifest", str(CASES / "library.toml"), "--out", str(out)]) == 0
    return contents(out)


# whole library

def test_draw_replaces_a_stale_build(capsys, tmp_path, fresh):
    out = stale(tmp_path)
    code, printed, errors = draw(capsys, out)
    assert (code, errors) == (0, [])
    assert printed[:2] == ["hushqa_hs__inv_1: 3 sites", "hushqa_hs__inv_2: 4 sites"]
    assert sorted(path.name for path in out.iterdir()) == ["gds", "lef"]
    assert contents(out) == fresh
    assert sorted(fresh) == VIEWS


def test_failed_draw_leaves_no_views(capsys, tmp_path):
    out = stale(tmp_path)
    code, printed, errors = draw(capsys, out, cells=RECIPES / "off_grid")
    assert code == 1 and len(errors) == 1
    assert printed == ["hushqa_hs__inv_1: 3 sites"]
    assert list(out.iterdir()) == []


def test_lef_sizes_follow_the_manifest(fresh):
    for name, sites in zip(INV, (3, 4)):
        lef = fresh[f"lef/{name}.lef"].decode()
        assert f"  SIZE {sites * 0.48:.3f} BY 3.330 ;" in lef.splitlines()


def test_real_library(capsys, tmp_path):
    code = cli.main(["draw", "--cells", str(ROOT / "cells"), "--manifest", str(ROOT / "cells" / "library.toml"),
                     "--out", str(tmp_path)])
    assert code == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:5] == ["hushqa_hs__slpinv_1: 24 sites", "hushqa_hs__srinv_1: 9 sites",
                           "hushqa_hs__srinv_2: 10 sites", "hushqa_hs__srxor2_1: 17 sites",
                           "hushqa_hs__srxnor2_1: 17 sites"]
    cells = ["slpinv_1", "srinv_1", "srinv_2", "srxnor2_1", "srxor2_1"]
    assert sorted(contents(tmp_path)) == [f"{kind}/hushqa_hs__{cell}.{kind}" for kind in ("gds", "lef")
                                          for cell in cells]


# named cells

def test_named_cell_replaced_alone(capsys, tmp_path, fresh):
    out = stale(tmp_path)
    code, printed, errors = draw(capsys, out, INV[1])
    assert (code, errors) == (0, [])
    views = contents(out)
    assert views["gds/hushqa_hs__inv_2.gds"] == fresh["gds/hushqa_hs__inv_2.gds"]
    assert views["lef/hushqa_hs__inv_2.lef"] == fresh["lef/hushqa_hs__inv_2.lef"]
    assert views["gds/hushqa_hs__inv_1.gds"] == views["gds/hushqa_hs__gone_1.gds"] == b"old\n"


def test_named_cell_into_an_empty_folder(capsys, tmp_path, fresh):
    code, _, errors = draw(capsys, tmp_path, INV[0])
    assert (code, errors) == (0, [])
    assert contents(tmp_path) == {view: fresh[view] for view in fresh if INV[0] in view}


def test_unknown_name(capsys, tmp_path):
    out = stale(tmp_path)
    before = contents(out)
    code, _, errors = draw(capsys, out, "hushqa_hs__nocell_1")
    assert code == 1
    assert errors == [f"hushqa: {CASES / 'library.toml'} has no cell hushqa_hs__nocell_1"]
    assert contents(out) == before


def test_named_cells_all_or_nothing(capsys, tmp_path):
    out = stale(tmp_path)
    code, _, errors = draw(capsys, out, *INV, cells=RECIPES / "off_grid")
    assert code == 1 and len(errors) == 1
    assert contents(out) == {"gds/hushqa_hs__gone_1.gds": b"old\n", "lef/hushqa_hs__gone_1.lef": b"old\n"}


# template named by the manifest

def test_template_of_the_manifest(capsys, tmp_path):
    before = layers.ROW
    code, _, errors = draw(capsys, tmp_path, manifest=CASES / "coresite.toml")
    assert (code, errors) == (0, [])
    assert "  SITE core ;" in (tmp_path / "lef" / f"{INV[0]}.lef").read_text().splitlines()
    assert layers.ROW is before and rowcell.HEIGHT == 3.33


# damaged inputs: one line on stderr, exit 1, and no views left

DAMAGED = [
    ("duplicate.toml", CELLS, ["duplicate.toml: cell hushqa_hs__inv_1 is listed twice"]),
    ("nofamily.toml", CELLS, ["nofamily.toml: cell hushqa_hs__nand2_1 is of family nand2, which has no",
                              "cells/nand2/recipe.py"]),
    ("norecipe.toml", CELLS, ["norecipe.toml: cell hushqa_hs__inv_4 has no recipe in", "cells/inv/recipe.py"]),
    ("unlisted.toml", CELLS, ["cells/inv/recipe.py: hushqa_hs__inv_2 is not a cell of family inv in",
                              "unlisted.toml"]),
    ("nosites.toml", CELLS, ["nosites.toml: cell hushqa_hs__inv_1 lacks sites"]),
    ("textsites.toml", CELLS, ["textsites.toml: cell hushqa_hs__inv_1: sites = '3' is not a positive integer"]),
    ("zerosites.toml", CELLS, ["zerosites.toml: cell hushqa_hs__inv_1: sites = 0 is not a positive integer"]),
    ("narrow.toml", CELLS, ["hushqa_hs__inv_1: drawn 3 sites wide, but", "narrow.toml gives sites = 2"]),
    ("wide.toml", CELLS, ["hushqa_hs__inv_1: drawn 3 sites wide, but", "wide.toml gives sites = 4"]),
    ("othersite.toml", CELLS, ["othersite.toml: [library] site 'core' differs from row.site 'unit' of "
                               "template/sky130hs.toml"]),
    ("notemplate.toml", CELLS, ["notemplate.toml: [library] template tests/cases/cli/template/absent.toml "
                                "does not exist"]),
    ("height_text.toml", CELLS, ["template/height_text.toml: row.height = '3.33' is not a number"]),
    ("height_missing.toml", CELLS, ["template/height_missing.toml: row.height is missing"]),
    ("height_off_grid.toml", CELLS, ["hushqa: hushqa_hs__inv_1: ", "template/height_off_grid.toml: "
                                     "row.height = 3.332 um is off the 0.005 um grid"]),
    ("library.toml", RECIPES / "off_grid", ["hushqa: hushqa_hs__inv_2: nfet_01v8 W = 0.4225 um, L = 0.15 um: "
                                            "0.422500 um is off the 0.005 um grid"]),
    ("library.toml", RECIPES / "mistyped", ["hushqa: hushqa_hs__inv_2: TypeError: "]),
    ("library.toml", RECIPES / "raising", ["raising/inv/recipe.py: NameError: name 'Gat' is not defined"]),
    ("absent.toml", CELLS, ["absent.toml: no such manifest"]),
    ("../draw/garbled.toml", CELLS, ["garbled.toml: "]),
]


@pytest.mark.parametrize("case, cells, pieces", DAMAGED, ids=[
    f"{case.removesuffix('.toml')}-{cells.name}" for case, cells, _ in DAMAGED])
def test_damaged_input(capsys, tmp_path, case, cells, pieces):
    out = stale(tmp_path)
    code, _, errors = draw(capsys, out, manifest=CASES / case, cells=cells)
    assert code == 1
    assert len(errors) == 1 and errors[0].startswith("hushqa: ")
    for piece in pieces:
        assert piece in errors[0]
    assert list(out.iterdir()) == []


def test_recipe_error_after_progress_from_the_shell(tmp_path):
    # stdout and stderr in one pipe: inv_1's progress line comes before the error that names inv_2
    result = subprocess.run(
        [sys.executable, "-m", "hushqa.cli", "draw", "--cells", str(RECIPES / "off_grid"),
         "--manifest", str(CASES / "library.toml"), "--out", str(tmp_path)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=120)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    assert lines[0] == "hushqa_hs__inv_1: 3 sites"
    assert re.match(r"hushqa: hushqa_hs__inv_2: .* off the 0\.005 um grid$", lines[1])


def test_template_error_from_the_shell(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "hushqa.cli", "draw", "--cells", str(CELLS),
         "--manifest", str(CASES / "height_text.toml"), "--out", str(tmp_path)],
        capture_output=True, text=True, timeout=120)
    assert (result.returncode, result.stdout) == (1, "")
    assert result.stderr.endswith("template/height_text.toml: row.height = '3.33' is not a number\n")
    assert len(result.stderr.splitlines()) == 1
