import itertools

import pytest

from clearswing.logic import LogicError, evaluate, pair_values, states_reaching

MUX = {"X": "S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0)", "X_N": "S1_N ? (S0_N ? A0_N : A1_N) : (S0_N ? A2_N : A3_N)"}
MUX_PAIRS = [("A0", "A0_N"), ("A1", "A1_N"), ("A2", "A2_N"), ("A3", "A3_N"), ("S0", "S0_N"), ("S1", "S1_N")]


# EXPRESSIONS

@pytest.mark.parametrize("expression, inputs, expected", [
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, False),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, False),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, True),
    ("!A & B", {"A": 0, "B": 1}, True),
    ("~A || B && 0", {"A": 1, "B": 1}, False),
    ("S ? A : B", {"S": 0, "A": 1, "B": 0}, False),
    ("S ? A : T ? B : C", {"S": 0, "T": 0, "A": 1, "B": 1, "C": 0}, False),
], ids=["and before or", "parentheses", "and before xor", "not", "verilog spellings", "select", "nested select"])
def test_evaluate(expression, inputs, expected):
    assert evaluate(expression, inputs) is expected


@pytest.mark.parametrize("expression, message", [
    ("A &", "expected more"),
    ("(A | B", "expected \\)"),
    ("A + B", "unreadable"),
    ("S ? A B", "expected :"),
    ("A B", "unexpected 'B'"),
], ids=["dangling operator", "open parenthesis", "unknown operator", "select without else", "two names"])
def test_garbled_expression(expression, message):
    with pytest.raises(LogicError, match=message):
        evaluate(expression, {"A": 1, "B": 0, "S": 1})


def test_missing_input():
    with pytest.raises(LogicError, match="no value for C"):
        evaluate("A & C", {"A": 1})


def test_multiplexer_functions_complement_each_other():
    for state in itertools.product((False, True), repeat=len(MUX_PAIRS)):
        values = pair_values(MUX_PAIRS, state)
        data = [state[0], state[1], state[2], state[3]][2 * state[5] + state[4]]
        assert evaluate(MUX["X"], values) is data
        assert evaluate(MUX["X_N"], values) is (not data)


# SIDE STATES

def side_state(functions, pairs, pair):
    """The state the characteriser runs: the same-sense one, else the inverted one."""
    same, inverted = states_reaching(functions, pairs, pair)
    return same if same is not None else inverted


@pytest.mark.parametrize("pair, expected", [
    ("A0", {"A1": False, "A2": False, "A3": False, "S0": False, "S1": False}),
    ("A3", {"A0": False, "A1": False, "A2": False, "S0": True, "S1": True}),
    ("S0", {"A0": False, "A1": True, "A2": False, "A3": False, "S1": False}),
    ("S1", {"A0": False, "A1": False, "A2": True, "A3": False, "S0": False}),
])
def test_multiplexer_side_states(pair, expected):
    assert side_state(MUX, MUX_PAIRS, next(p for p in MUX_PAIRS if p[0] == pair)) == expected


def test_side_state_follows_the_input_in_the_same_sense():
    # A alone with B low reaches X inverted, so the state with B high comes first although it has more true pins.
    functions = {"X": "A ^ !B", "X_N": "A_N ^ !B_N"}
    pairs = [("A", "A_N"), ("B", "B_N")]
    assert side_state(functions, pairs, pairs[0]) == {"B": True}


def test_side_state_of_an_inverting_cell():
    pairs = [("A", "A_N")]
    assert side_state({"X": "!A", "X_N": "!A_N"}, pairs, pairs[0]) == {}
    pairs = [("A", "A_N"), ("B", "B_N")]
    assert side_state({"X": "!A & B", "X_N": "A_N | B_N"}, pairs, pairs[0]) == {"B": True}


def test_input_that_reaches_no_output():
    pairs = [("A", "A_N"), ("B", "B_N")]
    with pytest.raises(LogicError, match="no output function reads B"):
        side_state({"X": "A", "X_N": "A_N"}, pairs, pairs[1])


def test_input_that_is_always_masked():
    pairs = [("A", "A_N"), ("B", "B_N")]
    with pytest.raises(LogicError, match="no state of the other inputs lets B reach an output"):
        side_state({"X": "A | (B & !B)", "X_N": "A_N"}, pairs, pairs[1])


@pytest.mark.parametrize("pair, same, inverted", [
    ("A0", {"A1": False, "A2": False, "A3": False, "S0": False, "S1": False}, None),
    ("S0", {"A0": False, "A1": True, "A2": False, "A3": False, "S1": False},
     {"A0": True, "A1": False, "A2": False, "A3": False, "S1": False}),
    ("S1", {"A0": False, "A1": False, "A2": True, "A3": False, "S0": False},
     {"A0": True, "A1": False, "A2": False, "A3": False, "S0": False}),
])
def test_states_in_both_senses(pair, same, inverted):
    assert states_reaching(MUX, MUX_PAIRS, next(p for p in MUX_PAIRS if p[0] == pair)) == (same, inverted)
