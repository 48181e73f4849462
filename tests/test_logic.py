# ----------------------------------------------------------------------------
# test_logic.py : functions, side states and senses
# ----------------------------------------------------------------------------
import pytest

from pidra.logic import Function, LogicError, when


def test_nand3_side_states():
    nand = Function("!(A&B&C)", ["A", "B", "C"])
    assert nand.side_states("A") == [{"B": 1, "C": 1}]
    assert nand.sense("B") == "negative_unate"


def test_mux_select_is_non_unate():
    mux = Function("!((A0&!S)|(A1&S))", ["A0", "A1", "S"])
    assert mux.side_states("S") == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert mux.sense("S") == "non_unate"
    assert mux.sense("A0") == "negative_unate"


def test_three_state_output():
    buffer = Function("A", ["A", "TE_B"], three_state="TE_B")
    assert buffer.value({"A": 1, "TE_B": 1}) == "z"
    assert buffer.value({"A": 1, "TE_B": 0}) == 1
    assert buffer.side_states("A") == [{"TE_B": 0}]


def test_when_keeps_input_order():
    assert when({"A": 1, "B": 0}) == "A&!B"


def test_garbled_functions_fail():
    with pytest.raises(LogicError, match="not an input"):
        Function("!(A&D)", ["A", "B"])
    with pytest.raises(LogicError, match="cannot read"):
        Function("A +", ["A"])
    with pytest.raises(LogicError, match="cannot read"):
        Function("(A&", ["A"])
    with pytest.raises(LogicError, match="lacks"):
        Function("A", ["A"]).value({})
