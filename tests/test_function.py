import pytest

from hushqa import function


def test_xor_binds_tighter_than_and():
    tree = function.parse("A & B ^ C")
    assert function.evaluate(tree, {"A": 1, "B": 0, "C": 1}) == 1
    assert function.evaluate(tree, {"A": 0, "B": 0, "C": 1}) == 0


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "A # B", "!", "&"])
def test_garbled_function_fails(text):
    with pytest.raises(function.FunctionError):
        function.parse(text)


def test_legal_pairs():
    legal = function.parse("SLP ^ SLPB")
    assert [function.evaluate(legal, vector) for vector in function.vectors(["SLP", "SLPB"])] == [0, 1, 1, 0]


def test_missing_level_fails():
    with pytest.raises(function.FunctionError, match="no level for B"):
        function.evaluate(function.parse("A & B"), {"A": 1})
