"""Driver arc tests."""

import pytest

from ixlo.cells.drivers import DRIVERS, Arc, driver, evaluate, route_arc, withheld_key, written_route_arc


# Liberty functions

@pytest.mark.parametrize("expression, levels, value", [
    ("A", {"A": 1}, 1),
    ("!A", {"A": 1}, 0),
    ("(!A) | (!B) | (!C)", {"A": 1, "B": 1, "C": 1}, 0),
    ("(!A) | (!B) | (!C)", {"A": 1, "B": 0, "C": 1}, 1),
    ("(!A0&!S) | (!A1&S)", {"A0": 1, "A1": 0, "S": 1}, 1),
    ("(!A0&!S) | (!A1&S)", {"A0": 1, "A1": 0, "S": 0}, 0),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("!!A", {"A": 0}, 0),
    ("1 & !0", {}, 1),
])
def test_evaluate_against_hand_values(expression, levels, value):
    print(f"evaluate: {expression} at {levels}")
    assert evaluate(expression, levels) == value


def test_evaluate_precedence():
    print("evaluate: inversion, then XOR, then AND, then OR")
    # 1 | (1 & 0) = 1, where (1 | 1) & 0 would be 0
    assert evaluate("A | B & C", {"A": 1, "B": 1, "C": 0}) == 1
    # 0 & (0 ^ 1) = 0, where (0 & 0) ^ 1 would be 1
    assert evaluate("A & B ^ C", {"A": 0, "B": 0, "C": 1}) == 0
    assert evaluate("(A & B) ^ C", {"A": 0, "B": 0, "C": 1}) == 1
    # (!0) & 0 = 0, where !(0 & 0) would be 1
    assert evaluate("!A & B", {"A": 0, "B": 0}) == 0


@pytest.mark.parametrize("expression, message", [
    ("A &", "expected an operand"),
    ("(A | B", r"expected \)"),
    ("A B", "unexpected 'B'"),
    ("A + B", "cannot read"),
    ("& A", "operator & where an operand belongs"),
    ("D", "pin D has no level"),
    ("", "empty function"),
])
def test_evaluate_refuses_garbled_functions(expression, message):
    print(f"evaluate: garbled {expression!r}")
    with pytest.raises(ValueError, match=message):
        evaluate(expression, {"A": 1, "B": 0})


# Output directions

EXPECTED_RISES = {
    ("inv_2", "A", None, "combinational"): False,
    ("buf_8", "A", None, "combinational"): True,
    ("clkbuf_4", "A", None, "combinational"): True,
    ("nand3_1", "A", None, "combinational"): False,
    ("nand3_1", "B", None, "combinational"): False,
    ("nand3_1", "C", None, "combinational"): False,
    ("mux2i_2", "A0", "!A1&!S", "combinational"): False,
    ("mux2i_2", "A0", "A1&!S", "combinational"): False,
    ("mux2i_2", "A1", "!A0&S", "combinational"): False,
    ("mux2i_2", "A1", "A0&S", "combinational"): False,
    ("mux2i_2", "S", "A0&!A1", "combinational"): True,
    ("mux2i_2", "S", "!A0&A1", "combinational"): False,
    ("ebufn_2", "A", None, "combinational"): True,
    ("ebufn_2", "TE_B", "A", "three_state_enable"): False,
    ("ebufn_2", "TE_B", "!A", "three_state_enable"): True,
    ("ebufn_2", "TE_B", "A", "three_state_disable"): False,
    ("ebufn_2", "TE_B", "!A", "three_state_disable"): True,
}


def test_output_direction_of_every_arc():
    print("output_rises: every arc of the six drivers from its function")
    found = {(name, arc.related_pin, arc.when, arc.timing_type): cell.output_rises(arc)
             for name, cell in DRIVERS.items() for arc in cell.arcs}
    assert found == EXPECTED_RISES


def test_unate_arcs_agree_with_their_sense():
    print("output_rises agrees with output_rises_with_input on every combinational unate arc")
    for cell in DRIVERS.values():
        for arc in cell.arcs:
            if arc.timing_type == "combinational" and arc.timing_sense != "non_unate":
                assert cell.output_rises(arc) == arc.output_rises_with_input()


def test_side_states_match_when_and_functions():
    print("side inputs of every arc name every other input, and the when strings hold at them")
    for cell in DRIVERS.values():
        for arc in cell.arcs:
            side = dict(arc.side_inputs)
            assert set(side) == set(cell.inputs) - {arc.related_pin}
            if arc.when is not None:
                assert evaluate(arc.when, side) == 1


def test_unsensitised_and_incomplete_arcs_fail():
    print("output_rises: an arc whose side state blocks the input, and one without side levels")
    nand = driver("nand3_1")
    with pytest.raises(ValueError, match="does not follow the input"):
        nand.output_rises(Arc("A", "Y", "negative_unate", (("B", 0), ("C", 1))))
    with pytest.raises(ValueError, match="side inputs C have no level"):
        nand.output_rises(Arc("A", "Y", "negative_unate", (("B", 1),)))


def test_kept_methods():
    print("inv_2 and buf_8 keep their arcs and input states")
    assert DRIVERS["inv_2"].arcs == (Arc("A", "Y", "negative_unate"),)
    assert DRIVERS["buf_8"].arcs == (Arc("A", "X", "positive_unate"),)
    assert [when for when, _ in driver("nand3_1").input_states()][:2] == ["A&B&C", "A&B&!C"]
    with pytest.raises(ValueError, match="not unate"):
        driver("mux2i_2").arcs[4].output_rises_with_input()


# Arcs of a route

def test_route_arc_defaults_to_the_first_arc():
    for name, data in DRIVERS.items():
        assert route_arc(name) == data.arcs[0]


def test_route_arc_picks_each_state_of_mux2i_2_select():
    print("mux2i_2's S arc: Y follows S when A0&!A1 and inverts it when !A0&A1")
    mux = driver("mux2i_2")
    follows, inverts = route_arc("mux2i_2", "S", "A0&!A1"), route_arc("mux2i_2", "S", "!A0 & A1")
    assert (follows.when, inverts.when) == ("A0&!A1", "!A0&A1")
    assert mux.output_rises(follows) and not mux.output_rises(inverts)
    assert mux.output_edges(follows) == mux.output_edges(inverts) == ("rise", "fall")


def test_enable_arc_times_the_driven_edge_alone():
    print("ebufn_2 TE_B to Z: enabling with A high drives Z up, with A low down; a data arc is never off")
    buffer = driver("ebufn_2")
    high, low = route_arc("ebufn_2", "TE_B", "A"), route_arc("ebufn_2", "TE_B", "!A")
    assert high.timing_type == low.timing_type == "three_state_enable"
    assert buffer.starts_disabled(high) and buffer.starts_disabled(low)
    assert buffer.output_edges(high) == ("rise",) and buffer.output_edges(low) == ("fall",)
    assert not buffer.starts_disabled(buffer.arcs[0])
    assert buffer.output_edges(buffer.arcs[0]) == ("rise", "fall")


def test_withheld_arcs_are_ebufn_2_enable_alone():
    print("ebufn_2's TE_B to Z enable is withheld under its pending key, its disable and data arcs are not")
    key = "withheld:ebufn_2:TE_B_Z_three_state_enable"
    assert withheld_key("ebufn_2", "TE_B", "Z", "three_state_enable") == key
    assert withheld_key("sky130_fd_sc_hd__ebufn_2", "TE_B", "Z", "three_state_enable") == key
    assert withheld_key("ebufn_2", "TE_B", "Z", "three_state_disable") is None
    assert withheld_key("ebufn_2", "A", "Z", "combinational") is None
    withheld = [(cell, arc.related_pin, arc.when) for cell, data in DRIVERS.items() for arc in data.arcs
                if withheld_key(cell, arc.related_pin, arc.pin, arc.timing_type)]
    assert withheld == [("ebufn_2", "TE_B", "A"), ("ebufn_2", "TE_B", "!A")]


def test_written_route_arc_refuses_the_withheld_pin_with_or_without_when():
    for when in ("A", "!A", None):
        with pytest.raises(ValueError, match=r"ebufn_2 TE_B->Z \(three_state_enable\) is withheld from the Liberty"):
            written_route_arc("ebufn_2", "TE_B", when)
    assert written_route_arc("ebufn_2", "A") == driver("ebufn_2").arcs[0]
    assert written_route_arc("ebufn_2") == driver("ebufn_2").arcs[0]
    assert written_route_arc("mux2i_2", "S", "A0&!A1") == route_arc("mux2i_2", "S", "A0&!A1")
    with pytest.raises(ValueError, match="name one with when"):
        written_route_arc("mux2i_2", "S")


@pytest.mark.parametrize("cell, pin, when, message", [
    ("mux2i_2", "Q", None, "mux2i_2 has no input pin 'Q'"),
    ("mux2i_2", "TE_B", None, "TE_B is an input of ebufn_2"),
    ("inv_2", "S", None, "S is an input of mux2i_2"),
    ("mux2i_2", "S", None, "name one with when"),
    ("mux2i_2", "S", "A0&A1", "no arc when 'A0&A1'"),
    ("nand3_1", "B", "A&C", "has no when states"),
    ("inv_2", None, "A", "without an input pin"),
])
def test_route_arc_refuses_what_the_cell_does_not_have(cell, pin, when, message):
    with pytest.raises(ValueError) as caught:
        route_arc(cell, pin, when)
    print(f"refused: {caught.value}")
    assert message in str(caught.value)
