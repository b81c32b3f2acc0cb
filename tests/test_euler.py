"""Strip order by Euler paths."""

import pytest

from bide import schematic
from bide.euler import euler_strips, least_trails, strip_graph, strip_widths, trails, uncontacted
from bide.layout import Break, LayoutError
from bide.schematic import Device, Subckt


def nmos(name, drain, gate, source, w=1000):
    return Device(name, drain, gate, source, "VSS", "sg13_hv_nmos", w, 450)


def pmos(name, drain, gate, source, w=2000):
    return Device(name, drain, gate, source, "VDD", "sg13_hv_pmos", w, 450)


def test_series_pair_has_two_trails():
    graph = strip_graph([nmos("M1", "Y", "A", "n1"), nmos("M2", "n1", "B", "VSS")])
    assert least_trails(graph) == 1
    assert trails(graph) == [("VSS", "B", "n1", "A", "Y"), ("Y", "A", "n1", "B", "VSS")]


def test_four_odd_nodes_need_a_break():
    # two devices with no node in common
    graph = strip_graph([nmos("M1", "Y", "A", "VSS"), nmos("M2", "Z", "B", "n1")])
    assert least_trails(graph) == 2
    found = trails(graph)
    assert ("Y", "A", Break("VSS", "Z"), "B", "n1") in found
    assert all(sum(isinstance(item, Break) for item in strip) == 1 for strip in found)


def test_star_of_three_needs_two_trails():
    graph = strip_graph([nmos("M1", "n1", "A", "a"), nmos("M2", "n1", "B", "b"), nmos("M3", "n1", "C", "c")])
    assert least_trails(graph) == 2
    assert all(sum(isinstance(item, Break) for item in strip) == 1 for strip in trails(graph))


def test_empty_strip_is_refused():
    with pytest.raises(LayoutError, match="at least one device"):
        trails(strip_graph([]))


def test_parallel_fingers_are_tried_once():
    graph = strip_graph([nmos(f"M{k}", "Y", "X", "VSS") for k in range(4)])
    assert trails(graph) == [("VSS", "X", "Y", "X", "VSS", "X", "Y", "X", "VSS"),
                             ("Y", "X", "VSS", "X", "Y", "X", "VSS", "X", "Y")]


def test_inner_node_of_one_strip_is_left_uncontacted():
    items = ("Y", "A", "n1", "B", "VSS")
    assert uncontacted(items, ("VDD", "A", "Y", "B", "VDD"), ("A", "B", "Y"), {"A", "B"}) == ("Y", "A", None, "B", "VSS")


@pytest.mark.parametrize("ports, gates, other", [
    (("A", "B", "Y", "n1"), {"A", "B"}, ("VDD", "A", "Y", "B", "VDD")),
    (("A", "B", "Y"), {"A", "B", "n1"}, ("VDD", "A", "Y", "B", "VDD")),
    (("A", "B", "Y"), {"A", "B"}, ("VDD", "A", "n1", "B", "VDD")),
])
def test_inner_node_that_leaves_the_strip_keeps_its_contact(ports, gates, other):
    # a port, a gate net, or a net of the other strip
    items = ("Y", "A", "n1", "B", "VSS")
    assert uncontacted(items, other, ports, gates) == items


def test_node_met_twice_keeps_both_contacts():
    items = ("n1", "A", "VSS", "B", "n1", "C", "Y")
    assert uncontacted(items, ("VDD", "A", "p1", "B", "Y"), ("A", "B", "C", "Y"), {"A", "B", "C"}) == items


def test_nand2_matches_the_drawn_table():
    assert euler_strips(schematic.load("bf33_nand2_1")) == (("Y", "A", None, "B", "VSS"), ("VDD", "A", "Y", "B", "VDD"))


def test_fnand2_table_is_an_euler_path():
    # the fixed table of bf33_fnand2_1 is the derived order, mirrored
    n, p = euler_strips(schematic.load("bf33_fnand2_1"))
    assert n[::-1] == ("Y", "C", None, "A", None, "B", "VSS")
    assert p[::-1] == ("VDD", "A", "Y", "B", "VDD")


@pytest.mark.parametrize("output", ["Y", "OUT"])
def test_shared_supply_is_preferred_over_shared_output(output):
    # The supply between the gates gives the output fewer contacts. OUT sorts before the supplies
    # and Y after them, so the preferred order is met first in one case and last in the other.
    nor = Subckt("nor", ("A", "B", output, "VDD", "VSS"), (
        nmos("N1", output, "A", "VSS"), nmos("N2", output, "B", "VSS"),
        pmos("P1", "p1", "A", "VDD"), pmos("P2", output, "B", "p1")))
    n, _ = euler_strips(nor)
    assert n == ("VSS", "A", output, "B", "VSS")
    nand = Subckt("nand", ("A", "B", "Y", "VDD", "VSS"), (nmos("N1", "Y", "A", "n1"), nmos("N2", "n1", "B", "VSS"),
                                            pmos("P1", "Y", "A", "VDD"), pmos("P2", "Y", "B", "VDD")))
    _, p = euler_strips(nand)
    assert p == ("VDD", "A", "Y", "B", "VDD")


def test_narrower_pair_is_preferred():
    # an AOI21 whose n and p orders can line up only one way, A1 A2 B
    n, p = euler_strips(schematic.load("bf33_faoi21_1"))
    assert n[1::2] == ("A1", "A2", "B", "C")
    assert p[1::2] == ("A1", "A2", "B")


def test_orders_that_cannot_line_up_are_refused():
    # three series gates in the n strip as A B C, and in the p strip as B A C
    cell = Subckt("odd", ("A", "B", "C", "Y"), (
        nmos("N1", "Y", "A", "n1"), nmos("N2", "n1", "B", "n2"), nmos("N3", "n2", "C", "VSS"),
        pmos("P1", "Y", "B", "p1"), pmos("P2", "p1", "A", "p2"), pmos("P3", "p2", "C", "VDD")))
    with pytest.raises(LayoutError, match="no pair of Euler paths"):
        euler_strips(cell)


@pytest.mark.parametrize("devices, message", [
    ((nmos("N1", "Y", "A", "VSS"),), "both strips need devices"),
    ((pmos("P1", "Y", "A", "VDD"),), "both strips need devices"),
    ((nmos("N1", "Y", "A", "VSS"), Device("P1", "Y", "A", "VDD", "VDD", "sg13_hv_pmos", 2000, 500)), "one length"),
])
def test_bad_cells_are_refused(devices, message):
    with pytest.raises(LayoutError, match=message):
        euler_strips(Subckt("bad", ("A", "Y"), devices))


@pytest.mark.parametrize("inner", ["X", "Z"])
def test_shared_nets_are_kept_above_each_other(inner):
    # A parallel pair between Y and another port has two orders with as many signal contacts. The p
    # strip ends on Y, so the n order with Y at its ends is taken. X sorts before Y and Z after it,
    # so that order is met last in one case and first in the other.
    cell = Subckt("pair", ("A", "B", inner, "Y", "VDD", "VSS"), (
        nmos("NA", "Y", "A", inner), nmos("NB", inner, "B", "Y"),
        pmos("PA", "p1", "A", "VDD"), pmos("PB", "Y", "B", "p1")))
    assert euler_strips(cell) == (("Y", "A", inner, "B", "Y"), ("VDD", "A", None, "B", "Y"))


@pytest.mark.parametrize("ports, gates", [(("A", "B", "Y", "VDD", "VSS"), ("A", "B")),
                                          (("B", "A", "Y", "VDD", "VSS"), ("B", "A"))])
def test_gates_follow_the_port_order(ports, gates):
    nand = Subckt("nand", ports, (nmos("N1", "Y", "A", "n1"), nmos("N2", "n1", "B", "VSS"),
                                  pmos("P1", "Y", "A", "VDD"), pmos("P2", "Y", "B", "VDD")))
    n, p = euler_strips(nand)
    assert n[1::2] == gates and p[1::2] == gates


def test_parallel_devices_of_one_gate_keep_their_own_widths():
    devices = [nmos("N1", "Y", "A", "VSS", 1000), nmos("N2", "VSS", "A", "Y", 500)]
    assert strip_widths(("Y", "A", "VSS", "A", "Y"), devices) == [1000, 500]
    assert strip_widths(("Y", "A", "VSS", "A", "Y"), devices[::-1]) == [500, 1000]


def test_gate_with_no_device_left_is_refused():
    with pytest.raises(LayoutError, match="no free device on gate A between VSS and Y"):
        strip_widths(("Y", "A", "VSS", "A", "Y"), [nmos("N1", "Y", "A", "VSS")])
