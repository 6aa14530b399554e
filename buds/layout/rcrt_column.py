"""The RCRT column: eight column cells, the ratio group above them, its wordline drivers, the test one-shot and the
bitline precharge."""

import sys

import klayout.db as db

from buds import blocks
from buds.layout import command, oneshot, precharge, ratio8, rwl_driver, tiling
from buds.layout import primitives as prim
from buds.layout.primitives import um
from buds.layout.rules import RuleError

TOP = "rcrt_column"
PORTS = blocks.ports(TOP)


def labelled(cell, name):
    """(layer, position) of the label name in cell."""
    for metal in ("li", "met1", "met2"):
        for shape in cell.shapes(prim.layer_index(cell.layout(), f"{metal}.label")).each(db.Shapes.STexts):
            if shape.text.string == name:
                return metal, db.Point(shape.text.x, shape.text.y)
    raise RuleError(f"{cell.name} has no label {name}")


def draw(chosen, layout=None):
    """Draw rcrt_column and the cells it places into layout (a new one when None); return (layout, top)."""
    layout, cell, footprint = tiling.start(chosen, layout)
    layout, ratio = ratio8.draw(chosen, layout)
    layout, driver = rwl_driver.draw(layout, chosen=chosen)
    layout, pair = precharge.draw(layout, chosen=chosen)
    layout, shot = oneshot.draw(layout, chosen=chosen)
    width, height = footprint.width, footprint.height
    # The drivers and the one-shot stand CLEARANCE right of the column's cells, joined to them by their rails.
    right = width + tiling.CLEARANCE
    top = layout.create_cell(TOP)

    # COLUMN CELLS AND RATIO GROUP
    placed = tiling.grid(footprint, blocks.ROWS)
    tiling.place(top, cell, placed)
    ratio_origin = db.Trans(db.Vector(0, blocks.ROWS * height))
    top.insert(db.CellInstArray(ratio.cell_index(), ratio_origin))

    # RATIO WORDLINE DRIVERS
    driver_box = driver.bbox()
    if driver_box.height() != height or driver_box.bottom != 0:
        raise RuleError(f"rwl_driver is {um(driver_box.height()):.3f} um high, the bitcell {um(height):.3f} um")
    drivers = []
    for index in range(blocks.ROWS):
        row = blocks.ROWS + index
        if row % 2:
            trans = db.Trans(db.Trans.M0, db.Vector(right - driver_box.left, (row + 1) * height))
        else:
            trans = db.Trans(db.Trans.R0, db.Vector(right - driver_box.left, row * height))
        top.insert(db.CellInstArray(driver.cell_index(), trans))
        drivers.append(trans)

    # TEST ONE-SHOT
    # It continues the column cells' rows to the right, and its PULSEB line runs on into the drivers' by abutment.
    shot_box = shot.bbox()
    if (shot_box.left, shot_box.bottom, shot_box.top) != (0, 0, blocks.ROWS * height):
        raise RuleError(f"the one-shot spans {shot_box}, not the {blocks.ROWS} column rows")
    shot_trans = db.Trans(db.Vector(right, 0))
    top.insert(db.CellInstArray(shot.cell_index(), shot_trans))
    pulse_joint(shot_trans * tiling.port_shapes(shot, "met2")["PULSEB"],
                drivers[0] * tiling.port_shapes(driver, "met2")["PULSEB"])

    # RAIL BRIDGES
    # Every row's supply rails cross the clearance, and so does each ratio row's wordline from its driver.
    rows = tiling.grid(footprint, 2 * blocks.ROWS)
    bridges = db.Region()
    for row in range(2 * blocks.ROWS):
        for name in ("VSS", "VDD", "WL") if row >= blocks.ROWS else ("VSS", "VDD"):
            rail = tiling.row_rail(footprint, rows, row, name)
            bridges.insert(db.Box(width, rail.bottom, right, rail.top))
    for bridge in bridges.merged().each():
        box = bridge.bbox()
        prim.wire(top, "met1", box.left, box.bottom, box.right, box.top)

    # PRECHARGE
    pair_box = pair.bbox()
    if pair_box.left != 0 or pair_box.width() != width:
        raise RuleError(f"the precharge pair spans x {um(pair_box.left):.3f}..{um(pair_box.right):.3f} um, "
                        f"the bitcell 0..{um(width):.3f} um")
    pair_trans = db.Trans(db.Vector(0, -pair_box.top))
    top.insert(db.CellInstArray(pair.cell_index(), pair_trans))

    # SUPPLY STRAPS
    pair_supply = tiling.port_shapes(pair, "met1")
    extra = {name: [pair_trans * pair_supply[name]] for name in tiling.SUPPLIES if name in pair_supply}
    tiling.strap(top, footprint, cell, placed, extra=extra)

    # PORTS
    tiling.label_lines(top, footprint, placed)
    tiling.label_wordlines(top, footprint, placed, blocks.ROWS, "WL")
    for index, trans in enumerate(drivers):
        metal, point = labelled(driver, "RWLIN")
        point = trans * point
        prim.label(top, f"{metal}.label", f"RWLIN{index}", point.x, point.y)
    for name in ("TRIG", "T0", "T1"):
        metal, point = labelled(shot, name)
        point = shot_trans * point
        prim.label(top, f"{metal}.label", name, point.x, point.y)
    metal, point = labelled(pair, "PREB")
    point = pair_trans * point
    prim.label(top, f"{metal}.label", "PREB", point.x, point.y)
    return layout, top


def pulse_joint(shot_line, driver_line):
    """RuleError unless the one-shot's PULSEB line meets the first driver's end to end and exactly as wide."""
    if (shot_line.left, shot_line.right) != (driver_line.left, driver_line.right) or shot_line.top != driver_line.bottom:
        raise RuleError(f"the one-shot's PULSEB line {shot_line} does not meet the drivers' {driver_line} end to end")


def main(argv=sys.argv[1:]):
    return command.write(TOP, draw, argv)


if __name__ == "__main__":
    sys.exit(main())
