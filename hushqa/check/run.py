"""hushqa check: the kit's rules over every cell of a library, side by side on the free cores."""

import importlib
import multiprocessing
import os
import pathlib
import time
import traceback
from dataclasses import dataclass, field

from . import FAIL, NOT_RUN, CheckError, Verdict, not_run
from . import inputs

CELL_RULES = ("grid", "sites", "views", "access", "edges", "rails")
LIBRARY_RULES = ("pairs",)
RULES = CELL_RULES + LIBRARY_RULES
BLOCK_RULE = "taps"

_SOURCE = None


def rule_module(name):
    return importlib.import_module(f"hushqa.check.{name}")


def check_cell(source, name, rules=CELL_RULES):
    """The verdicts of one cell. A rule that raises is a failed verdict that says so, never a pass."""
    cell = inputs.cell_input(source, name)
    verdicts = [_judged(rule, lambda: rule_module(rule).check(cell, source.row)) for rule in rules]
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


def _checked(rule, verdict):
    """The verdict, or a failed one when the rule gave something else."""
    if not isinstance(verdict, Verdict) or verdict.rule != rule:
        return Verdict(rule, FAIL, reason=f"the rule gave {verdict!r}, not a verdict of {rule}")
    return verdict


def _judged(rule, call):
    """The verdict that call gives. A rule that raises is a failed verdict that says so, never a pass, while an
    unreadable input stops the run."""
    try:
        return _checked(rule, call())
    except CheckError:
        raise
    except Exception as error:
        return _crashed(rule, error)


def _crashed(rule, error):
    last = traceback.extract_tb(error.__traceback__)[-1]
    return Verdict(rule, FAIL, reason=f"the rule crashed: {type(error).__name__}: {error} "
                                      f"({os.path.basename(last.filename)}:{last.lineno})")


def run(source, jobs=None):
    """{cell: [Verdict]} of the cell rules in the order of source.cells, and the wall time in s. The first
    unreadable input stops the run with its CheckError."""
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


@dataclass
class LibraryOutcome:
    results: dict
    pairs: object = None
    block: Verdict = None
    seconds: dict = field(default_factory=dict)


def check_library(source, jobs=None, block_def=None, block_masters=()):
    """The cell rules on every cell, the pairs rule on the library, and on our own library the taps rule on the
    block, as placed with its taps and fill."""
    results, cell_seconds = run(source, jobs)
    seconds = {"cells": cell_seconds}

    # pairs
    started = time.monotonic()
    try:
        outcome = rule_module("pairs").run(source, jobs)
        verdicts = outcome.verdicts
    except CheckError:
        raise
    except Exception as error:
        outcome = None
        verdicts = {name: _crashed("pairs", error) for name in results}
    seconds["pairs"] = time.monotonic() - started
    for name, found in results.items():
        found.append(_checked("pairs", verdicts.get(name)))

    # taps on the block
    block = None
    if source.own:
        started = time.monotonic()
        if block_def is None:
            block = not_run(BLOCK_RULE, "no block was given")
        elif not pathlib.Path(block_def).is_file():
            block = not_run(BLOCK_RULE, f"{block_def} does not exist, so there is no block")
        else:
            taps = rule_module("taps")
            block = _judged(BLOCK_RULE, lambda: taps.check_block(block_def, source.row,
                                                                 taps.masters(list(block_masters))))
        seconds["block"] = time.monotonic() - started
    return LibraryOutcome(results, outcome, block, seconds)
