"""Where the views of a library are, and one cell read from all of them."""

import os
import pathlib
from dataclasses import dataclass, field

import klayout.db as db

from hushqa import manifest as manifest_mod
from hushqa import template as template_mod
from . import CellInput, CheckError, lefread, libscan

# Physical-only cells carry no timing, so the kit ships no Liberty for them.
NO_LIBERTY = ("CORE SPACER", "CORE WELLTAP")
PLATFORM_CORNER = "tt_025C_1v80"


@dataclass
class Source:
    library: str
    own: bool
    row: dict
    template_path: str
    cells: list
    gds: dict
    lef: dict
    cdl: dict = None
    liberty: dict = None
    entries: dict = field(default_factory=dict)
    absent: dict = field(default_factory=dict)


def load_template(path):
    try:
        return template_mod.load(path)
    except template_mod.TemplateError as error:
        raise CheckError(str(error).splitlines()[0]) from None


def read_cdl(path, cell):
    """The ports of one subcircuit of a SPICE or CDL file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CheckError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: can't be read ({error})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        if ports is not None:
            raise CheckError(f"{path}: subcircuit {cell} appears twice")
        ports = []
        for word in words[2:]:
            if word.lower() == "params:" or "=" in word:
                break
            ports.append(word)
        for later in lines[index + 1:]:
            head = later.split()[:1]
            if head and head[0].lower() == ".ends":
                break
            if head and head[0].lower() == ".subckt":
                raise CheckError(f"{path}: subcircuit {cell} has no .ends")
        else:
            raise CheckError(f"{path}: subcircuit {cell} has no .ends")
    if ports is None:
        raise CheckError(f"{path}: no subcircuit {cell}")
    return ports


def own_source(manifest_path, gds_dir="build/gds", lef_dir="views/lef", lib_dir="views/lib", cells_dir="cells"):
    """hushqa_hs as the project builds it: a GDS and a LEF a cell, the hand-written schematics as its CDL, and
    the Liberty files of every library and corner."""
    try:
        library = manifest_mod.load(manifest_path)
    except manifest_mod.ManifestError as error:
        raise CheckError(str(error).splitlines()[0]) from None
    template_path = pathlib.Path(manifest_path).resolve().parents[1] / library.template
    if not template_path.is_file():
        template_path = pathlib.Path(library.template)
    row = load_template(template_path)

    names = list(library.cells)
    gds = {name: pathlib.Path(gds_dir) / f"{name}.gds" for name in names}
    lef = {}
    for name in names:
        path = pathlib.Path(lef_dir) / f"{name}.lef"
        macros = lefread.read(path)
        if name not in macros:
            raise CheckError(f"{path}: no MACRO {name}")
        lef[name] = macros[name]
    cdl = {}
    for name, entry in library.cells.items():
        path = pathlib.Path(cells_dir) / entry["family"] / f"{name}.spice"
        cdl[name] = (str(path), read_cdl(path, name))

    liberty = {name: [] for name in names}
    files = sorted(pathlib.Path(lib_dir).glob("*.lib"))
    if not files:
        raise CheckError(f"{lib_dir}: holds no Liberty file")
    for path in files:
        holder = path.name.split("__")[0]
        cells = libscan.read(path)
        for name in names:
            if library.liberty(name) == holder:
                if name not in cells:
                    raise CheckError(f"{path}: no cell {name}")
                liberty[name].append(cells[name])
    for name in names:
        if not liberty[name]:
            raise CheckError(f"{lib_dir}: no Liberty file of {library.liberty(name)} holds {name}")
    return Source(library.name, True, row, str(template_path), names, gds, lef, cdl, liberty,
                  dict(library.cells))


def platform_folder(row, origin, flow_home=None):
    """The platform folder that the template names, under FLOW_HOME; origin names the file that asked."""
    flow_home = flow_home or os.environ.get("FLOW_HOME", "")
    if not flow_home:
        # a relative platforms/ folder would be looked up in whatever folder the run started in
        raise CheckError(f"{origin}: FLOW_HOME is unset, so platform {row['kit']['platform']} can't be found")
    return pathlib.Path(flow_home) / "platforms" / row["kit"]["platform"]


def kit_gds(row, origin, flow_home=None):
    """The platform's GDS of the kit's own library, the one that holds the template's tap cell."""
    library = row["taps"]["master"].split("__")[0]
    return platform_folder(row, origin, flow_home) / "gds" / f"{library}.gds"


def platform_source(template_path, library, flow_home=None):
    """A kit library from the platform that the template names: its GDS, merged LEF and typical Liberty. The
    platform ships no CDL, and its spacer and tap cells have no Liberty."""
    row = load_template(template_path)
    platform = platform_folder(row, template_path, flow_home)
    gds_path = platform / "gds" / f"{library}.gds"
    lef_path = platform / "lef" / f"{library}_merged.lef"
    lib_path = platform / "lib" / f"{library}__{PLATFORM_CORNER}.lib"
    for path in (gds_path, lef_path, lib_path):
        if not path.is_file():
            raise CheckError(f"{path}: no such file")
    lef = lefread.read(lef_path)
    names = sorted(lef)
    cells = libscan.read(lib_path)
    liberty = {}
    for name in names:
        if name in cells:
            liberty[name] = [cells[name]]
        elif lef[name].kind not in NO_LIBERTY:
            raise CheckError(f"{lib_path}: no cell {name}")
    for name in cells:
        if name not in lef:
            raise CheckError(f"{lef_path}: no MACRO {name}")
    return Source(library, False, row, str(template_path), names, {name: gds_path for name in names}, lef,
                  None, liberty, {}, {"cdl": f"the platform ships no CDL for {library}"})


_LAYOUTS = {}


def layout(path):
    """A GDS file read once a process."""
    key = str(path)
    if key not in _LAYOUTS:
        if not pathlib.Path(path).is_file():
            raise CheckError(f"{path}: no such GDS file")
        found = db.Layout()
        try:
            found.read(key)
        except RuntimeError as error:
            raise CheckError(f"{path}: can't be read as GDS ({str(error).splitlines()[0]})") from None
        _LAYOUTS[key] = found
    return _LAYOUTS[key]


def cell_input(source, name):
    path = source.gds[name]
    found = layout(path)
    cell = found.cell(name)
    if cell is None:
        raise CheckError(f"{path}: no cell {name}")
    absent = dict(source.absent)
    liberty = source.liberty.get(name) if source.liberty is not None else None
    if source.liberty is not None and liberty is None:
        absent["liberty"] = f"a physical-only cell (CLASS {source.lef[name].kind}) has no Liberty"
    cdl_path, cdl_ports = source.cdl[name] if source.cdl is not None else (None, None)
    return CellInput(name, source.library, str(path), found, cell, source.lef[name], cdl_path, cdl_ports, liberty,
                     source.entries.get(name), absent)


def single(name, gds_path, lef_path, template_path, cdl_path=None, lib_path=None, entry=None, library="cases"):
    """One cell from its own files, as the tests build them. Absent CDL or Liberty is listed as absent."""
    row = load_template(template_path)
    macros = lefread.read(lef_path)
    if name not in macros:
        raise CheckError(f"{lef_path}: no MACRO {name}")
    absent = {}
    cdl = None
    if cdl_path is None:
        absent["cdl"] = "no CDL was given"
    else:
        cdl = {name: (str(cdl_path), read_cdl(cdl_path, name))}
    liberty = None
    if lib_path is None:
        absent["liberty"] = "no Liberty was given"
    else:
        cells = libscan.read(lib_path)
        if name not in cells:
            raise CheckError(f"{lib_path}: no cell {name}")
        liberty = {name: [cells[name]]}
    source = Source(library, True, row, str(template_path), [name], {name: pathlib.Path(gds_path)},
                    {name: macros[name]}, cdl, liberty, {name: entry} if entry else {}, absent)
    return cell_input(source, name), row
