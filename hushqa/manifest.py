"""The library manifest, cells/library.toml."""

import pathlib
import tomllib
from dataclasses import dataclass, field


class ManifestError(ValueError):
    pass


LIBRARY = ("name", "template", "site")

TEXT_KEYS = ("name", "family", "function", "legal")
LIST_KEYS = ("inputs", "outputs", "sleep", "supplies", "ports", "virtual_rails", "modes")
# how Y behaves in a retention mode: it follows the inputs to the mode's strong rail, or it keeps the strong level
# that it was entered with while the inputs stay
RETENTION = ("follows", "entered")
REQUIRED = ("name", "family", "drive", "sites", "function", "inputs", "outputs", "sleep", "supplies", "ports",
            "virtual_rails", "legal", "modes")


@dataclass(frozen=True)
class Manifest:
    path: pathlib.Path
    name: str
    template: str
    site: str
    cells: dict
    libraries: dict = field(default_factory=dict)

    def liberty(self, cell):
        """The Liberty library that holds a cell: its own `liberty`, else the library's name."""
        return self.cells[cell].get("liberty", self.name)


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def load(path):
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ManifestError(f"{path}: no such manifest") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ManifestError(f"{path}: {error}") from None

    # library table
    library = data.get("library")
    if not isinstance(library, dict):
        raise ManifestError(f"{path}: no [library] table")
    for key in LIBRARY:
        if not isinstance(library.get(key), str) or not library[key]:
            raise ManifestError(f"{path}: [library] {key} = {library.get(key)!r} is not a name")

    # cells
    entries = data.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ManifestError(f"{path}: cell must be a list of [[cell]] tables")
    cells = {}
    for entry in entries:
        name = entry.get("name", "?")
        missing = [key for key in REQUIRED if key not in entry]
        if missing:
            raise ManifestError(f"{path}: cell {name} lacks {', '.join(missing)}")
        for key in TEXT_KEYS:
            if not isinstance(entry[key], str):
                raise ManifestError(f"{path}: cell {name}: {key} = {entry[key]!r} is not a string")
        for key in LIST_KEYS:
            if not isinstance(entry[key], list) or not all(isinstance(item, str) for item in entry[key]):
                raise ManifestError(f"{path}: cell {name}: {key} = {entry[key]!r} is not a list of names")
        for key in ("drive", "sites"):
            if not _whole(entry[key]) or entry[key] < 1:
                raise ManifestError(f"{path}: cell {name}: {key} = {entry[key]!r} is not a positive integer")
        if name in cells:
            raise ManifestError(f"{path}: cell {name} is listed twice")
        ports = set(entry["ports"])
        named = set(entry["inputs"]) | set(entry["outputs"]) | set(entry["sleep"]) | set(entry["supplies"])
        if ports != named:
            raise ManifestError(f"{path}: cell {name} ports {sorted(ports)} differ from its pins {sorted(named)}")
        cells[name] = entry
    if not cells:
        raise ManifestError(f"{path}: no cells")

    # Liberty libraries besides the library's own, which takes the kit's thresholds
    libraries = {}
    extra = data.get("liberty", [])
    if not isinstance(extra, list) or not all(isinstance(entry, dict) for entry in extra):
        raise ManifestError(f"{path}: liberty must be a list of [[liberty]] tables")
    for entry in extra:
        name = entry.get("name")
        if not isinstance(name, str) or not name or name == library["name"] or name in libraries:
            raise ManifestError(f"{path}: [[liberty]] name = {name!r} is not a new library name")
        slews = entry.get("slew_pct")
        if (not isinstance(slews, list) or len(slews) != 2 or not all(_share(value) for value in slews)
                or not slews[0] < slews[1]):
            raise ManifestError(f"{path}: [[liberty]] {name}: slew_pct = {slews!r} is not [lower, upper] in % "
                                f"with lower below upper")
        if not isinstance(entry.get("reason"), str) or not entry["reason"]:
            raise ManifestError(f"{path}: [[liberty]] {name} has no reason")
        libraries[name] = {"slew_pct": tuple(float(value) for value in slews), "reason": entry["reason"]}
    for name, entry in cells.items():
        for key in ("liberty", "three_state"):
            if key in entry and (not isinstance(entry[key], str) or not entry[key]):
                raise ManifestError(f"{path}: cell {name}: {key} = {entry[key]!r} is not a string")
        if entry.get("liberty", library["name"]) not in (library["name"], *libraries):
            raise ManifestError(f"{path}: cell {name}: liberty = {entry['liberty']!r} is neither "
                                f"{library['name']} nor a [[liberty]] library")
        retains = any(mode in ("retain1", "retain0") for mode in entry["modes"])
        if retains and entry.get("retention") not in RETENTION:
            raise ManifestError(f"{path}: cell {name}: retention = {entry.get('retention')!r} is not one of "
                                f"{', '.join(RETENTION)}")
        if not retains and "retention" in entry:
            raise ManifestError(f"{path}: cell {name} has a retention but no retention mode")
        for key in ("step_ns", "max_load_pf"):
            if key in entry and (isinstance(entry[key], bool) or not isinstance(entry[key], (int, float))
                                 or entry[key] <= 0):
                raise ManifestError(f"{path}: cell {name}: {key} = {entry[key]!r} is not a positive number")
    return Manifest(path, library["name"], library["template"], library["site"], cells, libraries)


def _share(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < 100
