"""hushqa command line."""

import argparse
import importlib.util
import pathlib
import re
import shutil
import sys
import tempfile
import time

from hushqa import manifest as manifest_mod
from hushqa import template as template_mod
from hushqa.char import CharError
from hushqa.check import CheckError
from hushqa.draw import DrawError
from hushqa.function import FunctionError
from hushqa.liberty import LibertyError
from hushqa.views.verilog import ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
KINDS = ("gds", "lef")
CELLS_SHOWN = 20


def load_families(cells_dir):
    """The recipes of each family, from cells/FAMILY/recipe.py."""
    from hushqa.draw.rowcell import Recipe

    families = {}
    for path in sorted(pathlib.Path(cells_dir).glob("*/recipe.py")):
        spec = importlib.util.spec_from_file_location(f"recipe_{path.parent.name}", path)
        module = importlib.util.module_from_spec(spec)
        # whatever a recipe raises is reported against its file
        try:
            spec.loader.exec_module(module)
            found = list(module.recipes())
        except Exception as error:
            raise DrawError(f"{path}: {type(error).__name__}: {error}") from None
        for recipe in found:
            if not isinstance(recipe, Recipe):
                raise DrawError(f"{path}: recipes() gives {recipe!r}, which is not a Recipe")
        families[path.parent.name] = found
    return families


def load_recipes(cells_dir):
    return [recipe for found in load_families(cells_dir).values() for recipe in found]


def library_template(library):
    """The row template that the manifest names, with the manifest's site checked against it."""
    path = ROOT / library.template
    if not path.is_file():
        raise manifest_mod.ManifestError(f"{library.path}: [library] template {library.template} does not exist")
    row = template_mod.load(path)
    if row["row"]["site"] != library.site:
        raise manifest_mod.ManifestError(f"{library.path}: [library] site {library.site!r} differs from row.site "
                                         f"{row['row']['site']!r} of {library.template}")
    return row


def pair_recipes(library, families, cells_dir):
    """Each manifest cell with its recipe; a cell without a recipe, or a recipe without a cell, is an error."""
    recipes = {}
    for name, entry in library.cells.items():
        family = entry["family"]
        source = pathlib.Path(cells_dir) / family / "recipe.py"
        if family not in families:
            raise manifest_mod.ManifestError(f"{library.path}: cell {name} is of family {family}, "
                                             f"which has no {source}")
        found = [recipe for recipe in families[family] if recipe.name == name]
        if not found:
            raise manifest_mod.ManifestError(f"{library.path}: cell {name} has no recipe in {source}")
        if len(found) > 1:
            raise DrawError(f"{source}: {name} has {len(found)} recipes")
        recipes[name] = found[0]
    for family, found in families.items():
        for recipe in found:
            if recipe.name not in recipes or library.cells[recipe.name]["family"] != family:
                raise DrawError(f"{pathlib.Path(cells_dir) / family / 'recipe.py'}: {recipe.name} is not a cell "
                                f"of family {family} in {library.path}")
    return recipes


def draw_cell(recipe, entry, library, staged):
    """Draw one cell and its LEF into the staging folders."""
    from hushqa.draw import lef, rowcell

    # a malformed recipe can fail anywhere in the generator, so whatever it raises is reported against the cell
    try:
        canvas, width = rowcell.draw(recipe, entry.get("virtual_rails", ()))
    except DrawError:
        raise
    except Exception as error:
        raise DrawError(f"{recipe.name}: {type(error).__name__}: {error}") from None
    sites = round(width / rowcell.SITE)
    if sites != entry["sites"]:
        raise DrawError(f"{recipe.name}: drawn {sites} sites wide, but {library.path} gives sites = {entry['sites']}")

    gds = staged["gds"] / f"{recipe.name}.gds"
    canvas.write(gds)
    try:
        text = lef.text(gds, recipe.name, entry)
    except DrawError as error:
        raise DrawError(f"{recipe.name}: {error}") from None
    (staged["lef"] / f"{recipe.name}.lef").write_text(text)
    return sites


def discard(path):
    if path.is_dir() and not path.is_symlink():
        shutil.rmtree(path)
    else:
        path.unlink(missing_ok=True)


def cmd_draw(args):
    started = time.monotonic()
    out = pathlib.Path(args.out)
    built = {kind: out / kind for kind in KINDS}
    named = list(dict.fromkeys(args.cell))
    previous = None
    try:
        from hushqa.draw import layers, rowcell

        previous = layers.ROW
        library = manifest_mod.load(args.manifest)
        rowcell.use(library_template(library))
        recipes = pair_recipes(library, load_families(args.cells), args.cells)
        unknown = [name for name in named if name not in library.cells]
        if unknown:
            raise DrawError(f"{library.path} has no cell {', '.join(unknown)}")
        names = named or list(library.cells)

        # Every cell is drawn into a fresh folder first, and the built views are replaced only once all of
        # them are written, so a failed draw never leaves a mix of old and new layouts.
        out.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix=".draw-", dir=out) as staging:
            staged = {kind: pathlib.Path(staging) / kind for kind in KINDS}
            for folder in staged.values():
                folder.mkdir()
            for name in names:
                sites = draw_cell(recipes[name], library.cells[name], library, staged)
                print(f"{name}: {sites} sites", flush=True)
            if named:
                for kind in KINDS:
                    built[kind].mkdir(exist_ok=True)
                    for name in names:
                        (staged[kind] / f"{name}.{kind}").replace(built[kind] / f"{name}.{kind}")
            else:
                for kind in KINDS:
                    discard(built[kind])
                for kind in KINDS:
                    staged[kind].rename(built[kind])
    except BaseException:
        # the old views no longer match the sources, so none of them may be signed off
        for kind in KINDS:
            if not named:
                discard(built[kind])
            for name in named:
                if re.fullmatch(r"\w+", name):
                    discard(built[kind] / f"{name}.{kind}")
        raise
    finally:
        if previous is not None:
            rowcell.use(previous)
    cells = f"{len(names)} cell" if len(names) == 1 else f"{len(names)} cells"
    print(f"hushqa draw: {cells} into {built['gds']} and {built['lef']} in {time.monotonic() - started:.1f} s",
          flush=True)


def cmd_char(args):
    from hushqa.char import run

    run.main(args)


def cmd_verilog(args):
    from hushqa.views import verilog

    started = time.monotonic()
    library = manifest_mod.load(args.manifest)
    named = list(dict.fromkeys(args.cell))
    unknown = [name for name in named if name not in library.cells]
    if unknown:
        raise ModelError(f"{library.path} has no cell {', '.join(unknown)}")
    names = named or list(library.cells)
    paths = verilog.find_libraries(args.lib, args.corner)
    found = verilog.cell_groups(paths, names)
    texts = {}
    for name in names:
        path, liberty_group, cell = found[name]
        texts[name] = verilog.model(library.cells[name], liberty_group, cell, path, args.corner, "hushqa verilog")

    # every model is written, or none
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=".verilog-", dir=out) as staging:
        for name, text in texts.items():
            (pathlib.Path(staging) / f"{name}.v").write_text(text)
        for name in texts:
            (pathlib.Path(staging) / f"{name}.v").replace(out / f"{name}.v")
    models = f"{len(names)} model" if len(names) == 1 else f"{len(names)} models"
    print(f"hushqa verilog: {models} into {out} in {time.monotonic() - started:.1f} s", flush=True)


def cmd_check(args):
    """Run the kit's rules over one library and write its reports. Findings fail our own library only."""
    from hushqa.check import inputs, report, run

    started = time.monotonic()
    if args.library == "hushqa_hs":
        source = inputs.own_source(args.manifest, gds_dir=args.gds, lef_dir=args.lef, lib_dir=args.lib,
                                   cells_dir=args.cells)
    else:
        source = inputs.platform_source(args.template, args.library)
    read_seconds = time.monotonic() - started

    # the block's masters: our layouts and the platform's tap and fill cells
    masters = sorted({str(path) for path in source.gds.values()}) + [str(inputs.kit_gds(source.row, source.template_path))]
    outcome = run.check_library(source, args.jobs or None, args.block, masters)
    results = outcome.results
    jobs = max(1, min(args.jobs or run.free_cores(), len(source.cells)))

    out = pathlib.Path(args.out) / source.library
    report.write_cells(out, source.library, source, results)
    report.write_pairs(out, source.library, outcome.pairs)
    if outcome.block is not None:
        report.write_block(out, source.library, outcome.block, args.block, args.block_gds, args.block_top)
    text, total, skipped = report.summary(source.library, results, run.RULES, time.monotonic() - started, jobs,
                                          read_seconds, outcome.pairs, outcome.block, outcome.seconds)
    (out / "summary.txt").write_text(text)

    # the console gets the head of the cell list; summary.txt has all of it
    shown = text.splitlines()
    if "findings by cell:" in shown:
        head = shown.index("findings by cell:") + 1 + CELLS_SHOWN
        if len(shown) > head:
            shown = shown[:head] + [f"  ... {len(shown) - head} more cells in {out / 'summary.txt'}"]
    print("\n".join(shown))
    print(f"reports in {out}")
    if source.own and (total or skipped):
        for name, verdicts in results.items():
            for verdict in verdicts:
                if verdict.status != "pass":
                    print(f"hushqa check: {name} fails {verdict.rule}"
                          + (" (not run)" if verdict.status == "not run" else ""), file=sys.stderr)
        if outcome.block is not None and outcome.block.status != "pass":
            suffix = " (not run)" if outcome.block.status == "not run" else ""
            print(f"hushqa check: the block fails taps{suffix}", file=sys.stderr)
        print(f"hushqa check: {source.library} has {total} findings and {skipped} rule verdicts not run",
              file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="hushqa")
    sub = parser.add_subparsers(dest="command", required=True)
    draw = sub.add_parser("draw", help="draw every cell's layout and LEF, or the named cells'")
    draw.add_argument("--cells", default="cells")
    draw.add_argument("--manifest", default="cells/library.toml")
    draw.add_argument("--out", default="build")
    draw.add_argument("cell", nargs="*")
    draw.set_defaults(func=cmd_draw)
    char = sub.add_parser("char", help="characterise every cell, or the named cells, into Liberty at each corner")
    char.add_argument("--manifest", default="cells/library.toml")
    char.add_argument("--limits", default="signoff/hushqa.limits.toml")
    char.add_argument("--netlists", default="build/extracted")
    char.add_argument("--out", default="build/lib")
    char.add_argument("--work", default="build/char")
    char.add_argument("--workers", type=int, default=0, help="ngspice sessions side by side (default: free cores)")
    char.add_argument("cell", nargs="*")
    char.set_defaults(func=cmd_char)
    model = sub.add_parser("verilog", help="write the Verilog model of every cell, or of the named cells, from "
                                           "the Liberty of one corner")
    model.add_argument("--manifest", default="cells/library.toml")
    model.add_argument("--lib", default="build/lib", help="folder of the LIBRARY__CORNER.lib files")
    model.add_argument("--corner", default="tt_025C_1v80")
    model.add_argument("--out", default="build/verilog")
    model.add_argument("cell", nargs="*")
    model.set_defaults(func=cmd_verilog)
    check = sub.add_parser("check", help="run the kit's cell rules on hushqa_hs or on a library of the platform")
    check.add_argument("--library", default="hushqa_hs",
                       help="hushqa_hs (from the manifest and the views) or a platform library (sky130_fd_sc_hs)")
    check.add_argument("--manifest", default="cells/library.toml")
    check.add_argument("--cells", default="cells")
    check.add_argument("--gds", default="build/gds")
    check.add_argument("--lef", default="views/lef")
    check.add_argument("--lib", default="views/lib")
    check.add_argument("--template", default="template/sky130hs.toml", help="the row template of a platform library")
    check.add_argument("--out", default="build/hushqa")
    check.add_argument("--block", default="build/block/block.def",
                       help="the block of our library as placed with its taps and fill (DEF)")
    check.add_argument("--block-gds", default="build/block/block.gds", help="the block's GDS, for its markers")
    check.add_argument("--block-top", default="hushqa_parity8")
    check.add_argument("--jobs", type=int, default=0, help="cells checked side by side (default: free cores)")
    check.set_defaults(func=cmd_check)
    args = parser.parse_args(argv)
    try:
        return args.func(args) or 0
    except (CheckError, DrawError, CharError, manifest_mod.ManifestError, template_mod.TemplateError, LibertyError, FunctionError,
            ModelError, OSError) as error:
        print(f"hushqa: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("hushqa: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
