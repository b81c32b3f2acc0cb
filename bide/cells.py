"""bf33 cell descriptions and their drawing."""

from bide import schematic
from bide.layout import Cell, LayoutError, contact_span, diffusion_strip, poly_contact, tie, snap_up
from bide.tech import RULES, WIDE_METAL1
from bide.template import ROW

# tie heights in bf33_tap_1, nm
PTAP_HEIGHT = 320
NTAP_HEIGHT = 480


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
    sub = schematic.load(name)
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
    return cell


DRAWERS = {
    "bf33_inv_1": draw_inv,
    "bf33_tap_1": draw_tap,
}


def draw(name):
    if name not in DRAWERS:
        raise LayoutError(f"no description of {name}")
    return DRAWERS[name](name)
