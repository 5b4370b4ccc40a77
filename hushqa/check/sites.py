"""The sites rule."""

from . import not_run

RULE = "sites"


def check(cell, row):
    return not_run(RULE, "the rule is not built yet")
