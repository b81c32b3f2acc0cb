"""Liberty functions and the arcs they imply."""

import pytest

from bide import logic, schematic
from bide.library import configured_cells
from bide.logic import CellLogic, Expression, LogicError


@pytest.mark.parametrize("text, levels, value", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A'", {"A": 1}, 0),
    ("!(A & B)", {"A": 1, "B": 1}, 0),
    ("!(A & B)", {"A": 1, "B": 0}, 1),
    ("A + B", {"A": 0, "B": 1}, 1),
    # & binds tighter than |
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    # ^ binds tighter than &
    ("A & B ^ C", {"A": 0, "B": 1, "C": 1}, 0),
    ("!(A1 & A2 | B)", {"A1": 1, "A2": 1, "B": 0}, 0),
    ("!(A1 & A2 | B)", {"A1": 1, "A2": 0, "B": 0}, 1),
    ("1", {}, 1),
])
def test_function_values(text, levels, value):
    assert Expression(text)(levels) == value


@pytest.mark.parametrize("text", ["!(A", "A &", "A $ B", "A B", ")", "", "A & & B"])
def test_garbled_function_fails(text):
    with pytest.raises(LogicError):
        Expression(text)({"A": 1, "B": 1})


def test_function_with_unknown_pin_fails():
    with pytest.raises(LogicError, match="names C"):
        Expression("A & C")({"A": 1})


def edge_set(cell):
    return {(e.related, e.rising, e.kind, e.output_rising, e.side) for e in logic.toggles(cell)}


def test_inverter_has_two_negative_edges():
    found = logic.toggles("bf33_inv_1")
    print([edge.name for edge in found])
    assert edge_set("bf33_inv_1") == {("A", True, "combinational", False, ()),
                                      ("A", False, "combinational", True, ())}
    assert {edge.sense for edge in found} == {"negative_unate"}
    assert {edge.when() for edge in found} == {""}


def test_tap_has_no_edges():
    assert logic.toggles("bf33_tap_1") == []


@pytest.mark.parametrize("cell", ["bf33_fill_1", "bf33_fill_2"])
def test_fill_has_no_edges(cell):
    assert logic.toggles(cell) == []
    assert logic.power_up(cell) == logic.CellState(inputs=())


@pytest.mark.parametrize("cell, kind, tap, fill, physical", [
    ("bf33_inv_1", "logic", False, False, False),
    ("bf33_c2_1", "logic", False, False, False),
    ("bf33_tie_1", "logic", False, False, False),
    ("bf33_tap_1", "tap", True, False, True),
    ("bf33_fill_1", "fill", False, True, True),
    ("bf33_fill_2", "fill", False, True, True),
])
def test_kind_of_each_cell(cell, kind, tap, fill, physical):
    found = logic.cell_logic(cell)
    assert (found.kind, found.tap, found.fill, found.physical) == (kind, tap, fill, physical)


def test_kind_defaults_to_logic():
    assert CellLogic(inputs=("A",), outputs={"Y": "A"}).kind == "logic"


def test_unknown_kind_is_refused():
    with pytest.raises(LogicError, match="kind 'spacer' is not one of logic, tap, fill"):
        CellLogic(inputs=(), outputs={}, kind="spacer")


@pytest.mark.parametrize("kind", ["tap", "fill"])
@pytest.mark.parametrize("pins", [
    {"inputs": ("A",), "outputs": {}},
    {"inputs": (), "outputs": {"Y": "1"}},
    {"inputs": (), "outputs": {}, "three_state": {"Y": "1"}},
    {"inputs": (), "outputs": {}, "state": {"IQ": "IQ"}},
], ids=["input", "output", "three_state", "state"])
def test_tap_or_fill_with_logic_is_refused(kind, pins):
    with pytest.raises(LogicError, match=f"a {kind} cell has no inputs, outputs or internal nodes"):
        CellLogic(**pins, kind=kind)


# cells with no inputs

def test_tie_holds_its_levels_in_its_one_state():
    state = logic.power_up("bf33_tie_1")
    print(state)
    assert state == logic.CellState(inputs=(), outputs=(("HI", 1), ("LO", 0)))
    assert list(logic.reachable("bf33_tie_1")) == [state]


def test_tie_has_no_edges_or_arcs():
    assert logic.toggles("bf33_tie_1") == []
    assert logic.arc_edges("bf33_tie_1") == {}
    assert not logic.races("bf33_tie_1")


@pytest.mark.parametrize("cell, constant", [("bf33_tie_1", True), ("bf33_inv_1", False), ("bf33_tap_1", False),
                                            ("bf33_fill_1", False)])
def test_only_the_tie_is_constant(cell, constant):
    assert logic.cell_logic(cell).constant == constant


def test_cell_with_no_inputs_and_an_internal_node_is_refused():
    with pytest.raises(LogicError, match="no inputs has no internal nodes"):
        CellLogic(inputs=(), outputs={"Y": "IQ"}, state={"IQ": "IQ"})


def test_cell_with_no_inputs_and_a_three_state_output_is_refused():
    with pytest.raises(LogicError, match="no inputs has no three-state outputs"):
        CellLogic(inputs=(), outputs={"Y": "1"}, three_state={"Y": "1"})


def test_fixed_output_that_names_a_pin_fails(monkeypatch):
    cells = dict(logic.CELLS)
    cells["test_tie"] = CellLogic(inputs=(), outputs={"HI": "A"})
    monkeypatch.setattr(logic, "CELLS", cells)
    with pytest.raises(LogicError, match="function of HI names A"):
        logic.power_up("test_tie")


def test_unknown_cell_fails():
    with pytest.raises(LogicError, match="nokit_inv"):
        logic.toggles("nokit_inv")


@pytest.fixture
def extra_cells(monkeypatch):
    cells = dict(logic.CELLS)
    cells["test_nand2"] = CellLogic(inputs=("A", "B"), outputs={"Y": "!(A & B)"})
    cells["test_xor2"] = CellLogic(inputs=("A", "B"), outputs={"Y": "A ^ B"})
    cells["test_and_c"] = CellLogic(inputs=("A",), outputs={"Y": "A & C"})
    cells["test_three_state_c"] = CellLogic(inputs=("A",), outputs={"Y": "!A"}, three_state={"Y": "C"})
    cells["test_three_state_q"] = CellLogic(inputs=("A",), outputs={"Y": "!A"}, three_state={"Q": "A"})
    cells["test_state_c"] = CellLogic(inputs=("A",), outputs={"Y": "IQ"}, state={"IQ": "A | C"})
    cells["test_ring"] = CellLogic(inputs=("A",), outputs={"Y": "IQ"}, state={"IQ": "A & !IQ"})
    monkeypatch.setattr(logic, "CELLS", cells)


def test_nand_edges_hold_the_other_input_high(extra_cells):
    found = {(e.related, e.side, e.sense) for e in logic.toggles("test_nand2")}
    assert found == {("A", (("B", 1),), "negative_unate"), ("B", (("A", 1),), "negative_unate")}


def test_xor_has_both_senses(extra_cells):
    edges = [e for e in logic.toggles("test_xor2") if e.related == "A"]
    assert sorted({e.sense for e in edges}) == ["negative_unate", "positive_unate"]
    assert logic.timing_sense(edges) == "non_unate"
    assert logic.timing_sense(list(reversed(edges))) == "non_unate"
    assert {e.when() for e in edges} == {"!B", "B"}


def test_one_sense_is_kept(extra_cells):
    assert logic.timing_sense(logic.toggles("test_nand2")) == "negative_unate"


def test_no_edges_have_no_sense():
    with pytest.raises(LogicError):
        logic.timing_sense([])


@pytest.mark.parametrize("cell", ["test_and_c", "test_three_state_c", "test_state_c"])
def test_function_naming_a_non_input_fails(extra_cells, cell):
    with pytest.raises(LogicError, match="names C"):
        logic.toggles(cell)


def test_three_state_of_a_pin_that_is_no_output_fails(extra_cells):
    with pytest.raises(LogicError, match="Q, which are not outputs"):
        logic.toggles("test_three_state_q")


def test_internal_node_that_never_settles_fails(extra_cells):
    with pytest.raises(LogicError, match="do not settle"):
        logic.toggles("test_ring")


# F-NAND2: enable and disable edges of each pin

def test_fnand2_edges():
    found = edge_set("bf33_fnand2_1")
    for edge in logic.toggles("bf33_fnand2_1"):
        print(edge.name, edge.kind, edge.sense)
    assert found == {
        ("A", True, "combinational", False, (("B", 1), ("C", 1))),
        ("A", False, "combinational", True, (("B", 1), ("C", 1))),
        ("B", True, "combinational", False, (("A", 1), ("C", 1))),
        ("B", False, "combinational", True, (("A", 1), ("C", 1))),
        # A or B into Z from 1, and out of Z to 1
        ("A", True, "three_state_disable", False, (("B", 1), ("C", 0))),
        ("A", False, "three_state_enable", True, (("B", 1), ("C", 0))),
        ("B", True, "three_state_disable", False, (("A", 1), ("C", 0))),
        ("B", False, "three_state_enable", True, (("A", 1), ("C", 0))),
        # C into Z from 0, and out of Z to 0
        ("C", False, "three_state_disable", True, (("A", 1), ("B", 1))),
        ("C", True, "three_state_enable", False, (("A", 1), ("B", 1))),
    }


def test_fnand2_senses_follow_the_kits_three_state_cells():
    senses = {(e.related, e.kind): e.sense for e in logic.toggles("bf33_fnand2_1")}
    assert senses[("C", "three_state_enable")] == "positive_unate"
    assert senses[("C", "three_state_disable")] == "negative_unate"
    assert senses[("A", "three_state_enable")] == "negative_unate"
    assert senses[("A", "three_state_disable")] == "positive_unate"


def test_enable_edges_start_with_the_output_at_the_other_rail():
    for edge in logic.toggles("bf33_fnand2_1"):
        if edge.kind == "three_state_enable":
            assert edge.output in edge.start.floating
            assert edge.start.output("Y") != int(edge.output_rising)


def test_floating_output_keeps_its_level():
    state = logic.power_up("bf33_fnand2_1")
    for pin in ("A", "B"):
        state = logic.toggle("bf33_fnand2_1", state, pin)
    assert state.floating == {"Y"} and state.output("Y") == 1


# C-element: each edge from the state that the other input sets

def test_c_element_edges():
    found = edge_set("bf33_c2_1")
    assert found == {
        ("A", True, "combinational", True, (("B", 1),)),
        ("A", False, "combinational", False, (("B", 0),)),
        ("B", True, "combinational", True, (("A", 1),)),
        ("B", False, "combinational", False, (("A", 0),)),
    }
    assert logic.timing_sense(logic.toggles("bf33_c2_1")) == "positive_unate"


def test_c_element_holds_while_its_inputs_differ():
    state = logic.power_up("bf33_c2_1")
    for pin, level in (("A", 0), ("B", 1), ("A", 1), ("B", 0)):
        state = logic.toggle("bf33_c2_1", state, pin)
        assert state.output("Y") == level


def test_c_element_statetable():
    assert logic.statetable("bf33_c2_1") == [("L L", "-", "L"), ("L H", "-", "N"), ("H L", "-", "N"), ("H H", "-", "H")]


def test_reset_clears_the_c_element_whatever_its_inputs():
    rows = logic.statetable("bf33_c2r_1")
    assert [row for row in rows if row[0].endswith("H")] == [(f"{a} {b} H", "-", "L") for a in "LH" for b in "LH"]
    assert ("H H L", "-", "H") in rows and ("L H L", "-", "N") in rows


def test_c_element_with_reset_takes_agreeing_inputs_once_reset_falls():
    state = logic.power_up("bf33_c2r_1")
    for pin in ("R", "A", "B"):
        state = logic.toggle("bf33_c2r_1", state, pin)
    assert state.output("Y") == 0
    assert logic.toggle("bf33_c2r_1", state, "R").output("Y") == 1


def test_mutex_statetable_leaves_a_tie_unknown_and_holds_a_grant():
    assert logic.statetable("bf33_mutex2_1") == [
        ("L L", "- -", "L L"), ("L H", "- -", "L H"), ("H L", "- -", "H L"),
        ("H H", "L L", "X X"), ("H H", "L H", "N N"), ("H H", "H L", "N N"), ("H H", "H H", "X X")]


def test_nodes_that_all_hold_share_one_row(monkeypatch):
    cells = dict(logic.CELLS)
    cells["test_two_latches"] = CellLogic(inputs=("A",), outputs={"Y": "P"}, state={"P": "A | P", "Q": "A | Q"})
    monkeypatch.setattr(logic, "CELLS", cells)
    assert logic.statetable("test_two_latches") == [("L", "- -", "N N"), ("H", "- -", "H H")]


def test_mutex_grants_the_waiting_request_when_the_other_falls():
    state = logic.power_up("bf33_mutex2_1")
    for pin in ("R1", "R2"):
        state = logic.toggle("bf33_mutex2_1", state, pin)
    assert (state.output("G1"), state.output("G2")) == (1, 0)
    state = logic.toggle("bf33_mutex2_1", state, "R1")
    assert (state.output("G1"), state.output("G2")) == (0, 1)


def test_mutex_arcs_that_move_one_way_only():
    found = {(e.related, e.output, e.output_rising) for e in logic.toggles("bf33_mutex2_1")}
    assert found == {("R1", "G1", True), ("R1", "G1", False), ("R1", "G2", True),
                     ("R2", "G2", True), ("R2", "G2", False), ("R2", "G1", True)}


@pytest.mark.parametrize("cell, racing", [("bf33_mutex2_1", True), ("bf33_c2_1", False), ("bf33_c2r_1", False),
                                          ("bf33_inv_1", False)])
def test_only_the_mutex_races(cell, racing):
    assert logic.races(cell) == racing


def test_racing_nodes_have_no_next_state():
    assert logic.next_nodes(logic.cell_logic("bf33_mutex2_1"), {"R1": 1, "R2": 1}, {"IQ1": 0, "IQ2": 0}) is None
    assert logic.next_nodes(logic.cell_logic("bf33_mutex2_1"), {"R1": 1, "R2": 1}, {"IQ1": 1, "IQ2": 0}) == \
        {"IQ1": 1, "IQ2": 0}


def test_steered_net_must_follow_internal_nodes():
    with pytest.raises(LogicError, match="the level of o1 names R1, which are not internal nodes"):
        CellLogic(inputs=("R1",), outputs={"G1": "IQ1"}, state={"IQ1": "R1"}, steer={"o1": "!R1"})


def test_states_count_up():
    assert list(logic.states(("A", "B"))) == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]


@pytest.mark.parametrize("text, levels, value", [
    ("(A) | B", {"A": 0, "B": 1}, 1),
    ("A' & B", {"A": 0, "B": 1}, 1),
])
def test_operator_after_a_bracket_or_a_quote(text, levels, value):
    assert Expression(text)(levels) == value


# refusals that the evaluation alone would miss

def test_output_function_of_an_output_that_always_floats_is_checked(monkeypatch):
    # Y floats in every state, so its function is never evaluated and only the name check can refuse it
    cells = dict(logic.CELLS)
    cells["test_floating_c"] = CellLogic(inputs=("A",), outputs={"Y": "!C"}, three_state={"Y": "A | !A"})
    monkeypatch.setattr(logic, "CELLS", cells)
    with pytest.raises(LogicError, match="test_floating_c: function of Y names C, which are not inputs"):
        logic.toggles("test_floating_c")


# settling of several internal nodes

@pytest.fixture
def node_cells(monkeypatch):
    cells = dict(logic.CELLS)
    # P rises, which latches Q high, which drops P again: three steps to settle
    cells["test_two_nodes"] = CellLogic(inputs=("A",), outputs={"Y": "Q"}, state={"P": "!Q", "Q": "P | Q"})
    # seven steps to settle, which a bound of the node count plus two would cut short
    cells["test_three_nodes"] = CellLogic(inputs=("A",), outputs={"Y": "R"},
                                          state={"P": "!P | Q", "Q": "R", "R": "P | Q"})
    monkeypatch.setattr(logic, "CELLS", cells)


def test_two_nodes_that_take_three_steps_settle(node_cells):
    state = logic.power_up("test_two_nodes")
    print(state)
    assert dict(state.nodes) == {"P": 0, "Q": 1} and state.output("Y") == 1


def test_three_nodes_that_take_seven_steps_settle(node_cells):
    state = logic.power_up("test_three_nodes")
    assert dict(state.nodes) == {"P": 1, "Q": 1, "R": 1}


def test_arc_edges_split_by_side_state_only_where_nodes_race():
    assert logic.arc_edges("bf33_c2_1") == {("A", "Y", ""): {True, False}, ("B", "Y", ""): {True, False}}
    mutex = logic.arc_edges("bf33_mutex2_1")
    assert mutex[("R1", "G1", "!R2")] == {True, False}
    assert mutex[("R1", "G1", "R2")] == {False}
    assert mutex[("R1", "G2", "R2")] == {True}


@pytest.mark.parametrize("cell", [c for c in configured_cells() if logic.cell_logic(c).kind == "logic"])
def test_pins_are_the_schematic_ports(cell):
    described = logic.cell_logic(cell)
    ports = [p for p in schematic.load(cell).ports if p not in ("VDD", "VSS")]
    print(f"{cell}: {ports}")
    assert sorted([*described.inputs, *described.outputs]) == sorted(ports)


@pytest.mark.parametrize("cell, edges", [
    ("bf33_fnor2_1", {("A", "Y"), ("B", "Y"), ("C", "Y")}),
    ("bf33_faoi21_1", {("A1", "Y"), ("A2", "Y"), ("B", "Y"), ("C", "Y")}),
])
def test_new_fgates_float_from_every_input(cell, edges):
    # every input of the three_state condition moves the output into and out of Z
    found = {(t.related, t.output) for t in logic.toggles(cell) if t.kind != "combinational"}
    assert found == edges
