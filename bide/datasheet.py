"""Cell datasheet beside the kit's nearest cells."""

import argparse
import os
import sys
from pathlib import Path
from typing import NamedTuple

from bide import liberty, logic
from bide.characterise import DISABLE_LEVEL, FORCE_OFFSET
from bide.liberty import TABLE_POINT, LibertyError

# kit's nearest cell, with the bf33 pins whose kit pin has another name
NEAREST = {
    "bf33_inv_1": ("sg13g2_inv_1", {}),
    "bf33_buf_1": ("sg13g2_buf_1", {"Y": "X"}),
    "bf33_buf_4": ("sg13g2_buf_4", {"Y": "X"}),
    "bf33_nand2_1": ("sg13g2_nand2_1", {}),
    "bf33_fnand2_1": ("sg13g2_nand2_1", {}),
    "bf33_fnor2_1": ("sg13g2_nor2_1", {}),
    "bf33_faoi21_1": ("sg13g2_a21oi_1", {"B": "B1"}),
    "bf33_tie_1": ("sg13g2_tiehi", {"HI": "L_HI"}),
    "bf33_fill_1": ("sg13g2_fill_1", {}),
    "bf33_fill_2": ("sg13g2_fill_2", {}),
}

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


def delay(cell, source, output, kind, timing_type="combinational"):
    """A timing table at TABLE_POINT in ps, the greatest over the arc's groups that have it."""
    pin = [p for p in liberty.pins(cell) if output in p.names]
    groups = liberty.timing(pin[0], source, timing_type) if pin else []
    return greatest([1000 * liberty.value_at(liberty.table(g, kind), *TABLE_POINT)
                     for g in groups if liberty.has_table(g, kind)])


def energy(cell, source, output):
    """rise_power plus fall_power at TABLE_POINT in fJ, the greatest over the arc's groups."""
    pin = [p for p in liberty.pins(cell) if output in p.names]
    groups = liberty.internal_power(pin[0], source) if pin else []
    return greatest([
        1000 * (liberty.value_at(liberty.table(g, "rise_power"), *TABLE_POINT)
                + liberty.value_at(liberty.table(g, "fall_power"), *TABLE_POINT))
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


def rows(name, corners, kit):
    """Figures of one cell at every bf33 corner and in the kit cell, if it has one."""
    cells = [liberty.cell(c.library, name) for c in corners]
    kit_name, renamed = NEAREST.get(name, (None, {}))

    # a cell the kit lacks gets every figure and no ratio
    kit_cell = liberty.cell(kit.library, kit_name) if kit_name else None
    area = Row("area (um2)", tuple(c.number("area") for c in cells),
               kit_cell.number("area") if kit_cell is not None else None, exact=True)
    timing, energies = arc_pairs(cells[0])
    if kit_cell is None and not timing:
        return [area]

    # check the renamed kit pins and the corners
    if kit_cell is not None:
        for ours, theirs in renamed.items():
            if ours in [p.name for p in liberty.pins(cells[0])]:
                liberty.pin(kit_cell, theirs)
    same_arcs(cells, corners)

    def kit_figure(measure, *arguments):
        return measure(kit_cell, *arguments) if kit_cell is not None else None

    def kit_pin(pin):
        return renamed.get(pin, pin)

    found = [area]
    for source, output, timing_type in timing:
        for figure, kind, edge in DELAYS:
            values = tuple(delay(c, source, output, kind, timing_type) for c in cells)
            if timing_type == "combinational":
                label = f"{figure} {source} to {output}, {edge} (ps)"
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
    found.append(Row(
        "leakage (pW)",
        tuple(c.number("cell_leakage_power") for c in cells),
        kit_cell.number("cell_leakage_power") if kit_cell is not None else None,
    ))
    for source, output in energies:
        found.append(Row(
            f"energy {source} to {output} (fJ)",
            tuple(energy(c, source, output) for c in cells),
            kit_figure(energy, kit_pin(source), kit_pin(output)),
        ))
    return found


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


def render(corners, kit):
    """The datasheet text for bf33 corners (first one leading) and the kit."""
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

    text += heading("Reading the tables", "-")
    text += [
        f"Every delay, output slew and energy is read at an input slew of {TABLE_POINT.slew:g} ns and an",
        f"output load of {TABLE_POINT.load:g} pF (about four bf33_inv_1 inputs). That point is on the grid",
        "of every table, so no figure is interpolated.",
        "",
        "Delay is cell_rise and cell_fall, output slew is rise_transition and fall_transition, and",
        "capacitance is the capacitance attribute of the input pin. Leakage is cell_leakage_power.",
        "Energy is rise_power plus fall_power of the arc's internal_power group, so it covers one",
        "rising and one falling output. Where a cell has several groups for one arc, each under its",
        "own when condition, the table gives the greatest of them.",
        "",
        "Each ratio is the bf33 figure divided by the kit's figure. A ratio is left blank where the",
        "kit cell has no such pin or arc, or where its figure is zero. When you read the ratios, note",
        "that the kit's cells are 1.2 V thin-oxide cells, so the ratios show the price of 3.3 V",
        "operation and are not a like-for-like contest.",
        "",
        "Layout pictures of the cells are not drawn yet.",
        "",
    ]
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
    text += table(["bf33 cell", "nearest kit cell"], [[name, NEAREST.get(name, ("none",))[0]] for name in names])
    text += [""]

    for name in names:
        found = rows(name, corners, kit)
        text += heading(name, "~")
        kit_name = NEAREST.get(name, (None,))[0]
        if kit_name:
            text += [f"You can compare {name} with the kit's {kit_name}.", ""]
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
    return "\n".join(text)


def build(lib_paths, kit_path):
    if not lib_paths:
        raise DatasheetError("no bf33 Liberty file given")
    return render([corner(path) for path in lib_paths], corner(kit_path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.datasheet", description=__doc__)
    parser.add_argument("--lib", action="append", required=True, help="bf33 Liberty file, the typical one first")
    parser.add_argument("--kit", required=True, help="the kit's typ_1p20V_25C Liberty file")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        text = build(arguments.lib, arguments.kit)
    except (DatasheetError, LibertyError) as error:
        print(f"bide.datasheet: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out}: written from {len(arguments.lib)} bf33 Liberty files and {arguments.kit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
