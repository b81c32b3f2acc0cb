"""Layout pictures drawn from the cells' GDS."""

import re
import shutil
from pathlib import Path
from xml.etree import ElementTree

import gdstk
import pytest

from bide import picture
from bide.picture import PictureError
from bide.tech import LAYERS

CASES = Path("tests/cases")
INVERTER = "build/gds/bf33_inv_1.gds"
SVG = "{http://www.w3.org/2000/svg}"


def write_gds(path, name, shapes, others=()):
    """A GDS file of one cell holding (layer name, x0, y0, x1, y1) rectangles, and of any other cells by name."""
    library = gdstk.Library("bf33", unit=1e-6, precision=1e-9)
    for cell_name, cell_shapes in [(name, shapes), *others]:
        cell = library.new_cell(cell_name)
        for layer, *box in cell_shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle(box[:2], box[2:], layer=number, datatype=datatype))
    library.write_gds(path)
    return path


def test_inverter_picture():
    text = picture.svg(INVERTER, "bf33_inv_1", "make datasheet (python -m bide.datasheet)")
    root = ElementTree.fromstring(text)
    print(text[:400])
    assert "written by make datasheet (python -m bide.datasheet) from build/gds/bf33_inv_1.gds" in text

    # rails from -0.22 to 6.52 um and a width of 1.44 um, with 0.2 um around them, at 40 pixels per um
    assert root.tag == f"{SVG}svg"
    assert root.get("viewBox") == "-200 -6720 1840 7140"
    assert (root.get("width"), root.get("height")) == ("73.6", "285.6")

    # one path a drawn layer, bottom up, in the kit's colours
    paths = root.findall(f"{SVG}path")
    layers = [p.find(f"{SVG}title").text for p in paths]
    assert layers == ["ThickGateOx.drawing", "NWell.drawing", "pSD.drawing", "Activ.drawing",
                      "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"]
    colours = {p.find(f"{SVG}title").text: p.get("fill") for p in paths}
    assert colours["GatPoly.drawing"] == "#bf4026" and colours["Metal1.drawing"] == "#39bfff"

    # 19 contacts and 7 pieces of Metal1 drawing, the pins on Metal1.pin left out
    shapes = {p.find(f"{SVG}title").text: p.get("d").count("M") for p in paths}
    assert shapes["Cont.drawing"] == 19 and shapes["Metal1.drawing"] == 7
    assert "<text" not in text


def test_picture_is_deterministic():
    command = "make datasheet (python -m bide.datasheet)"
    assert picture.svg(INVERTER, "bf33_inv_1", command) == picture.svg(INVERTER, "bf33_inv_1", command)


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_frame_takes_the_outermost_shapes_in_either_order(tmp_path, order):
    shapes = [("Metal1.drawing", 0, 0, 1, 1), ("Activ.drawing", 2, 3, 4, 5)]
    if order == "large first":
        shapes.reverse()
    path = write_gds(tmp_path / "bf33_x.gds", "bf33_x", shapes)
    root = ElementTree.fromstring(picture.svg(path, "bf33_x", "test"))
    print(root.get("viewBox"))
    assert root.get("viewBox") == "-200 -5200 4400 5400"


def test_layers_outside_the_drawing_are_left_out(tmp_path):
    path = write_gds(tmp_path / "bf33_x.gds", "bf33_x", [
        ("Metal1.drawing", 0, 0, 1, 1), ("Metal1.pin", 0, 0, 1, 1), ("prBoundary.boundary", -5, -5, 5, 5)])
    text = picture.svg(path, "bf33_x", "test")
    assert re.findall(r"<title>([^<]*)</title>", text) == ["bf33_x", "Metal1.drawing"]
    assert 'viewBox="-200 -1200 1400 1400"' in text


@pytest.mark.parametrize("name, layer", [("bf33_x", "Metal1.drawing"), ("bf33_y", "Activ.drawing")])
def test_named_cell_is_drawn_from_a_gds_of_two(tmp_path, name, layer):
    path = write_gds(tmp_path / "two.gds", "bf33_x", [("Metal1.drawing", 0, 0, 1, 1)],
                     others=[("bf33_y", [("Activ.drawing", 0, 0, 1, 1)])])
    text = picture.svg(path, name, "test")
    print(re.findall(r"<title>([^<]*)</title>", text))
    assert re.findall(r"<title>([^<]*)</title>", text) == [name, layer]


# refusals

def test_missing_gds_is_refused(tmp_path):
    path = tmp_path / "bf33_inv_1.gds"
    with pytest.raises(PictureError, match=re.escape(f"{path}: no GDS file (make gds writes it)")):
        picture.svg(path, "bf33_inv_1", "test")


def test_garbled_gds_is_refused():
    path = CASES / "garbled.gds"
    with pytest.raises(PictureError, match=re.escape(f"{path}: not a readable GDS file")):
        picture.svg(path, "bf33_inv_1", "test")


def test_gds_of_another_cell_is_refused(tmp_path):
    path = tmp_path / "bf33_tap_1.gds"
    shutil.copy(INVERTER, path)
    with pytest.raises(PictureError, match=re.escape(f"{path}: no cell bf33_tap_1")):
        picture.svg(path, "bf33_tap_1", "test")


def test_cell_without_drawn_shapes_is_refused(tmp_path):
    path = write_gds(tmp_path / "bf33_x.gds", "bf33_x", [("prBoundary.boundary", 0, 0, 1, 1)])
    with pytest.raises(PictureError, match="bf33_x has no shape on a drawing layer"):
        picture.svg(path, "bf33_x", "test")
