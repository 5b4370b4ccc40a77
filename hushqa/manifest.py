"""The library manifest, cells/library.toml."""

import pathlib
import tomllib
from dataclasses import dataclass


class ManifestError(ValueError):
    pass


LIBRARY = ("name", "template", "site")

TEXT_KEYS = ("name", "family", "function", "legal")
LIST_KEYS = ("inputs", "outputs", "sleep", "supplies", "ports", "virtual_rails", "modes")
REQUIRED = ("name", "family", "drive", "sites", "function", "inputs", "outputs", "sleep", "supplies", "ports",
            "virtual_rails", "legal", "modes")


@dataclass(frozen=True)
class Manifest:
    path: pathlib.Path
    name: str
    template: str
    site: str
    cells: dict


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
    return Manifest(path, library["name"], library["template"], library["site"], cells)
