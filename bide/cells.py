"""bf33 cell descriptions and their drawing."""

from dataclasses import dataclass, field, replace

from bide import schematic
from bide.euler import euler_strips
from bide.layout import (Break, Cell, LayoutError, contact_span, crowded, diffusion_strip, least_spans, line_up,
                         place_strip, poly_contact, side_nets, stepped_strip, tie, snap_up)
from bide.tech import AREAS, GRID, RULES, WIDE_METAL1
from bide.template import ROW

# tie heights in bf33_tap_1, nm
PTAP_HEIGHT = 320
NTAP_HEIGHT = 480


@dataclass(frozen=True)
class Wire:
    """One net's Metal1 line on a level, joining only the ends it names.

    gates, n and p give the indices, left to right, of the net's gate columns and of its contacted
    terminals in the n and p strips. None takes every gate column, and a terminal that no Wire names
    runs to the lowest level of its net from the n strip or to the highest from the p strip.
    With bar set, a GatPoly bar on the line's level joins every gate column of the net, and only the
    columns in gates take a contact. Fingers of one device are joined so, because a Metal1 line
    across them would cut the output between the fingers.
    """
    net: str
    gates: tuple = None
    n: tuple = ()
    p: tuple = ()
    bar: bool = False


@dataclass(frozen=True)
class Plan:
    """Columns of a gate drawn as one n strip and one p strip, and the Metal2 track of each signal pin.

    n and p list terminal and gate nets left to right, as diffusion_strip takes them, with a Break
    where a strip leaves a gap between two pieces of Activ. Left out, both are Euler paths of the
    schematic's devices.
    pins gives each signal net the index k of its track at x = 0.24 + 0.48 k um.
    levels lists, bottom to top, the Metal1 lines that draw_routed runs between the strips. A level is
    a net, or a tuple of nets and Wires that lie side by side on it.
    """
    n: tuple = None
    p: tuple = None
    pins: dict = field(default_factory=dict)
    levels: tuple = ()


PLANS = {
    "bf33_fnand2_1": Plan(
        n=("Y", "C", None, "A", None, "B", "VSS"),
        p=("VDD", "A", "Y", "B", "VDD"),
        pins={"Y": 1, "C": 2, "A": 3, "B": 5},
    ),
    "bf33_nand2_1": Plan(pins={"Y": 2, "A": 1, "B": 3}),
    "bf33_buf_1": Plan(pins={"A": 1, "Y": 4}, levels=("A", "X", "Y")),
    "bf33_buf_4": Plan(pins={"A": 1, "Y": 5}, levels=("A", (Wire("X", gates=(0,), bar=True),), "Y")),
    "bf33_fnor2_1": Plan(pins={"A": 0, "B": 2, "C": 4, "Y": 5}, levels=(("A", "B", "C"), "Y")),
    "bf33_faoi21_1": Plan(pins={"A1": 0, "A2": 2, "B": 4, "C": 7, "Y": 8}, levels=("Y", ("A1", "A2", "B", "C"))),
    "bf33_c2_1": Plan(
        n=("n2", "B", "VSS", "A", "n2", "Y", "X", "A", None, "B", "VSS", "X", "Y"),
        p=("p2", "B", "VDD", "A", "p2", "Y", "X", "A", None, "B", "VDD", "X", "Y"),
        pins={"B": 1, "A": 3, "Y": 10},
        levels=("X", "B", "A", "Y", "X"),
    ),
    "bf33_c2r_1": Plan(
        n=("n2", "B", "VSS", "A", "n2", "Y", "X", "A", None, "B", "VSS", "X", "Y", "R", "VSS"),
        p=("p2", "B", "VDD", "A", "p2", "Y", "X", "A", None, "B", "VDD", "X", None, "R", "Y"),
        pins={"B": 1, "A": 3, "R": 13, "Y": 12},
        levels=("X", ("B", "R"), "A", "Y", "X"),
    ),
    "bf33_mutex2_1": Plan(
        n=("G2", "h2", "VSS", "f2", Break("h2", "f2"), "o2", Break("VSS", "o2"), "o1", None, "R2", "VSS", "R1", None,
           "o2", Break("o1", "VSS"), "o1", Break("f1", "h1"), "f1", "VSS", "h1", "G1"),
        p=("G2", "h2", "VDD", "f2", Break("h2", "f2"), "o2", Break("o1", "VDD"), "o1", "o2", "R2", "VDD", "R1", "o1",
           "o2", Break("VDD", "o2"), "o1", Break("f1", "h1"), "f1", "VDD", "h1", "G1"),
        pins={"G2": 0, "R2": 9, "R1": 13, "G1": 22},
        levels=(
            ("h2", Wire("o2", (0, 1), n=(0,)), Wire("o1", (1,), n=(0,)), "h1"),
            ("G2", "f2", "R2", "R1", "f1", "G1"),
            (Wire("o1", (0, 1), p=(1,)),),
            (Wire("o2", (0,), p=(0,)),),
            ("h2", Wire("o1", (0,), p=(0,)), Wire("o2", (1,), p=(1,)), "h1"),
        ),
    ),
}


def plan_of(name, sub):
    """The cell's plan, with its strips ordered by Euler paths where the plan leaves them out."""
    if name not in PLANS:
        raise LayoutError(f"{name}: no plan")
    plan = PLANS[name]
    if plan.n is None and plan.p is None:
        n, p = euler_strips(sub)
        plan = replace(plan, n=n, p=p)
    elif plan.n is None or plan.p is None:
        raise LayoutError(f"{name}: a plan gives both strips or neither")
    return plan


def frame(name, sites, template=ROW):
    """An empty cell of the row template: rails, ThickGateOx, NWell and boundary."""
    t = template
    width = sites * t.site_width
    cell = Cell(name, width, t.height)
    half = t.rail_width // 2
    cell.pin("VSS", 0, -half, width, half)
    cell.pin("VDD", 0, t.height - half, width, t.height + half)
    cell.add("ThickGateOx.drawing", 0, 0, width, t.height)
    cell.add("NWell.drawing", 0, t.well_edge, width, t.height)
    cell.add("prBoundary.boundary", 0, 0, width, t.height)
    return cell


def signal_frame(name, sites, template=ROW):
    cell = frame(name, sites, template)
    cell.add("pSD.drawing", 0, template.psd_edge, cell.width, template.height)
    return cell


def terminal_metal(strip, index):
    """Metal1 box over the contacts of one terminal of a strip."""
    contact_x = strip.terminals[index][3]
    bottom, top = contact_span(strip.y0, strip.y1)
    half = RULES["Cnt.a"] // 2
    return [contact_x - half, bottom - RULES["M1.c1"], contact_x + half, top + RULES["M1.c1"]]


def nearest_track(template, width, x):
    return min(template.tracks(width), key=lambda track: abs(track - x))


def draw_inv(name, template=ROW):
    """Y = !A: one NMOS and one PMOS on a shared gate line."""
    t = template
    sub = schematic.fingers(schematic.load(name))
    n = next(d for d in sub.devices if d.is_n)
    p = next(d for d in sub.devices if not d.is_n)
    if n.l != p.l:
        raise LayoutError(f"{name}: the shared gate line needs one length, got {n.l} and {p.l}")
    if n.w > t.max_wn or p.w > t.max_wp:
        raise LayoutError(f"{name}: widths {n.w}/{p.w} exceed the template's {t.max_wn}/{t.max_wp}")
    length = n.l

    # devices
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    right = t.side_margin + 2 * end + length
    sites = -(-(right + t.side_margin) // t.site_width)
    cell = signal_frame(name, sites, t)
    n_y = t.n_activ_high - n.w
    p_y = t.p_activ_low
    nstrip = diffusion_strip(cell, t.side_margin, n_y, n.w, [n.source, n.gate, n.drain], length)
    pstrip = diffusion_strip(cell, t.side_margin, p_y, p.w, [p.source, p.gate, p.drain], length)

    # gate line through the pin band
    _, gate_left, gate_right = nstrip.gates[0]
    cell.add("GatPoly.drawing", gate_left, n_y - RULES["Gat.c"], gate_right, p_y + p.w + RULES["Gat.c"])
    gate_x = (gate_left + gate_right) // 2
    poly_contact(cell, gate_x, (t.n_activ_high + t.p_activ_low) // 2)

    # sources to the rails
    vss = terminal_metal(nstrip, 0)
    cell.add("Metal1.drawing", vss[0], 0, vss[2], vss[3])
    vdd = terminal_metal(pstrip, 0)
    cell.add("Metal1.drawing", vdd[0], vdd[1], vdd[2], t.height)
    pin_low = vss[3] + RULES["M1.b"]
    pin_high = vdd[1] - RULES["M1.b"]

    # output strap, widened in the pin band to land a Via1 on the next track
    n_drain = terminal_metal(nstrip, 1)
    p_drain = terminal_metal(pstrip, 1)
    via_half = RULES["V1.a"] // 2 + RULES["V1.c"]
    y_track = nearest_track(t, cell.width, n_drain[2])
    cell.add("Metal1.drawing", n_drain[0], n_drain[1], n_drain[2], p_drain[3])
    cell.pin("Y", n_drain[0], pin_low, snap_up(max(n_drain[2], y_track + via_half)), pin_high)

    # input pad over the poly contact, kept at most WIDE_METAL1 wide so M1.e does not apply
    a_track = nearest_track(t, cell.width, gate_x)
    a_half = min(WIDE_METAL1 // 2, n_drain[0] - RULES["M1.b"] - a_track)
    if a_half < via_half:
        raise LayoutError(f"{name}: no room for a Via1 on pin A")
    cell.pin("A", a_track - a_half, pin_low, a_track + a_half, pin_high)
    return cell


def strip_size(name, sub, items, is_n):
    """Width and length of the schematic devices of one strip, which must match its gates."""
    kind = "n" if is_n else "p"
    devices = [d for d in sub.devices if d.is_n == is_n]
    drawn = sorted(items[1::2])
    if not devices or sorted(d.gate for d in devices) != drawn:
        raise LayoutError(f"{name}: the {kind} strip has gates {drawn}, "
                          f"the schematic {sorted(d.gate for d in devices)}")
    sizes = {(d.w, d.l) for d in devices}
    if len(sizes) != 1:
        raise LayoutError(f"{name}: one {kind} strip needs one width and length, got {sorted(sizes)}")
    return sizes.pop()


def box_around(x, low, high):
    """Metal1 column over a line of contacts at x."""
    half = RULES["Cnt.a"] // 2
    return (x - half, low, x + half, high)


def pin_tracks(name, plan, width, template=ROW):
    """x of each pin's Metal2 track, which must lie in the cell and differ between pins."""
    t = template
    tracks = {net: t.track_offset + index * t.site_width for net, index in plan.pins.items()}
    for net, x in tracks.items():
        if x not in t.tracks(width):
            raise LayoutError(f"{name}: pin {net} is on a track outside the {width // t.site_width} sites")
    if len(set(tracks.values())) != len(tracks):
        raise LayoutError(f"{name}: two pins share a track")
    return tracks


def best_shift(tracks, gates, terminals, room):
    """Shift of the strips, up to room, that brings each pin net's gates or contacts nearest its track."""
    anchors = {}
    for net, left, right_edge in gates:
        anchors.setdefault(net, set()).add((left + right_edge) // 2)
    for net, left, right_edge, contact_x in terminals:
        anchors.setdefault(net, set()).add(contact_x)

    def distance(shift):
        return sum(min(abs(x + shift - tracks[net]) for x in anchors[net]) for net in tracks if net in anchors)

    return min(range(0, room + 1, GRID), key=distance)


def size_cell(name, plan, length, widths=None, template=ROW):
    """Line up the columns of both strips, size the cell in whole sites, and place its pin tracks.

    Returns each strip's start and spans, the sites, the width, the tracks and the shift that
    brings each pin net's gates or contacts nearest its track. widths gives each strip's gate
    widths where they differ within a strip.
    """
    t = template
    n_widths, p_widths = widths if widths else (None, None)
    (n_x0, n_spans), (p_x0, p_spans) = line_up([plan.n, plan.p], length, t.side_margin,
                                               list(widths) if widths else None)
    n_terminals, n_gates, n_right = place_strip(n_x0, plan.n, length, n_spans, n_widths)
    p_terminals, p_gates, p_right = place_strip(p_x0, plan.p, length, p_spans, p_widths)
    right = max(n_right, p_right)
    sites = -(-(right + t.side_margin) // t.site_width)
    width = sites * t.site_width
    tracks = pin_tracks(name, plan, width, t)
    shift = best_shift(tracks, n_gates + p_gates, n_terminals + p_terminals, width - t.side_margin - right)
    return (n_x0, n_spans), (p_x0, p_spans), sites, width, tracks, shift


def finish(cell, name, width, wires, pins, template=ROW):
    """Check the Metal1 spacing of every net against the others and the rails, then draw wires and pins."""
    t = template
    half_rail = t.rail_width // 2
    rails = [("VSS", (0, -half_rail, width, half_rail)), ("VDD", (0, t.height - half_rail, width, t.height + half_rail))]
    clash = crowded(rails + wires + list(pins.items()), RULES["M1.b"])
    if clash:
        (net, box), (other, other_box) = clash
        raise LayoutError(f"{name}: Metal1 of {net} {box} and {other} {other_box} are closer than M1.b")
    for net, box in wires:
        cell.add("Metal1.drawing", *box)
    for net, box in pins.items():
        cell.pin(net, *box)


def draw_gate(name, template=ROW):
    """A static gate of one n strip and one p strip, its shared gates on straight GatPoly columns."""
    t = template
    sub = schematic.fingers(schematic.load(name))
    plan = plan_of(name, sub)
    wn, n_length = strip_size(name, sub, plan.n, True)
    wp, p_length = strip_size(name, sub, plan.p, False)
    if n_length != p_length:
        raise LayoutError(f"{name}: the shared gate lines need one length, got {n_length} and {p_length}")
    if wn > t.max_wn or wp > t.max_wp:
        raise LayoutError(f"{name}: widths {wn}/{wp} exceed the template's {t.max_wn}/{t.max_wp}")
    length = n_length

    (n_x0, n_spans), (p_x0, p_spans), sites, width, tracks, shift = size_cell(name, plan, length, None, t)

    # devices
    cell = signal_frame(name, sites, t)
    n_y = t.n_activ_high - wn
    p_y = t.p_activ_low
    nstrip = diffusion_strip(cell, n_x0 + shift, n_y, wn, plan.n, length, n_spans)
    pstrip = diffusion_strip(cell, p_x0 + shift, p_y, wp, plan.p, length, p_spans)
    n_low, n_high = contact_span(nstrip.y0, nstrip.y1)
    p_low, p_high = contact_span(pstrip.y0, pstrip.y1)
    n_bottom, n_top = n_low - RULES["M1.c1"], n_high + RULES["M1.c1"]
    p_bottom, p_top = p_low - RULES["M1.c1"], p_high + RULES["M1.c1"]
    pin_low = max(n_top + RULES["M1.b"], t.n_activ_high)
    pin_high = min(p_bottom - RULES["M1.b"], t.p_activ_low)
    if pin_high - pin_low < RULES["V1.a"] + 2 * RULES["V1.c1"]:
        raise LayoutError(f"{name}: no room for a Via1 between {pin_low} and {pin_high}")
    half_via = RULES["V1.a"] // 2 + RULES["V1.c"]
    pins = {net: (x - half_via, pin_low, x + half_via, pin_high) for net, x in tracks.items()}

    # rails and signal columns
    wires, columns = [], {}
    bar = n_top - RULES["M1.a"]
    for strip, is_n in ((nstrip, True), (pstrip, False)):
        for net, _, _, x in strip.terminals:
            if net is None:
                continue
            if net == "VSS" and is_n:
                wires.append((net, box_around(x, 0, n_top)))
            elif net == "VDD" and not is_n:
                wires.append((net, box_around(x, p_bottom, t.height)))
            elif net in ("VSS", "VDD"):
                raise LayoutError(f"{name}: {net} in the {'n' if is_n else 'p'} strip is not drawn")
            else:
                column = box_around(x, n_bottom, n_top) if is_n else box_around(x, bar, p_top)
                columns.setdefault(net, []).append(column)

    # join each signal net's columns with a bar over the n strip
    for net, boxes in columns.items():
        if all(box[1] != n_bottom for box in boxes):
            raise LayoutError(f"{name}: {net} has no terminal in the n strip to join")
        if len(boxes) > 1:
            xs = [x for box in boxes for x in (box[0], box[2])]
            wires.append((net, (min(xs), bar, max(xs), n_top)))

    # run the column nearest each output pin's track up through the pin band
    for net, boxes in columns.items():
        if net in pins:
            pin = pins[net]
            index = min(range(len(boxes)), key=lambda i: abs(boxes[i][0] + boxes[i][2] - pin[0] - pin[2]))
            x0, y0, x1, y1 = boxes[index]
            boxes[index] = (x0, y0, x1, max(y1, pin_high))
            # keeping the pair within WIDE_METAL1 also makes them overlap
            if max(x1, pin[2]) - min(x0, pin[0]) > WIDE_METAL1:
                raise LayoutError(f"{name}: pin {net} and its column span more than {WIDE_METAL1}")
        wires += [(net, box) for box in boxes]

    # gate columns, each with a poly contact bridged to its pin
    contact_y = (nstrip.y1 + pstrip.y0) // 2
    half = RULES["Cnt.a"] // 2
    pad = half + RULES["Cnt.d"]
    if contact_y - half - nstrip.y1 < RULES["Cnt.e"] or pstrip.y0 - contact_y - half < RULES["Cnt.e"]:
        raise LayoutError(f"{name}: no room for a poly contact between the strips")
    n_nets = {net for net, _, _ in nstrip.gates}
    p_nets = {net for net, _, _ in pstrip.gates}
    for net, left, right_edge in nstrip.gates + [g for g in pstrip.gates if g[0] not in n_nets]:
        if net not in pins:
            raise LayoutError(f"{name}: gate {net} has no pin")
        low = [contact_y - pad] + ([nstrip.y0 - RULES["Gat.c"]] if net in n_nets else [])
        high = [contact_y + pad] + ([pstrip.y1 + RULES["Gat.c"]] if net in p_nets else [])
        cell.add("GatPoly.drawing", left, min(low), right_edge, max(high))
        x0, y0, x1, y1 = poly_contact(cell, (left + right_edge) // 2, contact_y)
        if x0 < pins[net][0] or x1 > pins[net][2]:
            wires.append((net, (min(x0, pins[net][0]), y0, max(x1, pins[net][2]), y1)))

    finish(cell, name, width, wires, pins, t)
    return cell


def strip_devices(name, sub, items, is_n):
    """The schematic device under each gate of a strip, matched by its gate and terminal nets.

    An uncontacted node (None) matches any net, so the gates with both terminals named are
    matched first, and the nets on both sides of each None must then agree.
    """
    kind = "n" if is_n else "p"
    free = [d for d in sub.devices if d.is_n == is_n]
    found = [None] * (len(items) // 2)

    def fits(device, left, gate, right):
        ends = {device.drain, device.source}
        named = {net for net in (left, right) if net is not None}
        return device.gate == gate and named <= ends and (None in (left, right) or {left, right} == ends)

    # gates between named terminals, then the rest
    for named_only in (True, False):
        for index, device in enumerate(found):
            left, right = side_nets(items, index)
            gate = items[2 * index + 1]
            if device is not None or (named_only and None in (left, right)):
                continue
            match = next((d for d in free if fits(d, left, gate, right)), None)
            if match is None:
                raise LayoutError(f"{name}: the schematic has no {kind} device on gate {gate} "
                                  f"between {left} and {right}")
            free.remove(match)
            found[index] = match
    if free:
        raise LayoutError(f"{name}: {kind} devices {', '.join(d.name for d in free)} are not in the plan")

    # an uncontacted node must be one net on both sides
    for index in range(1, len(found)):
        if items[2 * index] is not None:
            continue
        left, right = found[index - 1], found[index]
        outer = (side_nets(items, index - 1)[0], side_nets(items, index)[1])
        if None in outer:
            raise LayoutError(f"{name}: two uncontacted nodes in a row in the {kind} strip")
        left_net = left.source if left.drain == outer[0] else left.drain
        right_net = right.source if right.drain == outer[1] else right.drain
        if left_net != right_net:
            raise LayoutError(f"{name}: the {kind} strip joins {left_net} and {right_net} without a contact")
    return found


def draw_routed(name, template=ROW):
    """A gate wired on Metal1 lines between its strips, for gates fed from inner nets.

    A strip can hold devices of several widths and repeat a gate net. Both strips are aligned on
    their rail side, so that the gap between them is as tall as possible and narrow devices leave
    room beside them for straps. Each gate column takes a poly contact on every level of its net.
    A signal terminal of the n strip runs up to the lowest level of its net, one of the p strip
    down to the highest, and a net found in one strip alone is strapped beside it.
    """
    t = template
    sub = schematic.fingers(schematic.load(name))
    plan = plan_of(name, sub)
    n_devices = strip_devices(name, sub, plan.n, True)
    p_devices = strip_devices(name, sub, plan.p, False)
    lengths = {d.l for d in n_devices + p_devices}
    if len(lengths) != 1:
        raise LayoutError(f"{name}: the gate columns need one length, got {sorted(lengths)}")
    length = lengths.pop()
    n_widths = [d.w for d in n_devices]
    p_widths = [d.w for d in p_devices]
    if max(n_widths) > t.max_wn or max(p_widths) > t.max_wp:
        raise LayoutError(f"{name}: widths {max(n_widths)}/{max(p_widths)} exceed the template's "
                          f"{t.max_wn}/{t.max_wp}")

    (n_x0, n_spans), (p_x0, p_spans), sites, width, tracks, shift = size_cell(
        name, plan, length, (n_widths, p_widths), t)

    # devices
    cell = signal_frame(name, sites, t)
    nstrip = stepped_strip(cell, n_x0 + shift, t.n_activ_low, n_widths, plan.n, length, n_spans)
    pstrip = stepped_strip(cell, p_x0 + shift, t.p_activ_high, p_widths, plan.p, length, p_spans, down=True)

    # a Metal1 column over the contacts of every terminal, as [net, in n strip, box]
    pads = []
    for strip, is_n in ((nstrip, True), (pstrip, False)):
        for (net, _, _, x), (low, high) in zip(strip.terminals, strip.heights):
            if net is not None:
                bottom, top = contact_span(low, high)
                pads.append([net, is_n, list(box_around(x, bottom - RULES["M1.c1"], top + RULES["M1.c1"]))])

    # supplies to the rails
    for net, is_n, box in pads:
        if net == "VSS" and is_n:
            box[1] = 0
        elif net == "VDD" and not is_n:
            box[3] = t.height
        elif net in ("VSS", "VDD"):
            raise LayoutError(f"{name}: {net} in the {'n' if is_n else 'p'} strip is not drawn")

    # each level as its Wires, and the levels of each net
    levels = [tuple(segment if isinstance(segment, Wire) else Wire(segment)
                    for segment in ((level,) if isinstance(level, str) else level)) for level in plan.levels]
    level_nets = {}
    for index, level in enumerate(levels):
        for wire in level:
            level_nets.setdefault(wire.net, []).append(index)

    # strap each net of one strip alone beside that strip, clear of the other pads
    wires = []
    for net in dict.fromkeys(pad[0] for pad in pads):
        own = [pad for pad in pads if pad[0] == net]
        if net in ("VSS", "VDD") or net in level_nets:
            continue
        if len({is_n for _, is_n, _ in own}) > 1 or len(own) < 2:
            raise LayoutError(f"{name}: {net} needs a level between the strips")
        is_n = own[0][1]
        left = min(box[0] for _, _, box in own)
        right_edge = max(box[2] for _, _, box in own)
        near = [box for _, side, box in pads
                if side == is_n and box[2] > left - RULES["M1.b"] and box[0] < right_edge + RULES["M1.b"]]
        if is_n:
            low = max(box[3] for box in near) + RULES["M1.b"]
        else:
            low = min(box[1] for box in near) - RULES["M1.b"] - RULES["M1.a"]
        for _, _, box in own:
            box[1], box[3] = min(box[1], low), max(box[3], low + RULES["M1.a"])
        wires.append((net, (left, low, right_edge, low + RULES["M1.a"])))

    # stack the levels from the n side, each pin on the first level of its net
    line = max(RULES["M1.a"], RULES["Cnt.a"])
    pin_height = RULES["V1.a"] + 2 * RULES["V1.c1"]
    half_via = RULES["V1.a"] // 2 + RULES["V1.c"]
    n_pads = [box for _, is_n, box in pads if is_n]
    p_pads = [box for _, is_n, box in pads if not is_n]
    low = max(max(box[3] for box in n_pads) + RULES["M1.b"], nstrip.y1 + RULES["Cnt.e"])
    heights, pins, pin_levels = [], {}, {}
    for index, level in enumerate(levels):
        top = low + line
        placed = [wire.net for wire in level if wire.net in tracks and wire.net not in pins]
        if placed:
            low = max(low, t.n_activ_high)
            top = low + pin_height
            for net in placed:
                pins[net] = (tracks[net] - half_via, low, tracks[net] + half_via, top)
                pin_levels[net] = index
            if top > t.p_activ_low:
                raise LayoutError(f"{name}: pin {placed[0]} reaches {top}, above the pin band")
        heights.append(low)
        low = top + RULES["M1.b"]
    ceiling = min(min(box[1] for box in p_pads) - RULES["M1.b"], pstrip.y0 - RULES["Cnt.e"])
    if heights and heights[-1] + line > ceiling:
        raise LayoutError(f"{name}: the levels {plan.levels} need {heights[-1] + line}, above {ceiling}")
    missing = set(tracks) - set(pins)
    if missing:
        raise LayoutError(f"{name}: pins {sorted(missing)} have no level")

    # gate columns, straight through both strips where both hold the gate
    columns = {}
    for strip in (nstrip, pstrip):
        for (net, left, right_edge), rows in zip(strip.gates, strip.gate_heights):
            column = columns.setdefault((left, right_edge), (net, []))
            if column[0] != net:
                raise LayoutError(f"{name}: gates {column[0]} and {net} share a column")
            column[1].append(rows)
    ordinal = {}
    for place, (net, _) in sorted(columns.items()):
        ordinal[place] = sum(1 for other in ordinal if columns[other][0] == net)

    # the level of every contact, and of every terminal's pad
    # A column under a bar meets the level through the bar, with or without its own contact.
    contacts, joined = {}, {}
    for index, level in enumerate(levels):
        for segment, wire in enumerate(level):
            for place, (net, _) in columns.items():
                if net != wire.net:
                    continue
                if wire.gates is None or ordinal[place] in wire.gates:
                    contacts.setdefault(place, []).append((index, segment))
                if wire.bar or wire.gates is None or ordinal[place] in wire.gates:
                    joined.setdefault(place, []).append((index, segment))
    reach = {}
    for side, is_n in (("n", True), ("p", False)):
        seen = {}
        for pad in pads:
            net, pad_is_n, _ = pad
            if pad_is_n != is_n or net in ("VSS", "VDD") or net not in level_nets:
                continue
            number = seen[net] = seen.get(net, -1) + 1
            named = [(index, segment) for index, level in enumerate(levels)
                     for segment, wire in enumerate(level) if wire.net == net and number in getattr(wire, side)]
            if not named:
                index = level_nets[net][0] if is_n else level_nets[net][-1]
                named = [(index, segment) for segment, wire in enumerate(levels[index])
                         if wire.net == net and not wire.n and not wire.p][:1]
                if not named:
                    raise LayoutError(f"{name}: {side} terminal {number} of {net} reaches no level")
            reach[id(pad)] = named

    pad_half = RULES["Cnt.a"] // 2 + RULES["Cnt.d"]
    for (left, right_edge), (net, rows) in columns.items():
        if net not in level_nets:
            raise LayoutError(f"{name}: gate {net} has no level")
        ys = [heights[index] + line // 2 for index, _ in joined.get((left, right_edge), [])]
        low = min([row[0] - RULES["Gat.c"] for row in rows] + [y - pad_half for y in ys])
        high = max([row[1] + RULES["Gat.c"] for row in rows] + [y + pad_half for y in ys])
        cell.add("GatPoly.drawing", left, low, right_edge, high)

    # poly bars across the fingers of a net
    for index, level in enumerate(levels):
        for segment, wire in enumerate(level):
            if not wire.bar:
                continue
            places = sorted(place for place in joined if (index, segment) in joined[place])
            if len(places) < 2:
                raise LayoutError(f"{name}: the bar of {wire.net} on level {index} joins fewer than two columns")
            crossed = [net for place, (net, _) in columns.items()
                       if net != wire.net and places[0][0] < place[0] < places[-1][0]]
            if crossed:
                raise LayoutError(f"{name}: the bar of {wire.net} crosses the gate of {crossed[0]}")
            y = heights[index] + line // 2
            cell.add("GatPoly.drawing", places[0][0], y - pad_half, places[-1][1], y + pad_half)

    # each level joins its gates, its terminals and its pin
    # A line is only as tall as a contact, so the contacts on it take their M1.c1 endcaps along the line.
    for index, (level, low) in enumerate(zip(levels, heights)):
        for segment, wire in enumerate(level):
            net, ends = wire.net, []
            for place, (gate, _) in columns.items():
                if (index, segment) in contacts.get(place, []):
                    x = (place[0] + place[1]) // 2
                    poly_contact(cell, x, low + line // 2)
                    ends += [x - RULES["Cnt.a"] // 2 - RULES["M1.c1"], x + RULES["Cnt.a"] // 2 + RULES["M1.c1"]]
            for pad in pads:
                if (index, segment) in reach.get(id(pad), []):
                    box = pad[2]
                    box[1], box[3] = min(box[1], low), max(box[3], low + line)
                    ends += [box[0], box[2]]
            if pin_levels.get(net) == index and all(other.net != net for other in level[:segment]):
                ends += [pins[net][0], pins[net][2]]
            if len(ends) < 4:
                raise LayoutError(f"{name}: level {index} of {net} joins nothing")

            # lengthen a short line, such as a pin beside its one contact, to the least Metal1 area
            # It grows towards the middle of the cell, so that no metal comes nearer a neighbour.
            left, right_edge = min(ends), max(ends)
            least = snap_up(-(-round(AREAS["M1.d"] * 1e6) // line))
            if right_edge - left < least:
                if left + right_edge < width:
                    right_edge = left + least
                else:
                    left = right_edge - least
            wires.append((net, (left, low, right_edge, low + line)))

    # the lines of each net must meet through gate columns or terminals
    joins = {}
    for parts in list(joined.values()) + list(reach.values()):
        for part in parts[1:]:
            joins.setdefault(parts[0], set()).add(part)
            joins.setdefault(part, set()).add(parts[0])
    for net, indices in level_nets.items():
        parts = [(index, segment) for index in dict.fromkeys(indices)
                 for segment, wire in enumerate(levels[index]) if wire.net == net]
        reached, todo = {parts[0]}, [parts[0]]
        while todo:
            for other in joins.get(todo.pop(), ()):
                if other not in reached:
                    reached.add(other)
                    todo.append(other)
        if set(parts) - reached:
            raise LayoutError(f"{name}: the levels of {net} are joined by no gate column")

    finish(cell, name, width, wires + [(net, tuple(box)) for net, _, box in pads], pins, t)
    return cell


def draw_tap(name, template=ROW):
    """Well and substrate ties under the rails, nothing else."""
    t = template
    cell = frame(name, t.tap_sites, t)
    width = cell.width

    # substrate tie to VSS
    p_x0 = RULES["TGO.a"]
    p_y0 = RULES["TGO.a"] + RULES["pSD.c1"]
    p_y1 = p_y0 + PTAP_HEIGHT
    tie(cell, p_x0, p_y0, width - p_x0, p_y1, p_type=True)
    cell.add("Metal1.drawing", p_x0, 0, width - p_x0, p_y1)

    # NWell tie to VDD
    n_x0 = RULES["NW.e1"]
    n_y1 = t.height - RULES["NW.e1"]
    n_y0 = n_y1 - NTAP_HEIGHT
    tie(cell, n_x0, n_y0, width - n_x0, n_y1, p_type=False)
    cell.add("Metal1.drawing", n_x0, n_y0, width - n_x0, t.height)

    # pSD along both sides for the neighbours' p Activ
    strip = RULES["pSD.a"]
    cell.add("pSD.drawing", 0, t.psd_edge, strip, t.height)
    cell.add("pSD.drawing", width - strip, t.psd_edge, width, t.height)

    # Close the pSD across the top edge above the NWell tie. Two taps of flipped neighbouring rows
    # that are offset sideways would otherwise meet at the rail with a neck of pSD under pSD.a.
    cell.add("pSD.drawing", 0, n_y1 + RULES["pSD.d1"], width, t.height)
    return cell


# sites of each fill cell
FILL_SITES = {"bf33_fill_1": 1, "bf33_fill_2": 2}


def draw_fill(name, template=ROW):
    """The frame of a signal cell and nothing in it, to carry the wells, pSD and ThickGateOx across a gap.

    Alone, bf33_fill_1 has an NWell one site wide, under NW.a; in a row it merges with its neighbours'.
    """
    if name not in FILL_SITES:
        raise LayoutError(f"{name}: no width for this fill")
    return signal_frame(name, FILL_SITES[name], template)


def draw_tie(name, template=ROW):
    """HI and LO from a cross-coupled pair, each gate driven by the other device's drain.

    The n strip runs source, gate, drain from the left and the p strip drain, gate, source, so the
    drain of each device lies on the side away from the other's source. The n gate column rises
    into the pin band to a poly contact on the HI line, and the p gate column falls to one on the
    LO line, one above the other.
    """
    t = template
    sub = schematic.load(name)
    n_devices = [d for d in sub.devices if d.is_n]
    p_devices = [d for d in sub.devices if not d.is_n]
    if len(n_devices) != 1 or len(p_devices) != 1:
        raise LayoutError(f"{name}: a tie needs one NMOS and one PMOS, got {len(n_devices)} and {len(p_devices)}")
    n, p = n_devices[0], p_devices[0]
    if (n.source, p.source) != ("VSS", "VDD"):
        raise LayoutError(f"{name}: the sources must be on VSS and VDD, got {n.source} and {p.source}")
    if {n.gate, p.gate} & {"VSS", "VDD"}:
        raise LayoutError(f"{name}: a gate is on a rail")
    if (n.gate, p.gate) != (p.drain, n.drain):
        raise LayoutError(f"{name}: each gate must be the other device's drain")
    if n.l != p.l:
        raise LayoutError(f"{name}: the gate columns need one length, got {n.l} and {p.l}")
    if n.w > t.max_wn or p.w > t.max_wp:
        raise LayoutError(f"{name}: widths {n.w}/{p.w} exceed the template's {t.max_wn}/{t.max_wp}")
    high, low, length = p.drain, n.drain, n.l

    # devices
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    right = t.side_margin + 2 * end + length
    sites = -(-(right + t.side_margin) // t.site_width)
    cell = signal_frame(name, sites, t)
    nstrip = diffusion_strip(cell, t.side_margin, t.n_activ_high - n.w, n.w, [n.source, n.gate, n.drain], length)
    pstrip = diffusion_strip(cell, t.side_margin, t.p_activ_low, p.w, [p.drain, p.gate, p.source], length)
    _, gate_left, gate_right = nstrip.gates[0]
    gate_x = (gate_left + gate_right) // 2

    # sources to the rails
    vss = terminal_metal(nstrip, 0)
    vdd = terminal_metal(pstrip, 1)
    wires = [("VSS", (vss[0], 0, vss[2], vss[3])), ("VDD", (vdd[0], vdd[1], vdd[2], t.height))]

    # one line for each output, as tall as a pin, M1.b clear of the source columns
    pin_height = RULES["V1.a"] + 2 * RULES["V1.c1"]
    half_via = RULES["V1.a"] // 2 + RULES["V1.c"]
    high_bottom = vss[3] + RULES["M1.b"]
    low_top = vdd[1] - RULES["M1.b"]
    contact_half = RULES["Cnt.a"] // 2
    high_y = high_bottom + RULES["M1.c1"] + contact_half
    low_y = low_top - RULES["M1.c1"] - contact_half
    pad_half = contact_half + RULES["Cnt.d"]
    if high_y - contact_half < nstrip.y1 + RULES["Cnt.e"] or low_y + contact_half > pstrip.y0 - RULES["Cnt.e"]:
        raise LayoutError(f"{name}: the poly contacts at {high_y} and {low_y} are too near the Activ")
    if (low_y - pad_half) - (high_y + pad_half) < RULES["Gat.b1"]:
        raise LayoutError(f"{name}: the gate columns meet between the poly contacts at {high_y} and {low_y}")

    # gate columns, each from its end cap to its poly contact
    cell.add("GatPoly.drawing", gate_left, nstrip.y0 - RULES["Gat.c"], gate_right, high_y + pad_half)
    cell.add("GatPoly.drawing", gate_left, low_y - pad_half, gate_right, pstrip.y1 + RULES["Gat.c"])
    poly_contact(cell, gate_x, high_y)
    poly_contact(cell, gate_x, low_y)

    # drains, each run to its line, and the lines to the gate contacts and pins
    tracks = {high: nearest_track(t, cell.width, pstrip.terminals[0][3]),
              low: nearest_track(t, cell.width, nstrip.terminals[1][3])}
    pins = {high: (tracks[high] - half_via, high_bottom, tracks[high] + half_via, high_bottom + pin_height),
            low: (tracks[low] - half_via, low_top - pin_height, tracks[low] + half_via, low_top)}
    if pins[high][1] < t.n_activ_high or pins[low][3] > t.p_activ_low:
        raise LayoutError(f"{name}: the pins at {pins[high][1]} and {pins[low][3]} leave the pin band")
    high_drain = terminal_metal(pstrip, 0)
    low_drain = terminal_metal(nstrip, 1)
    reach = contact_half + RULES["M1.c1"]
    wires += [
        (high, (high_drain[0], high_bottom, high_drain[2], high_drain[3])),
        (high, (pins[high][0], high_bottom, gate_x + reach, high_bottom + pin_height)),
        (low, (low_drain[0], low_drain[1], low_drain[2], low_top)),
        (low, (gate_x - reach, low_top - pin_height, pins[low][2], low_top)),
    ]
    finish(cell, name, cell.width, wires, pins, t)
    return cell


# segments of the long NMOS of a delay cell, one for each row of its fold
FOLDS = 3


@dataclass(frozen=True)
class DelayDevices:
    """The devices of a delay cell by their part in it.

    chain holds the long NMOS from the slow node to VSS. The recharge PMOS pulls the slow node up,
    the capacitor loads it, and the inverse of the input drives the output pull-down.
    """
    chain: tuple
    slow: str
    input: str
    inverse: str
    output: str
    capacitor: schematic.Device
    recharge: schematic.Device
    inverse_n: schematic.Device
    inverse_p: schematic.Device
    pull_down: schematic.Device
    pull_up: schematic.Device


def long_chain(name, sub):
    """The long NMOS of a delay cell, ordered from the slow node to VSS, with that node and their gate net.

    They are the NMOS longer than Gat.a3 whose drain and source differ. The fold draws them under one
    GatPoly rectangle in rows of one width, so they need one gate net and one size, and their inner
    nodes stay uncontacted, so no other device and no port may use them.
    """
    long = [d for d in sub.devices if d.is_n and d.l > RULES["Gat.a3"] and d.drain != d.source]
    if not long:
        raise LayoutError(f"{name}: no NMOS longer than Gat.a3 to fold")
    gates = sorted({d.gate for d in long})
    if len(gates) != 1:
        raise LayoutError(f"{name}: the long devices have the gates {gates}, and one GatPoly holds one net")
    sizes = sorted({(d.w, d.l) for d in long})
    if len(sizes) != 1:
        raise LayoutError(f"{name}: the long devices have the sizes {sizes}, and the rows of the fold take one")
    if len(long) != FOLDS:
        raise LayoutError(f"{name}: {len(long)} long devices, and the fold takes {FOLDS}")

    # walk from VSS, one device at each node
    chain, path, free = [], ["VSS"], list(long)
    while free:
        here = [d for d in free if path[-1] in (d.drain, d.source)]
        if len(here) != 1:
            raise LayoutError(f"{name}: the long devices do not form one chain from VSS")
        free.remove(here[0])
        chain.append(here[0])
        path.append(here[0].source if here[0].drain == path[-1] else here[0].drain)
    slow = path[-1]
    if slow in ("VDD", gates[0]):
        raise LayoutError(f"{name}: the chain from VSS ends on {slow}, not on a node of its own")

    # keep the inner nodes bare
    for node in path[1:-1]:
        users = [d.name for d in sub.devices if d not in chain and node in (d.drain, d.gate, d.source, d.bulk)]
        if users or node in sub.ports:
            raise LayoutError(f"{name}: inner node {node} of the chain reaches {users or 'a port'}, "
                              f"and the fold leaves it uncontacted")
    return tuple(reversed(chain)), slow, gates[0]


def delay_devices(name, sub):
    """The devices of a delay cell, found by their nets around the long chain."""
    chain, slow, input_net = long_chain(name, sub)
    rest = [d for d in sub.devices if d not in chain]

    def take(what, is_n, gate, fits):
        found = [d for d in rest if d.is_n == is_n and d.gate == gate and fits({d.drain, d.source})]
        if len(found) != 1:
            raise LayoutError(f"{name}: needs one {what}, found {len(found)}")
        rest.remove(found[0])
        return found[0]

    def other(device, rail):
        return device.source if device.drain == rail else device.drain

    known = {slow, input_net, "VDD", "VSS"}
    capacitor = take(f"NMOS capacitor on {slow}", True, slow, lambda ends: ends == {"VSS"})
    recharge = take(f"PMOS from VDD to {slow} on {input_net}", False, input_net, lambda ends: ends == {slow, "VDD"})
    inverse_p = take(f"PMOS inverse of {input_net}", False, input_net,
                     lambda ends: "VDD" in ends and len(ends - known) == 1)
    inverse = other(inverse_p, "VDD")
    inverse_n = take(f"NMOS inverse of {input_net}", True, input_net, lambda ends: ends == {inverse, "VSS"})
    known.add(inverse)
    pull_up = take(f"output PMOS on {slow}", False, slow, lambda ends: "VDD" in ends and len(ends - known) == 1)
    output = other(pull_up, "VDD")
    pull_down = take(f"output NMOS on {inverse}", True, inverse, lambda ends: ends == {output, "VSS"})
    if rest:
        raise LayoutError(f"{name}: devices {', '.join(d.name for d in rest)} have no place in the delay cell")
    if set(sub.ports) != {input_net, output, "VDD", "VSS"}:
        raise LayoutError(f"{name}: ports {list(sub.ports)}, and the cell has {input_net}, {output} and the rails")
    return DelayDevices(chain, slow, input_net, inverse, output, capacitor, recharge, inverse_n, inverse_p,
                        pull_down, pull_up)


def contact_pad(strip, index):
    """Metal1 column over the contacts of one terminal of a stepped strip."""
    low, high = strip.heights[index]
    bottom, top = contact_span(low, high)
    return box_around(strip.terminals[index][3], bottom - RULES["M1.c1"], top + RULES["M1.c1"])


def draw_delay(name, template=ROW):
    """A delay cell: its long NMOS folded across the n band, the other devices beside and above it.

    The segments of the long device lie in three rows under one GatPoly rectangle, joined in series
    by Activ bridges at alternate ends. The slow node is contacted at the top row's free end, on the
    left, and VSS where the bottom row leaves the fold on the right. That row runs on under the
    capacitor to the input inverse's NMOS, whose gate a poly bar below the row joins to the fold.
    The capacitor's left diffusion drops to the same row and has no contact of its own. The recharge
    and inverse PMOS take their gates from columns of the fold's poly, and the capacitor's gate rises
    into the output PMOS.
    """
    t = template
    devices = delay_devices(name, schematic.fingers(schematic.load(name)))
    chain = devices.chain
    width, length = chain[0].w, chain[0].l
    mc, mnb, mny = devices.capacitor, devices.inverse_n, devices.pull_down
    mpx, mpb, mpy = devices.recharge, devices.inverse_p, devices.pull_up
    slow, input_net, inverse, output = devices.slow, devices.input, devices.inverse, devices.output
    for device in (mc, mnb, mny):
        if device.w > t.max_wn:
            raise LayoutError(f"{name}: {device.name} is {device.w} wide, over the template's {t.max_wn}")
    for device in (mpx, mpb, mpy):
        if device.w > t.max_wp:
            raise LayoutError(f"{name}: {device.name} is {device.w} wide, over the template's {t.max_wp}")
    end = RULES["Cnt.c"] + RULES["Cnt.a"] + RULES["Cnt.f"]
    half = RULES["Cnt.a"] // 2
    pad_half = half + RULES["Cnt.d"]
    line = max(RULES["M1.a"], RULES["Cnt.a"])
    half_via = RULES["V1.a"] // 2 + RULES["V1.c"]

    # The input's pin holds its poly contact alone, so the pins are made tall enough for M1.d.
    pin_height = max(RULES["V1.a"] + 2 * RULES["V1.c1"], snap_up(-(-round(AREAS["M1.d"] * 1e6) // (2 * half_via))))

    # stack the rows of the fold down from the top of the n band
    space = max(RULES["Act.b"], RULES["Gat.b1"])
    top, middle, bottom = [(t.n_activ_high - width - k * (width + space), t.n_activ_high - k * (width + space))
                           for k in range(FOLDS)]
    if bottom[0] < t.n_activ_low:
        raise LayoutError(f"{name}: {FOLDS} rows of {width} need {t.n_activ_high - bottom[0]}, "
                          f"over the template's {t.max_wn}")
    if RULES["Act.c"] - RULES["Gat.d"] < RULES["Act.a"]:
        raise LayoutError(f"{name}: no room for the bridges between Gat.d and Act.c")
    bar_high = bottom[0] - RULES["Gat.d"]
    bar_low = bar_high - 2 * pad_half
    if 2 * bar_low < RULES["Gat.b"]:
        raise LayoutError(f"{name}: the poly bar at {bar_low} comes within Gat.b of the next row's")

    # hang the capacitor and the output NMOS over the bottom row
    mc_low = t.n_activ_high - mc.w
    mny_low = t.n_activ_high - mny.w
    mnb_high = bottom[0] + mnb.w
    if mc_low - RULES["Gat.c"] < bottom[1] + RULES["Gat.d"] or mc_low - bottom[1] < RULES["Act.b"]:
        raise LayoutError(f"{name}: {mc.name} {mc.w} wide comes too near the bottom row of the fold")
    if mny_low - RULES["Gat.c"] < mnb_high + RULES["Gat.c"] + RULES["Gat.b"]:
        raise LayoutError(f"{name}: the gates of {mny.name} and {mnb.name} come within Gat.b")

    # place the gates left to right
    gate_left = t.side_margin + end
    gate_right = gate_left + length
    upper_left = gate_right + RULES["Act.c"] + RULES["Act.b"]
    mc_left = upper_left + RULES["Act.c"]
    mc_right = mc_left + mc.l
    mnb_left = mc_right + RULES["Gat.b"]
    mnb_right = mnb_left + mnb.l

    # The output's contact keeps M1.b from the column of the inverse rising over the output NMOS,
    # so the node between the capacitor and the output NMOS may be wider than its least span.
    inverse_x = mnb_right + RULES["Cnt.f"] + half
    upper_items = [None, slow, "VSS", inverse, output]
    stepped = least_spans(upper_items, [mc.w, mny.w])[1]
    output_x = max(inverse_x + RULES["Cnt.a"] + RULES["M1.b"], mc_right + stepped + mny.l + RULES["Cnt.f"] + half)
    mny_right = output_x - RULES["Cnt.f"] - half
    mny_left = mny_right - mny.l
    if not mny_left - pad_half < inverse_x < mny_right + pad_half:
        raise LayoutError(f"{name}: the poly contact of {inverse} at {inverse_x} misses the gate of {mny.name}")

    # draw the NMOS, to be shifted once the pins have tracks
    inner = Cell(name, 0, t.height)
    top_strip = stepped_strip(inner, gate_left - end, top[0], [width], [slow, input_net, None], length)
    stepped_strip(inner, gate_left - RULES["Act.c"], middle[0], [width], [None, input_net, None], length)
    bottom_strip = stepped_strip(inner, gate_left - RULES["Act.c"], bottom[0], [width, mnb.w],
                                 [None, input_net, "VSS", input_net, inverse], [length, mnb.l],
                                 [RULES["Act.c"], mnb_left - gate_right, end])
    inner.add("Activ.drawing", gate_right + RULES["Gat.d"], middle[1], gate_right + RULES["Act.c"], top[0])
    inner.add("Activ.drawing", gate_left - RULES["Act.c"], bottom[1], gate_left - RULES["Gat.d"], middle[0])
    upper = stepped_strip(inner, upper_left, t.n_activ_high, [mc.w, mny.w], upper_items, [mc.l, mny.l],
                          [RULES["Act.c"], mny_left - mc_right, end], down=True)
    inner.add("Activ.drawing", upper_left, bottom[1], mc_left - RULES["Gat.d"], mc_low)

    # draw the PMOS over the fold and over the capacitor
    p_strip = stepped_strip(inner, gate_left - end, t.p_activ_high, [mpx.w, mpb.w],
                            [slow, input_net, "VDD", input_net, inverse], [mpx.l, mpb.l], down=True)
    if p_strip.gates[1][2] > gate_right:
        raise LayoutError(f"{name}: the gate of {mpb.name} lies past the fold's poly")
    if mpy.l > mc.l:
        raise LayoutError(f"{name}: {mpy.name} is longer than {mc.name}, whose gate it continues")
    pull_up = stepped_strip(inner, mc_right - mpy.l - end, t.p_activ_high, [mpy.w], ["VDD", slow, output], mpy.l,
                            down=True)
    if pull_up.terminals[0][1] - p_strip.terminals[-1][2] < RULES["Act.b"]:
        raise LayoutError(f"{name}: the PMOS strips come within Act.b")

    # stack the lines between the bands, the pins second
    level0 = t.n_activ_high + RULES["Cnt.e"]
    pin_low = level0 + line + RULES["M1.b"]
    pin_high = pin_low + pin_height
    level2 = pin_high + RULES["M1.b"]
    level3 = level2 + line + RULES["M1.b"]
    p_bottom = min(contact_pad(strip, index)[1] for strip in (p_strip, pull_up)
                   for index in range(len(strip.terminals)))
    if level3 + line + RULES["M1.b"] > p_bottom:
        raise LayoutError(f"{name}: the lines between the bands need {level3 + line + RULES['M1.b']}, "
                          f"above the PMOS contacts at {p_bottom}")
    if pin_high > t.p_activ_low:
        raise LayoutError(f"{name}: the pins reach {pin_high}, above the pin band")

    # draw the fold's poly with its PMOS columns and its bar
    inner.add("GatPoly.drawing", gate_left, bottom[0] - RULES["Gat.c"], gate_right, top[1] + RULES["Gat.c"])
    for _, left, right_edge in p_strip.gates:
        inner.add("GatPoly.drawing", left, top[1], right_edge, t.p_activ_high + RULES["Gat.c"])
    inner.add("GatPoly.drawing", gate_right - 2 * pad_half, bar_low, mnb_right, bar_high)
    inner.add("GatPoly.drawing", mnb_left, bar_low, mnb_right, mnb_high + RULES["Gat.c"])

    # run the capacitor's gate up into the output PMOS
    slow_x, contact_y = mc_left + pad_half, level0 + line // 2
    inner.add("GatPoly.drawing", mc_left, mc_low - RULES["Gat.c"], mc_right,
              max(t.n_activ_high + RULES["Gat.c"], contact_y + pad_half))
    poly_contact(inner, slow_x, contact_y)
    _, left, right_edge = pull_up.gates[0]
    inner.add("GatPoly.drawing", left, mc_low - RULES["Gat.c"], right_edge, t.p_activ_high + RULES["Gat.c"])

    # contact the output NMOS's gate
    inner.add("GatPoly.drawing", mny_left, mny_low - RULES["Gat.c"], mny_right, contact_y + pad_half)
    poly_contact(inner, inverse_x, contact_y)

    # take the supplies to the rails
    wires = []
    for strip, index in ((bottom_strip, 1), (upper, 1)):
        box = contact_pad(strip, index)
        wires.append(("VSS", (box[0], 0, box[2], box[3])))
    for strip, index in ((p_strip, 1), (pull_up, 0)):
        box = contact_pad(strip, index)
        wires.append(("VDD", (box[0], box[1], box[2], t.height)))

    # join the slow node's drains and its gate contact
    n_pad, p_pad = contact_pad(top_strip, 0), contact_pad(p_strip, 0)
    wires.append((slow, (n_pad[0], n_pad[1], n_pad[2], p_pad[3])))
    wires.append((slow, (n_pad[0], level0, slow_x + half + RULES["M1.c1"], level0 + line)))

    # join the inverse's drains and its gate contact
    n_pad, p_pad = contact_pad(bottom_strip, 2), contact_pad(p_strip, 2)
    wires.append((inverse, (n_pad[0], n_pad[1], n_pad[2], level2 + line)))
    wires.append((inverse, (p_pad[0], level2, p_pad[2], p_pad[3])))
    wires.append((inverse, (p_pad[0], level2, n_pad[2], level2 + line)))

    # join the output's drains
    n_pad, p_pad = contact_pad(upper, 2), contact_pad(pull_up, 1)
    wires.append((output, (n_pad[0], n_pad[1], n_pad[2], level3 + line)))
    wires.append((output, (p_pad[0], level3, p_pad[2], p_pad[3])))
    wires.append((output, (p_pad[0], level3, n_pad[2], level3 + line)))

    # size the cell
    right = max(rect.x1 for rect in inner.on("Activ.drawing"))
    sites = -(-(right + t.side_margin) // t.site_width)
    cell_width = sites * t.site_width
    input_x = (p_strip.gates[1][1] + p_strip.gates[1][2]) // 2
    inverse_p_left = contact_pad(p_strip, 2)[0]

    # Shift the drawing so that each pin has a track. The output's pad reaches right of its column,
    # clear of the inverse's column, and the input's pad stays clear of the inverse's PMOS column.
    def tracks_at(shift):
        output_track = min(t.tracks(cell_width), key=lambda x: abs(x - output_x - shift))
        input_track = min(t.tracks(cell_width), key=lambda x: abs(x - input_x - shift))
        fits = (output_track - half_via >= inverse_x + shift + half + RULES["M1.b"]
                and output_track + half_via - (output_x + shift - half) <= WIDE_METAL1
                and input_track + half_via <= inverse_p_left + shift - RULES["M1.b"]
                and max(input_track + half_via, input_x + shift + half)
                - min(input_track - half_via, input_x + shift - half) <= WIDE_METAL1)
        distance = abs(output_track - output_x - shift) + abs(input_track - input_x - shift)
        return fits, distance, output_track, input_track

    shifts = [shift for shift in range(0, cell_width - t.side_margin - right + 1, GRID) if tracks_at(shift)[0]]
    if not shifts:
        raise LayoutError(f"{name}: no shift within {sites} sites gives pins {input_net} and {output} their tracks")
    shift = min(shifts, key=lambda shift: tracks_at(shift)[1])
    _, _, output_track, input_track = tracks_at(shift)

    # place the drawing in the frame
    cell = signal_frame(name, sites, t)
    for rect in inner.rects:
        cell.add(rect.layer, rect.x0 + shift, rect.y0, rect.x1 + shift, rect.y1)
    wires = [(net, (box[0] + shift, box[1], box[2] + shift, box[3])) for net, box in wires]

    # add the pins, the input's on the inverse PMOS's gate column
    pin_y = (pin_low + pin_high) // 2
    contact = poly_contact(cell, input_x + shift, pin_y)
    pins = {input_net: (input_track - half_via, pin_low, input_track + half_via, pin_high),
            output: (output_track - half_via, pin_low, output_track + half_via, pin_high)}
    wires.append((input_net, contact))
    finish(cell, name, cell_width, wires, pins, t)
    return cell


DRAWERS = {
    "bf33_inv_1": draw_inv,
    "bf33_fnand2_1": draw_gate,
    "bf33_nand2_1": draw_gate,
    "bf33_buf_1": draw_routed,
    "bf33_buf_4": draw_routed,
    "bf33_fnor2_1": draw_routed,
    "bf33_faoi21_1": draw_routed,
    "bf33_c2_1": draw_routed,
    "bf33_c2r_1": draw_routed,
    "bf33_mutex2_1": draw_routed,
    "bf33_dly_1": draw_delay,
    "bf33_tie_1": draw_tie,
    "bf33_tap_1": draw_tap,
    "bf33_fill_1": draw_fill,
    "bf33_fill_2": draw_fill,
}


def draw(name):
    if name not in DRAWERS:
        raise LayoutError(f"no description of {name}")
    return DRAWERS[name](name)
