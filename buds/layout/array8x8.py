"""The 8x8 array: rows alternate in y and odd columns are mirrored in x, so neighbours share rails and bitline edges."""

import sys

import klayout.db as db

from buds import blocks
from buds.layout import rules, tiling
from buds.layout import primitives as prim

TOP = "array8x8"
PORTS = blocks.ports(TOP)


def draw(chosen, layout=None):
    """Draw array8x8 and the bitcell it places into layout (a new one when None); return (layout, top)."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    cell = tiling.bitcell_in(layout, chosen)
    footprint = tiling.footprint(cell)
    top = layout.create_cell(TOP)

    placed = tiling.grid(footprint, blocks.ROWS, blocks.COLUMNS, mirror_columns=True)
    tiling.place(top, cell, placed)
    tiling.strap(top, footprint, cell, placed)

    # PORTS
    for column in range(blocks.COLUMNS):
        for name in tiling.BITLINES:
            line = tiling.column_line(footprint, placed, column, name)
            prim.label(top, "met2.label", f"{name}{column}", line.center().x, line.center().y)
    for row in range(blocks.ROWS):
        rail = tiling.row_rail(footprint, placed, row)
        prim.label(top, "met1.label", f"WL{row}", rail.center().x, rail.center().y)
    return layout, top


def main(argv=sys.argv[1:]):
    return tiling.write_block(TOP, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
