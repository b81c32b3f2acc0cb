"""Build the cells' GDS."""

import argparse
import sys
from pathlib import Path

from bide import cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bide.build")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        cell = cells.draw(name)
        path = out / f"{name}.gds"
        cell.write_gds(path)
        print(f"gds: {path} {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
