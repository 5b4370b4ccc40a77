"""hushqa check: the kit's rules over every cell of a library, side by side on the free cores."""

import importlib
import multiprocessing
import os
import time
import traceback

from . import FAIL, NOT_RUN, CheckError, Verdict
from . import inputs

RULES = ("grid", "sites", "views", "access")

_SOURCE = None


def rule_module(name):
    return importlib.import_module(f"hushqa.check.{name}")


def check_cell(source, name, rules=RULES):
    """The verdicts of one cell. A rule that raises is a failed verdict that says so, never a pass."""
    cell = inputs.cell_input(source, name)
    verdicts = []
    for rule in rules:
        try:
            verdict = rule_module(rule).check(cell, source.row)
        except CheckError:
            raise
        except Exception as error:
            last = traceback.extract_tb(error.__traceback__)[-1]
            verdict = Verdict(rule, FAIL, reason=f"the rule crashed: {type(error).__name__}: {error} "
                                                 f"({os.path.basename(last.filename)}:{last.lineno})")
        if not isinstance(verdict, Verdict) or verdict.rule != rule:
            verdict = Verdict(rule, FAIL, reason=f"the rule gave {verdict!r}, not a verdict of {rule}")
        verdicts.append(verdict)
    return name, verdicts


def _worker(name):
    try:
        return check_cell(_SOURCE, name)
    except CheckError as error:
        return name, error


def free_cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run(source, jobs=None):
    """{cell: [Verdict]} in the order of source.cells, and the wall time in s. The first unreadable input stops
    the run with its CheckError."""
    global _SOURCE
    started = time.monotonic()
    jobs = max(1, min(jobs or free_cores(), len(source.cells)))
    results = {}
    if jobs == 1:
        for name in source.cells:
            results[name] = check_cell(source, name)[1]
    else:
        _SOURCE = source
        context = multiprocessing.get_context("fork")
        try:
            with context.Pool(jobs) as pool:
                for name, outcome in pool.imap_unordered(_worker, source.cells, chunksize=4):
                    if isinstance(outcome, CheckError):
                        pool.terminate()
                        raise outcome
                    results[name] = outcome
        finally:
            _SOURCE = None
    ordered = {name: results[name] for name in source.cells}
    return ordered, time.monotonic() - started


def findings(verdicts):
    return sum(verdict.findings for verdict in verdicts)


def not_run(verdicts):
    return [verdict for verdict in verdicts if verdict.status == NOT_RUN]
