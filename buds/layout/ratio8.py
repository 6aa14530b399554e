"""The ratio group: eight bitcells in one column on one bitline pair, each row on its own wordline."""

import sys

from buds import blocks
from buds.layout import command, tiling

TOP = "ratio8"
PORTS = blocks.ports(TOP)


def draw(chosen, layout=None):
    """Draw ratio8 and the bitcell it places into layout (a new one when None); return (layout, top)."""
    layout, cell, footprint = tiling.start(chosen, layout)
    top = layout.create_cell(TOP)

    placed = tiling.grid(footprint, blocks.ROWS)
    tiling.place(top, cell, placed)
    tiling.strap(top, footprint, cell, placed)

    # PORTS
    tiling.label_lines(top, footprint, placed)
    tiling.label_wordlines(top, footprint, placed, blocks.ROWS, "RWL")
    return layout, top


def main(argv=sys.argv[1:]):
    return command.write(TOP, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
