"""Cell geometry and primitives."""

from pathlib import Path

import pytest

from bide import cells, schematic
from bide.cells import Plan, Wire, draw, strip_devices
from bide.layout import (Break, Cell, LayoutError, Rect, contact_count, crowded, diffusion_strip, least_spans,
                         line_up, place_strip, side_nets, stepped_strip, via1)
from bide.tech import GRID, METAL1_PITCH, RULES, WIDE_METAL1
from bide.template import ROW, check
from geometry import gap, groups, holds, inside, overlap

SUPPLIES = {"VDD", "VSS"}
SIGNAL_PINS = {"bf33_inv_1": {"A", "Y"}, "bf33_fnand2_1": {"A", "B", "C", "Y"}, "bf33_c2_1": {"A", "B", "Y"},
               "bf33_c2r_1": {"A", "B", "R", "Y"}, "bf33_mutex2_1": {"R1", "R2", "G1", "G2"},
               "bf33_buf_1": {"A", "Y"}, "bf33_buf_4": {"A", "Y"}, "bf33_nand2_1": {"A", "B", "Y"},
               "bf33_fnor2_1": {"A", "B", "C", "Y"}, "bf33_faoi21_1": {"A1", "A2", "B", "C", "Y"},
               "bf33_tie_1": {"HI", "LO"}, "bf33_dly_1": {"A", "Y"}}
NEW_CELLS = ["bf33_buf_1", "bf33_buf_4", "bf33_nand2_1", "bf33_fnor2_1", "bf33_faoi21_1"]
FNAND2_N = ["Y", "C", None, "A", None, "B", "VSS"]
FNAND2_P = ["VDD", "A", "Y", "B", "VDD"]
C2_WIDTHS_N = [300, 300, 300, 1000, 1000, 1000]


def boxes(cell, layer):
    return [rect.box for rect in cell.on(layer)]


def pin_boxes(cell):
    """Metal1.pin shapes by the net of the Metal1.text label they hold."""
    found = {}
    for label in cell.labels:
        if label.layer == "Metal1.text":
            pins = [box for box in boxes(cell, "Metal1.pin") if holds(box, label.x, label.y)]
            assert len(pins) == 1, f"{cell.name}: label {label.text} is on {len(pins)} pin shapes"
            found[label.text] = pins[0]
    return found


@pytest.fixture(scope="module", params=["bf33_inv_1", "bf33_fnand2_1", "bf33_c2_1", "bf33_c2r_1", "bf33_mutex2_1",
                                        "bf33_tie_1", "bf33_tap_1", "bf33_dly_1", *NEW_CELLS])
def cell(request):
    return draw(request.param)


@pytest.fixture(scope="module", params=["bf33_inv_1", "bf33_fnand2_1", "bf33_c2_1", "bf33_c2r_1", "bf33_mutex2_1",
                                        "bf33_tie_1", "bf33_dly_1", *NEW_CELLS])
def signal_cell(request):
    return draw(request.param)


@pytest.fixture(scope="module")
def inverter():
    return draw("bf33_inv_1")


@pytest.fixture(scope="module")
def fnand2():
    return draw("bf33_fnand2_1")


@pytest.fixture(scope="module")
def c2():
    return draw("bf33_c2_1")


@pytest.fixture(scope="module")
def c2r():
    return draw("bf33_c2r_1")


@pytest.fixture(scope="module")
def mutex():
    return draw("bf33_mutex2_1")


# drawn cells

def test_contact_size(cell):
    assert boxes(cell, "Cont.drawing")
    for box in boxes(cell, "Cont.drawing"):
        assert (box[2] - box[0], box[3] - box[1]) == (RULES["Cnt.a"], RULES["Cnt.a"]), box


def test_contact_space(cell):
    contacts = boxes(cell, "Cont.drawing")
    for i, a in enumerate(contacts):
        for b in contacts[i + 1:]:
            assert gap(a, b) >= RULES["Cnt.b"], (a, b)


def test_contact_enclosure(cell):
    for box in boxes(cell, "Cont.drawing"):
        on_activ = any(inside(box, activ, RULES["Cnt.c"]) for activ in boxes(cell, "Activ.drawing"))
        on_poly = any(inside(box, poly, RULES["Cnt.d"]) for poly in boxes(cell, "GatPoly.drawing"))
        assert on_activ or on_poly, box


def test_contact_under_metal1(cell):
    for box in boxes(cell, "Cont.drawing"):
        assert any(inside(box, metal) for metal in boxes(cell, "Metal1.drawing")), box


def test_activ_contact_to_gate(signal_cell):
    activ = boxes(signal_cell, "Activ.drawing")
    contacts = [c for c in boxes(signal_cell, "Cont.drawing") if any(inside(c, a) for a in activ)]
    assert contacts
    for contact in contacts:
        for poly in boxes(signal_cell, "GatPoly.drawing"):
            assert gap(contact, poly) >= RULES["Cnt.f"], (contact, poly)


def test_poly_contact_to_activ(signal_cell):
    activ = boxes(signal_cell, "Activ.drawing")
    contacts = [c for c in boxes(signal_cell, "Cont.drawing") if not any(overlap(c, a) for a in activ)]
    assert contacts
    for contact in contacts:
        for box in activ:
            assert gap(contact, box) >= RULES["Cnt.e"], (contact, box)


def test_gate_end_cap(signal_cell):
    gates = 0
    for poly in boxes(signal_cell, "GatPoly.drawing"):
        crossed = [a for a in boxes(signal_cell, "Activ.drawing") if overlap(poly, a)]
        if crossed:
            gates += 1
            assert poly[1] <= min(a[1] for a in crossed) - RULES["Gat.c"], poly
            assert poly[3] >= max(a[3] for a in crossed) + RULES["Gat.c"], poly
    assert gates


def test_metal1_space(cell):
    nets = groups(boxes(cell, "Metal1.drawing"))
    for i, net in enumerate(nets):
        for other in nets[i + 1:]:
            for a in net:
                for b in other:
                    assert gap(a, b) >= RULES["M1.b"], (a, b)


def test_via1_size(cell):
    for box in boxes(cell, "Via1.drawing"):
        assert (box[2] - box[0], box[3] - box[1]) == (RULES["V1.a"], RULES["V1.a"]), box


def test_signal_pins_are_labelled(signal_cell):
    assert set(pin_boxes(signal_cell)) - SUPPLIES == SIGNAL_PINS[signal_cell.name]


def test_signal_pin_has_room_for_via1(signal_cell):
    half_across = RULES["V1.a"] // 2 + RULES["V1.c"]
    half_along = RULES["V1.a"] // 2 + RULES["V1.c1"]
    for net in sorted(SIGNAL_PINS[signal_cell.name]):
        pin = pin_boxes(signal_cell)[net]
        landings = [x for x in ROW.tracks(signal_cell.width)
                    if inside((x - half_across, pin[1], x + half_across, pin[1] + 2 * half_along), pin)]
        print(f"{signal_cell.name} pin {net}: Via1 landings at x = {landings}")
        assert landings, f"no Metal2 track can land a Via1 on pin {net}"


def test_signal_pins_in_band(signal_cell):
    for net in SIGNAL_PINS[signal_cell.name]:
        pin = pin_boxes(signal_cell)[net]
        assert ROW.n_activ_high <= pin[1] and pin[3] <= ROW.p_activ_low, (net, pin)


def test_signal_pin_room_fails_when_narrowed(inverter):
    pin = pin_boxes(inverter)["A"]
    half_across = RULES["V1.a"] // 2 + RULES["V1.c"]
    narrowed = (pin[0], pin[1], 720 + half_across - 5, pin[3])
    assert not inside((720 - half_across, pin[1], 720 + half_across, pin[1] + 300), narrowed)


def test_via1_primitive_enclosures():
    cell = Cell("scratch", 960, 6300)
    via1(cell, 720, 2520)
    via = boxes(cell, "Via1.drawing")[0]
    metal1 = boxes(cell, "Metal1.drawing")[0]
    metal2 = boxes(cell, "Metal2.drawing")[0]
    assert (via[2] - via[0], via[3] - via[1]) == (RULES["V1.a"], RULES["V1.a"])
    assert via[0] - metal1[0] >= RULES["V1.c"] and via[1] - metal1[1] >= RULES["V1.c1"]
    assert via[0] - metal2[0] >= RULES["M2.c"] and via[1] - metal2[1] >= RULES["M2.c1"]
    assert metal2[2] - metal2[0] >= RULES["M2.a"]


def test_activ_side_margin(signal_cell):
    for box in boxes(signal_cell, "Activ.drawing"):
        assert box[0] >= ROW.side_margin and signal_cell.width - box[2] >= ROW.side_margin, box


def test_metal1_keeps_half_a_space_from_the_side_edges(cell):
    # the rails run edge to edge; every other shape leaves room for an abutting cell's metal
    for box in boxes(cell, "Metal1.drawing") + boxes(cell, "Metal1.pin"):
        if (box[0], box[2]) != (0, cell.width):
            assert box[0] >= RULES["M1.b"] // 2 and cell.width - box[2] >= RULES["M1.b"] // 2, box


def test_no_metal2_in_cells(cell):
    assert not boxes(cell, "Metal2.drawing") and not boxes(cell, "Via1.drawing")


def test_width_is_whole_sites(cell):
    assert cell.width % ROW.site_width == 0


# bf33_fnand2_1

def gate_columns(cell):
    """GatPoly that crosses Activ, left to right, with the strips it crosses."""
    activ = sorted(boxes(cell, "Activ.drawing"), key=lambda box: box[1])
    columns = []
    for poly in sorted(boxes(cell, "GatPoly.drawing")):
        crossed = ["n" if box[1] < ROW.well_edge else "p" for box in activ if overlap(poly, box)]
        if crossed:
            columns.append((poly, crossed))
    return columns


def test_fnand2_columns(fnand2):
    # footer, then A and B straight through both strips
    columns = gate_columns(fnand2)
    print(f"columns: {columns}")
    assert [crossed for _, crossed in columns] == [["n"], ["n", "p"], ["n", "p"]]


def test_fnand2_footer_next_to_output(fnand2):
    # every n contact left of the footer column sits under the Metal1 of pin Y
    footer = gate_columns(fnand2)[0][0]
    n_activ = min(boxes(fnand2, "Activ.drawing"), key=lambda box: box[1])
    left = [c for c in boxes(fnand2, "Cont.drawing") if inside(c, n_activ) and c[2] <= footer[0]]
    y_pin = pin_boxes(fnand2)["Y"]
    (y_net,) = [net for net in groups(boxes(fnand2, "Metal1.drawing")) if y_pin in net]
    assert left
    assert all(any(inside(c, box) for box in y_net) for c in left)


def test_fnand2_is_as_narrow_as_the_rules_allow(fnand2):
    # the n strip at its least spans, with the inner node between A and B as wide as a contacted one
    spans = least_spans(FNAND2_N)
    spans[2] = least_spans(FNAND2_P)[1]
    least = sum(spans) + 3 * 450 + 2 * ROW.side_margin
    print(f"width {fnand2.width}, least {least}")
    assert fnand2.width == -(-least // ROW.site_width) * ROW.site_width == 3360


def test_fnand2_plan_must_match_schematic(monkeypatch):
    plan = cells.PLANS["bf33_fnand2_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_fnand2_1", Plan(("Y", "A", None, "B", "VSS"), plan.p, plan.pins))
    with pytest.raises(LayoutError, match="n strip has gates"):
        draw("bf33_fnand2_1")


def test_fnand2_pin_off_the_cell_is_refused(monkeypatch):
    plan = cells.PLANS["bf33_fnand2_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_fnand2_1", Plan(plan.n, plan.p, {**plan.pins, "B": 7}))
    with pytest.raises(LayoutError, match="outside the 7 sites"):
        draw("bf33_fnand2_1")


def test_fnand2_crowded_pins_are_refused(monkeypatch):
    # A on the next track lands across Y's column from the p strip
    plan = cells.PLANS["bf33_fnand2_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_fnand2_1", Plan(plan.n, plan.p, {**plan.pins, "A": 4}))
    with pytest.raises(LayoutError, match="closer than M1.b"):
        draw("bf33_fnand2_1")


# bf33_c2_1

def metal1_net(cell, net):
    """The touching Metal1 boxes that hold the pin of net."""
    pin = pin_boxes(cell)[net]
    (found,) = [group for group in groups(boxes(cell, "Metal1.drawing")) if pin in group]
    return found


def test_c2_is_as_narrow_as_the_rules_allow(c2):
    least = sum(least_spans(list(cells.PLANS["bf33_c2_1"].n), C2_WIDTHS_N)) + 6 * 450 + 2 * ROW.side_margin
    print(f"width {c2.width}, least {least}")
    assert c2.width == -(-least // ROW.site_width) * ROW.site_width == 5760


def test_c2_strips_sit_on_their_rails(c2):
    # narrow and wide pieces share the rail-side edge
    activ = boxes(c2, "Activ.drawing")
    n_pieces = sorted((box[3] - box[1], box) for box in activ if box[1] < ROW.well_edge)
    p_pieces = sorted((box[3] - box[1], box) for box in activ if box[1] > ROW.well_edge)
    print(f"n pieces {n_pieces}, p pieces {p_pieces}")
    assert [height for height, _ in n_pieces] == [300, 1000]
    assert [height for height, _ in p_pieces] == [300, 2000]
    assert {box[1] for _, box in n_pieces} == {ROW.n_activ_low}
    assert {box[3] for _, box in p_pieces} == {ROW.p_activ_high}


def test_c2_gate_columns(c2):
    # six straight columns, each crossing both strips
    columns = [poly for poly in boxes(c2, "GatPoly.drawing") if poly[2] - poly[0] == 450]
    print(f"columns {sorted(columns)}")
    assert len(columns) == 6
    assert all(poly[1] < ROW.n_activ_low and poly[3] > ROW.p_activ_high for poly in columns)


def test_c2_output_feeds_back_on_metal1(c2):
    # Y reaches the poly contact of its gate column through its own Metal1
    y_net = metal1_net(c2, "Y")
    activ = boxes(c2, "Activ.drawing")
    poly_contacts = [c for c in boxes(c2, "Cont.drawing") if not any(overlap(c, a) for a in activ)]
    reached = [c for c in poly_contacts if any(inside(c, box) for box in y_net)]
    assert len(reached) == 1


def test_c2_inner_node_joins_through_the_output_gate(c2):
    # X lies in two Metal1 pieces, each on a poly contact of the output gate; n2 and p2 are straps
    pins = set(pin_boxes(c2).values())
    activ = boxes(c2, "Activ.drawing")
    poly_contacts = [c for c in boxes(c2, "Cont.drawing") if not any(overlap(c, a) for a in activ)]
    inner = [net for net in groups(boxes(c2, "Metal1.drawing")) if pins.isdisjoint(net)]
    on_poly = [net for net in inner if any(inside(c, box) for c in poly_contacts for box in net)]
    print(f"{len(inner)} inner Metal1 pieces, {len(on_poly)} on poly contacts")
    assert len(inner) == 4 and len(on_poly) == 2
    x_contacts = [c for c in poly_contacts if any(inside(c, box) for net in on_poly for box in net)]
    assert len({(c[0], c[2]) for c in x_contacts}) == 1


def test_c2_levels_that_do_not_fit_are_refused(monkeypatch):
    plan = cells.PLANS["bf33_c2_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_c2_1", Plan(plan.n, plan.p, plan.pins, ("X", "B", "A", "Y", "B", "X")))
    with pytest.raises(LayoutError, match="need"):
        draw("bf33_c2_1")


def test_c2_gate_without_level_is_refused(monkeypatch):
    plan = cells.PLANS["bf33_c2_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_c2_1", Plan(plan.n, plan.p, plan.pins, ("X", "B", "A", "X")))
    with pytest.raises(LayoutError, match="Y needs a level"):
        draw("bf33_c2_1")


def test_c2_pin_on_the_upper_edge_of_the_band_is_drawn():
    # n Activ 20 nm higher lifts the levels off the band's lower edge, and pin Y's top onto its upper edge
    cell = cells.draw_routed("bf33_c2_1", check(ROW.with_values(n_activ_low=420)))
    print(f"pins {pin_boxes(cell)}")
    assert pin_boxes(cell)["Y"][3] == ROW.p_activ_low


def test_c2_pin_a_grid_step_above_the_band_is_refused():
    with pytest.raises(LayoutError, match=f"pin Y reaches {ROW.p_activ_low + GRID}, above the pin band"):
        cells.draw_routed("bf33_c2_1", check(ROW.with_values(n_activ_low=420 + GRID)))


def test_c2_devices_match_by_their_nets():
    sub = schematic.load("bf33_c2_1")
    found = strip_devices("bf33_c2_1", sub, cells.PLANS["bf33_c2_1"].n, True)
    print(f"n devices {[d.name for d in found]}")
    assert [d.name for d in found] == ["XMNB2", "XMNA2", "XMNY", "XMNA1", "XMNB1", "XMNO"]


def test_c2_plan_with_a_wrong_inner_node_is_refused():
    sub = schematic.load("bf33_c2_1")
    items = ("n2", "B", "VSS", "A", "n2", "Y", "X", "A", None, "B", "n2", "X", "Y")
    with pytest.raises(LayoutError, match="no n device"):
        strip_devices("bf33_c2_1", sub, items, True)


def test_thick_oxide_covers_cell(cell):
    outline = (0, 0, cell.width, cell.height)
    assert boxes(cell, "prBoundary.boundary") == [outline]
    assert any(inside(outline, box) for box in boxes(cell, "ThickGateOx.drawing"))


# draw_gate on the inverter's schematic, its pin Y on the track beside its output column

# At a side margin of 205 nm the output column (Cnt.a wide) lies 115 nm off the track of pin Y, so the
# pair spans WIDE_METAL1 exactly; 5 nm more margin moves the column a grid step further from the track.
INV_GATE_PLANS = {
    "left": Plan(("Y", "A", "VSS"), ("Y", "A", "VDD"), {"A": 1, "Y": 0}),
    "right": Plan(("VSS", "A", "Y"), ("VDD", "A", "Y"), {"A": 2, "Y": 3}),
}


@pytest.mark.parametrize("side", sorted(INV_GATE_PLANS))
def test_gate_pin_and_column_of_wide_metal1_are_drawn(monkeypatch, side):
    monkeypatch.setitem(cells.PLANS, "bf33_inv_1", INV_GATE_PLANS[side])
    cell = cells.draw_gate("bf33_inv_1", check(ROW.with_values(side_margin=205)))
    pin = pin_boxes(cell)["Y"]
    columns = [box for box in metal1_net(cell, "Y")
               if box[2] - box[0] == RULES["Cnt.a"] and box[1] < pin[1] and box[3] >= pin[3]]
    print(f"pin {pin}, columns {columns}")
    assert columns and overlap(pin, columns[0])
    assert (pin[0] < columns[0][0]) if side == "left" else (pin[2] > columns[0][2])
    assert max([pin[2]] + [box[2] for box in columns]) - min([pin[0]] + [box[0] for box in columns]) == WIDE_METAL1


@pytest.mark.parametrize("side", sorted(INV_GATE_PLANS))
def test_gate_pin_and_column_wider_than_wide_metal1_are_refused(monkeypatch, side):
    monkeypatch.setitem(cells.PLANS, "bf33_inv_1", INV_GATE_PLANS[side])
    with pytest.raises(LayoutError, match=f"pin Y and its column span more than {WIDE_METAL1}"):
        cells.draw_gate("bf33_inv_1", check(ROW.with_values(side_margin=205 + GRID)))


# bf33_tie_1

RAILS = {"VDD", "VSS"}


@pytest.fixture(scope="module")
def tie_cell():
    return draw("bf33_tie_1")


def metal1_nets(cell):
    """Each piece of touching Metal1 with the one label that names it."""
    found = []
    for group in groups(boxes(cell, "Metal1.drawing")):
        names = {label.text for label in cell.labels
                 if label.layer == "Metal1.text" and any(holds(box, label.x, label.y) for box in group)}
        assert len(names) == 1, f"{cell.name}: a piece of Metal1 holds the labels {sorted(names)}"
        found.append((names.pop(), group))
    return found


def net_on(nets, contact):
    (net,) = [net for net, group in nets if any(inside(contact, box) for box in group)]
    return net


def drawn_devices(cell):
    """Each device as (n or p, net left of the gate, gate net, net right of it), read from the drawing."""
    nets = metal1_nets(cell)
    activ = boxes(cell, "Activ.drawing")
    contacts = boxes(cell, "Cont.drawing")
    poly_contacts = [c for c in contacts if not any(overlap(c, a) for a in activ)]
    found = []
    for strip in activ:
        poly = [group for group in groups(boxes(cell, "GatPoly.drawing")) if any(overlap(p, strip) for p in group)]
        assert len(poly) == 1, f"{cell.name}: Activ {strip} is crossed by {len(poly)} gates"
        gate = next(p for p in poly[0] if overlap(p, strip))
        on_gate = {net_on(nets, c) for c in poly_contacts if any(inside(c, p) for p in poly[0])}
        assert len(on_gate) == 1, f"{cell.name}: the gate over {strip} is on {sorted(on_gate)}"
        left = {net_on(nets, c) for c in contacts if inside(c, strip) and c[2] <= gate[0]}
        right = {net_on(nets, c) for c in contacts if inside(c, strip) and c[0] >= gate[2]}
        assert len(left) == len(right) == 1, (strip, left, right)
        found.append(("p" if strip[1] > ROW.well_edge else "n", left.pop(), on_gate.pop(), right.pop()))
    return sorted(found)


def test_tie_is_as_narrow_as_the_inverter(tie_cell, inverter):
    assert (tie_cell.width, tie_cell.height) == (inverter.width, inverter.height) == (1440, ROW.height)


def test_tie_drawing_holds_the_schematic_devices(tie_cell):
    devices = drawn_devices(tie_cell)
    print(devices)
    sub = schematic.load("bf33_tie_1")
    expected = sorted(("n" if d.is_n else "p", d.gate, frozenset((d.source, d.drain))) for d in sub.devices)
    assert sorted((kind, gate, frozenset((left, right))) for kind, left, gate, right in devices) == expected
    assert devices == [("n", "VSS", "HI", "LO"), ("p", "HI", "LO", "VDD")]


def test_tie_has_no_gate_contact_on_a_rail(tie_cell):
    nets = metal1_nets(tie_cell)
    activ = boxes(tie_cell, "Activ.drawing")
    on_poly = [net_on(nets, c) for c in boxes(tie_cell, "Cont.drawing") if not any(overlap(c, a) for a in activ)]
    print(f"poly contacts on {on_poly}")
    assert sorted(on_poly) == ["HI", "LO"]


def test_tie_outputs_reach_only_drains_and_gates(tie_cell):
    # each output meets the Activ of one device alone, on the side away from that device's rail
    for kind, left, gate, right in drawn_devices(tie_cell):
        assert gate not in RAILS
        assert {left, right} & RAILS and {left, right} - RAILS, (kind, left, gate, right)
    drains = sorted(net for _, left, _, right in drawn_devices(tie_cell) for net in (left, right) if net not in RAILS)
    assert drains == ["HI", "LO"]
    assert [net for net, _ in metal1_nets(tie_cell)].count("HI") == 1
    assert [net for net, _ in metal1_nets(tie_cell)].count("LO") == 1


def test_tie_output_strapped_to_a_rail_is_found():
    # a strap from the LO line up to the VDD column puts both labels on one piece of Metal1
    cell = draw("bf33_tie_1")
    lo_line = max((box for box in boxes(cell, "Metal1.drawing") if box[3] < ROW.p_activ_low), key=lambda box: box[3])
    vdd_column = min((box for box in boxes(cell, "Metal1.drawing") if box[1] > ROW.p_activ_low and box[3] == ROW.height),
                     key=lambda box: box[1])
    cell.add("Metal1.drawing", vdd_column[0], lo_line[1], vdd_column[2], vdd_column[1])
    with pytest.raises(AssertionError, match="holds the labels"):
        metal1_nets(cell)


def test_tie_schematic_drives_no_gate_from_a_rail():
    sub = schematic.load("bf33_tie_1")
    assert not {d.gate for d in sub.devices} & RAILS
    for output in ("HI", "LO"):
        drivers = [d for d in sub.devices if output in (d.drain, d.source)]
        assert len(drivers) == 1 and drivers[0].source in RAILS and drivers[0].drain == output


TIE = """\
.subckt bf33_tie_1 HI LO VDD VSS
XMP {p} sg13_hv_pmos w={wp} l={lp}
XMN {n} sg13_hv_nmos w=1.0u l=0.45u
.ends bf33_tie_1
"""


@pytest.mark.parametrize("p, n, wp, lp, message", [
    ("HI LO VDD VDD", "LO VDD VSS VSS", "2.0u", "0.45u", "a gate is on a rail"),
    ("HI VSS VDD VDD", "LO HI VSS VSS", "2.0u", "0.45u", "a gate is on a rail"),
    ("HI LO VDD VDD", "LO LO VSS VSS", "2.0u", "0.45u", "each gate must be the other device's drain"),
    ("HI HI VDD VDD", "LO HI VSS VSS", "2.0u", "0.45u", "each gate must be the other device's drain"),
    ("HI LO VDD VDD", "VSS HI LO VSS", "2.0u", "0.45u", "sources must be on VSS and VDD"),
    ("VDD LO HI VDD", "LO HI VSS VSS", "2.0u", "0.45u", "sources must be on VSS and VDD"),
    ("HI LO VDD VDD", "LO HI VSS VSS", "2.0u", "0.5u", "one length"),
    ("HI LO VDD VDD", "LO HI VSS VSS", "2.6u", "0.45u", "exceed the template"),
], ids=["n_gate_on_vdd", "p_gate_on_vss", "n_gate_not_hi", "p_gate_not_lo", "n_source_off_vss", "p_source_off_vdd",
        "lengths_differ", "too_wide"])
def test_tie_schematic_that_the_drawing_cannot_take_is_refused(monkeypatch, p, n, wp, lp, message):
    text = TIE.format(p=p, n=n, wp=wp, lp=lp)
    monkeypatch.setattr(schematic, "load", lambda name, folder="cells": schematic.parse(text)[name])
    with pytest.raises(LayoutError, match=message):
        draw("bf33_tie_1")


def test_tie_of_two_nmos_is_refused(monkeypatch):
    text = TIE.format(p="HI LO VDD VDD", n="LO HI VSS VSS", wp="2.0u", lp="0.45u").replace("sg13_hv_pmos", "sg13_hv_nmos")
    monkeypatch.setattr(schematic, "load", lambda name, folder="cells": schematic.parse(text)[name])
    with pytest.raises(LayoutError, match="one NMOS and one PMOS, got 2 and 0"):
        draw("bf33_tie_1")


# fills

FRAME_LAYERS = {"Metal1.drawing", "Metal1.pin", "ThickGateOx.drawing", "NWell.drawing", "pSD.drawing",
                "prBoundary.boundary"}


@pytest.fixture(scope="module", params=["bf33_fill_1", "bf33_fill_2"])
def fill(request):
    return draw(request.param)


def test_fill_width(fill):
    sites = {"bf33_fill_1": 1, "bf33_fill_2": 2}[fill.name]
    assert (fill.width, fill.height) == (sites * ROW.site_width, ROW.height)
    assert boxes(fill, "prBoundary.boundary") == [(0, 0, fill.width, fill.height)]


def test_fill_holds_only_the_frame(fill):
    # no Activ, GatPoly, Cont, Metal2 or anything else that a device or a wire needs
    assert {rect.layer for rect in fill.rects} == FRAME_LAYERS
    assert sorted(label.text for label in fill.labels) == ["VDD", "VSS"]


def test_fill_spans_the_whole_width(fill):
    w, h, half = fill.width, fill.height, ROW.rail_width // 2
    assert boxes(fill, "ThickGateOx.drawing") == [(0, 0, w, h)]
    assert boxes(fill, "NWell.drawing") == [(0, ROW.well_edge, w, h)]
    assert boxes(fill, "pSD.drawing") == [(0, ROW.psd_edge, w, h)]
    assert pin_boxes(fill) == {"VSS": (0, -half, w, half), "VDD": (0, h - half, w, h + half)}
    assert sorted(boxes(fill, "Metal1.drawing")) == sorted(boxes(fill, "Metal1.pin"))


def test_fill_edges_meet_a_signal_cell(fill, inverter):
    # the wells, pSD, oxide and rails run on into a signal cell at the same heights
    for layer in ("ThickGateOx.drawing", "NWell.drawing", "pSD.drawing", "Metal1.pin"):
        spans = sorted((box[1], box[3]) for box in boxes(fill, layer))
        neighbour = sorted((box[1], box[3]) for box in boxes(inverter, layer)
                           if box[0] == 0 and box[2] == inverter.width)
        print(f"{layer}: fill {spans}, inverter {neighbour}")
        assert spans == neighbour


def test_fill_without_a_width_is_refused():
    with pytest.raises(LayoutError, match="bf33_fill_3: no width"):
        cells.draw_fill("bf33_fill_3")


# primitives alone

@pytest.mark.parametrize("count", [1, 3, 6])
def test_contact_count(count):
    length = 2 * RULES["Cnt.c"] + count * RULES["Cnt.a"] + (count - 1) * RULES["Cnt.b"]
    assert contact_count(length) == count
    assert contact_count(length - 5) == count - 1


def test_strip_of_one_device():
    cell = Cell("strip", 1440, 6300)
    strip = diffusion_strip(cell, 155, 900, 1000, ["VSS", "A", "Y"], 450)
    assert boxes(cell, "Activ.drawing") == [(155, 900, 1285, 1900)]
    assert strip.gates == [("A", 495, 945)]
    assert [t[0] for t in strip.terminals] == ["VSS", "Y"]
    assert len(boxes(cell, "Cont.drawing")) == 6


def test_strip_of_series_devices():
    cell = Cell("strip", 2400, 6300)
    strip = diffusion_strip(cell, 155, 900, 1000, ["VSS", "A", None, "B", "Y"], 450)
    assert strip.gates == [("A", 495, 945), ("B", 945 + RULES["Gat.b1"], 1395 + RULES["Gat.b1"])]
    assert len(boxes(cell, "Cont.drawing")) == 6


def test_strip_with_widened_inner_node():
    cell = Cell("strip", 2400, 6300)
    strip = diffusion_strip(cell, 155, 900, 1000, ["VSS", "A", None, "B", "Y"], 450, [340, 380, 340])
    assert strip.gates == [("A", 495, 945), ("B", 1325, 1775)]
    assert boxes(cell, "Activ.drawing") == [(155, 900, 2115, 1900)]


def test_strip_span_under_the_least_is_refused():
    with pytest.raises(LayoutError, match="under the least"):
        diffusion_strip(Cell("strip", 2400, 6300), 155, 900, 1000, ["VSS", "A", "Y"], 450, [330, 340])


def test_least_spans():
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    contacted = 2 * RULES["Cnt.f"] + RULES["Cnt.a"]
    assert least_spans(FNAND2_N) == [end, RULES["Gat.b1"], RULES["Gat.b1"], end]
    assert least_spans(FNAND2_P) == [end, contacted, end]


def test_line_up_shares_gate_columns():
    (n_x0, n_spans), (p_x0, p_spans) = line_up([FNAND2_N, FNAND2_P], 450, 155)
    print(f"n at {n_x0} spans {n_spans}, p at {p_x0} spans {p_spans}")
    assert n_x0 == 155 and n_spans == [340, 250, 380, 340]
    assert p_x0 == 155 + 340 + 450 + 250 - 340 and p_spans == [340, 380, 340]


def test_line_up_of_crossed_orders_is_refused():
    with pytest.raises(LayoutError, match="order"):
        line_up([["VSS", "A", None, "B", "Y"], ["VDD", "B", "Y", "A", "VDD"]], 450, 155)


def test_least_spans_at_a_step():
    stepped = RULES["Gat.d"] + RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    spans = least_spans(["a", "A", "b", "B", None, "C", "c"], [300, 1000, 1000])
    assert spans == [340, stepped, RULES["Gat.b1"], 340]
    assert least_spans(["a", "A", None, "B", "c"], [300, 1000])[1] == RULES["Gat.d"] + RULES["Act.c"]


def test_stepped_strip_pieces():
    cell = Cell("strip", 2400, 6300)
    strip = stepped_strip(cell, 155, 400, [300, 1000], ["VSS", "A", "X", "B", "Y"], 450)
    narrow_gate, wide_gate = strip.gates
    print(f"activ {boxes(cell, 'Activ.drawing')}, terminals {strip.terminals}")
    assert boxes(cell, "Activ.drawing") == [(155, 400, wide_gate[1], 700),
                                            (narrow_gate[2] + RULES["Gat.d"], 400, wide_gate[2] + 340, 1400)]
    # the contacts of the step fill the wide piece, Cnt.f from the wide gate
    contact_x = strip.terminals[1][3]
    assert contact_x + RULES["Cnt.a"] // 2 + RULES["Cnt.f"] == wide_gate[1]
    assert strip.heights == [(400, 700), (400, 1400), (400, 1400)]
    assert len(boxes(cell, "Cont.drawing")) == 1 + 3 + 3


def test_stepped_strip_grows_down():
    cell = Cell("strip", 2400, 6300)
    strip = stepped_strip(cell, 155, 5680, [300, 2000], ["VDD", "A", "X", "B", "Y"], 450, down=True)
    assert {box[3] for box in boxes(cell, "Activ.drawing")} == {5680}
    assert strip.gate_heights == [(5380, 5680), (3680, 5680)]


def test_line_up_of_repeated_gate_nets():
    strips = [["a", "B", "b", "A", "c", "A", None, "B", "d"], ["e", "B", "f", "A", "g", "A", None, "B", "h"]]
    (n_x0, n_spans), (p_x0, p_spans) = line_up(strips, 450, 155)
    assert n_x0 == p_x0 == 155 and n_spans == p_spans == least_spans(strips[0])


def test_crowded_finds_close_nets_only():
    shapes = [("A", (0, 0, 160, 1000)), ("A", (300, 0, 460, 1000)), ("B", (640, 0, 800, 1000))]
    assert crowded(shapes, RULES["M1.b"]) is None
    shapes.append(("C", (975, 0, 1135, 1000)))
    assert crowded(shapes, RULES["M1.b"]) == (shapes[2], shapes[3])


def test_strip_of_even_items_is_refused():
    with pytest.raises(LayoutError):
        diffusion_strip(Cell("strip", 1440, 6300), 155, 900, 1000, ["VSS", "A"], 450)


def test_rect_off_grid_is_refused():
    with pytest.raises(LayoutError, match="grid"):
        Rect("Activ.drawing", 0, 0, 152, 300)


# diffusion breaks

END = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
BROKEN = ["G", "A", Break("H", "F"), "B", "VSS"]


def test_break_span_holds_two_ends_and_activ_space():
    spans = least_spans(BROKEN)
    print(f"spans {spans}")
    assert spans == [END, 2 * END + RULES["Act.b"], END]


def test_break_at_a_strip_end_is_refused():
    with pytest.raises(LayoutError, match="break must stand between two gates"):
        least_spans([Break("A", "B"), "A", "VSS"])
    with pytest.raises(LayoutError, match="break must stand between two gates"):
        least_spans(["VSS", "A", Break("A", "B")])


def test_break_sides():
    items = ["G", "A", Break("H", "F"), "B", "VSS"]
    assert side_nets(items, 0) == ("G", "H")
    assert side_nets(items, 1) == ("F", "VSS")


def test_broken_strip_draws_two_pieces_activ_space_apart():
    cell = Cell("strip", 4800, 6300)
    strip = stepped_strip(cell, 155, 400, [1000, 1000], ["G", "A", Break("H", "F"), "B", "VSS"], 450)
    pieces = sorted(boxes(cell, "Activ.drawing"))
    print(f"pieces {pieces}, terminals {strip.terminals}")
    assert pieces == [(155, 400, 155 + 2 * END + 450, 1400),
                      (155 + 2 * END + 450 + RULES["Act.b"], 400, 155 + 4 * END + RULES["Act.b"] + 900, 1400)]
    assert [terminal[0] for terminal in strip.terminals] == ["G", "H", "F", "VSS"]
    assert len(strip.heights) == 4 and len(boxes(cell, "Cont.drawing")) == 4 * 3


def test_widened_break_leaves_its_ends_at_their_least():
    # line_up widens the break; the pieces keep their end spans and move apart
    cell = Cell("strip", 6000, 6300)
    stepped_strip(cell, 155, 400, [1000, 1000], ["G", "A", Break("H", "F"), "B", "VSS"], 450, [END, 1200, END])
    pieces = sorted(boxes(cell, "Activ.drawing"))
    assert pieces[1][0] - pieces[0][2] == 1200 - 2 * END


def test_break_span_under_the_least_is_refused():
    with pytest.raises(LayoutError, match="under the least"):
        place_strip(155, ["G", "A", Break("H", "F"), "B", "VSS"], 450, [END, 2 * END + RULES["Act.b"] - GRID, END])
    with pytest.raises(LayoutError, match="under the least"):
        stepped_strip(Cell("strip", 4800, 6300), 155, 400, [1000, 1000], ["G", "A", Break("H", "F"), "B", "VSS"],
                      450, [END, 2 * END + RULES["Act.b"] - GRID, END])


def test_line_up_keeps_columns_across_a_break():
    # the break in one strip widens the contacted node of the other
    strips = [["G", "A", Break("H", "F"), "B", "VSS"], ["G", "A", "VDD", "B", "VDD"]]
    (n_x0, n_spans), (p_x0, p_spans) = line_up(strips, 450, 155)
    print(f"n at {n_x0} spans {n_spans}, p at {p_x0} spans {p_spans}")
    assert n_x0 == p_x0 and n_spans == least_spans(strips[0])
    assert p_spans == [END, 2 * END + RULES["Act.b"], END]


def test_devices_match_across_a_break():
    sub = schematic.load("bf33_mutex2_1")
    found = strip_devices("bf33_mutex2_1", sub, cells.PLANS["bf33_mutex2_1"].n, True)
    print(f"n devices {[d.name for d in found]}")
    assert [d.name for d in found] == ["XMNG2", "XMNB2", "XMNF2", "XMNL2", "XMNR2", "XMNR1", "XMNL1", "XMNF1",
                                       "XMNB1", "XMNG1"]


def test_break_with_a_wrong_end_is_refused():
    sub = schematic.load("bf33_mutex2_1")
    items = list(cells.PLANS["bf33_mutex2_1"].n)
    items[4] = Break("h2", "o2")
    with pytest.raises(LayoutError, match="no n device on gate o2 between o2 and VSS"):
        strip_devices("bf33_mutex2_1", sub, items, True)


# several nets on one level

def test_c2r_b_and_r_share_a_level(c2r):
    pins = pin_boxes(c2r)
    print(f"pins {pins}")
    assert (pins["B"][1], pins["B"][3]) == (pins["R"][1], pins["R"][3])
    assert len({(box[1], box[3]) for net, box in pins.items() if net not in SUPPLIES}) == 3
    assert all(ROW.n_activ_high <= box[1] and box[3] <= ROW.p_activ_low
               for net, box in pins.items() if net not in SUPPLIES)


def test_c2r_nets_side_by_side_keep_metal1_space(monkeypatch):
    # R's pin one track left lands within M1.b of B's line on their shared level
    plan = cells.PLANS["bf33_c2r_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_c2r_1", Plan(plan.n, plan.p, {**plan.pins, "R": 5}, plan.levels))
    with pytest.raises(LayoutError, match="Metal1 of B .* and R .* are closer than M1.b"):
        draw("bf33_c2r_1")


def test_c2r_pin_beside_an_output_pad_is_refused(monkeypatch):
    # on track 11, R's pin comes within M1.b of the n pad of Y rising through R's level
    plan = cells.PLANS["bf33_c2r_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_c2r_1", Plan(plan.n, plan.p, {**plan.pins, "R": 11}, plan.levels))
    with pytest.raises(LayoutError, match="Metal1 of .* closer than M1.b"):
        draw("bf33_c2r_1")


def test_c2r_pins_on_one_level_too_many_are_refused(monkeypatch):
    # Y's line across B's on one level
    plan = cells.PLANS["bf33_c2r_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_c2r_1", Plan(plan.n, plan.p, plan.pins,
                                                        ("X", ("B", "R"), ("A", "Y"), "X")))
    with pytest.raises(LayoutError, match="closer than M1.b"):
        draw("bf33_c2r_1")


def test_line_that_holds_only_its_pin_is_refused(monkeypatch):
    # R's line contacts no gate column, so it holds its pin alone
    plan = cells.PLANS["bf33_c2r_1"]
    levels = ("X", ("B", Wire("R", ())), "A", "Y", "X")
    monkeypatch.setitem(cells.PLANS, "bf33_c2r_1", Plan(plan.n, plan.p, plan.pins, levels))
    with pytest.raises(LayoutError, match="level 1 of R joins nothing"):
        draw("bf33_c2r_1")


def test_lines_that_meet_only_through_a_higher_line_are_drawn(monkeypatch):
    # On a row two tracks taller, Y takes three lines. The lowest holds the pin and Y's gate column, the middle
    # one both of Y's pads, and the highest the column again and the p pad, so only the highest meets the others.
    plan = cells.PLANS["bf33_c2r_1"]
    levels = ("X", ("B", "R"), "A", (Wire("Y", (0,)),), (Wire("Y", (), n=(0,), p=(0,)),),
              (Wire("Y", (0,), p=(0,)),), "X")
    monkeypatch.setitem(cells.PLANS, "bf33_c2r_1", Plan(plan.n, plan.p, plan.pins, levels))
    taller = 2 * METAL1_PITCH
    tall = check(ROW.with_values(height=ROW.height + taller, well_edge=ROW.well_edge + taller,
                                 psd_edge=ROW.psd_edge + taller, p_activ_low=ROW.p_activ_low + taller,
                                 p_activ_high=ROW.p_activ_high + taller))
    cell = cells.draw_routed("bf33_c2r_1", tall)
    line = max(RULES["M1.a"], RULES["Cnt.a"])
    y_lines = [box for box in metal1_net(cell, "Y") if box[3] - box[1] == line and box[2] - box[0] > line]
    print(f"Y lines {y_lines}")
    assert len(y_lines) == 3


def test_mutex_terminal_named_by_no_wire_is_refused(monkeypatch):
    # the lowest o1 line names its n terminal; without it that terminal has nowhere to go
    plan = cells.PLANS["bf33_mutex2_1"]
    levels = list(plan.levels)
    levels[0] = ("h2", Wire("o2", (0, 1), n=(0,)), Wire("o1", (1,), p=(1,)), "h1")
    monkeypatch.setitem(cells.PLANS, "bf33_mutex2_1", Plan(plan.n, plan.p, plan.pins, tuple(levels)))
    with pytest.raises(LayoutError, match="n terminal 0 of o1 reaches no level"):
        draw("bf33_mutex2_1")


def test_mutex_lines_joined_by_no_column_are_refused(monkeypatch):
    # o2's highest line contacts only its second column, which no other o2 line reaches
    plan = cells.PLANS["bf33_mutex2_1"]
    levels = list(plan.levels)
    levels[0] = ("h2", Wire("o2", (0,), n=(0,)), Wire("o1", (1,), n=(0,)), "h1")
    monkeypatch.setitem(cells.PLANS, "bf33_mutex2_1", Plan(plan.n, plan.p, plan.pins, tuple(levels)))
    with pytest.raises(LayoutError, match="the levels of o2 are joined by no gate column"):
        draw("bf33_mutex2_1")


def test_mutex_cross_coupled_nets_meet_only_their_own_columns(mutex):
    # each poly contact lies under Metal1 of the net of its column
    activ = boxes(mutex, "Activ.drawing")
    poly_contacts = [c for c in boxes(mutex, "Cont.drawing") if not any(overlap(c, a) for a in activ)]
    assert len(poly_contacts) == 16
    columns = [poly for poly in boxes(mutex, "GatPoly.drawing") if poly[2] - poly[0] == 450]
    assert len(columns) == 10
    for contact in poly_contacts:
        assert sum(1 for poly in columns if inside(contact, poly)) == 1, contact


def test_mutex_strips_hold_five_pieces_each(mutex):
    activ = boxes(mutex, "Activ.drawing")
    n_pieces = sorted(box for box in activ if box[1] < ROW.well_edge)
    p_pieces = sorted(box for box in activ if box[1] > ROW.well_edge)
    print(f"n {n_pieces}, p {p_pieces}")
    assert len(n_pieces) == len(p_pieces) == 5
    for pieces in (n_pieces, p_pieces):
        assert all(b[0] - a[2] >= RULES["Act.b"] for a, b in zip(pieces, pieces[1:]))


# tap pSD at the VDD rail

def test_tap_psd_closes_across_the_top_edge():
    # two taps of flipped neighbouring rows, offset sideways, then meet pSD to pSD along the rail
    tap = draw("bf33_tap_1")
    top = [box for box in boxes(tap, "pSD.drawing") if box[3] == ROW.height]
    assert any(box[0] == 0 and box[2] == tap.width and box[3] - box[1] >= RULES["pSD.a"] for box in top)


def test_tap_psd_keeps_clear_of_the_nwell_tie():
    tap = draw("bf33_tap_1")
    ntap = [box for box in boxes(tap, "Activ.drawing") if box[1] > ROW.well_edge]
    assert len(ntap) == 1
    for box in boxes(tap, "pSD.drawing"):
        assert not overlap(box, ntap[0]) and gap(box, ntap[0]) >= RULES["pSD.d1"]


# fingers joined by a poly bar

def test_buf_4_fingers_share_one_poly_bar():
    buffer = draw("bf33_buf_4")
    plan = cells.plan_of("bf33_buf_4", schematic.fingers(schematic.load("bf33_buf_4")))
    assert plan.n[1::2] == ("A", "X", "X", "X", "X")
    bars = [box for box in boxes(buffer, "GatPoly.drawing") if box[2] - box[0] > 3 * 450]
    assert len(bars) == 1
    # one poly contact for A and one for the four X fingers
    poly = boxes(buffer, "GatPoly.drawing")
    contacts = [box for box in boxes(buffer, "Cont.drawing") if any(inside(box, other) for other in poly)]
    assert len(contacts) == 2


def test_bar_across_another_gate_is_refused(monkeypatch):
    # X's bar would cross the A column if it also joined the first stage
    monkeypatch.setitem(cells.PLANS, "bf33_buf_4", Plan(None, None, {"A": 1, "Y": 5},
                                                        ((Wire("A", bar=True),), (Wire("X", (0,), bar=True),), "Y")))
    with pytest.raises(LayoutError, match="bar of A on level 0 joins fewer than two columns"):
        draw("bf33_buf_4")


def test_bar_that_crosses_a_gate_of_another_net_is_refused(monkeypatch):
    # in the C-element the bar of A would pass over B's columns
    plan = cells.PLANS["bf33_c2_1"]
    levels = ("X", "B", (Wire("A", bar=True),), "Y", "X")
    monkeypatch.setitem(cells.PLANS, "bf33_c2_1", Plan(plan.n, plan.p, plan.pins, levels))
    with pytest.raises(LayoutError, match="bar of A crosses the gate of"):
        draw("bf33_c2_1")


def test_plan_with_one_strip_is_refused(monkeypatch):
    plan = cells.PLANS["bf33_fnand2_1"]
    monkeypatch.setitem(cells.PLANS, "bf33_fnand2_1", Plan(plan.n, None, plan.pins))
    with pytest.raises(LayoutError, match="both strips or neither"):
        draw("bf33_fnand2_1")
    monkeypatch.setitem(cells.PLANS, "bf33_fnand2_1", Plan(None, plan.p, plan.pins))
    with pytest.raises(LayoutError, match="both strips or neither"):
        draw("bf33_fnand2_1")


@pytest.mark.parametrize("name", ["bf33_fnor2_1", "bf33_faoi21_1"])
def test_new_fgate_footer_next_to_output(name):
    plan = cells.plan_of(name, schematic.load(name))
    index = plan.n.index("C")
    assert "Y" in (plan.n[index - 1], plan.n[index + 1])


# gates of several lengths in one strip

def test_strip_takes_a_length_for_each_gate():
    terminals, gates, right = place_strip(155, ["VSS", "A", "X", "B", "Y"], [3000, 450])
    print(f"gates {gates}, right edge {right}")
    assert gates == [("A", 495, 3495), ("B", 3875, 4325)]
    assert right == 4325 + END


def test_one_length_and_a_list_of_it_place_alike():
    items = ["VSS", "A", None, "B", Break("Y", "Z"), "C", "VDD"]
    assert place_strip(155, items, 450) == place_strip(155, items, [450, 450, 450])


def test_lengths_follow_the_pieces_of_a_broken_strip():
    cell = Cell("strip", 9600, 6300)
    strip = stepped_strip(cell, 155, 400, [300, 1000], ["G", "A", Break("H", "F"), "B", "VSS"], [3000, 450])
    pieces = sorted(boxes(cell, "Activ.drawing"))
    print(f"pieces {pieces}, gates {strip.gates}")
    assert [gate[2] - gate[1] for gate in strip.gates] == [3000, 450]
    assert pieces[0] == (155, 400, 155 + 2 * END + 3000, 700)
    assert pieces[1][0] - pieces[0][2] == RULES["Act.b"]


@pytest.mark.parametrize("lengths, message", [
    ([450], "1 gate lengths for 2 gates"),
    ([450, 450, 450], "3 gate lengths for 2 gates"),
    ([450, 0], "not a positive whole number"),
    ([450, -GRID], "not a positive whole number"),
    ([450, 450 + 1], "off the 5 nm grid"),
    ([450, GRID - 1], "off the 5 nm grid"),
    ([450, 450.0], "not a positive whole number"),
    ([450, True], "not a positive whole number"),
    ([450, "450"], "not a positive whole number"),
    ("450", "neither a length nor a list"),
    (None, "neither a length nor a list"),
    (450.0, "neither a length nor a list"),
], ids=["one_short", "one_over", "zero", "negative", "off_grid", "under_a_grid_step", "float_in_list", "bool_in_list",
        "text_in_list", "text", "missing", "float"])
def test_gate_lengths_that_cannot_be_placed_are_refused(lengths, message):
    with pytest.raises(LayoutError, match=message):
        place_strip(155, ["VSS", "A", "X", "B", "Y"], lengths)
    with pytest.raises(LayoutError, match=message):
        stepped_strip(Cell("strip", 9600, 6300), 155, 400, [300, 300], ["VSS", "A", "X", "B", "Y"], lengths)


def test_gate_of_one_grid_step_is_placed():
    _, gates, _ = place_strip(155, ["VSS", "A", "X", "B", "Y"], [450, GRID])
    assert gates[1][2] - gates[1][1] == GRID


# uncontacted strip ends

def test_uncontacted_end_keeps_the_drain_extension():
    assert least_spans([None, "A", "Y"]) == [RULES["Act.c"], END]
    assert least_spans(["VSS", "A", None]) == [END, RULES["Act.c"]]


def test_uncontacted_end_draws_no_contact():
    cell = Cell("strip", 4800, 6300)
    strip = stepped_strip(cell, 155, 400, [300], [None, "A", None], 3000)
    print(f"activ {boxes(cell, 'Activ.drawing')}")
    assert boxes(cell, "Activ.drawing") == [(155, 400, 155 + 2 * RULES["Act.c"] + 3000, 700)]
    assert not boxes(cell, "Cont.drawing")
    assert strip.gates == [("A", 155 + RULES["Act.c"], 155 + RULES["Act.c"] + 3000)]


def test_uncontacted_end_under_the_drain_extension_is_refused():
    with pytest.raises(LayoutError, match="under the least"):
        place_strip(155, [None, "A", "Y"], 450, [RULES["Act.c"] - GRID, END])


# bf33_dly_1

DLY_TEXT = (Path(__file__).resolve().parent.parent / "cells" / "bf33_dly_1.spice").read_text()


@pytest.fixture(scope="module")
def dly():
    return draw("bf33_dly_1")


def dly_schematic(monkeypatch, *edits):
    """Load bf33_dly_1 from its schematic with each (old, new) text replaced once."""
    text = DLY_TEXT
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    monkeypatch.setattr(schematic, "load", lambda name, folder="cells": schematic.parse(text)[name])


def fold_gate(cell):
    """The GatPoly rectangle as long as the chain's devices, and the Activ rows it crosses, bottom up."""
    (gate,) = [box for box in boxes(cell, "GatPoly.drawing") if box[2] - box[0] == dly_chain()[0].l]
    rows = sorted((box for box in boxes(cell, "Activ.drawing") if overlap(box, gate)), key=lambda box: box[1])
    return gate, rows


def dly_chain():
    return cells.long_chain("bf33_dly_1", schematic.load("bf33_dly_1"))[0]


def test_dly_is_fourteen_sites(dly):
    print(f"bf33_dly_1: {dly.width} x {dly.height} nm, {dly.width // ROW.site_width} sites")
    assert (dly.width, dly.height) == (14 * ROW.site_width, ROW.height)


def test_dly_fold_is_one_gate_over_three_rows(dly):
    gate, rows = fold_gate(dly)
    print(f"gate {gate}, rows {rows}")
    assert len(rows) == cells.FOLDS
    assert all(box[3] - box[1] == dly_chain()[0].w and box[0] < gate[0] and box[2] > gate[2] for box in rows)
    assert all(upper[1] - lower[3] >= max(RULES["Act.b"], RULES["Gat.b1"]) for lower, upper in zip(rows, rows[1:]))
    assert ROW.n_activ_low <= rows[0][1] and rows[-1][3] <= ROW.n_activ_high


def test_dly_fold_is_contacted_only_at_its_free_ends(dly):
    # the slow node left of the gate on the top row, VSS right of it on the bottom row
    gate, (bottom, middle, top) = fold_gate(dly)
    contacts = boxes(dly, "Cont.drawing")
    on_top = [c for c in contacts if inside(c, top)]
    on_bottom = [c for c in contacts if inside(c, bottom)]
    assert len(on_top) == 1 and on_top[0][2] <= gate[0]
    assert not [c for c in contacts if inside(c, middle)]
    assert on_bottom and all(c[0] >= gate[2] for c in on_bottom)


def test_dly_devices_by_their_nets():
    found = cells.delay_devices("bf33_dly_1", schematic.load("bf33_dly_1"))
    print(found)
    assert [d.name for d in found.chain] == ["XMNX1", "XMNX2", "XMNX3"]
    assert (found.slow, found.input, found.inverse, found.output) == ("X", "A", "B", "Y")
    assert [d.name for d in (found.capacitor, found.recharge, found.inverse_n, found.inverse_p, found.pull_down,
                             found.pull_up)] == ["XMC", "XMPX", "XMNB", "XMPB", "XMNY", "XMPY"]


FOLD_ROW = "XMNX2 n1 A n2 VSS sg13_hv_nmos w=0.3u l=3.0u"


@pytest.mark.parametrize("edits, message", [
    ([("XMNX1 X A n1 VSS sg13_hv_nmos w=0.3u l=3.0u", "XMNX1 X A n1 VSS sg13_hv_nmos w=0.3u l=0.45u"),
      (FOLD_ROW, "XMNX2 n1 A n2 VSS sg13_hv_nmos w=0.3u l=0.45u"),
      ("XMNX3 n2 A VSS VSS sg13_hv_nmos w=0.3u l=3.0u", "XMNX3 n2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u")],
     "no NMOS longer than Gat.a3"),
    ([(FOLD_ROW, "XMNX2 n1 B n2 VSS sg13_hv_nmos w=0.3u l=3.0u")], r"gates \['A', 'B'\], and one GatPoly holds one"),
    ([(FOLD_ROW, "XMNX2 n1 A n2 VSS sg13_hv_nmos w=0.35u l=3.0u")], "the rows of the fold take one"),
    ([(FOLD_ROW, "XMNX2 n1 A n2 VSS sg13_hv_nmos w=0.3u l=2.5u")], "the rows of the fold take one"),
    ([(FOLD_ROW, "XMNX2 n1 A VSS VSS sg13_hv_nmos w=0.3u l=3.0u"),
      ("XMNX3 n2 A VSS VSS sg13_hv_nmos w=0.3u l=3.0u ng=1 m=1\n", "")], "2 long devices, and the fold takes 3"),
    ([("XMNX3 n2 A VSS VSS sg13_hv_nmos w=0.3u l=3.0u", "XMNX3 n2 A n3 VSS sg13_hv_nmos w=0.3u l=3.0u\n"
       "XMNX4 n3 A VSS VSS sg13_hv_nmos w=0.3u l=3.0u")], "4 long devices, and the fold takes 3"),
    ([(FOLD_ROW, "XMNX2 n3 A n2 VSS sg13_hv_nmos w=0.3u l=3.0u")], "do not form one chain from VSS"),
    ([("XMNX3 n2 A VSS VSS", "XMNX3 n2 A n3 VSS")], "do not form one chain from VSS"),
    ([("XMNX1 X A n1 VSS", "XMNX1 X A n2 VSS")], "do not form one chain from VSS"),
    ([("XMNX1 X A n1 VSS", "XMNX1 VDD A n1 VSS")], "ends on VDD, not on a node of its own"),
    ([("XMNX1 X A n1 VSS", "XMNX1 A A n1 VSS")], "ends on A, not on a node of its own"),
    ([("XMNB B A VSS VSS", "XMNB B A n1 VSS")], r"inner node n1 of the chain reaches \['XMNB'\]"),
    ([(".subckt bf33_dly_1 A Y VDD VSS", ".subckt bf33_dly_1 A Y n2 VDD VSS")],
     "inner node n2 of the chain reaches a port"),
], ids=["no_long_device", "two_gate_nets", "widths_differ", "lengths_differ", "two_segments", "four_segments",
        "broken_chain", "no_end_on_vss", "branched_chain", "ends_on_a_rail", "ends_on_its_gate", "inner_node_used",
        "inner_node_a_port"])
def test_dly_long_devices_that_do_not_fold_are_refused(monkeypatch, edits, message):
    dly_schematic(monkeypatch, *edits)
    with pytest.raises(LayoutError, match=message):
        draw("bf33_dly_1")


@pytest.mark.parametrize("edits, message", [
    ([("XMC VSS X VSS VSS sg13_hv_nmos w=0.8u l=1.0u ng=1 m=1\n", "")], "needs one NMOS capacitor on X, found 0"),
    ([("XMPX X A VDD VDD", "XMPX X A Y VDD")], "needs one PMOS from VDD to X on A, found 0"),
    ([("XMNY Y B VSS VSS", "XMNY Y A VSS VSS")], "needs one output NMOS on B, found 0"),
    ([("XMNY Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1",
       "XMNY Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1\nXMNZ Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u")],
     "devices XMNZ have no place in the delay cell"),
    ([(".subckt bf33_dly_1 A Y VDD VSS", ".subckt bf33_dly_1 A Y B VDD VSS")], "ports"),
    ([("XMC VSS X VSS VSS sg13_hv_nmos w=0.8u l=1.0u ng=1 m=1", "XMC VSS X VSS VSS sg13_hv_nmos w=0.8u l=1.0u ng=2")],
     "needs one NMOS capacitor on X, found 2"),
], ids=["no_capacitor", "recharge_off_vdd", "pull_down_on_the_input", "extra_device", "inverse_a_port",
        "capacitor_in_fingers"])
def test_dly_devices_out_of_place_are_refused(monkeypatch, edits, message):
    dly_schematic(monkeypatch, *edits)
    with pytest.raises(LayoutError, match=message):
        draw("bf33_dly_1")


# Each size is one grid step inside or past the first rule it meets. The rows of the fold fill the band
# down to the poly bar below them, which keeps half of Gat.b from the cell's lower edge. The capacitor
# hangs from the top of the band and its poly keeps Gat.d above the bottom row, and the output NMOS
# keeps Gat.b between its poly and that of the inverse NMOS below it.
@pytest.mark.parametrize("old, inside, past, message", [
    ("w=0.3u l=3.0u", "w=0.31u l=3.0u", "w=0.315u l=3.0u", "poly bar at 85 comes within Gat.b"),
    ("XMC VSS X VSS VSS sg13_hv_nmos w=0.8u", "XMC VSS X VSS VSS sg13_hv_nmos w=0.85u",
     "XMC VSS X VSS VSS sg13_hv_nmos w=0.855u", "XMC 855 wide comes too near the bottom row"),
    ("XMNY Y B VSS VSS sg13_hv_nmos w=0.5u", "XMNY Y B VSS VSS sg13_hv_nmos w=0.56u",
     "XMNY Y B VSS VSS sg13_hv_nmos w=0.565u", "the gates of XMNY and XMNB come within Gat.b"),
    ("XMPY Y X VDD VDD sg13_hv_pmos w=2.0u l=0.45u", "XMPY Y X VDD VDD sg13_hv_pmos w=2.0u l=1.0u",
     "XMPY Y X VDD VDD sg13_hv_pmos w=2.0u l=1.005u", "XMPY is longer than XMC"),
], ids=["fold_rows", "capacitor", "output_nmos", "output_pmos"])
def test_dly_size_limits(monkeypatch, old, inside, past, message):
    dly_schematic(monkeypatch, *[(line, line.replace(old, inside)) for line in DLY_TEXT.splitlines() if old in line])
    cell = draw("bf33_dly_1")
    print(f"{inside}: {cell.width // ROW.site_width} sites")
    dly_schematic(monkeypatch, *[(line, line.replace(old, past)) for line in DLY_TEXT.splitlines() if old in line])
    with pytest.raises(LayoutError, match=message):
        draw("bf33_dly_1")


def test_dly_rows_over_the_band_are_refused(monkeypatch):
    dly_schematic(monkeypatch, *[(line, line.replace("w=0.3u l=3.0u", "w=0.34u l=3.0u"))
                                 for line in DLY_TEXT.splitlines() if "w=0.3u l=3.0u" in line])
    with pytest.raises(LayoutError, match=f"3 rows of 340 need 1520, over the template's {ROW.max_wn}"):
        draw("bf33_dly_1")
