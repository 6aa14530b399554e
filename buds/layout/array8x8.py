"""The 8x8 array: rows alternate in y and odd columns are mirrored in x, so neighbours share rails and bitline edges."""

import sys

from buds import blocks
from buds.layout import command, tiling

TOP = "array8x8"
PORTS = blocks.ports(TOP)


def draw(chosen, layout=None):
    """Draw array8x8 and the bitcell it places into layout (a new one when None); return (layout, top)."""
    layout, cell, footprint = tiling.start(chosen, layout)
    top = layout.create_cell(TOP)

    placed = tiling.grid(footprint, blocks.ROWS, blocks.COLUMNS, mirror_columns=True)
    tiling.place(top, cell, placed)
    tiling.strap(top, footprint, cell, placed)

    # PORTS
    tiling.label_lines(top, footprint, placed, blocks.COLUMNS, suffix=str)
    tiling.label_wordlines(top, footprint, placed, blocks.ROWS, "WL")
    return layout, top


def main(argv=sys.argv[1:]):
    return command.write(TOP, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
