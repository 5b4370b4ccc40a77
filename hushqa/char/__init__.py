"""Characterisation of the library's cells into Liberty, from the extracted netlists."""


class CharError(Exception):
    pass
