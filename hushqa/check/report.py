"""The kit's reports: one text and one KLayout marker database a cell, and the library's summary."""

import collections
import pathlib

import klayout.db as db
import klayout.rdb as rdb

from . import FAIL, NOT_RUN, PASS

MARKERS_LISTED = 20


def cell_text(library, name, gds_path, verdicts):
    lines = [f"hushqa check: {library} {name}", f"layout: {gds_path}", ""]
    for verdict in verdicts:
        if verdict.status == PASS:
            lines.append(f"{verdict.rule}: pass")
        elif verdict.status == NOT_RUN:
            lines.append(f"{verdict.rule}: not run, {verdict.reason}")
        else:
            count = verdict.findings
            lines.append(f"{verdict.rule}: fail, {count} finding{'s' if count != 1 else ''}"
                         + (f", {verdict.reason}" if verdict.reason else ""))
            for place in verdict.places:
                lines.append(f"  at {place.text()}")
        for line in verdict.lines:
            lines.append(f"  {line}")
    return "\n".join(lines) + "\n"


def markers(library, name, gds_path, verdicts):
    """A marker database of every failing place, in um on the cell's own coordinates."""
    found = rdb.ReportDatabase(f"hushqa check {library}")
    found.generator = "hushqa check"
    found.original_file = str(gds_path)
    found.top_cell_name = name
    cell = found.create_cell(name)
    for verdict in verdicts:
        category = found.create_category(verdict.rule)
        category.description = {PASS: "pass", NOT_RUN: f"not run: {verdict.reason}",
                                FAIL: f"fail: {verdict.reason}" if verdict.reason else "fail"}[verdict.status]
        for place in verdict.places:
            item = found.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(db.DBox(place.left, place.bottom, place.right, place.top))
            item.add_value(place.note)
        if verdict.status == FAIL and not verdict.places:
            item = found.create_item(cell.rdb_id(), category.rdb_id())
            item.add_value(verdict.reason or "fail")
    return found


def write_cells(out, library, source, results):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, verdicts in results.items():
        gds_path = source.gds[name]
        (out / f"{name}.txt").write_text(cell_text(library, name, gds_path, verdicts))
        markers(library, name, gds_path, verdicts).save(str(out / f"{name}.lyrdb"))


def write_pairs(out, library, pairs):
    """The pair report: one row for each failing class pair."""
    rows = list(getattr(pairs, "rows", []) or [])
    lines = [f"hushqa check: {library} pairs", f"{len(rows)} failing class pairs", ""] + rows
    (pathlib.Path(out) / "pairs.txt").write_text("\n".join(lines) + "\n")


def write_block(out, library, verdict, def_path, gds_path, top):
    """The block's report and a marker database that opens on the block's GDS."""
    out = pathlib.Path(out)
    (out / "block.txt").write_text(cell_text(library, f"block {def_path}", gds_path, [verdict]))
    markers(library, top, gds_path, [verdict]).save(str(out / "block.lyrdb"))


def summary(library, results, rules, seconds, jobs, inputs_seconds, pairs=None, block=None, times=None):
    """The summary's text: findings by rule and by cell, the rules not run with their reasons, the pair and
    class counts, the block's taps verdict, and the wall time."""
    by_rule = {rule: {"cells": 0, "findings": 0, "not_run": collections.Counter(), "passed": 0} for rule in rules}
    by_cell = []
    for name, verdicts in results.items():
        count = 0
        for verdict in verdicts:
            entry = by_rule[verdict.rule]
            if verdict.status == FAIL:
                entry["cells"] += 1
                entry["findings"] += verdict.findings
                count += verdict.findings
            elif verdict.status == NOT_RUN:
                entry["not_run"][verdict.reason] += 1
            else:
                entry["passed"] += 1
        if count:
            failing = ", ".join(f"{verdict.rule} {verdict.findings}" for verdict in verdicts
                                if verdict.status == FAIL)
            by_cell.append((name, count, failing))

    total = sum(entry["findings"] for entry in by_rule.values())
    skipped = sum(sum(entry["not_run"].values()) for entry in by_rule.values())
    if block is not None:
        total += block.findings
        skipped += block.status == NOT_RUN
    parts = ", ".join(f"{name} {value:.1f} s" for name, value in (times or {}).items())
    lines = [f"hushqa check {library}: {len(results)} cells, {total} findings, {skipped} rule verdicts not run",
             f"wall time {seconds:.1f} s on {jobs} jobs (inputs read in {inputs_seconds:.1f} s"
             + (f", {parts}" if parts else "") + ")", "",
             f"{'rule':<8} {'passed':>7} {'failed':>7} {'findings':>9} {'not run':>8}"]
    for rule in rules:
        entry = by_rule[rule]
        lines.append(f"{rule:<8} {entry['passed']:>7} {entry['cells']:>7} {entry['findings']:>9} "
                     f"{sum(entry['not_run'].values()):>8}")
    if block is not None:
        status = {PASS: "pass", NOT_RUN: f"not run, {block.reason}",
                  FAIL: f"fail, {block.findings} finding{'s' if block.findings != 1 else ''}"}[block.status]
        lines += ["", f"taps on the block: {status}"] + [f"  {line}" for line in block.lines]
    counts = getattr(pairs, "counts", None)
    if counts:
        lines += ["", "pairs: " + ", ".join(f"{name.replace('_', ' ')} {value}" for name, value in counts.items())]
    reasons = [(rule, reason, count) for rule in rules for reason, count in by_rule[rule]["not_run"].most_common()]
    if reasons:
        lines += ["", "not run:"]
        for rule, reason, count in reasons:
            lines.append(f"  {rule}: {count} cell{'s' if count != 1 else ''}: {reason}")
    if by_cell:
        lines += ["", "findings by cell:"]
        for name, count, failing in sorted(by_cell, key=lambda item: (-item[1], item[0])):
            lines.append(f"  {name}: {count} ({failing})")
    return "\n".join(lines) + "\n", total, skipped
