"""Cell geometry and the device primitives of bf33."""

import math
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


@dataclass(frozen=True)
class Break:
    """A diffusion break, standing in a strip where a terminal would.

    The Activ piece on its left ends on net left and the next one starts on net right. Its least span
    holds both end terminals with Act.b between the pieces, so gates keep their places in line_up.
    """
    left: str
    right: str


def end_span():
    return RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]


def side_nets(items, index):
    """The terminal nets left and right of gate index of a strip, as its device sees them."""
    left, right = items[2 * index], items[2 * index + 2]
    if isinstance(left, Break):
        left = left.right
    if isinstance(right, Break):
        right = right.left
    return left, right


def gate_lengths(length, count):
    """The length of each of count gates, from one length for all or a list with one for each."""
    lengths = [length] * count if isinstance(length, int) else length
    if not isinstance(lengths, (list, tuple)):
        raise LayoutError(f"gate length {length!r} is neither a length nor a list of them")
    if len(lengths) != count:
        raise LayoutError(f"{len(lengths)} gate lengths for {count} gates")
    for value in lengths:
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise LayoutError(f"gate length {value!r} is not a positive whole number of nm")
        if value % GRID:
            raise LayoutError(f"gate length {value} is off the {GRID} nm grid")
    return list(lengths)


def split_pieces(items, spans, widths, lengths):
    """Split a strip at its breaks into its Activ pieces, as (offset, items, spans, widths, lengths).

    offset is the left edge of a piece from that of the strip. Each end terminal of a break keeps
    its least span, and the rest of the break's span lies between the pieces.
    """
    found = []
    start, offset, x = 0, 0, 0
    items, spans = list(items), list(spans)
    for index in range(0, len(items), 2):
        item, span = items[index], spans[index // 2]
        if isinstance(item, Break):
            found.append((offset, items[start:index] + [item.left], spans[start // 2:index // 2] + [end_span()],
                          widths[start // 2:index // 2], lengths[start // 2:index // 2]))
            offset = x + span - end_span()
            start = index
            items[index] = item.right
            spans[index // 2] = end_span()
        x += span + (lengths[index // 2] if index < len(items) - 1 else 0)
    found.append((offset, items[start:], spans[start // 2:], widths[start // 2:], lengths[start // 2:]))
    return found


@dataclass
class Strip:
    """One diffusion strip: contacted terminals and gates, left to right.

    heights gives the Activ rows (low, high) of each terminal and gate_heights those of each gate.
    """
    x0: int
    y0: int
    y1: int
    terminals: list
    gates: list
    heights: list = field(default_factory=list)
    gate_heights: list = field(default_factory=list)


def least_spans(items, widths=None):
    """Least width of each terminal of a strip, left to right.

    A contacted end keeps Cnt.c and Cnt.f around its contact, a contacted inner node Cnt.f
    on both sides, and an uncontacted inner node (None) only the gate space Gat.b1. An uncontacted
    end (None) keeps Act.c past its gate, for Activ that another shape joins beyond the strip.
    widths gives each gate's device width where they differ. The Activ of the wider device
    then starts Gat.d from the narrower gate, so a contact between them keeps Cnt.c from that step
    and an uncontacted node keeps Act.c past the wider gate.
    """
    if len(items) % 2 != 1:
        raise LayoutError(f"strip {items}: a strip must start and end with a terminal")
    widths = widths or [None] * (len(items) // 2)
    if len(widths) != len(items) // 2:
        raise LayoutError(f"strip {items}: {len(widths)} widths for {len(items) // 2} gates")
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    contacted = RULES["Cnt.f"] * 2 + RULES["Cnt.a"]
    stepped = RULES["Gat.d"] + RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    last = len(items) - 1
    spans = []
    for index in range(0, len(items), 2):
        step = index not in (0, last) and widths[index // 2 - 1] != widths[index // 2]
        if isinstance(items[index], Break):
            if index in (0, last):
                raise LayoutError(f"strip {items}: a break must stand between two gates")
            spans.append(2 * end + RULES["Act.b"])
        elif index in (0, last):
            spans.append(RULES["Act.c"] if items[index] is None else end)
        elif items[index] is None:
            spans.append(max(RULES["Gat.b1"], RULES["Gat.d"] + RULES["Act.c"]) if step else RULES["Gat.b1"])
        else:
            spans.append(stepped if step else contacted)
    return spans


def place_strip(x0, items, length, spans=None, widths=None):
    """The x spans of a strip's terminals and gates, left to right, without drawing them.

    length is one gate length for all gates or a list of one for each. Returns the terminals as
    (net, left, right, contact x), the gates as (net, left, right) and the right edge of the strip.
    The contact of a node between gates of different widths is placed next to the wider gate.
    A break gives two terminals, the end of one piece and the start of the next.
    """
    least = least_spans(items, widths)
    lengths = gate_lengths(length, len(items) // 2)
    widths = widths or [None] * (len(items) // 2)
    spans = least if spans is None else list(spans)
    if len(spans) != len(least):
        raise LayoutError(f"strip {items}: {len(spans)} spans for {len(least)} terminals")
    for span, need in zip(spans, least):
        if span < need:
            raise LayoutError(f"strip {items}: terminal span {span} is under the least {need}")

    # place each piece of a broken strip on its own
    if any(isinstance(item, Break) for item in items):
        terminals, gates = [], []
        for offset, piece, piece_spans, piece_widths, piece_lengths in split_pieces(items, spans, widths, lengths):
            found = place_strip(x0 + offset, piece, piece_lengths, piece_spans, piece_widths)
            terminals += found[0]
            gates += found[1]
            right = found[2]
        return terminals, gates, right

    half = RULES["Cnt.a"] // 2
    last = len(items) - 1
    terminals, gates = [], []
    x = x0
    for index, net in enumerate(items):
        if index % 2:
            gates.append((net, x, x + lengths[index // 2]))
            x += lengths[index // 2]
            continue
        span = spans[index // 2]
        if index == 0:
            contact_x = x + span - RULES["Cnt.f"] - half
        elif index == last:
            contact_x = x + RULES["Cnt.f"] + half
        elif widths[index // 2 - 1] == widths[index // 2]:
            contact_x = x + span // 2
        elif widths[index // 2 - 1] < widths[index // 2]:
            contact_x = x + span - RULES["Cnt.f"] - half
        else:
            contact_x = x + RULES["Cnt.f"] + half
        terminals.append((net, x, x + span, contact_x))
        x += span
    return terminals, gates, x


def diffusion_strip(cell, x0, y0, width, items, length, spans=None):
    """Draw a row of devices sharing one Activ strip.

    items alternates terminal nets and gate nets, starting and ending with a terminal,
    for example ["VSS", "A", "Y"]. A terminal named None is an uncontacted node
    between two series gates. spans can widen terminals past their least width, so that
    gates line up with those of another strip. Returns the Strip with the x span of every item.
    """
    return stepped_strip(cell, x0, y0, [width] * (len(items) // 2), items, length, spans)


def stepped_strip(cell, x0, base, widths, items, length, spans=None, down=False):
    """Draw a row of devices of several widths, all aligned on one Activ edge at base.

    Each run of gates of one width gets its own Activ piece, which grows up from base, or down
    with down set. At a step the narrower piece runs across the whole node and the wider one
    stops Gat.d short of the narrower gate. The contacts of a node fill the wider piece.
    length is one gate length or a list of one for each gate, as place_strip takes it.
    """
    if any(isinstance(item, Break) for item in items):
        spans = least_spans(items, widths) if spans is None else list(spans)
        place_strip(x0, items, length, spans, widths)
        lengths = gate_lengths(length, len(items) // 2)
        parts = [stepped_strip(cell, x0 + offset, base, piece_widths, piece, piece_lengths, piece_spans, down)
                 for offset, piece, piece_spans, piece_widths, piece_lengths
                 in split_pieces(items, spans, widths, lengths)]
        return Strip(x0, min(part.y0 for part in parts), max(part.y1 for part in parts),
                     [terminal for part in parts for terminal in part.terminals],
                     [gate for part in parts for gate in part.gates],
                     [rows for part in parts for rows in part.heights],
                     [rows for part in parts for rows in part.gate_heights])
    terminals, gates, right = place_strip(x0, items, length, spans, widths)

    def rows(width):
        return (base - width, base) if down else (base, base + width)

    # one Activ piece for each run of equal widths
    start = 0
    for index in range(1, len(gates) + 1):
        if index < len(gates) and widths[index] == widths[start]:
            continue
        left = terminals[start][1]
        if start and widths[start - 1] < widths[start]:
            left = gates[start - 1][2] + RULES["Gat.d"]
        right_edge = terminals[index][2]
        if index < len(gates) and widths[index] < widths[start]:
            right_edge = gates[index][1] - RULES["Gat.d"]
        low, high = rows(widths[start])
        cell.add("Activ.drawing", left, low, right_edge, high)
        start = index

    # contacts
    heights = []
    for index, (net, _, _, contact_x) in enumerate(terminals):
        neighbours = widths[max(index - 1, 0):index + 1]
        heights.append(rows(max(neighbours)))
        if net is not None:
            contact_line(cell, contact_x, *heights[-1], vertical=True)
    low = min(low for low, _ in heights)
    high = max(high for _, high in heights)
    return Strip(x0, low, high, terminals, gates, heights, [rows(width) for width in widths])


def line_up(strips, length, left, widths=None):
    """Place strips so that gates of one net share a column, as far left as the rules allow.

    strips is a list of item lists as diffusion_strip takes them. The k-th gate of a net in one
    strip shares a column with the k-th gate of that net in another. Inner terminals are widened
    where another strip needs its gates further apart. widths gives each strip's gate widths,
    as least_spans takes them. Returns the left edge and the terminal spans of each strip.
    """
    widths = widths or [None] * len(strips)
    least = [least_spans(items, sizes) for items, sizes in zip(strips, widths)]
    gates = []
    for items in strips:
        seen = {}
        names = []
        for net in items[1::2]:
            names.append((net, seen.get(net, 0)))
            seen[net] = seen.get(net, 0) + 1
        gates.append(names)

    # push each gate right until every strip's spacing holds
    column = {}
    for _ in range(sum(len(names) for names in gates) + 1):
        moved = False
        for names, spans in zip(gates, least):
            edge = left + spans[0]
            for index, net in enumerate(names):
                if index:
                    edge = column[names[index - 1]] + length + spans[index]
                if column.get(net, edge - 1) < edge:
                    column[net] = edge
                    moved = True
        if not moved:
            break
    else:
        raise LayoutError(f"strips {strips}: the gate order differs between strips")

    placed = []
    for names, spans in zip(gates, least):
        inner = [column[b] - column[a] - length for a, b in zip(names, names[1:])]
        placed.append((column[names[0]] - spans[0], [spans[0], *inner, spans[-1]]))
    return placed


def gap(a, b):
    """Edge or corner distance between two boxes, zero when they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def crowded(shapes, space):
    """The first pair of (net, box) shapes of different nets that lie closer than space, or None."""
    for index, (net, box) in enumerate(shapes):
        for other, other_box in shapes[index + 1:]:
            if net != other and gap(box, other_box) < space:
                return (net, box), (other, other_box)
    return None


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
