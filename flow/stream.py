# Stream the routed block to GDS
#
# klayout -zz -r flow/stream.py -rd def=DEF -rd lefs=build/block/lefs.txt -rd gds=build/gds/{cell}.gds -rd out=GDS
# The DEF gives the wires, vias and pins through the kit's layer map. Each cell that the
# LEF abstracts made is emptied and filled again from the cell's own GDS. The LEF list is
# the one that bide/block.py writes, one path a line, and every component of the DEF must
# name a MACRO of one of those files.

import os
import re
import sys

import pya

MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"
QUOTED_OR_COMMENT = re.compile(r'"[^"]*"|#[^\n]*')


def read_lefs(list_path):
    """The LEF files of a list, each of which must exist."""
    if not os.path.isfile(list_path):
        raise RuntimeError(f"{list_path}: no LEF list (make block writes it)")
    with open(list_path) as handle:
        paths = [line.strip() for line in handle if line.strip()]
    if not paths:
        raise RuntimeError(f"{list_path}: names no LEF")

    # check each file here, because KLayout passes over a LEF that it cannot open
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise RuntimeError(f"{list_path}: no LEF at {', '.join(missing)}")
    return paths


def words(path):
    """Text of a LEF or DEF file without its quoted strings and comments."""
    with open(path) as handle:
        return QUOTED_OR_COMMENT.sub(" ", handle.read())


def closing(tokens, start, name, path, kind):
    """Position of the END name that closes a LEF section opened at start."""
    for position in range(start + 1, len(tokens) - 1):
        if tokens[position] == "END" and tokens[position + 1] == name:
            return position + 1
    raise RuntimeError(f"{path}: {kind} {name} has no END {name}")


def lef_macros(path):
    """Names of the MACROs that a LEF file holds."""
    tokens = words(path).split()
    macros = set()
    position = 0
    while position < len(tokens):
        # MACRO also opens a statement of PROPERTYDEFINITIONS, so step over that section
        if tokens[position] == "PROPERTYDEFINITIONS":
            position = closing(tokens, position, "PROPERTYDEFINITIONS", path, "section")
        elif tokens[position] == "MACRO":
            if position + 1 == len(tokens):
                raise RuntimeError(f"{path}: MACRO with no name")
            name = tokens[position + 1]
            position = closing(tokens, position + 1, name, path, "MACRO")
            macros.add(name)
        position += 1
    return macros


def def_macros(path):
    """Macro of each component of a DEF, by component name."""
    if not os.path.isfile(path):
        raise RuntimeError(f"{path}: no DEF")
    text = words(path)

    # exactly one section, with its count and its END
    headers = re.findall(r"^\s*COMPONENTS\b", text, re.M)
    if len(headers) != 1:
        raise RuntimeError(f"{path}: {len(headers)} COMPONENTS sections, expected one")
    section = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.M | re.S)
    if not section:
        raise RuntimeError(f"{path}: cannot read the COMPONENTS section (count, or END COMPONENTS)")

    # one statement a component: - name macro, then its options
    components = {}
    for statement in section.group(2).split(";"):
        fields = statement.split()
        if not fields:
            continue
        if len(fields) < 3 or fields[0] != "-" or fields[2].startswith("+"):
            raise RuntimeError(f"{path}: cannot read the component {' '.join(fields)!r}")
        components[fields[1]] = fields[2]
    if len(components) != int(section.group(1)):
        raise RuntimeError(f"{path}: COMPONENTS {section.group(1)} but {len(components)} components")
    return components


def check_macros(def_path, lef_paths):
    """Refuse a component whose macro no listed LEF holds."""
    known = set()
    for path in lef_paths:
        known |= lef_macros(path)
    missing = sorted(set(def_macros(def_path).values()) - known)
    if missing:
        raise RuntimeError(f"{def_path}: no listed LEF holds MACRO {', '.join(missing)}")


def stream(def_path, lef_paths, gds_pattern, out_path):
    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.join(os.environ["PDK_ROOT"], MAP)
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.read_lef_with_def = False

    # KLayout makes a zero-size dummy for a macro that no LEF holds and only warns, so check first
    check_macros(def_path, lef_paths)

    # wires, vias and pins
    layout = pya.Layout()
    layout.read(def_path, options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{def_path}: expected one top cell, found {len(tops)}")
    top = tops[0]

    # cells from their own GDS
    made = {cell.name for cell in layout.each_cell() if cell.cell_index() != top.cell_index()}
    cells = {name for name in made if not name.startswith("VIA")}
    for name in cells:
        layout.cell(name).clear()
    for name in sorted(cells):
        path = gds_pattern.format(cell=name)
        if not os.path.exists(path):
            raise RuntimeError(f"no GDS of {name} at {path}")
        layout.read(path)
    empty = sorted(name for name in cells if layout.cell(name).is_empty())
    if empty:
        raise RuntimeError(f"no GDS for {', '.join(empty)}")
    extra = sorted(cell.name for cell in layout.top_cells() if cell.cell_index() != top.cell_index())
    if extra:
        raise RuntimeError(f"cells outside the block: {', '.join(extra)}")

    layout.write(out_path)
    print(f"stream: {out_path} with {len(cells)} cells")


missing = [name for name in ("def", "lefs", "gds", "out") if name not in globals()]
if missing:
    print(f"stream: give {' '.join('-rd ' + name + '=...' for name in missing)}", file=sys.stderr)
    sys.exit(1)
try:
    stream(globals()["def"], read_lefs(lefs), gds, out)  # noqa: F821
except RuntimeError as error:
    print(f"stream: {error}", file=sys.stderr)
    sys.exit(1)
