"""The kit's rules: verdicts, places and the inputs of one cell."""

from dataclasses import dataclass, field

PASS = "pass"
FAIL = "fail"
NOT_RUN = "not run"


class CheckError(Exception):
    """An input that can't be read. The message is one line and begins with the file's name."""


@dataclass(frozen=True)
class Place:
    """A finding's box in um, in the cell's own coordinates, with what is wrong there."""

    left: float
    bottom: float
    right: float
    top: float
    note: str

    def text(self):
        return f"({self.left:.3f}, {self.bottom:.3f}) to ({self.right:.3f}, {self.top:.3f}): {self.note}"


@dataclass
class Verdict:
    rule: str
    status: str
    places: list = field(default_factory=list)
    reason: str = ""
    lines: list = field(default_factory=list)
    # findings counted when the places listed are capped
    count: int = None

    @property
    def findings(self):
        """How many findings the verdict counts: a fail counts its places, or its count when the places are
        capped, and at least one."""
        if self.status == FAIL:
            return max(1, len(self.places), self.count or 0)
        return 0


def passed(rule, lines=None):
    return Verdict(rule, PASS, lines=list(lines or []))


def failed(rule, places, lines=None, reason=""):
    return Verdict(rule, FAIL, list(places), reason, list(lines or []))


def not_run(rule, reason):
    return Verdict(rule, NOT_RUN, reason=reason)


@dataclass
class LefPin:
    name: str
    direction: str = ""
    use: str = ""
    # layer name -> list of klayout.db.Box in database units (1 nm)
    shapes: dict = field(default_factory=dict)


@dataclass
class LefMacro:
    name: str
    path: str
    line: int
    size: tuple = None
    origin: tuple = (0.0, 0.0)
    site: str = ""
    kind: str = ""
    pins: dict = field(default_factory=dict)
    obs: dict = field(default_factory=dict)
    # every coordinate of ORIGIN, SIZE, RECT and POLYGON as written, with its line: (line, text)
    coordinates: list = field(default_factory=list)


@dataclass
class LibertyCell:
    name: str
    path: str
    area: float
    pins: list
    pg_pins: list


@dataclass
class CellInput:
    """One cell in every view that its library has. A view that the whole library lacks is None and its
    reason is in absent."""

    name: str
    library: str
    gds_path: str
    layout: object
    cell: object
    lef: LefMacro = None
    cdl_path: str = None
    cdl_ports: list = None
    liberty: list = None
    entry: dict = None
    absent: dict = field(default_factory=dict)
