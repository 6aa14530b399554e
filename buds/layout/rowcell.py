from dataclasses import dataclass

import klayout.db as db

from buds import sizing
from buds.layout import bitcell
from buds.layout import primitives as prim
from buds.layout import rules
from buds.layout.primitives import rect, um
from buds.layout.rules import RuleError, nm

VIA_LINE = nm("via.1a") + 2 * nm("via.4a")  # height of a met1 line that a via from above can land on


# BITCELL FRAME

@dataclass(frozen=True)
class Frame:
    """The bitcell edges that a cell in the same row must meet, in nm."""
    width: int
    height: int
    vss: db.Box
    vdd: db.Box
    wl: db.Box
    bitlines: dict      # name -> met2 box
    n_top: int          # top of the nMOS diffusions
    n_bottom: int       # bottom of the lowest nMOS diffusion
    right_edge: dict    # implant or npc -> y spans of its shapes along the right edge
    bottom_edge: dict   # implant or npc -> x spans of its shapes along the bottom edge


def frame(chosen=None):
    """Draw the bitcell aside and read its rails, bitlines and well edges."""
    chosen = sizing.load() if chosen is None else chosen
    layout, cell, plan = bitcell.draw(chosen)
    labels = {}
    for layer_name in ("met1.label", "met2.label"):
        for shape in cell.shapes(prim.layer_index(layout, layer_name)).each():
            if shape.is_text():
                labels[shape.text.string] = (layer_name.split(".")[0], shape.text.trans.disp)

    def under(name):
        if name not in labels:
            raise RuleError(f"bitcell has no {name} label")
        layer_name, point = labels[name]
        boxes = [shape.box for shape in cell.shapes(prim.layer_index(layout, layer_name)).each()
                 if not shape.is_text() and shape.box.contains(db.Point(point.x, point.y))]
        if not boxes:
            raise RuleError(f"bitcell {name} label is on no {layer_name} shape")
        return max(boxes, key=lambda box: box.area())

    # A strip one unit wide along each shared edge shows where the bitcell's layers meet it.
    right_edge, bottom_edge = {}, {}
    right = db.Region(db.Box(plan.width - 1, 0, plan.width, plan.height))
    bottom = db.Region(db.Box(0, 0, plan.width, 1))
    for layer_name in ("nsdm", "psdm", "npc"):
        region = db.Region(cell.begin_shapes_rec(prim.layer_index(layout, layer_name))).merged()
        right_edge[layer_name] = sorted((piece.bbox().bottom, piece.bbox().top) for piece in (region & right).each())
        bottom_edge[layer_name] = sorted((piece.bbox().left, piece.bbox().right)
                                         for piece in (region & bottom).each())

    rails = {name: under(name) for name in ("VSS", "VDD", "WL")}
    for name, box in rails.items():
        if box.left != 0 or box.right != plan.width:
            raise RuleError(f"bitcell {name} rail does not reach both side edges")
    return Frame(plan.width, plan.height, rails["VSS"], rails["VDD"], rails["WL"],
                 {name: under(name) for name in ("BL", "BLB")},
                 plan.n_top, plan.n_top - max(plan.wax, plan.wpd), right_edge, bottom_edge)


# CONTACTS

def li_reach(size):
    """li beyond each side of a licon along a contact's li, grown until the li.6 area holds."""
    reach = nm("li.5")
    while um(size + 2 * reach) * um(size) < rules.rule("li.6") + prim.AREA_MARGIN_UM2:
        reach += prim.GRID_NM
    return reach


def mcon_box(x, y, along="x"):
    """met1 around one mcon at lower left (x, y): m1.5 along the given direction, m1.4 across it."""
    licon, wide, narrow = nm("ct.1"), nm("m1.5"), nm("m1.4")
    ex, ey = (wide, narrow) if along == "x" else (narrow, wide)
    return db.Box(x - ex, y - ey, x + licon + ex, y + licon + ey)


# SHARED LEFT EDGE

def tap_box(tap):
    left, bottom, width, height = tap
    return db.Box(left, bottom, left + width, bottom + height)


def check_edge_band(layer_name, span, spans, width_rule, space_rule):
    """Our band at the left edge must join each of the bitcell's by width_rule or keep space_rule from it."""
    bottom, top = span
    for other_bottom, other_top in spans:
        overlap = min(top, other_top) - max(bottom, other_bottom)
        if 0 < overlap < nm(width_rule):
            raise RuleError(f"{layer_name} joins the bitcell's across the shared edge by {um(overlap):.4g} um, "
                            f"below {width_rule}")
        if 0 < -overlap < nm(space_rule):
            raise RuleError(f"{layer_name} comes within {um(-overlap):.4g} um of the bitcell's across the shared "
                            f"edge, below {space_rule}")


def edge_pieces(implants, spans, diffusions):
    """Implant pieces at the left edge that widen each narrow join with the bitcell's implant to n/psd.1.

    implants and diffusions are (implant name, box) pairs. A gap below n/psd.2 is bridged the same way.
    Every piece must keep n/psd.7 from the diffusions and taps under the other implant.
    """
    width, space, other = nm("n/psd.1"), nm("n/psd.2"), nm("n/psd.7")
    pieces = []
    for name, box in implants:
        if box.left != 0:
            continue
        for other_bottom, other_top in spans[name]:
            overlap = min(box.top, other_top) - max(box.bottom, other_bottom)
            if overlap >= width or -overlap >= space:
                continue
            piece = db.Box(0, min(box.bottom, other_bottom), width, max(box.top, other_top))
            for kind, diffusion in diffusions:
                if kind != name and piece.enlarged(other, other).overlaps(diffusion):
                    raise RuleError(f"{name} cannot join the bitcell's across the shared edge without coming "
                                    f"within n/psd.7 of a {kind} diffusion")
            pieces.append((name, piece))
    return pieces


# RAILS, TAPS AND MARKERS

def rails(cell, edges, width):
    """The VSS and VDD met1 rails at the bitcell's heights, across the whole cell."""
    prim.wire(cell, "met1", 0, 0, width, edges.vss.top)
    prim.wire(cell, "met1", 0, edges.vdd.bottom, width, edges.height)
    return {"VSS": db.Box(0, 0, width, edges.vss.top), "VDD": db.Box(0, edges.vdd.bottom, width, edges.height)}


def supply_rows(edges):
    """Bottoms of the mcon rows under the VSS and VDD rails."""
    licon = nm("ct.1")
    return edges.vss.top - nm("m1.4") - licon, edges.vdd.bottom + nm("m1.4")


def taps(cell, edges, ptap, ntap):
    """A substrate tap tied to VSS and an n-well tap tied to VDD, each through its own mcons."""
    licon = nm("ct.1")
    vss_row, vdd_row = supply_rows(edges)
    substrate = prim.tap(cell, "ptap", *ptap)
    well = prim.tap(cell, "ntap", *ntap)
    for cut in substrate.boxes("licon"):
        cut = db.Box(cut.left, vss_row, cut.right, vss_row + licon)
        if not cut.inside(substrate.pin("li")):
            raise RuleError("substrate tap li does not reach the VSS rail's contact row")
        rect(cell, "mcon", cut.left, cut.bottom, cut.right, cut.top)
    for cut in well.boxes("licon"):
        if cut.bottom < vdd_row or cut.top > edges.height - nm("m1.4"):
            raise RuleError("n-well tap contact is not under the VDD rail")
        rect(cell, "mcon", cut.left, cut.bottom, cut.right, cut.top)
    return substrate, well


def implants(cell, edges, width, boxes, diffusions):
    """nsdm and psdm boxes stretched to the cell edges they nearly reach, with pieces that join the bitcell's.

    boxes and diffusions are (implant name, box) pairs; diffusions lists each diffusion and tap under its implant.
    """
    boxes = [(name, bitcell.reach(box, width, edges.height)) for name, box in boxes]
    boxes += edge_pieces(boxes, edges.right_edge, diffusions)
    for name, box in boxes:
        rect(cell, name, box.left, box.bottom, box.right, box.top)
    return boxes


def npc_band(cell, edges, width, bottom, top):
    check_edge_band("npc", (bottom, top), edges.right_edge["npc"], "npc.1", "npc.2")
    rect(cell, "npc", 0, bottom, width, top)
    return db.Box(0, bottom, width, top)


def check_extent(cell, width, height):
    bbox = cell.bbox()
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0, width, height):
        raise RuleError(f"drawn extent {bbox} differs from the plan's {width} x {height} nm")
