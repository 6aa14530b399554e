"""The command line of a layout script: draw a cell for a sizing and write its GDS."""

import argparse
from pathlib import Path

from buds import sizing
from buds.layout.primitives import um


def write(name, draw, argv):
    """Parse argv (GDS path, --sizing), draw the cell with draw(chosen) -> (layout, cell) and write it."""
    parser = argparse.ArgumentParser(prog=f"python3 -m buds.layout.{name}")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--sizing", type=Path, default=sizing.SIZING)
    args = parser.parse_args(argv)
    layout, cell = draw(sizing.load(args.sizing))
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(args.gds))
    box = cell.bbox()
    print(f"{args.gds}: {name} {um(box.width()):.3f} x {um(box.height()):.3f} um = "
          f"{um(box.width()) * um(box.height()):.3f} um2")
    return 0
