"""Hazard analysis and network search of bf33_frz16."""

import collections
from pathlib import Path

import pytest

from bide import decompose, frz16, hazard
from bide.frz16 import gate

TIE = frz16.TIE
HI = frz16.TIE_HIGH
CONTROL = frz16.CONTROL


@pytest.fixture(scope="module")
def searched():
    print("test_frz16_hazard: searching the networks (about a minute)")
    return decompose.run()


def network(*gates, inputs=("x", "y")):
    return hazard.Network(gates + TIE, inputs, CONTROL)


def counts_by_gate(net, pairs):
    return {count.gate: count for count in hazard.analyse(net, pairs)}


# hand-worked changes

def test_output_pulled_low_and_back_is_removed_by_freezing():
    # last = !(x & !(x & y)); x rising with y high pulls it low for one unit before the front gate falls
    net = network(gate("front", "bf33_fnand2_1", A="x", B="y", C=HI, Y="n"),
                  gate("last", "bf33_fnand2_1", A="x", B="n", C=CONTROL, Y="out"))
    trace = net.walk([({"x": 0, "y": 1}, {"x": 1, "y": 1})])["out"][:, 0]
    assert list(trace[:3]) == [1, 0, 1]
    count = counts_by_gate(net, [({"x": 0, "y": 1}, {"x": 1, "y": 1})])["last"]
    assert (count.extra, count.removed, count.passed) == (1, 1, 0)


def test_output_raised_and_back_is_passed_by_freezing():
    # last = !x & (x | y); x falling with y low raises it for one unit before the front gate rises
    net = network(gate("front", "bf33_fnor2_1", A="x", B="y", C=HI, Y="n"),
                  gate("last", "bf33_fnor2_1", A="x", B="n", C=CONTROL, Y="out"))
    change = [({"x": 1, "y": 0}, {"x": 0, "y": 0})]
    assert list(net.walk(change)["out"][:3, 0]) == [0, 1, 0]
    held = net.walk(change, frozen=True)["out"][:, 0]
    assert list(held) == [0, 1, 1, 0]
    count = counts_by_gate(net, change)["last"]
    assert (count.extra, count.removed, count.passed) == (1, 0, 1)


def test_front_gate_counts_no_sort():
    net = network(gate("front", "bf33_fnor2_1", A="x", B="y", C=HI, Y="n"),
                  gate("last", "bf33_fnor2_1", A="x", B="n", C=CONTROL, Y="out"))
    count = counts_by_gate(net, None)["front"]
    assert not count.frozen and count.removed == count.passed == 0


def test_single_change_counts_the_first_transition_free():
    net = network(gate("last", "bf33_fnand2_1", A="x", B="y", C=CONTROL, Y="out"))
    count = counts_by_gate(net, [({"x": 0, "y": 1}, {"x": 1, "y": 1})])["last"]
    assert count.extra == 0


def test_all_changes_of_four_inputs():
    assert len(hazard.changes(frz16.DATA)) == 240


def test_share_of_counts():
    counts = [hazard.Count("a", 3, 3, 0, True), hazard.Count("b", 1, 0, 1, True), hazard.Count("f", 9)]
    assert hazard.share(counts) == pytest.approx(0.75, abs=0)
    assert hazard.share([hazard.Count("a", 0, 0, 0, True), hazard.Count("f", 9)]) is None


# refused networks

def test_unknown_cell_is_refused():
    with pytest.raises(hazard.HazardError, match="nokit_nand2"):
        network(gate("front", "nokit_nand2", A="x", B="y", Y="n"))


def test_undriven_input_is_refused():
    with pytest.raises(hazard.HazardError, match="net floating has no driver"):
        network(gate("front", "bf33_fnand2_1", A="x", B="floating", C=HI, Y="n"))


def test_combinational_loop_is_refused():
    with pytest.raises(hazard.HazardError, match="combinational loop"):
        network(gate("first", "bf33_fnand2_1", A="x", B="m", C=HI, Y="n"),
                gate("second", "bf33_fnand2_1", A="y", B="n", C=HI, Y="m"))


def test_two_drivers_are_refused():
    with pytest.raises(hazard.HazardError, match="more than one driver"):
        network(gate("first", "bf33_fnand2_1", A="x", B="y", C=HI, Y="n"),
                gate("second", "bf33_inv_1", A="x", Y="n"))


def test_gate_driving_an_input_is_refused():
    with pytest.raises(hazard.HazardError, match="more than one driver"):
        network(gate("first", "bf33_inv_1", A="y", Y="x"))


def test_missing_pin_is_refused():
    with pytest.raises(hazard.HazardError, match="pins C do not match"):
        network(gate("front", "bf33_fnand2_1", A="x", B="y", Y="n"))


def test_unknown_pin_is_refused():
    with pytest.raises(hazard.HazardError, match="pins D do not match"):
        network(gate("front", "bf33_inv_1", A="x", D="y", Y="n"))


def test_state_holding_cell_is_refused():
    with pytest.raises(hazard.HazardError, match="not a combinational gate"):
        network(gate("hold", "bf33_c2_1", A="x", B="y", Y="n"))


def test_plain_gate_on_the_control_net_is_refused():
    with pytest.raises(hazard.HazardError, match="cannot freeze"):
        network(gate("last", "bf33_nand2_1", A="x", B=CONTROL, Y="n"))


def test_tied_control_net_is_refused():
    with pytest.raises(hazard.HazardError, match="control net"):
        hazard.Network((gate("tie", "bf33_tie_1", HI=CONTROL, LO="low"),), ("x",), CONTROL)


# choice of the best candidate

def entry(removed, passed, front=0, text="x"):
    return (decompose.Score(removed, passed, front, text), text)


@pytest.mark.parametrize("flip", [False, True])
def test_larger_share_wins_in_either_order(flip):
    # 9 of 12 removed (75%) against 10 of 15 (67%): more removed, smaller share
    entries = [entry(9, 3, text="share"), entry(10, 5, text="count")]
    best = decompose.ranked(entries[::-1] if flip else entries)[0]
    assert best[1] == "share"


@pytest.mark.parametrize("flip", [False, True])
def test_equal_shares_go_to_more_removed_in_either_order(flip):
    entries = [entry(6, 2, text="more"), entry(3, 1, text="fewer")]
    assert decompose.ranked(entries[::-1] if flip else entries)[0][1] == "more"


@pytest.mark.parametrize("flip", [False, True])
def test_equal_counts_go_to_fewer_front_glitches_in_either_order(flip):
    entries = [entry(6, 2, front=5, text="quiet"), entry(6, 2, front=7, text="noisy")]
    assert decompose.ranked(entries[::-1] if flip else entries)[0][1] == "quiet"


@pytest.mark.parametrize("flip", [False, True])
def test_full_ties_go_to_the_first_listing_in_either_order(flip):
    entries = [entry(6, 2, text="alpha"), entry(6, 2, text="beta")]
    assert decompose.ranked(entries[::-1] if flip else entries)[0][1] == "alpha"


def test_candidate_with_no_hazard_ranks_below_one_with_removed_hazards():
    entries = [entry(0, 0, text="quiet"), entry(1, 1, text="half")]
    assert decompose.ranked(entries)[0][1] == "half"


# gates of the search from the cell logic

def test_kinds_come_from_the_cell_logic():
    nand, nor, aoi = (decompose.kind_of(cell) for cell in decompose.FGATES)
    assert (nand.pins, nand.table, nand.swaps) == (("A", "B"), (1, 1, 1, 0), ((0, 1),))
    assert (nor.pins, nor.table) == (("A", "B"), (1, 0, 0, 0))
    assert (aoi.pins, aoi.swaps) == (("A1", "A2", "B"), ((0, 1),))
    assert aoi.table == (1, 0, 1, 0, 1, 0, 0, 0)


def test_plain_cell_is_not_a_kind():
    with pytest.raises(decompose.SearchError, match="not an F-Gate"):
        decompose.kind_of("bf33_nand2_1")


def test_redundant_input_is_found():
    nand = decompose.kind_of("bf33_fnand2_1")
    x, y = decompose.input_table(0), decompose.input_table(1)
    assert decompose.irredundant(nand, (x, y))
    # !(x & (x & y)) does not hang on its first input
    assert not decompose.irredundant(nand, (x, x & y))


def test_last_inputs_give_the_target():
    nor = decompose.kind_of("bf33_fnor2_1")
    x, y, z = (decompose.input_table(bit) for bit in range(3))
    target = decompose.FULL ^ (x | y)
    found = decompose.last_inputs(nor, target, sorted({x, y, z, x & y}))
    assert found == [tuple(sorted((x, y)))]


# the chosen network

def test_network_multiplies():
    assert decompose.multiplies(frz16.NETWORK)


def test_network_gate_counts():
    cells = collections.Counter(g.cell for g in frz16.NETWORK)
    assert sum(cells[cell] for cell in decompose.FGATES) == 12
    assert all(cells[cell] >= 3 for cell in decompose.FGATES)
    assert cells["bf33_inv_1"] == 4 and len(frz16.NETWORK) == 16


def test_last_level_takes_only_primary_inputs_and_front_gates():
    front = {g.net("Y") for g in frz16.NETWORK if g.net("Y") and g.cell in decompose.FGATES and g.net("C") == HI}
    last = [g for g in frz16.NETWORK if g.cell in decompose.FGATES and g.net("C") == CONTROL]
    assert len(front) == 8 and len(last) == 4
    for g in last:
        for pin, net in g.pins:
            if pin not in ("C", "Y"):
                assert net in frz16.DATA or net in front, (g.name, pin, net)


def test_search_picks_the_committed_network(searched):
    best, gates = searched[0]
    assert gates == frz16.NETWORK
    print(f"test_frz16_hazard: {len(searched)} networks, best share {100 * best.share:.1f}%")
    assert len(searched) == 400


def test_committed_table_is_the_search_report(searched):
    committed = Path("doc/frz16_candidates.rst").read_text()
    assert committed == decompose.report(searched, 12, "python -m bide.decompose")


def test_every_candidate_fits_the_plan(searched):
    for _, gates in searched:
        cells = collections.Counter(g.cell for g in gates)
        assert all(cells[cell] >= 3 for cell in decompose.FGATES)
        assert sum(cells[cell] for cell in decompose.FGATES) == 12


def test_long_chain_comes_to_rest_when_frozen():
    # ten inverters in series before the frozen gate: the walk needs about as many steps as gates
    chain = [gate(f"inv{index}", "bf33_inv_1", A="x" if index == 0 else f"n{index - 1}", Y=f"n{index}")
             for index in range(10)]
    net = network(*chain, gate("last", "bf33_fnand2_1", A="n9", B="y", C=CONTROL, Y="out"))
    change = [({"x": 0, "y": 1}, {"x": 1, "y": 1})]
    held = net.walk(change, frozen=True)["out"][:, 0]
    assert held[0] == 1 and held[-1] == 0
    assert len(held) == 13


def test_gate_with_two_outputs_is_refused(monkeypatch):
    from bide import logic
    monkeypatch.setitem(logic.CELLS, "nokit_split_1",
                        logic.CellLogic(inputs=("A",), outputs={"Y": "A", "Z": "!A"}))
    with pytest.raises(hazard.HazardError, match="more than one output"):
        network(gate("split", "nokit_split_1", A="x", Y="n", Z="m"))


def test_last_inputs_scan_where_most_minterms_are_free():
    # with the head high on 2 of 16 levels, 14 levels of the last input are free
    nand = decompose.kind_of("bf33_fnand2_1")
    x, y, z, w = (decompose.input_table(bit) for bit in range(4))
    head = x & y & z
    target = decompose.FULL ^ (head & w)
    found = decompose.last_inputs(nand, target, sorted({head, w, x}))
    assert found == [tuple(sorted((head, w)))]


def test_first_level_gives_each_table_once():
    nand = decompose.kind_of("bf33_fnand2_1")
    primaries = [decompose.Signal(name, decompose.input_table(bit)) for bit, name in enumerate(frz16.DATA)]
    first, second = decompose.front_gates([nand, nand], primaries)
    assert len(first) == 6 and len({signal.table for signal in first}) == 6
    assert all(signal.level == 2 and any(name.startswith("g") for name in signal.inputs) for signal in second)
