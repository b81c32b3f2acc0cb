"""Verilog specify blocks from the typical Liberty."""

import argparse
import re
import sys
from pathlib import Path

from bide import liberty, logic
from bide.liberty import TABLE_POINT, LibertyError

# The comment line under the title starts with this, so that a later run finds and replaces it.
NOTE = "// Specify delays are written by make verilog from"

SPECIFY = re.compile(r"^\s*specify\s*$")
ENDSPECIFY = re.compile(r"^\s*endspecify\s*$")
ENDMODULE = re.compile(r"^\s*endmodule\b")
MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;")


class SpecifyError(ValueError):
    pass


def refuse(group, message):
    raise SpecifyError(f"{group.where()}: {group.label()} {message}")


# Verilog's six transitions, each with the Liberty delays that may stand for it, best first.
# A transition that the pin cannot cause takes the nearest delay that it has.
SIX = (
    ("01", (("combinational", "cell_rise"), ("three_state_enable", "cell_rise"))),
    ("10", (("combinational", "cell_fall"), ("three_state_enable", "cell_fall"))),
    ("0z", (("three_state_disable", "cell_rise"), ("three_state_disable", "cell_fall"))),
    ("z1", (("three_state_enable", "cell_rise"), ("combinational", "cell_rise"))),
    ("1z", (("three_state_disable", "cell_fall"), ("three_state_disable", "cell_rise"))),
    ("z0", (("three_state_enable", "cell_fall"), ("combinational", "cell_fall"))),
)


def arcs(library, name):
    """(related pin, output pin, delays in ns) of every path: rise and fall, or Verilog's six for a three-state output."""
    cell = liberty.cell(library, name)
    found = []
    for pin in liberty.pins(cell):
        if pin.get("direction") not in ("output", "inout"):
            for group in liberty.timing(pin):
                refuse(group, "is on an input pin, and its specify check is not written yet")
            continue
        delays = {}
        for group in liberty.timing(pin):
            kind = liberty.timing_type(group)
            if kind not in logic.TIMING_TYPES:
                refuse(group, f"is {kind}, and its specify path is not written yet")
            conditional = "when" in group.attributes
            if conditional and not (name in logic.CELLS and logic.races(name)):
                refuse(group, "has a when condition, and its specify path is not written yet")
            related = liberty.related_pins(group)
            if not related:
                refuse(group, "has no related_pin")
            tables = {}
            for edge in ("cell_rise", "cell_fall"):
                if liberty.has_table(group, edge) or (kind == "combinational" and
                                                      edge in needed(name, related, pin.name, group.get("when", ""))):
                    tables[(kind, edge)] = liberty.value_at(liberty.table(group, edge), *TABLE_POINT)
            if not tables:
                refuse(group, "has neither cell_rise nor cell_fall")
            # The side states of a racing cell each have their own group, and the path takes the slowest.
            for source in related:
                held = delays.setdefault(source, {})
                if any(key in held for key in tables) and not conditional:
                    raise SpecifyError(f"{group.where()}: {cell.name} has two {kind} arcs from {source} to {pin.name}")
                for key, value in tables.items():
                    held[key] = max(held.get(key, value), value)
        for source, held in delays.items():
            # An arc of a state-holding cell can move its output one way only, as a mutex's
            # request falling grants the other side. The edge that never happens takes the other's delay.
            if all(kind == "combinational" for kind, _ in held):
                rise = held.get(("combinational", "cell_rise"), held.get(("combinational", "cell_fall")))
                fall = held.get(("combinational", "cell_fall"), rise)
                found.append((source, pin.name, (rise, fall)))
                continue
            found.append((source, pin.name, six_delays(held)))
    return found


def needed(cell, related, output, when=""):
    """Delay tables that a combinational arc must hold: both, or only the edges that the cell's logic gives it
    in the side state of its when condition."""
    if cell not in logic.CELLS:
        return {"cell_rise", "cell_fall"}
    edges = {rising for (source, pin, condition), found in logic.arc_edges(cell).items()
             if source in related and pin == output and (not when or condition == when) for rising in found}
    return {"cell_rise" if rising else "cell_fall" for rising in edges} or {"cell_rise", "cell_fall"}


def six_delays(held):
    """Verilog's six delays from {(timing type, table): delay}, the largest standing in for a missing one."""
    six = []
    for _, choices in SIX:
        value = next((held[key] for key in choices if key in held), None)
        six.append(value if value is not None else max(held.values()))
    return tuple(six)


def note(lib_name, cell, found):
    if found:
        return f"{NOTE} {lib_name} at input slew {TABLE_POINT.slew:g} ns and load {TABLE_POINT.load:g} pF"
    return f"{NOTE} {lib_name}, which has no timing arcs for {cell}, so there is no specify block"


def block(found):
    lines = ["  specify"]
    for source, output, delays in found:
        lines.append(f"    ({source} => {output}) = ({', '.join(f'{value:.3f}' for value in delays)});")
    lines.append("  endspecify")
    return [line + "\n" for line in lines]


def fill(text, cell, found, lib_name, model_name="model"):
    """The model text with its note and specify block set from the arcs."""
    lines = text.splitlines(keepends=True)

    # check the title and the module
    if not lines or not lines[0].startswith("//"):
        raise SpecifyError(f"{model_name}: the first line is not a title comment")
    module = MODULE.search(text)
    if module is None:
        raise SpecifyError(f"{model_name}: no module header")
    if module.group(1) != cell:
        raise SpecifyError(f"{model_name}: the module is {module.group(1)}, not {cell}")
    ports = {port.strip() for port in module.group(2).split(",") if port.strip()}
    for source, output, _ in found:
        for port in (source, output):
            if port not in ports:
                raise SpecifyError(f"{model_name}: {cell} has no port {port}, which the Liberty names in an arc")

    # set the note under the title
    if len(lines) > 1 and lines[1].startswith(NOTE):
        del lines[1]
    lines.insert(1, note(lib_name, cell, found) + "\n")

    # find the old block and the end of the module
    ends = [n for n, line in enumerate(lines) if ENDMODULE.match(line)]
    if not ends:
        raise SpecifyError(f"{model_name}: no endmodule")
    if len(ends) > 1:
        raise SpecifyError(f"{model_name}: more than one endmodule")
    starts = [n for n, line in enumerate(lines) if SPECIFY.match(line)]
    stops = [n for n, line in enumerate(lines) if ENDSPECIFY.match(line)]
    if len(starts) > 1:
        raise SpecifyError(f"{model_name}: more than one specify block")
    if len(starts) != len(stops):
        raise SpecifyError(f"{model_name}: specify and endspecify do not pair up")
    if starts and not starts[0] < stops[0] < ends[0]:
        raise SpecifyError(f"{model_name}: specify, endspecify and endmodule are out of order")

    # A new block goes in after a blank line, and the blank line goes with the block,
    # so that removing a block undoes the insertion.
    new = block(found) if found else []
    if starts:
        first, last = starts[0], stops[0]
        if not found and not lines[first - 1].strip():
            first -= 1
        lines[first:last + 1] = new
    elif found:
        lines[ends[0]:ends[0]] = ["\n"] + new
    return "".join(lines)


def write(lib_path, models, out, cells):
    """Write out/CELL.v for each cell, or nothing if any cell fails."""
    library = liberty.read(lib_path)
    liberty.check_units(library)
    written = {}
    for cell in cells:
        model = Path(models) / f"{cell}.v"
        if not model.is_file():
            raise SpecifyError(f"{model}: no Verilog model")
        found = arcs(library, cell)
        written[Path(out) / f"{cell}.v"] = (fill(model.read_text(), cell, found, str(lib_path), str(model)), len(found))

    # write only when every cell has passed
    Path(out).mkdir(parents=True, exist_ok=True)
    for path, (text, count) in written.items():
        path.write_text(text)
        print(f"{path}: {count} specify path{'s' if count != 1 else ''}")
    return list(written)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.specify", description=__doc__)
    parser.add_argument("--lib", required=True, help="typical Liberty file")
    parser.add_argument("--models", required=True, help="folder of the committed Verilog models")
    parser.add_argument("--out", required=True, help="folder for the filled models")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.lib, arguments.models, arguments.out, arguments.cells)
    except (SpecifyError, LibertyError) as error:
        print(f"bide.specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
