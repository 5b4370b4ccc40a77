"""The access rule."""

from . import not_run

RULE = "access"


def check(cell, row):
    return not_run(RULE, "the rule is not built yet")
