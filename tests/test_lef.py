"""LEF abstracts from the GDS."""

import re
from pathlib import Path

import gdstk
import pytest

from bide import build, lef, logic, schematic
from bide.lef import LefError
from bide.tech import LAYERS
from geometry import groups, holds

CELLS = ["bf33_inv_1", "bf33_fnand2_1", "bf33_tap_1", "bf33_fill_1", "bf33_fill_2"]
CASES = Path(__file__).parent / "cases"


def nm(value):
    return round(float(value) * 1000)


def read_lef(text):
    """SIZE, pins (net to USE and layer rects) and OBS rects of one macro."""
    size, pins, obstructions = None, {}, []
    block, layer = None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            block = pins.setdefault(words[1], {"use": None, "rects": []})
        elif words[0] == "OBS":
            block = {"rects": obstructions}
        elif words[0] == "USE" and block is not None:
            block["use"] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            block["rects"].append((layer, tuple(nm(w) for w in words[1:5])))
        elif words[0] == "END" and (len(words) == 1 or words[1] in pins):
            block = None
    return size, pins, obstructions


def gds_boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((nm(x0), nm(y0), nm(x1), nm(y1)))
    return sorted(found)


def labelled_metal1(cell):
    """Metal1 shapes grouped by the net of the label they touch."""
    nets = groups(gds_boxes(cell, "Metal1.drawing"))
    found = {}
    for label in cell.labels:
        if (label.layer, label.texttype) == LAYERS["Metal1.text"]:
            x, y = nm(label.origin[0]), nm(label.origin[1])
            found[label.text] = next(net for net in nets if any(holds(box, x, y) for box in net))
    return found


@pytest.fixture(scope="module")
def gds_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    assert build.main(["--out", str(folder), *CELLS]) == 0
    return folder


@pytest.fixture(scope="module", params=CELLS)
def macro(request, gds_folder):
    name = request.param
    path = gds_folder / f"{name}.gds"
    text = lef.write(path, f"cells/{name}.v", f"cells/{name}.spice")
    cell = gdstk.read_gds(str(path)).top_level()[0]
    return name, cell, read_lef(text)


@pytest.mark.parametrize("name, lef_class", [
    ("bf33_inv_1", "CORE"),
    ("bf33_fnand2_1", "CORE"),
    ("bf33_tap_1", "CORE WELLTAP"),
    ("bf33_fill_1", "CORE SPACER"),
    ("bf33_fill_2", "CORE SPACER"),
])
def test_class_follows_the_kind(gds_folder, name, lef_class):
    text = lef.write(gds_folder / f"{name}.gds", f"cells/{name}.v", f"cells/{name}.spice")
    found = re.findall(r"^  CLASS (.*) ;$", text, re.M)
    print(f"{name}: {found}")
    assert found == [lef_class]


def test_every_kind_has_a_class():
    assert set(lef.CLASSES) == set(logic.KINDS)


def test_cell_without_logic_has_no_class():
    with pytest.raises(LefError, match="bf33_nocell_1: no logic description"):
        lef.macro_class("bf33_nocell_1")


def test_kind_without_a_class_is_refused(monkeypatch):
    monkeypatch.setattr(lef, "CLASSES", {"logic": "CORE", "tap": "CORE WELLTAP"})
    with pytest.raises(LefError, match="bf33_fill_1: no LEF class for a fill cell"):
        lef.macro_class("bf33_fill_1")


@pytest.mark.parametrize("name", ["bf33_fill_1", "bf33_fill_2"])
def test_fill_has_rails_alone(gds_folder, name):
    size, pins, obstructions = read_lef(lef.write(gds_folder / f"{name}.gds", f"cells/{name}.v",
                                                  f"cells/{name}.spice"))
    width = size[0]
    assert pins == {"VDD": {"use": "POWER", "rects": [("Metal1", (0, 6080, width, 6520))]},
                    "VSS": {"use": "GROUND", "rects": [("Metal1", (0, -220, width, 220))]}}
    assert obstructions == []


def test_size_is_boundary(macro):
    name, cell, (size, pins, obstructions) = macro
    (boundary,) = gds_boxes(cell, "prBoundary.boundary")
    assert boundary[:2] == (0, 0)
    assert size == boundary[2:]


def test_every_port_is_a_pin(macro):
    name, cell, (size, pins, obstructions) = macro
    assert sorted(pins) == sorted(schematic.load(name).ports)


def test_pin_rects_are_labelled_metal1(macro):
    name, cell, (size, pins, obstructions) = macro
    expected = labelled_metal1(cell)
    assert sorted(expected) == sorted(pins)
    for net, pin in pins.items():
        assert sorted(box for layer, box in pin["rects"] if layer == "Metal1") == expected[net], net


def test_supply_use(macro):
    name, cell, (size, pins, obstructions) = macro
    assert pins["VDD"]["use"] == "POWER"
    assert pins["VSS"]["use"] == "GROUND"


def test_no_metal1_left_out(macro):
    name, cell, (size, pins, obstructions) = macro
    written = [box for pin in pins.values() for layer, box in pin["rects"] if layer == "Metal1"]
    written += [box for layer, box in obstructions if layer == "Metal1"]
    assert sorted(written) == gds_boxes(cell, "Metal1.drawing")


def antenna(text, pin, kind):
    block = text.split(f"PIN {pin}\n", 1)[1].split(f"END {pin}", 1)[0]
    found = re.findall(rf"ANTENNA{kind}AREA ([0-9.]+) LAYER Metal1", block)
    return float(found[0]) if found else None


def test_inverter_antenna_areas_by_hand(gds_folder):
    # gate: W x L of both devices; drain: W x (Cnt.c + Cnt.a + Cnt.f) = W x 0.34 um
    text = lef.write(gds_folder / "bf33_inv_1.gds", "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")
    print(f"A gate {antenna(text, 'A', 'GATE')}, Y drain {antenna(text, 'Y', 'DIFF')}")
    assert antenna(text, "A", "GATE") == pytest.approx((1.0 + 2.0) * 0.45, abs=1e-4)
    assert antenna(text, "Y", "DIFF") == pytest.approx((1.0 + 2.0) * 0.34, abs=1e-4)
    assert antenna(text, "A", "DIFF") is None
    assert antenna(text, "Y", "GATE") is None


def test_fnand2_antenna_areas_by_hand(gds_folder):
    # gate: W x L of the devices on each input; Y: the n end (Cnt.c + Cnt.a + Cnt.f = 0.34 um)
    # and the shared p middle (2 Cnt.f + Cnt.a = 0.38 um)
    text = lef.write(gds_folder / "bf33_fnand2_1.gds", "cells/bf33_fnand2_1.v", "cells/bf33_fnand2_1.spice")
    found = {pin: antenna(text, pin, "GATE") for pin in "ABC"}
    print(f"gates {found}, Y drain {antenna(text, 'Y', 'DIFF')}")
    assert found == pytest.approx({"A": 4.0 * 0.45, "B": 4.0 * 0.45, "C": 1.5 * 0.45}, abs=1e-4)
    assert antenna(text, "Y", "DIFF") == pytest.approx(1.5 * 0.34 + 2.5 * 0.38, abs=1e-4)


# refused inputs

def test_missing_gds_is_refused(tmp_path):
    path = tmp_path / "bf33_inv_1.gds"
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")


def test_garbled_gds_is_refused():
    path = CASES / "garbled.gds"
    with pytest.raises(LefError, match=re.escape(str(path))):
        lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")


@pytest.mark.parametrize("names", [[], ["bf33_inv_1", "bf33_tap_1"]], ids=["none", "two"])
def test_gds_without_one_top_cell_is_refused(tmp_path, names):
    library = gdstk.Library("bf33", unit=1e-6, precision=1e-9)
    for name in names:
        library.new_cell(name)
    path = tmp_path / "bf33_inv_1.gds"
    library.write_gds(str(path))
    with pytest.raises(LefError, match=re.escape(f"{path}: expected one top cell, found {len(names)}")):
        lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")


def test_label_off_metal_is_refused(tmp_path):
    # draw a rail and put the A label in the empty middle of the cell
    library = gdstk.Library("bf33", unit=1e-6, precision=1e-9)
    cell = library.new_cell("bf33_inv_1")
    boundary, metal, text = (LAYERS[name] for name in ("prBoundary.boundary", "Metal1.drawing", "Metal1.text"))
    cell.add(gdstk.rectangle((0, 0), (1.44, 6.3), layer=boundary[0], datatype=boundary[1]))
    cell.add(gdstk.rectangle((0, -0.22), (1.44, 0.22), layer=metal[0], datatype=metal[1]))
    cell.add(gdstk.Label("A", (0.72, 3.0), layer=text[0], texttype=text[1]))
    path = tmp_path / "bf33_inv_1.gds"
    library.write_gds(str(path))

    with pytest.raises(LefError, match=re.escape(str(path)) + ".*label A"):
        lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")


def shifted_inverter(path, dx, dy, unlabelled=()):
    """An inverter outline with labelled rails and pins, moved by (dx, dy), and unlabelled
    (layer, rect) shapes."""
    library = gdstk.Library("bf33", unit=1e-6, precision=1e-9)
    cell = library.new_cell("bf33_inv_1")
    boundary, metal, text = (LAYERS[name] for name in ("prBoundary.boundary", "Metal1.drawing", "Metal1.text"))
    cell.add(gdstk.rectangle((dx, dy), (dx + 1.44, dy + 6.3), layer=boundary[0], datatype=boundary[1]))
    for net, (x0, y0, x1, y1) in {
        "VSS": (0, -0.22, 1.44, 0.22),
        "VDD": (0, 6.08, 1.44, 6.52),
        "A": (0.14, 2.0, 0.62, 3.0),
        "Y": (0.82, 2.0, 1.30, 3.0),
    }.items():
        cell.add(gdstk.rectangle((dx + x0, dy + y0), (dx + x1, dy + y1), layer=metal[0], datatype=metal[1]))
        cell.add(gdstk.Label(net, (dx + (x0 + x1) / 2, dy + (y0 + y1) / 2), layer=text[0], texttype=text[1]))
    for layer, (x0, y0, x1, y1) in unlabelled:
        number, datatype = LAYERS[layer]
        cell.add(gdstk.rectangle((dx + x0, dy + y0), (dx + x1, dy + y1), layer=number, datatype=datatype))
    library.write_gds(str(path))


@pytest.mark.parametrize("dx, dy", [(0.48, 0), (0, 0.48)], ids=["x", "y"])
def test_boundary_off_origin_is_refused(tmp_path, dx, dy):
    # move one axis at a time, so that each half of the origin check is tried alone
    path = tmp_path / "bf33_inv_1.gds"
    shifted_inverter(path, dx, dy)
    with pytest.raises(LefError, match=re.escape(str(path)) + ": the boundary does not start at the origin"):
        lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")


def test_shifted_inverter_at_origin_is_written(tmp_path):
    # the same drawing at (0, 0) passes, so the offset is what the cases above refuse
    path = tmp_path / "bf33_inv_1.gds"
    shifted_inverter(path, 0, 0)
    size, pins, obstructions = read_lef(lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice"))
    assert size == (1440, 6300)
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]


def test_obstructions_sit_under_their_own_metal(tmp_path):
    # two unlabelled shapes on each metal, none touching a pin
    shapes = [
        ("Metal1.drawing", (0.14, 3.5, 0.62, 4.0)),
        ("Metal1.drawing", (0.82, 4.5, 1.30, 5.0)),
        ("Metal2.drawing", (0.14, 1.0, 1.30, 1.4)),
        ("Metal2.drawing", (0.30, 4.8, 1.10, 5.2)),
    ]
    path = tmp_path / "bf33_inv_1.gds"
    shifted_inverter(path, 0, 0, shapes)
    text = lef.write(path, "cells/bf33_inv_1.v", "cells/bf33_inv_1.spice")
    print(text.split("  OBS\n", 1)[1].split("\n  END\n", 1)[0])

    # every rectangle under the LAYER of its own metal, and none under the other
    size, pins, obstructions = read_lef(text)
    expected = [(layer.split(".")[0], tuple(nm(v) for v in rect)) for layer, rect in shapes]
    assert sorted(obstructions) == sorted(expected)
    assert sorted(pins) == ["A", "VDD", "VSS", "Y"]
