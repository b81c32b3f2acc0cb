"""LEF abstracts written from the cells' GDS."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from bide import logic, schematic
from bide.tech import LAYERS
from bide.template import ROW

SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
METALS = ("Metal1", "Metal2")

# LEF class of each kind of cell in bide/logic.py
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


class LefError(ValueError):
    pass


@dataclass
class Abstract:
    name: str
    width: float
    height: float
    ports: tuple
    directions: dict
    pins: dict
    obstructions: list
    gate_area: dict
    diffusion_area: dict


def directions(verilog_path):
    """Port directions from a Verilog model."""
    path = Path(verilog_path)
    if not path.exists():
        raise LefError(f"{path}: no Verilog model")
    found = {}
    for kind, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", path.read_text(), re.M):
        for name in names.split(","):
            found[name.strip().split()[-1]] = kind.upper()
    return found


def read_cell(gds_path, name=None):
    """The cell of that name in a GDS file, or without a name its one top cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise LefError(f"{path}: no GDS file (make gds writes it)")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise LefError(f"{path}: not a readable GDS file ({error})") from error

    # pick by name
    if name is not None:
        found = [cell for cell in library.cells if cell.name == name]
        if not found:
            raise LefError(f"{path}: no cell {name}")
        return found[0]

    # take the one top cell otherwise
    tops = library.top_level()
    if len(tops) != 1:
        raise LefError(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0]


def _shapes(cell, layer_name):
    number, datatype = LAYERS[layer_name]
    return [p for p in cell.get_polygons(layer=number, datatype=datatype)]


def _box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    if len(polygon.points) != 4 or abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-9:
        raise LefError("only rectangles are written to LEF")
    return (x0, y0, x1, y1)


def abstract(gds_path, verilog_path, schematic_path):
    cell = read_cell(gds_path)
    boundary = _shapes(cell, "prBoundary.boundary")
    if len(boundary) != 1:
        raise LefError(f"{gds_path}: expected one prBoundary, found {len(boundary)}")
    x0, y0, x1, y1 = _box(boundary[0])
    if abs(x0) > 1e-9 or abs(y0) > 1e-9:
        raise LefError(f"{gds_path}: the boundary does not start at the origin")
    width, height = x1, y1

    ports = directions(verilog_path)
    sub = schematic.load(cell.name, Path(schematic_path).parent)

    pins, obstructions = {}, []
    nets_of_metal1 = []
    for metal in METALS:
        rects = [_box(p) for p in _shapes(cell, f"{metal}.drawing")]
        merged = gdstk.boolean([gdstk.rectangle(r[:2], r[2:]) for r in rects], [], "or") if rects else []
        text_number, text_type = LAYERS[f"{metal}.text"]
        owners = {}
        for label in cell.labels:
            if (label.layer, label.texttype) != (text_number, text_type):
                continue
            hits = [i for i, poly in enumerate(merged) if poly.contain(label.origin)]
            if not hits:
                raise LefError(f"{gds_path}: label {label.text} is on no {metal} shape")
            owners.setdefault(hits[0], label.text)
        if metal == "Metal1":
            nets_of_metal1 = [(poly, owners[i]) for i, poly in enumerate(merged) if i in owners]
        for rect in rects:
            centre = ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
            owner = next((owners[i] for i, poly in enumerate(merged) if i in owners and poly.contain(centre)), None)
            if owner is None:
                obstructions.append((metal, rect))
            else:
                pins.setdefault(owner, []).append((metal, rect))

    missing = [p for p in sub.ports if p not in pins]
    if missing:
        raise LefError(f"{gds_path}: ports {', '.join(missing)} have no labelled metal")
    extra = [p for p in pins if p not in sub.ports]
    if extra:
        raise LefError(f"{gds_path}: labels {', '.join(extra)} are not ports of the schematic")

    gate_area = {}
    for dev in sub.devices:
        gate_area[dev.gate] = gate_area.get(dev.gate, 0.0) + dev.w * dev.l * 1e-6
    return Abstract(cell.name, width, height, sub.ports, ports, pins, obstructions, gate_area,
                    diffusion_area(cell, nets_of_metal1))


def diffusion_area(cell, nets_of_metal1):
    """Source and drain area that each labelled Metal1 net reaches through its contacts, in um2."""
    activ = _shapes(cell, "Activ.drawing")
    poly = _shapes(cell, "GatPoly.drawing")
    pieces = gdstk.boolean(activ, poly, "not") if activ else []
    centres = [tuple(c.points.mean(axis=0)) for c in _shapes(cell, "Cont.drawing")]
    area = {}
    for piece in pieces:
        nets = {net for centre in centres if piece.contain(centre)
                for metal, net in nets_of_metal1 if metal.contain(centre)}
        for net in nets:
            area[net] = area.get(net, 0.0) + piece.area()
    return area


def macro_class(cell):
    """The LEF class of a cell, from its kind in bide/logic.py."""
    try:
        kind = logic.cell_logic(cell).kind
    except logic.LogicError as error:
        raise LefError(str(error)) from error
    if kind not in CLASSES:
        raise LefError(f"{cell}: no LEF class for a {kind} cell")
    return CLASSES[kind]


def _rect_line(rect):
    return "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*rect)


def write(gds_path, verilog_path, schematic_path, command=""):
    a = abstract(gds_path, verilog_path, schematic_path)
    name, ports, pins = a.name, a.directions, a.pins
    lef_class = macro_class(name)
    lines = [
        f"# {name}: written from its GDS by {command or 'bide.lef'}",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"  CLASS {lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {a.width:.3f} BY {a.height:.3f} ;",
        "  SYMMETRY X Y ;",
        "  SITE bf33_site ;",
    ]
    for pin in a.ports:
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            if pin not in ports:
                raise LefError(f"{name}: port {pin} has no direction in the Verilog model")
            lines += [f"    DIRECTION {ports[pin]} ;", "    USE SIGNAL ;"]
            if ports[pin] == "INPUT" and a.gate_area.get(pin):
                lines.append(f"    ANTENNAGATEAREA {a.gate_area[pin]:.4f} LAYER Metal1 ;")
            if ports[pin] != "INPUT" and a.diffusion_area.get(pin):
                lines.append(f"    ANTENNADIFFAREA {a.diffusion_area[pin]:.4f} LAYER Metal1 ;")
        lines.append("    PORT")
        for metal in METALS:
            rects = [r for m, r in pins[pin] if m == metal]
            if rects:
                lines.append(f"      LAYER {metal} ;")
                lines += [_rect_line(r) for r in rects]
        lines += ["    END", f"  END {pin}"]
    if a.obstructions:
        lines.append("  OBS")
        for metal in METALS:
            rects = [r for m, r in a.obstructions if m == metal]
            if rects:
                lines.append(f"    LAYER {metal} ;")
                lines += [_rect_line(r) for r in rects]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_lef(template=ROW, command=""):
    return "\n".join([
        f"# bf33_site: written by {command or 'bide.lef'}",
        "VERSION 5.8 ;",
        "",
        "SITE bf33_site",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template.site_width / 1000:.3f} BY {template.height / 1000:.3f} ;",
        "END bf33_site",
        "",
        "END LIBRARY",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="lef")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    command = "make lef"
    (out / "bf33_site.lef").write_text(site_lef(command=command))
    for name in args.cells:
        try:
            text = write(Path(args.gds) / f"{name}.gds", f"cells/{name}.v", f"cells/{name}.spice",
                         command=command)
        except (LefError, schematic.SchematicError) as error:
            print(f"lef: {error}", file=sys.stderr)
            return 1
        (out / f"{name}.lef").write_text(text)
        print(f"lef: {out / name}.lef")
    return 0


if __name__ == "__main__":
    sys.exit(main())
