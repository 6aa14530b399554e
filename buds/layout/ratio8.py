"""The ratio group: eight bitcells in one column on one bitline pair, each row on its own wordline."""

import sys

import klayout.db as db

from buds import blocks
from buds.layout import rules, tiling
from buds.layout import primitives as prim

TOP = "ratio8"
PORTS = blocks.ports(TOP)


def draw(chosen, layout=None):
    """Draw ratio8 and the bitcell it places into layout (a new one when None); return (layout, top)."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    cell = tiling.bitcell_in(layout, chosen)
    footprint = tiling.footprint(cell)
    top = layout.create_cell(TOP)

    placed = tiling.grid(footprint, blocks.ROWS)
    tiling.place(top, cell, placed)
    tiling.strap(top, footprint, cell, placed)

    # PORTS
    for name in tiling.BITLINES:
        line = tiling.column_line(footprint, placed, 0, name)
        prim.label(top, "met2.label", name, line.center().x, line.center().y)
    for row in range(blocks.ROWS):
        rail = tiling.row_rail(footprint, placed, row)
        prim.label(top, "met1.label", f"RWL{row}", rail.center().x, rail.center().y)
    return layout, top


def main(argv=sys.argv[1:]):
    return tiling.write_block(TOP, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
