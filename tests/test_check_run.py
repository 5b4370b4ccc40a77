import pathlib
import re
import shutil
import types

import klayout.rdb as rdb
import pytest

from hushqa import cli
from hushqa.check import FAIL, NOT_RUN, PASS, CheckError, Place, Verdict, failed, inputs, not_run, passed, report, run

ROOT = pathlib.Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
CELL = "hushqa_hs__srinv_1"
needs_build = pytest.mark.skipif(not (BUILT / f"{CELL}.gds").is_file(), reason=f"{BUILT} holds no {CELL}.gds")


def rules(monkeypatch, verdicts, block=None):
    """Stand-in rules that give fixed verdicts, by rule and cell, and the taps verdict of the block."""
    def module(name):
        def check(cell, row):
            found = verdicts(name, cell.name)
            if isinstance(found, Exception):
                raise found
            return found

        def pairs(source, jobs):
            found = {cell: verdicts("pairs", cell) for cell in source.cells}
            for verdict in found.values():
                if isinstance(verdict, Exception):
                    raise verdict
            return types.SimpleNamespace(verdicts=found, rows=["row of a failing class"],
                                         counts={"left_classes": 2, "right_classes": 3}, seconds=0.0)

        def check_block(def_path, row, masters):
            if isinstance(block, Exception):
                raise block
            return block or passed("taps", ["worst 14.1 um"])
        return types.SimpleNamespace(check=check, run=pairs, check_block=check_block, masters=lambda paths: paths)
    monkeypatch.setattr(run, "rule_module", module)


def platform(tmp_path, monkeypatch, library="caselib"):
    """A platform folder holding srinv_1 as a foreign library of one cell."""
    folder = tmp_path / "flow" / "platforms" / "sky130hs"
    for kind in ("gds", "lef", "lib"):
        (folder / kind).mkdir(parents=True)
    shutil.copy(BUILT / f"{CELL}.gds", folder / "gds" / f"{library}.gds")
    shutil.copy(ROOT / "views" / "lef" / f"{CELL}.lef", folder / "lef" / f"{library}_merged.lef")
    (folder / "lib" / f"{library}__tt_025C_1v80.lib").write_text(one_cell(ROOT / "views" / "lib" /
                                                                        "hushqa_hs__tt_025C_1v80.lib", CELL))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "flow"))
    return folder


def one_cell(path, name):
    """A Liberty text that keeps the library's header and one of its cells."""
    text = path.read_text()
    header = re.search(r"(?m)^\s*cell\s*\(", text).start()
    start = re.search(rf'(?m)^\s*cell\s*\(\s*"?{name}"?\s*\)', text).start()
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:header] + text[start:index + 1] + "\n}\n"
    raise ValueError(f"{path}: cell {name} has no end")


def own_args(tmp_path, *extra):
    block = tmp_path / "placed.def"
    block.touch()
    return ["check", "--block", str(block), "--block-gds", str(tmp_path / "block.gds"), "--manifest", str(ROOT / "cells" / "library.toml"), "--cells", str(ROOT / "cells"),
            "--gds", str(BUILT), "--lef", str(ROOT / "views" / "lef"), "--lib", str(ROOT / "views" / "lib"),
            "--out", str(tmp_path / "out"), *extra]


def test_summary_counts_findings_by_rule_and_cell():
    place = Place(0, 0, 1, 1, "here")
    results = {
        "a": [failed("grid", [place, place, place]), passed("sites")],
        "b": [failed("grid", [place]), not_run("sites", "no outline")],
        "c": [passed("grid"), not_run("sites", "no outline")],
    }
    text, total, skipped = report.summary("lib", results, ("grid", "sites"), 1.0, 2, 0.5)

    # grid fails on a (3) and b (1), so 2 cells and 4 findings; sites passes once and is not run twice
    assert total == 4 and skipped == 2
    assert "grid           1       2         4        0" in text
    assert "sites          1       0         0        2" in text
    assert "sites: 2 cells: no outline" in text
    assert text.index("  a: 3 (grid 3)") < text.index("  b: 1 (grid 1)")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_summary_lists_the_cell_with_more_findings_first(order):
    counts = {"a": 1, "b": 2}
    results = {name: [failed("grid", [Place(0, 0, 1, 1, "x")] * counts[name])] for name in order}
    text, _, _ = report.summary("lib", results, ("grid",), 1.0, 1, 0.1)
    assert text.index("  b: 2") < text.index("  a: 1")


def test_a_failed_verdict_without_places_counts_one_finding():
    assert Verdict("grid", FAIL, reason="undecided").findings == 1
    assert Verdict("grid", NOT_RUN, reason="x").findings == 0
    assert Verdict("grid", PASS).findings == 0


@needs_build
@pytest.mark.parametrize("jobs", [1, 2])
def test_a_rule_that_crashes_fails_its_verdict(monkeypatch, jobs):
    rules(monkeypatch, lambda rule, name: ZeroDivisionError("boom") if rule == "views" else passed(rule))
    source = inputs.own_source(ROOT / "cells" / "library.toml", BUILT, ROOT / "views" / "lef", ROOT / "views" / "lib",
                               ROOT / "cells")
    results, _ = run.run(source, jobs)
    for verdicts in results.values():
        views = [verdict for verdict in verdicts if verdict.rule == "views"][0]
        assert views.status == FAIL and "crashed: ZeroDivisionError: boom" in views.reason
        assert views.findings == 1


@needs_build
def test_a_rule_that_gives_no_verdict_fails(monkeypatch):
    rules(monkeypatch, lambda rule, name: None if rule == "grid" else passed(rule))
    source = inputs.own_source(ROOT / "cells" / "library.toml", BUILT, ROOT / "views" / "lef", ROOT / "views" / "lib",
                               ROOT / "cells")
    results, _ = run.run(source, 1)
    assert all(verdicts[0].status == FAIL for verdicts in results.values())


@needs_build
@pytest.mark.parametrize("jobs", [1, 2])
def test_a_missing_layout_stops_the_run_naming_it(tmp_path, monkeypatch, jobs):
    rules(monkeypatch, lambda rule, name: passed(rule))
    gds = tmp_path / "gds"
    shutil.copytree(BUILT, gds)
    (gds / f"{CELL}.gds").unlink()
    source = inputs.own_source(ROOT / "cells" / "library.toml", gds, ROOT / "views" / "lef", ROOT / "views" / "lib",
                               ROOT / "cells")
    with pytest.raises(CheckError, match=rf"^{gds / CELL}\.gds: no such GDS file$"):
        run.run(source, jobs)


@needs_build
def test_check_fails_our_library_on_one_finding(tmp_path, monkeypatch, capsys):
    place = Place(1.0, 1.0, 1.2, 1.2, "pin A differs")
    rules(monkeypatch, lambda rule, name: failed(rule, [place]) if (rule, name) == ("views", CELL) else passed(rule))
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 1
    captured = capsys.readouterr()
    assert f"hushqa check: {CELL} fails views" in captured.err
    assert "hushqa check hushqa_hs: 5 cells, 1 findings, 0 rule verdicts not run" in captured.out

    # the cell's report and markers
    text = (tmp_path / "out" / "hushqa_hs" / f"{CELL}.txt").read_text()
    assert "views: fail, 1 finding\n  at (1.000, 1.000) to (1.200, 1.200): pin A differs" in text
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "out" / "hushqa_hs" / f"{CELL}.lyrdb"))
    assert markers.top_cell_name == CELL and markers.original_file == str(BUILT / f"{CELL}.gds")
    assert markers.num_items() == 1
    assert (tmp_path / "out" / "hushqa_hs" / "summary.txt").read_text().startswith("hushqa check hushqa_hs")


@needs_build
def test_check_passes_our_library_when_every_rule_passes(tmp_path, monkeypatch, capsys):
    rules(monkeypatch, lambda rule, name: passed(rule))
    assert cli.main(own_args(tmp_path, "--jobs", "2")) == 0


@needs_build
def test_check_fails_our_library_on_a_rule_not_run(tmp_path, monkeypatch, capsys):
    rules(monkeypatch, lambda rule, name: not_run(rule, "no outline") if rule == "sites" else passed(rule))
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 1
    assert "fails sites (not run)" in capsys.readouterr().err


@needs_build
def test_check_counts_findings_of_a_platform_library_without_failing(tmp_path, monkeypatch, capsys):
    platform(tmp_path, monkeypatch)
    rules(monkeypatch, lambda rule, name: failed(rule, []) if rule == "access" else passed(rule))
    args = ["check", "--library", "caselib", "--template", str(ROOT / "template" / "sky130hs.toml"),
            "--out", str(tmp_path / "out"), "--jobs", "1"]
    assert cli.main(args) == 0
    assert "hushqa check caselib: 1 cells, 1 findings" in capsys.readouterr().out


@needs_build
def test_check_stops_on_a_garbled_platform_lef(tmp_path, monkeypatch, capsys):
    folder = platform(tmp_path, monkeypatch)
    lef = folder / "lef" / "caselib_merged.lef"
    lef.write_text(lef.read_text().replace("RECT 2.305 1.160 2.475 1.490 ;", "RECT 2.305 1.160 2.475 ;"))
    args = ["check", "--library", "caselib", "--template", str(ROOT / "template" / "sky130hs.toml"),
            "--out", str(tmp_path / "out")]
    assert cli.main(args) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith(f"hushqa: {lef}: line ") and "RECT with 3 numbers" in error
    assert len(error.splitlines()) == 1


def test_a_capped_verdict_counts_every_finding():
    places = [Place(0, 0, 1, 1, "x")] * 2
    assert Verdict("grid", FAIL, places, count=60).findings == 60
    assert Verdict("grid", FAIL, places, count=1).findings == 2


@needs_build
def test_check_fails_our_library_without_a_placed_block(tmp_path, monkeypatch, capsys):
    rules(monkeypatch, lambda rule, name: passed(rule))
    args = own_args(tmp_path, "--jobs", "1")
    args[args.index("--block") + 1] = str(tmp_path / "none.def")
    assert cli.main(args) == 1
    captured = capsys.readouterr()
    assert "hushqa check: the block fails taps (not run)" in captured.err
    assert f"taps on the block: not run, {tmp_path / 'none.def'} does not exist" in captured.out


@needs_build
def test_check_fails_our_library_on_a_taps_finding_and_writes_its_markers(tmp_path, monkeypatch, capsys):
    block = failed("taps", [Place(10.0, 2.0, 10.5, 2.5, "diffusion 15.2 um from an n-tap")], ["worst 15.2 um"])
    rules(monkeypatch, lambda rule, name: passed(rule), block)
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 1
    captured = capsys.readouterr()
    assert "taps on the block: fail, 1 finding\n  worst 15.2 um" in captured.out
    assert "hushqa check hushqa_hs: 5 cells, 1 findings" in captured.out
    markers = rdb.ReportDatabase("")
    markers.load(str(tmp_path / "out" / "hushqa_hs" / "block.lyrdb"))
    assert markers.top_cell_name == "hushqa_parity8" and markers.num_items() == 1


@needs_build
@pytest.mark.parametrize("broken", ["pairs", "taps"])
def test_a_library_rule_that_crashes_fails(tmp_path, monkeypatch, capsys, broken):
    error = RuntimeError("boom")
    rules(monkeypatch, lambda rule, name: error if rule == broken else passed(rule),
          error if broken == "taps" else None)
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 1
    text = (tmp_path / "out" / "hushqa_hs" / "summary.txt").read_text()
    assert "crashed" in (tmp_path / "out" / "hushqa_hs" / (f"{CELL}.txt" if broken == "pairs" else "block.txt")
                         ).read_text()
    assert text.startswith(f"hushqa check hushqa_hs: 5 cells, {5 if broken == 'pairs' else 1} findings")


@needs_build
def test_a_pairs_rule_that_leaves_out_a_cell_fails_it(tmp_path, monkeypatch, capsys):
    rules(monkeypatch, lambda rule, name: None if (rule, name) == ("pairs", CELL) else passed(rule))
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 1
    assert f"{CELL} fails pairs" in capsys.readouterr().err


@needs_build
def test_the_pair_rows_and_counts_are_reported(tmp_path, monkeypatch, capsys):
    rules(monkeypatch, lambda rule, name: passed(rule))
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 0
    assert "pairs: left classes 2, right classes 3" in capsys.readouterr().out
    assert (tmp_path / "out" / "hushqa_hs" / "pairs.txt").read_text().endswith("row of a failing class\n")


@needs_build
def test_the_console_shows_the_head_of_the_cell_list(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "CELLS_SHOWN", 2)
    rules(monkeypatch, lambda rule, name: failed(rule, []) if rule == "grid" else passed(rule))
    assert cli.main(own_args(tmp_path, "--jobs", "1")) == 1
    out = capsys.readouterr().out
    assert "  ... 3 more cells in " in out
    assert len([line for line in out.splitlines() if line.startswith("  hushqa_hs__")]) == 2
    summary = (tmp_path / "out" / "hushqa_hs" / "summary.txt").read_text()
    assert len([line for line in summary.splitlines() if line.startswith("  hushqa_hs__")]) == 5
