"""The grid rule."""

from . import not_run

RULE = "grid"


def check(cell, row):
    return not_run(RULE, "the rule is not built yet")
