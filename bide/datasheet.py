"""Cell datasheet beside the kit's nearest cells."""

import argparse
import os
import sys
import textwrap
from pathlib import Path
from typing import NamedTuple

from bide import liberty, logic, picture
from bide.characterise import DISABLE_LEVEL, FORCE_OFFSET
from bide.liberty import TABLE_POINT, LibertyError, Point


class Kit(NamedTuple):
    cell: str
    renamed: dict = {}
    point: Point = TABLE_POINT


# kit's nearest cells, with the bf33 pins whose kit pin has another name
NEAREST = {
    "bf33_inv_1": (Kit("sg13g2_inv_1"),),
    "bf33_buf_1": (Kit("sg13g2_buf_1", {"Y": "X"}),),
    # The loads of the kit's sg13g2_buf_4 tables run from 0.001 to 1.2 pF, so 0.001 pF is the one
    # load that they share with the bf33 grid. Compare there, on both grids, rather than interpolate.
    "bf33_buf_4": (Kit("sg13g2_buf_4", {"Y": "X"}, Point(0.174, 0.001)),),
    "bf33_nand2_1": (Kit("sg13g2_nand2_1"),),
    "bf33_fnand2_1": (Kit("sg13g2_nand2_1"),),
    "bf33_fnor2_1": (Kit("sg13g2_nor2_1"),),
    "bf33_faoi21_1": (Kit("sg13g2_a21oi_1", {"B": "B1"}),),
    # one bf33_tie_1 gives both levels
    "bf33_tie_1": (Kit("sg13g2_tiehi", {"HI": "L_HI"}), Kit("sg13g2_tielo", {"LO": "L_LO"})),
    "bf33_fill_1": (Kit("sg13g2_fill_1"),),
    "bf33_fill_2": (Kit("sg13g2_fill_2"),),
}


class Paper(NamedTuple):
    reference: str
    ratios: tuple


# The paper's delay element against a single inverter, "Glitch Power Minimization by Selective
# Gate Freezing" (section III-B, Fig. 4): about 16 times the delay, 3 times the power, 4 times the area
PAPER = {
    "bf33_dly_1": Paper("bf33_inv_1", (("area", 4), ("rising delay", 16), ("energy", 3))),
}
PAPER_TITLE = "Glitch Power Minimization by Selective Gate Freezing"

# layout pictures, beside the datasheet
PICTURES = "layout"
WIDTH = 96
COMMAND = "make datasheet (python -m bide.datasheet)"

DELAYS = (("delay", "cell_rise", "rise"), ("delay", "cell_fall", "fall"),
          ("output slew", "rise_transition", "rise"), ("output slew", "fall_transition", "fall"))


class DatasheetError(ValueError):
    pass


class Corner(NamedTuple):
    path: str
    library: object
    label: str


class Row(NamedTuple):
    figure: str
    values: tuple
    kit: object
    exact: bool = False


def shown(path):
    """A path as the datasheet names it, with $PDK_ROOT in place of the kit's folder."""
    path = Path(path)
    root = os.environ.get("PDK_ROOT")
    if root and path.resolve().is_relative_to(Path(root).resolve()):
        return f"$PDK_ROOT/{path.resolve().relative_to(Path(root).resolve())}"
    if path.resolve().is_relative_to(Path.cwd()):
        return str(path.resolve().relative_to(Path.cwd()))
    return str(path)


def corner(path):
    library = liberty.read(path)
    liberty.check_units(library)
    voltage = library.number("nom_voltage")
    temperature = library.number("nom_temperature")
    return Corner(shown(path), library, f"{voltage:g} V, {temperature:g} C")


# figures of one cell

def greatest(values):
    """The greatest of the figures of one arc over its when conditions, or None with none."""
    return max(values) if values else None


def refuse(group, message):
    raise DatasheetError(f"{group.where()}: {group.label()} {message}")


def arc_pairs(cell):
    """(related pin, output pin, timing type) of every timing group and (related pin, output pin)
    of every internal_power group, in file order."""
    timing, energy = [], []
    for pin in liberty.pins(cell):
        for group in pin.children("timing"):
            kind = liberty.timing_type(group)
            if kind not in logic.TIMING_TYPES:
                refuse(group, f"is {kind}, which the datasheet does not show yet")
            for source in liberty.related_pins(group) or [None]:
                if source is None:
                    refuse(group, "has no related_pin")
                if (source, pin.name, kind) not in timing:
                    timing.append((source, pin.name, kind))
        for group in pin.children("internal_power"):
            if pin.get("direction") == "input":
                refuse(group, "is on an input pin, which the datasheet does not show yet")
            for source in liberty.related_pins(group) or [None]:
                if source is None:
                    refuse(group, "has no related_pin")
                if (source, pin.name) not in energy:
                    energy.append((source, pin.name))
    return timing, energy


def delay(cell, source, output, kind, timing_type="combinational", point=TABLE_POINT):
    """A timing table at a grid point in ps, the greatest over the arc's groups that have it."""
    pin = [p for p in liberty.pins(cell) if output in p.names]
    groups = liberty.timing(pin[0], source, timing_type) if pin else []
    return greatest([1000 * liberty.value_at(liberty.table(g, kind), *point)
                     for g in groups if liberty.has_table(g, kind)])


def energy(cell, source, output, point=TABLE_POINT):
    """rise_power plus fall_power at a grid point in fJ, the greatest over the arc's groups."""
    pin = [p for p in liberty.pins(cell) if output in p.names]
    groups = liberty.internal_power(pin[0], source) if pin else []
    return greatest([
        1000 * (liberty.value_at(liberty.table(g, "rise_power"), *point)
                + liberty.value_at(liberty.table(g, "fall_power"), *point))
        for g in groups
    ])


def capacitance(cell, name):
    pin = [p for p in liberty.pins(cell) if name in p.names]
    return 1000 * pin[0].number("capacitance") if pin and "capacitance" in pin[0].attributes else None


def same_arcs(cells, corners):
    """Refuse corners whose arcs or inputs differ from those of the first corner."""
    first = arc_pairs(cells[0]) + ([p.name for p in liberty.pins(cells[0], "input")],)
    for cell, other in zip(cells[1:], corners[1:]):
        found = arc_pairs(cell) + ([p.name for p in liberty.pins(cell, "input")],)
        for what, ours, theirs in zip(("timing arcs", "internal_power arcs", "inputs"), first, found):
            if ours != theirs:
                raise DatasheetError(
                    f"{other.path}: {cell.name} has the {what} {pairs(theirs)}, {corners[0].path} has {pairs(ours)}"
                )


def pairs(items):
    return ", ".join(item if isinstance(item, str) else f"{item[0]} to {item[1]}" for item in items) or "none"


def at(point):
    return f"at {point.slew:g} ns, {point.load:g} pF"


def shared_rows(kits, kit_cells, areas, leakages):
    """Area and leakage beside each of several kit cells and beside their sum."""
    found = []
    for figure, values, attribute, exact in (("area (um2)", areas, "area", True),
                                             ("leakage (pW)", leakages, "cell_leakage_power", False)):
        kit_values = [c.number(attribute) for c in kit_cells]
        for entry, kit_value in zip(kits, kit_values):
            found.append(Row(f"{figure} beside {entry.cell}", values, kit_value, exact))
        found.append(Row(f"{figure} beside both together", values, sum(kit_values), exact))
    return found


def rows(name, corners, kit):
    """Figures of one cell at every bf33 corner and in its kit cells, if it has any."""
    cells = [liberty.cell(c.library, name) for c in corners]
    kits = NEAREST.get(name, ())
    kit_cells = [liberty.cell(kit.library, entry.cell) for entry in kits]
    areas = tuple(c.number("area") for c in cells)
    timing, energies = arc_pairs(cells[0])

    # a cell with neither kit cell nor arc gets its area alone
    if not kits and not timing:
        return [Row("area (um2)", areas, None, exact=True)]

    # check the renamed kit pins and the corners
    ours = [p.name for p in liberty.pins(cells[0])]
    for entry, kit_cell in zip(kits, kit_cells):
        for pin, theirs in entry.renamed.items():
            if pin in ours:
                liberty.pin(kit_cell, theirs)
    same_arcs(cells, corners)
    leakages = tuple(c.number("cell_leakage_power") for c in cells)

    # a cell that does the work of several kit cells has no pin to compare
    if len(kits) > 1:
        if timing or energies or liberty.pins(cells[0], "input"):
            raise DatasheetError(
                f"{corners[0].path}: {name} has inputs or arcs, and the datasheet compares a cell with"
                f" several kit cells ({', '.join(entry.cell for entry in kits)}) by area and leakage alone"
            )
        return shared_rows(kits, kit_cells, areas, leakages)

    entry = kits[0] if kits else None
    kit_cell = kit_cells[0] if kits else None
    moved = entry is not None and entry.point != TABLE_POINT

    def kit_figure(measure, *arguments, **options):
        return measure(kit_cell, *arguments, **options) if kit_cell is not None else None

    def kit_pin(pin):
        return entry.renamed.get(pin, pin) if entry is not None else pin

    def compared(kit_value, what):
        if kit_value is None:
            raise DatasheetError(f"{kit.path}: {entry.cell} has no {what} to compare with {name} {at(entry.point)}")
        return kit_value

    found = [Row("area (um2)", areas, kit_cell.number("area") if kit_cell is not None else None, exact=True)]
    for source, output, timing_type in timing:
        for figure, kind, edge in DELAYS:
            values = tuple(delay(c, source, output, kind, timing_type) for c in cells)
            if timing_type == "combinational":
                label = f"{figure} {source} to {output}, {edge} (ps)"
                if moved:
                    # the kit's figure stands in a second row at the point that both grids hold
                    found.append(Row(label, values, None))
                    found.append(Row(
                        f"{label} {at(entry.point)}",
                        tuple(delay(c, source, output, kind, point=entry.point) for c in cells),
                        compared(kit_figure(delay, kit_pin(source), kit_pin(output), kind, point=entry.point),
                                 f"{kind} from {kit_pin(source)} to {kit_pin(output)}"),
                    ))
                    continue
                kit_value = kit_figure(delay, kit_pin(source), kit_pin(output), kind)
            else:
                if values[0] is None:
                    continue
                into = {("three_state_enable", "rise"): "Z to 1", ("three_state_enable", "fall"): "Z to 0",
                        ("three_state_disable", "rise"): "0 to Z", ("three_state_disable", "fall"): "1 to Z"}
                label = f"{figure} {source} to {output}, {into[(timing_type, edge)]} (ps)"
                kit_value = None
            found.append(Row(label, values, kit_value))
    for pin in liberty.pins(cells[0], "input"):
        found.append(Row(
            f"capacitance {pin.name} (fF)",
            tuple(capacitance(c, pin.name) for c in cells),
            kit_figure(capacitance, kit_pin(pin.name)),
        ))
    for pin in liberty.pins(cells[0], "output"):
        if pin.get("three_state") is not None:
            found.append(Row(f"capacitance {pin.name}, driver off (fF)",
                             tuple(capacitance(c, pin.name) for c in cells), None))
    found.append(Row("leakage (pW)", leakages,
                     kit_cell.number("cell_leakage_power") if kit_cell is not None else None))
    for source, output in energies:
        label = f"energy {source} to {output} (fJ)"
        values = tuple(energy(c, source, output) for c in cells)
        if moved:
            found.append(Row(label, values, None))
            found.append(Row(
                f"{label} {at(entry.point)}",
                tuple(energy(c, source, output, entry.point) for c in cells),
                compared(kit_figure(energy, kit_pin(source), kit_pin(output), entry.point),
                         f"internal_power from {kit_pin(source)} to {kit_pin(output)}"),
            ))
            continue
        found.append(Row(label, values, kit_figure(energy, kit_pin(source), kit_pin(output))))
    return found


def single_arc(cell):
    """The one combinational arc of a cell that the paper's ratios compare, as (related pin, output)."""
    timing, energies = arc_pairs(cell)
    arcs = [(source, output) for source, output, kind in timing if kind == "combinational"]
    if len(arcs) != 1 or energies != arcs:
        raise DatasheetError(f"{cell.where()}: {cell.name} needs one combinational arc with its energy "
                             f"to compare with the paper, not {pairs(arcs)}")
    return arcs[0]


def paper_rows(name, corners):
    """The cell over the paper's reference cell at every corner, beside the paper's ratios."""
    paper = PAPER[name]
    found = {figure: [] for figure, _ in paper.ratios}
    for c in corners:
        cell = liberty.cell(c.library, name)
        if paper.reference not in liberty.cells(c.library):
            raise DatasheetError(f"{c.path}: no {paper.reference}, which {name} is compared with")
        reference = liberty.cell(c.library, paper.reference)
        ours, theirs = single_arc(cell), single_arc(reference)
        measures = {
            "area": (cell.number("area"), reference.number("area")),
            "rising delay": (delay(cell, *ours, "cell_rise"), delay(reference, *theirs, "cell_rise")),
            "energy": (energy(cell, *ours), energy(reference, *theirs)),
        }
        for figure, _ in paper.ratios:
            value, base = measures[figure]
            if value is None or base is None or base <= 0:
                raise DatasheetError(f"{c.path}: no {figure} of {name} over {paper.reference}")
            found[figure].append(value / base)
    return [Row(f"{figure} over {paper.reference}", tuple(found[figure]), value)
            for figure, value in paper.ratios]


# text

def number(value, exact=False, significant=4):
    """Significant digits, never in exponent form, or up to four decimals when exact."""
    if value is None:
        return "none"
    if exact:
        return f"{value:.4f}".rstrip("0").rstrip(".")
    if value == 0:
        return "0"
    digits = significant - 1 - int(f"{abs(value):e}".split("e")[1])
    return f"{value:.{max(digits, 0)}f}"


def ratio(value, kit):
    if kit is None or kit == 0:
        return ""
    return number(value / kit, significant=3)


def table(header, body):
    """A reStructuredText simple table."""
    widths = [max(len(row[n]) for row in [header] + body) for n in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def introduction(name):
    """The paragraph that opens the section of one cell, as lines."""
    kits = NEAREST.get(name, ())
    if not kits:
        return []
    if len(kits) > 1:
        pins = ", and ".join(f"{ours} stands for {theirs} of {entry.cell}"
                             for entry in kits for ours, theirs in entry.renamed.items())
        sentences = [
            f"One {name} does the work of the kit's {' and '.join(entry.cell for entry in kits)} together,",
            "so its area and leakage stand beside each of them and beside their sum.",
            "Where a design needs both levels, the ratio to the sum is the one to read.",
            f"{pins}.",
        ]
        return textwrap.wrap(" ".join(sentences), WIDTH)
    entry = kits[0]
    sentences = [f"You can compare {name} with the kit's {entry.cell}."]
    if entry.point != TABLE_POINT:
        sentences += [
            f"The tables of {entry.cell} have no entry at {TABLE_POINT.load:g} pF,",
            f"so its delays, slews and energy stand in the rows marked {at(entry.point)},",
            f"a point that both grids hold, and the rows at {TABLE_POINT.load:g} pF have no kit figure.",
            f"At {entry.point.load:g} pF the output is nearly unloaded,",
            "so those rows compare the cells' own delay, not their drive.",
        ]
    return textwrap.wrap(" ".join(sentences), WIDTH)


def render(corners, kit, gds):
    """The datasheet text for bf33 corners (first one leading), the kit and the cells' GDS folder."""
    labels = [c.label for c in corners]
    if len(set(labels)) != len(labels):
        raise DatasheetError(f"two bf33 Liberty files are at the same conditions ({', '.join(labels)})")
    names = liberty.cells(corners[0].library)
    for c in corners[1:]:
        for name in names:
            if name not in liberty.cells(c.library):
                raise DatasheetError(f"{c.path}: no cell {name}, which {corners[0].path} has")
        for name in liberty.cells(c.library):
            if name not in names:
                raise DatasheetError(f"{corners[0].path}: no cell {name}, which {c.path} has")
    sources = [c.path for c in corners] + [kit.path]

    text = [
        ".. Generated by make datasheet (python -m bide.datasheet) from",
        *[f"   {path}" for path in sources],
        f"   and the cells' GDS in {gds}, which give the pictures in {PICTURES}/.",
        "   Edit bide/datasheet.py or the Liberty files, not this file.",
        "",
    ]
    text += heading("bf33 datasheet", "=")
    text += [
        "bf33 is a 3.3 V standard-cell library for IHP SG13G2, built from thick-oxide sg13_hv devices.",
        "This datasheet gives the figures of each cell at every bf33 corner, beside the nearest cell",
        "of the kit's own library (sg13g2_stdcell). Every figure comes from the committed Liberty files",
        "in the table below.",
        "",
    ]
    text += table(
        ["column", "Liberty file", "library"],
        [[c.label, c.path, c.library.name] for c in corners] + [[f"kit {kit.label}", kit.path, kit.library.name]],
    )
    text += [""]

    layers = [style.layer.split(".")[0] for style in picture.STYLES]
    text += heading("Reading the tables", "-")
    text += [
        f"Every delay, output slew and energy is read at an input slew of {TABLE_POINT.slew:g} ns and an",
        f"output load of {TABLE_POINT.load:g} pF (about four bf33_inv_1 inputs). That point is on the grid",
        "of every bf33 table, so no figure is interpolated.",
        "",
        "Delay is cell_rise and cell_fall, output slew is rise_transition and fall_transition, and",
        "capacitance is the capacitance attribute of the input pin. Leakage is cell_leakage_power.",
        "Energy is rise_power plus fall_power of the arc's internal_power group, so it covers one",
        "rising and one falling output. Where a cell has several groups for one arc, each under its",
        "own when condition, the table gives the greatest of them.",
        "",
        "Each ratio is the bf33 figure divided by the kit's figure at the same point. A ratio is left",
        "blank where the kit cell has no such pin or arc, where its figure is zero, or where its tables",
        "have no entry at the datasheet's point. Such a cell is compared in extra rows at a point that",
        "both tables hold, and each of those rows names its point. When you read the ratios, note",
        "that the kit's cells are 1.2 V thin-oxide cells, so the ratios show the price of 3.3 V",
        "operation and are not a like-for-like contest.",
        "",
    ]
    text += textwrap.wrap(" ".join([
        f"The picture of each cell is drawn from its GDS in {gds}.",
        f"It shows the drawing layers alone, which are, from the bottom up, {', '.join(layers[:-1])} and {layers[-1]}.",
        "Each is a translucent fill in the colour of the kit's layer table.",
        "VSS runs along the bottom and VDD along the top.",
        f"Every picture has the same scale of {picture.PIXELS_PER_UM} pixels per um,",
        "so you can compare the cells' sizes by eye.",
    ]), WIDTH)
    text += [""]
    frozen = [name for name in names
              if any(p.get("three_state") is not None for p in liberty.pins(liberty.cell(corners[0].library, name)))]
    if frozen:
        text += heading("Frozen outputs", "-")
        text += [
            f"The F-Gates ({', '.join(frozen)}) float their output while C is low and the pull-down would",
            "conduct. A frozen output that is high stays high, and fast rising inputs lift it above VDD. A",
            "frozen output that is low passes a rising glitch, because an input that falls turns a pull-up",
            "on, and then floats until C is released. No bench bounds that glitch. The benches frozen_bump",
            "and frozen_hold bound the other two cases, as the guide Frozen outputs of bf33_fnand2_1 describes.",
            "",
            "The rows from Z and into Z are the three_state_enable and three_state_disable arcs. A disable",
            "delay runs from the input's 50% point until the current into the output has fallen to",
            f"{DISABLE_LEVEL:.0%} of its value before the edge, with the output held {FORCE_OFFSET:.0%} of vdd off its rail.",
            "It does not depend on the load, and its output slew repeats it, as in the kit's own",
            "three-state cells. The driver-off capacitance is charge over swing with every driver off.",
            "",
        ]

    text += heading("Cells", "-")
    text += table(["bf33 cell", "nearest kit cell"],
                  [[name, " and ".join(entry.cell for entry in NEAREST.get(name, ())) or "none"] for name in names])
    text += [""]

    for name in names:
        found = rows(name, corners, kit)
        text += heading(name, "~")
        text += [f".. image:: {PICTURES}/{name}.svg", f"   :alt: layout of {name}", ""]
        opening = introduction(name)
        if opening:
            text += opening + [""]
        elif len(found) > 1:
            text += ["The kit has no such cell, so no ratio is given.", ""]
        else:
            text += ["The kit has no such cell, so only the area is given.", ""]
        header = ["figure", *labels, f"kit {kit.label}", *[f"{label} / kit" for label in labels]]
        body = [
            [row.figure, *[number(v, row.exact) for v in row.values], number(row.kit, row.exact),
             *[ratio(v, row.kit) for v in row.values]]
            for row in found
        ]
        text += table(header, body)
        text += [""]
        if name in PAPER:
            reference = PAPER[name].reference
            given = dict(PAPER[name].ratios)
            text += textwrap.wrap(" ".join([
                f"{name} is the delay element of \"{PAPER_TITLE}\" (section III-B, Fig. 4), whose authors",
                f"give its delay, power and area as about {given['rising delay']:g}, {given['energy']:g} and",
                f"{given['area']:g} times those of a single inverter.",
                f"The table gives the same ratios over {reference} from the Liberty files at the datasheet's",
                "point. The delays are both rising outputs, and the energies are internal energies, which",
                "leave out the load's own CV^2. The bench dly_ratio measures the delay and energy ratios",
                f"at one {reference} input, where the specification judges them.",
            ]), WIDTH)
            text += [""]
            found = paper_rows(name, corners)
            text += table(["ratio", *labels, "paper"],
                          [[row.figure, *[number(v, significant=3) for v in row.values], number(row.kit, exact=True)]
                           for row in found])
            text += [""]
    return "\n".join(text)


def build(lib_paths, kit_path, gds):
    """The datasheet text and the SVG picture of each cell, by name."""
    if not lib_paths:
        raise DatasheetError("no bf33 Liberty file given")
    corners = [corner(path) for path in lib_paths]
    text = render(corners, corner(kit_path), shown(gds))

    # draw every cell, refusing one whose GDS is missing
    pictures = {name: picture.svg(shown(Path(gds) / f"{name}.gds"), name, COMMAND)
                for name in liberty.cells(corners[0].library)}
    return text, pictures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.datasheet", description=__doc__)
    parser.add_argument("--lib", action="append", required=True, help="bf33 Liberty file, the typical one first")
    parser.add_argument("--kit", required=True, help="the kit's typ_1p20V_25C Liberty file")
    parser.add_argument("--gds", required=True, help="folder of the cells' GDS, one NAME.gds a cell")
    parser.add_argument("--out", required=True, help="the datasheet; the pictures go in layout/ beside it")
    arguments = parser.parse_args(argv)
    try:
        text, pictures = build(arguments.lib, arguments.kit, arguments.gds)
    except (DatasheetError, LibertyError, picture.PictureError) as error:
        print(f"bide.datasheet: {error}", file=sys.stderr)
        return 1

    # write the pictures, then the datasheet that shows them
    out = Path(arguments.out)
    folder = out.parent / PICTURES
    folder.mkdir(parents=True, exist_ok=True)
    for name, drawing in pictures.items():
        path = folder / f"{name}.svg"
        path.write_text(drawing)
        print(f"{path}: {len(drawing.encode()) / 1000:.1f} kB")
    out.write_text(text)
    print(f"{out}: written from {len(arguments.lib)} bf33 Liberty files, {arguments.kit} and {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
