import itertools

import pytest

from rdx12t import logic
from rdx12t.logic import Arc, FunctionError


def table(function, pins):
    tree = logic.parse(function)
    return [logic.evaluate(tree, dict(zip(pins, values))) for values in itertools.product((0, 1), repeat=len(pins))]


# rows in the order A B: 00 01 10 11
@pytest.mark.parametrize("function, expected", [
    ("!A", [1, 1, 0, 0]),
    ("A'", [1, 1, 0, 0]),
    ("A B", [0, 0, 0, 1]),
    ("A' B", [0, 1, 0, 0]),
    ("(A+B)'", [1, 0, 0, 0]),
    ("A*B | !B", [1, 0, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
    ("!(A&B)", [1, 1, 1, 0]),
    ("A''", [0, 0, 1, 1]),
    ("1", [1, 1, 1, 1]),
])
def test_evaluates(function, expected):
    assert table(function, ["A", "B"]) == expected


# the Liberty reference puts ^ above & and & above |, so A&B^C is A&(B^C)
def test_xor_binds_tighter_than_and():
    assert table("A&B^C", ["A", "B", "C"]) == table("A&(B^C)", ["A", "B", "C"])


def test_verilog_text():
    assert logic.verilog(logic.parse("A' B + 1")) == "((~A & B) | 1'b1)"


@pytest.mark.parametrize("function", ["A &", "(A", "A $ B", "", "  ", "A)", "A + + B", "!"])
def test_garbled_function_fails(function):
    with pytest.raises(FunctionError):
        logic.parse(function)


def test_pin_without_value_fails():
    with pytest.raises(FunctionError, match="pin B"):
        logic.evaluate(logic.parse("A&B"), {"A": 1})


def test_inverter_arc():
    assert logic.arcs(["A"], "Y", "!A") == [Arc("A", "Y", "negative_unate", ())]


def test_xor_arcs():
    # with B low, Y follows A (positive); with B high, Y is !A (negative); the same for B
    assert logic.arcs(["A", "B"], "Y", "A^B") == [
        Arc("A", "Y", "positive_unate", (("B", 0),)),
        Arc("A", "Y", "negative_unate", (("B", 1),)),
        Arc("B", "Y", "positive_unate", (("A", 0),)),
        Arc("B", "Y", "negative_unate", (("A", 1),)),
    ]


def test_insensitive_input_has_no_arc():
    # B masks A only when low, and C never reaches Y
    arcs = logic.arcs(["A", "B", "C"], "Y", "A&B")
    assert [(arc.related, arc.side) for arc in arcs] == [
        ("A", (("B", 1), ("C", 0))),
        ("A", (("B", 1), ("C", 1))),
        ("B", (("A", 1), ("C", 0))),
        ("B", (("A", 1), ("C", 1))),
    ]
    assert {arc.sense for arc in arcs} == {"positive_unate"}
    assert arcs[0].when == "B&!C"


def test_function_of_a_non_input_fails():
    with pytest.raises(FunctionError, match="uses C"):
        logic.arcs(["A", "B"], "Y", "A&C")
