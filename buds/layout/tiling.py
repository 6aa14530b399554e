"""Placement of bitcell rows and columns, and the met2 straps that join their supply rails."""

from dataclasses import dataclass

import klayout.db as db

from buds.layout import bitcell, rules
from buds.layout import primitives as prim
from buds.layout.primitives import rect, snap
from buds.layout.rules import RuleError, nm

RAILS = ("VSS", "WL", "VDD")
BITLINES = ("BL", "BLB")
SUPPLIES = ("VSS", "VDD")  # nearest the cells first

STRAP_WIDTH = 400
# Other metal of a block keeps this far from its bitlines' met2, so that a strap or a neighbouring cell adds little
# to one bitline alone: the extracted ratio8 gives BL 0.223 fF a row to VSS and BLB 0.221. Magic extracts sidewall
# coupling out to 8 um, so the coupling is small, not absent.
CLEARANCE = 2500


@dataclass(frozen=True)
class Footprint:
    """The pitch of a cell and its port shapes in its own coordinates."""
    width: int
    height: int
    rails: dict      # met1 box of each of RAILS
    bitlines: dict   # met2 box of each of BITLINES


@dataclass(frozen=True)
class Placed:
    row: int
    column: int
    trans: db.Trans


@dataclass
class Straps:
    lines: dict      # met2 strap of each supply
    rails: dict      # merged met1 rail pieces of each supply, as placed
    vias: dict       # via cuts of each supply, one list per rail piece


def start(chosen, layout=None):
    """(layout, bitcell, its footprint): a new layout when None, with the bitcell drawn into it once."""
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    cell = bitcell_in(layout, chosen)
    return layout, cell, footprint(cell)


def bitcell_in(layout, chosen):
    """The bitcell of layout, drawn into it first when it has none."""
    found = layout.cell(bitcell.TOP)
    if found is None:
        layout, found, _ = bitcell.draw(chosen, layout)
    return found


def port_shapes(cell, metal):
    """{label text: the largest shape on metal under the label} for the labels of cell on metal."""
    layout = cell.layout()
    boxes = [shape.box for shape in cell.shapes(prim.layer_index(layout, metal)).each() if shape.is_box()]
    found = {}
    for shape in cell.shapes(prim.layer_index(layout, f"{metal}.label")).each(db.Shapes.STexts):
        point = db.Point(shape.text.x, shape.text.y)
        under = [box for box in boxes if box.contains(point)]
        if not under:
            raise RuleError(f"{cell.name}: label {shape.text.string} is on no {metal} shape")
        found[shape.text.string] = max(under, key=lambda box: box.area())
    return found


def footprint(cell):
    """Read the pitch, rails and bitlines of a drawn cell from its port labels."""
    box = cell.bbox()
    if (box.left, box.bottom) != (0, 0):
        raise RuleError(f"{cell.name}: extent {box} does not start at the origin")
    rails, bitlines = port_shapes(cell, "met1"), port_shapes(cell, "met2")
    for name in RAILS:
        if name not in rails:
            raise RuleError(f"{cell.name}: no met1 rail labelled {name}")
        if (rails[name].left, rails[name].right) != (0, box.width()):
            raise RuleError(f"{cell.name}: rail {name} does not span the cell width")
    for name in BITLINES:
        if name not in bitlines:
            raise RuleError(f"{cell.name}: no met2 bitline labelled {name}")
        if (bitlines[name].bottom, bitlines[name].top) != (0, box.height()):
            raise RuleError(f"{cell.name}: bitline {name} does not span the cell height")
    return Footprint(box.width(), box.height(), {name: rails[name] for name in RAILS},
                     {name: bitlines[name] for name in BITLINES})


# PLACEMENT

def grid(footprint, rows, columns=1, mirror_columns=False, origin=(0, 0)):
    """Cells in rows alternating with their mirror in y, row 0 as drawn; odd columns mirrored in x on request.

    The row count must be even, so that a block starts and ends on a VSS edge and blocks can be stacked.
    """
    if rows <= 0 or rows % 2:
        raise RuleError(f"{rows} rows: a block needs a positive, even row count")
    if columns <= 0:
        raise RuleError(f"{columns} columns: a block needs at least one")
    x0, y0 = origin
    width, height = footprint.width, footprint.height
    placed = []
    for row in range(rows):
        for column in range(columns):
            flip_y, flip_x = row % 2 == 1, mirror_columns and column % 2 == 1
            code = {(False, False): db.Trans.R0, (True, False): db.Trans.M0,
                    (False, True): db.Trans.M90, (True, True): db.Trans.R180}[flip_y, flip_x]
            x = x0 + (column + 1) * width if flip_x else x0 + column * width
            y = y0 + (row + 1) * height if flip_y else y0 + row * height
            placed.append(Placed(row, column, db.Trans(code, db.Vector(x, y))))
    return placed


def place(top, cell, placed):
    for one in placed:
        top.insert(db.CellInstArray(cell.cell_index(), one.trans))


def row_rail(footprint, placed, row, name="WL"):
    """The rail of one row across every placed column, in the block's coordinates."""
    boxes = [one.trans * footprint.rails[name] for one in placed if one.row == row]
    if not boxes:
        raise RuleError(f"no cell is placed in row {row}")
    return sum(boxes[1:], boxes[0])


def column_line(footprint, placed, column, name):
    """A bitline of one column across every placed row."""
    boxes = [one.trans * footprint.bitlines[name] for one in placed if one.column == column]
    if not boxes:
        raise RuleError(f"no cell is placed in column {column}")
    return sum(boxes[1:], boxes[0])


def label_lines(top, footprint, placed, columns=1, suffix=lambda column: ""):
    """Label each column's bitlines on met2, named BL and BLB with the column's suffix."""
    for column in range(columns):
        for name in BITLINES:
            line = column_line(footprint, placed, column, name)
            prim.label(top, "met2.label", f"{name}{suffix(column)}", line.center().x, line.center().y)


def label_wordlines(top, footprint, placed, rows, prefix):
    """Label each row's wordline rail on met1 as prefix and the row number."""
    for row in range(rows):
        rail = row_rail(footprint, placed, row)
        prim.label(top, "met1.label", f"{prefix}{row}", rail.center().x, rail.center().y)


def rail_pieces(footprint, placed, name):
    """The rails of one net as the placed cells join them: rows that share an edge share one piece."""
    region = db.Region()
    for one in placed:
        region.insert(one.trans * footprint.rails[name])
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: box.bottom)


# SUPPLY STRAPS

def strap(top, footprint, cell, placed, extra=None):
    """Vertical met2 straps left of the placed cells, one per supply, joined to every rail piece by vias.

    Each rail piece is extended left to the straps in met1. extra adds {supply: [met1 boxes]} of other
    cells whose rails are to be strapped too. The straps keep CLEARANCE from the placed cells' met2.
    """
    cell_met2 = cell.bbox(prim.layer_index(cell.layout(), "met2"))
    met2_left = min((one.trans * cell_met2).left for one in placed)
    pieces = {name: rail_pieces(footprint, placed, name) + list((extra or {}).get(name, [])) for name in SUPPLIES}
    bottom = min(piece.bottom for boxes in pieces.values() for piece in boxes)
    top_edge = max(piece.top for boxes in pieces.values() for piece in boxes)

    lines, right = {}, snap(met2_left - CLEARANCE)
    for name in SUPPLIES:
        lines[name] = prim.wire(top, "met2", right - STRAP_WIDTH, bottom, right, top_edge).pin("wire")
        right = lines[name].left - nm("m2.2")
    far_left = min(line.left for line in lines.values())

    vias = {name: [] for name in SUPPLIES}
    size, space, enclosure = nm("via.1a"), nm("via.2"), nm("via.4a")
    for name in SUPPLIES:
        line = lines[name]
        x = line.center().x - size // 2
        for piece in pieces[name]:
            prim.wire(top, "met1", far_left, piece.bottom, piece.left, piece.top)
            bottoms = prim.spread(piece.bottom + enclosure, piece.top - enclosure, size, space)
            if not bottoms:
                raise RuleError(f"{name} rail piece {piece} is too low for a via")
            vias[name].append([rect(top, "via", x, y, x + size, y + size) for y in bottoms])
        prim.label(top, "met2.label", name, line.center().x, line.center().y)
    return Straps(lines, pieces, vias)

