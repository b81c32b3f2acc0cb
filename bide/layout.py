"""Cell geometry and the device primitives of bf33."""

from dataclasses import dataclass, field

import gdstk

from bide.tech import LAYERS, RULES, GRID, um


class LayoutError(ValueError):
    pass


@dataclass
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.layer not in LAYERS:
            raise LayoutError(f"unknown layer {self.layer}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty {self.layer} rectangle {self.box}")
        for value in self.box:
            if value % GRID:
                raise LayoutError(f"{self.layer} rectangle {self.box} is off the {GRID} nm grid")

    @property
    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Cell:
    name: str
    width: int
    height: int
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)

    def add(self, layer, x0, y0, x1, y1):
        rect = Rect(layer, x0, y0, x1, y1)
        self.rects.append(rect)
        return rect

    def pin(self, net, x0, y0, x1, y1, metal="Metal1"):
        """Draw a pin shape on its metal, its pin layer and its label."""
        self.add(f"{metal}.drawing", x0, y0, x1, y1)
        self.add(f"{metal}.pin", x0, y0, x1, y1)
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        self.labels.append(Label(f"{metal}.text", net, x - x % GRID, y - y % GRID))

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]

    def to_gdstk(self):
        cell = gdstk.Cell(self.name)
        for r in self.rects:
            number, datatype = LAYERS[r.layer]
            cell.add(gdstk.rectangle((um(r.x0), um(r.y0)), (um(r.x1), um(r.y1)),
                                     layer=number, datatype=datatype))
        for label in self.labels:
            number, datatype = LAYERS[label.layer]
            cell.add(gdstk.Label(label.text, (um(label.x), um(label.y)), layer=number, texttype=datatype))
        return cell

    def write_gds(self, path):
        library = gdstk.Library("bf33", unit=1e-6, precision=1e-9)
        library.add(self.to_gdstk())
        library.write_gds(str(path))


def snap_down(value):
    return value - value % GRID


def snap_up(value):
    return -snap_down(-value)


def contact_count(length):
    """How many contacts fit in a line of this length, with Activ enclosure at both ends."""
    room = length - 2 * RULES["Cnt.c"]
    if room < RULES["Cnt.a"]:
        return 0
    return (room + RULES["Cnt.b"]) // (RULES["Cnt.a"] + RULES["Cnt.b"])


def contact_span(low, high):
    """Where a centred line of contacts between low and high starts and ends."""
    count = contact_count(high - low)
    if count == 0:
        raise LayoutError(f"no contact fits between {low} and {high}")
    span = count * RULES["Cnt.a"] + (count - 1) * RULES["Cnt.b"]
    start = snap_down(low + (high - low - span) // 2)
    return start, start + span


def contact_line(cell, centre, low, high, vertical):
    """A centred line of Cont from low to high, down a column or along a row; returns its span."""
    start, end = contact_span(low, high)
    size = RULES["Cnt.a"]
    across = centre - size // 2
    for along in range(start, end, size + RULES["Cnt.b"]):
        if vertical:
            cell.add("Cont.drawing", across, along, across + size, along + size)
        else:
            cell.add("Cont.drawing", along, across, along + size, across + size)
    return start, end


@dataclass
class Strip:
    """One diffusion strip: contacted terminals and gates, left to right."""
    x0: int
    y0: int
    y1: int
    terminals: list
    gates: list


def diffusion_strip(cell, x0, y0, width, items, length):
    """Draw a row of devices sharing one Activ strip.

    items alternates terminal nets and gate nets, starting and ending with a terminal,
    for example ["VSS", "A", "Y"]. A terminal named None is an uncontacted node
    between two series gates. Returns the Strip with the x span of every item.
    """
    if len(items) % 2 != 1:
        raise LayoutError(f"{cell.name}: a strip must start and end with a terminal")
    contacted = RULES["Cnt.f"] * 2 + RULES["Cnt.a"]
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    terminals, gates = [], []
    x = x0
    for index, net in enumerate(items):
        if index % 2:
            gates.append((net, x, x + length))
            x += length
            continue
        if index in (0, len(items) - 1):
            span = end
        elif net is None:
            span = RULES["Gat.b1"]
        else:
            span = contacted
        if index == 0:
            contact_x = x0 + RULES["Cnt.c"] + RULES["Cnt.a"] // 2
        elif index == len(items) - 1:
            contact_x = x + RULES["Cnt.f"] + RULES["Cnt.a"] // 2
        else:
            contact_x = x + span // 2
        terminals.append((net, x, x + span, contact_x))
        x += span
    cell.add("Activ.drawing", x0, y0, x, y0 + width)
    for net, left, right, contact_x in terminals:
        if net is not None:
            contact_line(cell, contact_x, y0, y0 + width, vertical=True)
    return Strip(x0, y0, y0 + width, terminals, gates)


def poly_contact(cell, x_center, y_center):
    """Cont on a GatPoly pad, with its Metal1 pad; returns the Metal1 box."""
    half = RULES["Cnt.a"] // 2
    pad = half + RULES["Cnt.d"]
    cell.add("Cont.drawing", x_center - half, y_center - half, x_center + half, y_center + half)
    cell.add("GatPoly.drawing", x_center - pad, y_center - pad, x_center + pad, y_center + pad)
    return (x_center - half, y_center - half - RULES["M1.c1"], x_center + half, y_center + half + RULES["M1.c1"])


def via1(cell, x_center, y_center):
    """Via1 with its Metal1 and Metal2 pads, endcaps along y."""
    half = RULES["V1.a"] // 2
    m1_side, m1_end = half + RULES["V1.c"], half + RULES["V1.c1"]
    m2_side, m2_end = half + RULES["M2.c"], half + RULES["M2.c1"]
    x0, y0 = snap_down(x_center - half), snap_down(y_center - half)
    cell.add("Via1.drawing", x0, y0, x0 + RULES["V1.a"], y0 + RULES["V1.a"])
    cell.add("Metal1.drawing", snap_down(x_center - m1_side), snap_down(y_center - m1_end),
             snap_up(x_center + m1_side), snap_up(y_center + m1_end))
    cell.add("Metal2.drawing", snap_down(x_center - m2_side), snap_down(y_center - m2_end),
             snap_up(x_center + m2_side), snap_up(y_center + m2_end))


def tie(cell, x0, y0, x1, y1, p_type):
    """A well or substrate tie: Activ with a row of contacts and its Metal1; pSD over a p tie."""
    cell.add("Activ.drawing", x0, y0, x1, y1)
    left, right = contact_line(cell, (y0 + y1) // 2, x0, x1, vertical=False)
    if p_type:
        enclosure = RULES["pSD.c1"]
        cell.add("pSD.drawing", x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure)
    return left, right
