import pytest

from char.logic import Logic, LogicError, State, parse_function


def _cell(**entry):
    base = {"name": "cell", "inputs": ["A"], "outputs": ["Y"], "function": "", "drive": 1}
    return Logic(base | entry)


def _table(function, inputs):
    evaluate = parse_function(function, inputs)
    rows = []
    for number in range(2 ** len(inputs)):
        levels = {pin: (number >> (len(inputs) - 1 - bit)) & 1 for bit, pin in enumerate(inputs)}
        rows.append(evaluate(levels))
    return rows


# Functions

def test_operators_bind_not_and_xor_or_from_the_tightest():
    # A | B & C is A | (B & C); A ^ B & C is A ^ (B & C); !A & B is (!A) & B
    assert _table("A | B & C", ("A", "B", "C")) == [0, 0, 0, 1, 1, 1, 1, 1]
    assert _table("A ^ B & C", ("A", "B", "C")) == [0, 0, 0, 1, 1, 1, 1, 0]
    assert _table("!A & B", ("A", "B")) == [0, 1, 0, 0]
    assert _table("!(A & B)", ("A", "B")) == [1, 1, 1, 0]


@pytest.mark.parametrize("text", ["", "A &", "(A", "A B", "A + B", "!", "A)"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        parse_function(text, ("A", "B"))


def test_function_over_a_pin_that_is_no_input_fails():
    with pytest.raises(LogicError, match="not an input"):
        parse_function("A & C", ("A", "B"))


# Inverter

def test_inverter_has_one_negative_arc_with_both_edges():
    logic = _cell(function="!A")
    (arc,) = logic.arcs()
    assert (arc.related, arc.sense, arc.when) == ("A", "negative_unate", "")
    edges = dict(arc.changes)
    assert edges["fall"].before == State((0,), 1) and edges["fall"].input_rises
    assert edges["rise"].before == State((1,), 0) and not edges["rise"].input_rises
    assert [state.output for state in logic.leakage_states()] == [1, 0]
    assert [logic.state_when(state) for state in logic.leakage_states()] == ["!A", "A"]


def test_function_that_is_not_unate_fails():
    logic = _cell(inputs=["A", "B"], function="A ^ B")
    with pytest.raises(LogicError, match="not unate"):
        logic.arcs()


# Threshold gates

def test_c_element_sets_resets_and_holds():
    logic = _cell(inputs=["A", "B"], function="", threshold=2, weights={})
    assert logic.holds
    assert logic.next_output((1, 1), 0) == 1
    assert logic.next_output((0, 0), 1) == 0
    assert logic.next_output((1, 0), 0) == 0 and logic.next_output((1, 0), 1) == 1
    # two unique states and both levels held at A=1,B=0 and at A=0,B=1
    assert len(logic.states()) == 6


def test_c_element_arcs_carry_their_side_states():
    logic = _cell(inputs=["A", "B"], function="", threshold=2, weights={})
    found = {(arc.related, arc.when): [edge for edge, _ in arc.changes] for arc in logic.arcs()}
    assert found == {("A", "!B"): ["fall"], ("A", "B"): ["rise"], ("B", "!A"): ["fall"], ("B", "A"): ["rise"]}
    for arc in logic.arcs():
        assert arc.sense == "positive_unate"
        for edge, change in arc.changes:
            # the path starts where the output is set whatever came before, and ends at the state before
            assert logic.unique(change.path[0])
            assert change.path[-1] == change.before.vector


def test_held_state_path_passes_through_the_setting_vector():
    logic = _cell(inputs=["A", "B"], function="", threshold=2, weights={})
    (arc,) = [arc for arc in logic.arcs() if (arc.related, arc.when) == ("A", "!B")]
    ((_, change),) = arc.changes
    assert change.before == State((1, 0), 1)
    assert change.path == ((1, 1), (1, 0))


def test_weighted_input_sets_alone():
    logic = _cell(inputs=["A", "B", "C"], function="", threshold=2, weights={"A": 2})
    assert logic.next_output((1, 0, 0), 0) == 1
    assert logic.next_output((0, 1, 0), 0) == 0
    assert logic.next_output((0, 1, 1), 0) == 1
    whens = {(arc.related, arc.when) for arc in logic.arcs()}
    assert ("A", "!B & !C") in whens and ("B", "!A & C") in whens
    assert ("B", "!A & !C") in whens  # B falls last and resets


def test_held_leakage_states_name_the_output():
    logic = _cell(inputs=["A", "B"], function="", threshold=2, weights={})
    whens = [logic.state_when(state) for state in logic.leakage_states()]
    assert "!A & B & Y" in whens and "!A & B & !Y" in whens and "A & B" in whens


@pytest.mark.parametrize("entry, message", [
    ({"threshold": 0}, "whole number"),
    ({"threshold": True}, "whole number"),
    ({"threshold": 2, "weights": {"D": 2}}, "not inputs"),
    ({"threshold": 2, "weights": {"A": 0}}, "weight of A"),
    ({"threshold": 2, "function": "A & B"}, "not both"),
    ({"outputs": ["Y", "Z"], "function": "A"}, "one output"),
])
def test_bad_cell_entries_fail(entry, message):
    with pytest.raises(LogicError, match=message):
        _cell(inputs=["A", "B"], **entry)
