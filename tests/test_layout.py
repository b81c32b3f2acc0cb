"""Cell geometry and primitives."""

import pytest

from bide.cells import draw
from bide.layout import Cell, LayoutError, Rect, contact_count, diffusion_strip, via1
from bide.tech import RULES
from bide.template import ROW
from geometry import gap, groups, holds, inside, overlap

SUPPLIES = {"VDD", "VSS"}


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


@pytest.fixture(scope="module", params=["bf33_inv_1", "bf33_tap_1"])
def cell(request):
    return draw(request.param)


@pytest.fixture(scope="module")
def inverter():
    return draw("bf33_inv_1")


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


def test_activ_contact_to_gate(inverter):
    activ = boxes(inverter, "Activ.drawing")
    contacts = [c for c in boxes(inverter, "Cont.drawing") if any(inside(c, a) for a in activ)]
    assert contacts
    for contact in contacts:
        for poly in boxes(inverter, "GatPoly.drawing"):
            assert gap(contact, poly) >= RULES["Cnt.f"], (contact, poly)


def test_gate_end_cap(inverter):
    gates = 0
    for poly in boxes(inverter, "GatPoly.drawing"):
        crossed = [a for a in boxes(inverter, "Activ.drawing") if overlap(poly, a)]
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


def test_signal_pins_are_labelled(inverter):
    assert set(pin_boxes(inverter)) - SUPPLIES == {"A", "Y"}


@pytest.mark.parametrize("net", ["A", "Y"])
def test_signal_pin_has_room_for_via1(inverter, net):
    pin = pin_boxes(inverter)[net]
    half_across = RULES["V1.a"] // 2 + RULES["V1.c"]
    half_along = RULES["V1.a"] // 2 + RULES["V1.c1"]
    landings = [x for x in ROW.tracks(inverter.width)
                if inside((x - half_across, pin[1], x + half_across, pin[1] + 2 * half_along), pin)]
    print(f"pin {net}: Via1 landings at x = {landings}")
    assert landings, f"no Metal2 track can land a Via1 on pin {net}"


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


def test_activ_side_margin(inverter):
    for box in boxes(inverter, "Activ.drawing"):
        assert box[0] >= ROW.side_margin and inverter.width - box[2] >= ROW.side_margin, box


def test_thick_oxide_covers_cell(cell):
    outline = (0, 0, cell.width, cell.height)
    assert boxes(cell, "prBoundary.boundary") == [outline]
    assert any(inside(outline, box) for box in boxes(cell, "ThickGateOx.drawing"))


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


def test_strip_of_even_items_is_refused():
    with pytest.raises(LayoutError):
        diffusion_strip(Cell("strip", 1440, 6300), 155, 900, 1000, ["VSS", "A"], 450)


def test_rect_off_grid_is_refused():
    with pytest.raises(LayoutError, match="grid"):
        Rect("Activ.drawing", 0, 0, 152, 300)
