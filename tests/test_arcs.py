"""Tests of arc enumeration."""

import itertools

import pytest

from urma.arcs import (Arc, FunctionError, arcs_of, evaluate, group_sense, input_states,
                       parse_function, pins_of, when_of)


def truth_table(text, pins):
    expr = parse_function(text)
    return [evaluate(expr, dict(zip(pins, values)))
            for values in itertools.product((False, True), repeat=len(pins))]


# kit cells

def test_a21oi_arcs():
    arcs = arcs_of("!((A1*A2)+B1)", ["A1", "A2", "B1"], "Y")
    assert list(arcs) == ["A1", "A2", "B1"]
    assert arcs["A1"] == [Arc("A1", "Y", "negative_unate", (("A2", True), ("B1", False)))]
    assert arcs["A2"] == [Arc("A2", "Y", "negative_unate", (("A1", True), ("B1", False)))]
    assert [arc.state for arc in arcs["B1"]] == [
        (("A1", False), ("A2", False)),
        (("A1", False), ("A2", True)),
        (("A1", True), ("A2", False)),
    ]
    assert all(arc.sense == "negative_unate" for group in arcs.values() for arc in group)
    assert all(arc.output_edge_for_rising_input == "fall" for group in arcs.values() for arc in group)


def test_a21oi_when_and_sdf_cond():
    arcs = arcs_of("!((A1*A2)+B1)", ["A1", "A2", "B1"], "Y")
    assert arcs["A1"][0].when == "A2&!B1"
    assert arcs["A1"][0].sdf_cond == "A2 == 1'b1 && B1 == 1'b0"
    assert [arc.when for arc in arcs["B1"]] == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert arcs["B1"][2].sdf_cond == "A1 == 1'b1 && A2 == 1'b0"


def test_xor_arcs_split_by_sense():
    arcs = arcs_of("(A^B)", ["A", "B"], "X")
    assert arcs["A"] == [Arc("A", "X", "positive_unate", (("B", False),)),
                         Arc("A", "X", "negative_unate", (("B", True),))]
    assert arcs["B"] == [Arc("B", "X", "positive_unate", (("A", False),)),
                         Arc("B", "X", "negative_unate", (("A", True),))]
    assert group_sense(arcs["A"]) == "non_unate"
    assert group_sense(arcs["B"]) == "non_unate"
    assert [arc.output_edge_for_rising_input for arc in arcs["A"]] == ["rise", "fall"]


def test_xnor_puts_negative_state_first():
    arcs = arcs_of("!(A^B)", ["A", "B"], "Y")
    assert [arc.sense for arc in arcs["A"]] == ["negative_unate", "positive_unate"]


def test_nand2_arcs():
    arcs = arcs_of("!(A*B)", ["A", "B"], "Y")
    assert arcs["A"] == [Arc("A", "Y", "negative_unate", (("B", True),))]
    assert arcs["B"] == [Arc("B", "Y", "negative_unate", (("A", True),))]
    assert group_sense(arcs["A"]) == "negative_unate"


def test_buffer_arc():
    arcs = arcs_of("A", ["A"], "X")
    assert arcs == {"A": [Arc("A", "X", "positive_unate", ())]}
    arc = arcs["A"][0]
    assert arc.when is None
    assert arc.sdf_cond is None
    assert arc.output_edge_for_rising_input == "rise"
    assert group_sense(arcs["A"]) == "positive_unate"


@pytest.mark.parametrize("function", ["!A", "!(A)", "A'"])
def test_inverter_arc(function):
    arcs = arcs_of(function, ["A"], "Y")
    assert arcs == {"A": [Arc("A", "Y", "negative_unate", ())]}
    assert arcs["A"][0].when is None
    assert arcs["A"][0].output_edge_for_rising_input == "fall"


def test_o21ai_and_a221oi_state_counts():
    o21ai = arcs_of("!((A1+A2)*B1)", ["A1", "A2", "B1"], "Y")
    assert [len(o21ai[pin]) for pin in ("A1", "A2", "B1")] == [1, 1, 3]
    assert o21ai["A1"][0].when == "!A2&B1"
    a221oi = arcs_of("!((A1*A2)+(B1*B2)+C1)", ["A1", "A2", "B1", "B2", "C1"], "Y")
    assert [len(a221oi[pin]) for pin in ("A1", "A2", "B1", "B2", "C1")] == [3, 3, 3, 3, 9]


def test_mux_select_is_sensitised_only_when_data_differ():
    arcs = arcs_of("(!S*A0)+(S*A1)", ["A0", "A1", "S"], "X")
    assert arcs["S"] == [Arc("S", "X", "positive_unate", (("A0", False), ("A1", True))),
                         Arc("S", "X", "negative_unate", (("A0", True), ("A1", False)))]
    assert group_sense(arcs["S"]) == "non_unate"
    assert arcs["A0"] == [Arc("A0", "X", "positive_unate", (("A1", False), ("S", False))),
                          Arc("A0", "X", "positive_unate", (("A1", True), ("S", False)))]


# operator spellings

@pytest.mark.parametrize("text, reference", [
    ("A'", "!A"),
    ("(A+B)'", "!(A+B)"),
    ("A''", "A"),
    ("A B", "A*B"),
    ("A & B", "A*B"),
    ("A&B", "A*B"),
    ("A !B", "A*!B"),
    ("(A)(B)", "A*B"),
    ("A|B", "A+B"),
    ("A ^ B", "(A*!B)+(!A*B)"),
    ("  A1 *\tA2 + B1 ", "(A1*A2)+B1"),
])
def test_operator_spellings(text, reference):
    pins = sorted(pins_of(parse_function(reference)))
    assert truth_table(text, pins) == truth_table(reference, pins)


# precedence

@pytest.mark.parametrize("text, same, different", [
    ("A+B*C", "A+(B*C)", "(A+B)*C"),
    ("A*B+C", "(A*B)+C", "A*(B+C)"),
    ("A B+C", "(A*B)+C", "A*(B+C)"),
    ("A*B^C", "A*(B^C)", "(A*B)^C"),
    ("A^B*C", "(A^B)*C", "A^(B*C)"),
    ("A+B^C", "A+(B^C)", "(A+B)^C"),
    ("!A*B", "(!A)*B", "!(A*B)"),
    ("!A+B", "(!A)+B", "!(A+B)"),
    ("A*B'", "A*(!B)", "!(A*B)"),
])
def test_precedence(text, same, different):
    pins = ["A", "B", "C"]
    assert truth_table(text, pins) == truth_table(same, pins)
    assert truth_table(text, pins) != truth_table(different, pins)


def test_not_binds_tighter_than_xor():
    # (!A)^B and !(A^B) have the same truth table, so compare the trees
    assert parse_function("!A^B") == ("xor", ("not", ("pin", "A")), ("pin", "B"))
    assert parse_function("A'^B") == ("xor", ("not", ("pin", "A")), ("pin", "B"))


def test_operators_associate_left():
    assert parse_function("A+B+C") == ("or", ("or", ("pin", "A"), ("pin", "B")), ("pin", "C"))


# constants

def test_constants():
    assert evaluate(parse_function("1"), {}) is True
    assert evaluate(parse_function("0"), {}) is False
    assert pins_of(parse_function("(A*1)+0")) == frozenset({"A"})
    assert truth_table("A*1", ["A"]) == [False, True]
    assert truth_table("A+0", ["A"]) == [False, True]
    assert truth_table("A*0", ["A"]) == [False, False]
    assert truth_table("A+1", ["A"]) == [True, True]


def test_constant_function_has_no_arcs():
    assert arcs_of("0", [], "Y") == {}


@pytest.mark.parametrize("function", ["A*0", "A+1", "A*!A", "(A*B)+(A*!B)+0*C"])
def test_pin_that_never_changes_output_fails(function):
    inputs = sorted(pins_of(parse_function(function)))
    with pytest.raises(FunctionError, match="never changes"):
        arcs_of(function, inputs, "Y")


def test_pin_that_changes_output_once_passes():
    # one sensitising state out of four is enough
    arcs = arcs_of("A*B*C", ["A", "B", "C"], "X")
    assert [len(arcs[pin]) for pin in "ABC"] == [1, 1, 1]


# garbled text

@pytest.mark.parametrize("text", [
    "(A+B", "A+B)", "((A)", "A)(", "()",
    "A+", "*A", "A**B", "A^^B", "!", "A!",
    "A$B", "A-B", "A.B", "A[0]",
    "", "   ",
    "2", "10", "1A",
])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        parse_function(text)


def test_garbled_function_message_names_the_text():
    with pytest.raises(FunctionError, match=r"unknown character '\$' at column 2"):
        parse_function("A$B")
    with pytest.raises(FunctionError, match="unbalanced parentheses"):
        parse_function("(A+B")


def test_evaluate_without_pin_value_fails():
    with pytest.raises(FunctionError, match="B has no value"):
        evaluate(parse_function("A*B"), {"A": False})


# pin lists

def test_function_pin_missing_from_inputs_fails():
    with pytest.raises(FunctionError, match="not inputs"):
        arcs_of("!(A*B)", ["A"], "Y")


def test_input_absent_from_function_fails():
    with pytest.raises(FunctionError, match="do not appear"):
        arcs_of("!A", ["A", "B"], "Y")


def test_duplicate_input_fails():
    with pytest.raises(FunctionError, match="twice"):
        arcs_of("!A", ["A", "A"], "Y")


def test_output_listed_as_input_fails():
    with pytest.raises(FunctionError, match="also listed"):
        arcs_of("!A", ["A"], "A")


def test_garbled_function_fails_in_arcs_of():
    with pytest.raises(FunctionError):
        arcs_of("!(A1*A2", ["A1", "A2"], "Y")


def test_pins_of():
    assert pins_of(parse_function("!((A1*A2)+B1)")) == frozenset({"A1", "A2", "B1"})
    assert pins_of(parse_function("!(A+!B_N)")) == frozenset({"A", "B_N"})


# group sense

def test_group_sense_mixed_in_both_orders():
    positive = Arc("A", "X", "positive_unate", (("B", False),))
    negative = Arc("A", "X", "negative_unate", (("B", True),))
    assert group_sense([positive, negative]) == "non_unate"
    assert group_sense([negative, positive]) == "non_unate"
    assert group_sense([positive, positive]) == "positive_unate"
    assert group_sense([negative, negative]) == "negative_unate"


def test_group_sense_of_nothing_fails():
    with pytest.raises(ValueError):
        group_sense([])


def test_arc_with_unknown_sense_fails():
    with pytest.raises(ValueError, match="non_unate"):
        Arc("A", "X", "non_unate", ())


# leakage states

def test_input_states_count_in_input_order():
    states = input_states(["A1", "A2", "B1"])
    assert len(states) == 8
    assert states[0] == (("A1", False), ("A2", False), ("B1", False))
    assert states[1] == (("A1", False), ("A2", False), ("B1", True))
    assert states[4] == (("A1", True), ("A2", False), ("B1", False))
    assert states[7] == (("A1", True), ("A2", True), ("B1", True))
    assert len(set(states)) == 8
    assert [when_of(state) for state in input_states(["A", "B"])] == ["!A&!B", "!A&B", "A&!B", "A&B"]


def test_input_states_of_no_inputs():
    assert input_states([]) == [()]


def test_when_of_empty_state_fails():
    with pytest.raises(ValueError):
        when_of(())
