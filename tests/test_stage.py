import pytest

from umfit.kit import Kit
from umfit.cells import STAGES, arc_when, evaluate, input_pins, output_rises_with_input, sensitizing_state
from umfit.timing import connections


def test_functions_follow_their_truth_tables():
    assert [evaluate("!(A&B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [True, True, True, False]
    assert [evaluate("!(A|B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [True, False, False, False]
    assert [evaluate("(A&!B)|(!A&B)", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [
        False, True, True, False]


@pytest.mark.parametrize("name", list(STAGES))
def test_every_stage_arc_is_negative_unate_with_its_side_input(name):
    spec = STAGES[name]
    assert output_rises_with_input(spec.function, spec.input, spec.side) is False


def test_side_input_that_blocks_the_arc_fails():
    with pytest.raises(ValueError):
        output_rises_with_input("!(A&B)", "A", (("B", 0),))
    with pytest.raises(ValueError):
        output_rises_with_input("!(A|B)", "A", (("B", 1),))


@pytest.mark.parametrize("function, pin, expected", [
    ("!(A&B)", "B", (("A", 1),)),
    ("!(A&B)", "A", (("B", 1),)),
    ("!(A|B)", "B", (("A", 0),)),
    ("(A&!B)|(!A&B)", "B", (("A", 0),)),
])
def test_sensitizing_state_of_each_pin(function, pin, expected):
    assert sensitizing_state(function, pin, ["A", "B"]) == expected


def test_pin_that_never_toggles_fails():
    with pytest.raises(ValueError):
        sensitizing_state("!A", "B", ["A", "B"])


def test_nand2_connections_follow_the_netlist_port_order():
    kit = Kit()
    spec = STAGES["nand2_1"]
    assert input_pins(kit, spec) == ["A", "B"]
    assert connections(kit, spec.cell, "A", "Y", spec.side) == ["in", "side_b", "0", "0", "vpwr", "vpwr", "out"]


def test_port_without_a_connection_fails():
    with pytest.raises(ValueError):
        connections(Kit(), "sky130_fd_sc_hd__nand2_1", "A", "Y", ())


XOR = "(A&!B)|(!A&B)"


@pytest.mark.parametrize("side, expected", [((("B", 1),), "B"), ((("B", 0),), "!B")])
def test_arc_of_a_pin_not_unate_names_its_held_side_state(side, expected):
    assert arc_when(XOR, "A", side, ["A", "B"]) == expected


def test_xor2_stage_arc_has_when_b():
    spec = STAGES["xor2_1"]
    assert arc_when(spec.function, spec.input, spec.side, input_pins(Kit(), spec)) == "B"


@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "nor2_2", "clkinv_4"])
def test_unate_stage_arc_has_no_when(name):
    spec = STAGES[name]
    assert arc_when(spec.function, spec.input, spec.side, input_pins(Kit(), spec)) is None


def test_when_of_a_pin_that_never_toggles_fails():
    with pytest.raises(ValueError, match="never changes"):
        arc_when("!A", "B", (("A", 1),), ["A", "B"])


def test_when_that_leaves_the_arc_not_unate_fails():
    # C is neither held nor fixed by the side state, so A keeps both senses
    with pytest.raises(ValueError, match="not unate"):
        arc_when("(A&!(B^C))|(!A&(B^C))", "A", (("B", 1),), ["A", "B", "C"])
