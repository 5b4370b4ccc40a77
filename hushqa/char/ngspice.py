"""One ngspice session in pipe mode: the models load once, and every point is a command batch."""

import os
import pathlib
import re
import subprocess

from hushqa.char import CharError

MARK = "@@hushqa-done"
FAILURE = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"could not find|no such vector|unknown (?:parameter|subckt|model)|cannot compute|"
                     r"gmin stepping failed|source stepping failed|iteration limit reached", re.I)
STEPPING = re.compile(r"stepping (failed|completed)", re.I)


def recovered(answers, index):
    """A failed stepping method that a later one in the same answer completes, as ngspice falls back from dynamic
    gmin stepping to true gmin stepping and then to source stepping."""
    found = STEPPING.search(answers[index])
    if not found or found.group(1).lower() != "failed":
        return False
    return any((later := STEPPING.search(line)) and later.group(1).lower() == "completed"
               for line in answers[index + 1:])


class Session:
    def __init__(self, folder, deck, program="ngspice"):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        self.log = open(self.folder / "session.log", "w")
        self.count = 0
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([program, "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                            env=environment)
        except OSError as error:
            self.log.close()
            raise CharError(f"can't start {program}: {error}") from None
        self.command(["set num_threads=1"], "loading the models")

    def command(self, lines, what):
        """Send lines, and return what ngspice printed for them; any error line fails the session."""
        self.count += 1
        mark = f"{MARK} {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharError(f"ngspice stopped before {what}; see {self.folder / 'session.log'}") from None
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            printed.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise CharError(f"ngspice ended during {what}; see {self.folder / 'session.log'}")
        answers = [line for line in printed if not (line.startswith("ngspice ") and "->" in line)]
        for index, line in enumerate(answers):
            # ngspice echoes each command after its prompt, so only its answers are judged
            if recovered(answers, index):
                continue
            if FAILURE.search(line):
                self.log.flush()
                raise CharError(f"ngspice failed during {what}: {line.strip()}; see {self.folder / 'session.log'}")
        return printed

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
                self.process.wait()
        except (BrokenPipeError, OSError):
            pass
        finally:
            if self.process.poll() is None:
                self.process.kill()
                self.process.wait()
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$")


def printed_values(lines, names, what):
    """{name: value} from `print` lines such as "vvpwr#branch = -5.4e-12"; every name must be there once."""
    wanted = {name.lower() for name in names}
    found = {}
    for line in lines:
        if line.startswith("ngspice ") and "->" in line:
            continue
        head = line.split("=")[0].strip().lower()
        if head not in wanted:
            continue
        match = PRINTED.match(line)
        if not match:
            raise CharError(f"{what}: garbled ngspice line {line.strip()!r}")
        found.setdefault(match[1].lower(), []).append(float(match[2]))
    values = {}
    for name in names:
        got = found.get(name.lower(), [])
        if len(got) != 1:
            raise CharError(f"{what}: ngspice printed {name} {len(got)} times, not once")
        values[name] = got[0]
    return values


def read_columns(path, names, what):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against names."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CharError(f"{what}: ngspice wrote no {path.name}") from None
    if not lines:
        raise CharError(f"{what}: {path.name} is empty")
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in names]:
        raise CharError(f"{what}: {path.name} holds {' '.join(header)}, not {' '.join(names)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise CharError(f"{what}: {path.name} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"{what}: garbled ngspice line {number} of {path.name}: {line.strip()[:60]!r}") from None
        if any(value != value or value in (float("inf"), float("-inf")) for value in row):
            raise CharError(f"{what}: {path.name} line {number} holds a value that is not finite")
        for column, value in zip(columns, row):
            column.append(value)
    if len(columns[0]) < 2:
        raise CharError(f"{what}: {path.name} holds fewer than two time points")
    return dict(zip(names, columns))
