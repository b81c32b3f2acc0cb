"""Layout pictures of the cells."""

from typing import NamedTuple

from bide.lef import LefError, read_cell
from bide.tech import LAYERS


class PictureError(ValueError):
    pass


class Style(NamedTuple):
    layer: str
    colour: str
    opacity: float


# Drawing layers from the bottom up. The colours are the fill colours of the kit's layer table,
# and a translucent fill stands in for its stipples.
STYLES = (
    Style("ThickGateOx.drawing", "#ffffcc", 0.12),
    Style("NWell.drawing", "#268c6b", 0.35),
    Style("pSD.drawing", "#ccb899", 0.2),
    Style("Activ.drawing", "#00ff00", 0.45),
    Style("GatPoly.drawing", "#bf4026", 0.75),
    Style("Cont.drawing", "#00ffff", 0.9),
    Style("Metal1.drawing", "#39bfff", 0.4),
    Style("Via1.drawing", "#ccccff", 0.9),
    Style("Metal2.drawing", "#ccccd9", 0.35),
)

BACKGROUND = "#222222"
PIXELS_PER_UM = 40
MARGIN_NM = 200
STROKE_NM = 20


def outline(polygon):
    """SVG path data of one polygon in nm, with y pointing down."""
    points = [(round(x * 1000), -round(y * 1000)) for x, y in polygon.points]
    return "M" + "L".join(f"{x} {y}" for x, y in points) + "Z"


def svg(gds_path, name, command):
    """The picture of one cell's drawing layers as SVG text."""
    try:
        cell = read_cell(gds_path, name)
    except LefError as error:
        raise PictureError(str(error)) from error

    # collect the drawn shapes of each layer
    layers = []
    for style in STYLES:
        number, datatype = LAYERS[style.layer]
        shapes = cell.get_polygons(layer=number, datatype=datatype)
        if shapes:
            layers.append((style, shapes))
    if not layers:
        raise PictureError(f"{gds_path}: {name} has no shape on a drawing layer")

    # frame the shapes with a margin
    corners = [point for _, shapes in layers for shape in shapes for point in shape.bounding_box()]
    left = round(min(x for x, _ in corners) * 1000) - MARGIN_NM
    right = round(max(x for x, _ in corners) * 1000) + MARGIN_NM
    bottom = round(min(y for _, y in corners) * 1000) - MARGIN_NM
    top = round(max(y for _, y in corners) * 1000) + MARGIN_NM
    width, height = right - left, top - bottom

    # write one path a layer
    lines = [
        '<?xml version="1.0" encoding="UTF-8"?>',
        f"<!-- Layout of {name}, written by {command} from {gds_path}.",
        "     Edit the cell or bide/picture.py, not this file. -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * PIXELS_PER_UM / 1000:g}"'
        f' height="{height * PIXELS_PER_UM / 1000:g}" viewBox="{left} {-top} {width} {height}">',
        f"<title>{name}</title>",
        f'<rect x="{left}" y="{-top}" width="{width}" height="{height}" fill="{BACKGROUND}"/>',
    ]
    for style, shapes in layers:
        lines.append(
            f'<path fill="{style.colour}" fill-opacity="{style.opacity:g}" stroke="{style.colour}"'
            f' stroke-width="{STROKE_NM}" d="{"".join(outline(shape) for shape in shapes)}">'
            f"<title>{style.layer}</title></path>"
        )
    lines.append("</svg>")
    return "\n".join(lines) + "\n"
