"""The views rule."""

from . import not_run

RULE = "views"


def check(cell, row):
    return not_run(RULE, "the rule is not built yet")
