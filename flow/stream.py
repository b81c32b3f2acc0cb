# Stream the routed block to GDS
#
# klayout -zz -r flow/stream.py -rd def=DEF -rd lefs=build/block/lefs.txt -rd gds=build/gds/{cell}.gds -rd out=GDS
# The DEF gives the wires, vias and pins through the kit's layer map. Each cell that the
# LEF abstracts made is emptied and filled again from the cell's own GDS. The LEF list is
# the one that bide/block.py writes, one path a line.

import os
import sys

import pya

MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map"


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


def stream(def_path, lef_paths, gds_pattern, out_path):
    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.join(os.environ["PDK_ROOT"], MAP)
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.read_lef_with_def = False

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
