"""The 6T bitcell layout with its own taps, drawn from design/sizing.toml."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from buds import sizing
from buds.layout import primitives as prim
from buds.layout import rules
from buds.layout.primitives import Terminal, rect, snap, um
from buds.layout.rules import RuleError, nm

TOP = "bitcell"
PORTS = ("BL", "BLB", "WL", "VDD", "VSS")


# li of a poly contact reaches this far past its licon: li.5, lengthened for li.6
CONTACT_LI = nm("li.5") + prim.GRID_NM


def half(name):
    """Half a spacing rule: the distance a shape keeps from an edge that a mirrored copy shares."""
    return snap(nm(name) // 2)


@dataclass(frozen=True)
class Plan:
    """Every coordinate of the cell in nm. The right half mirrors the left about width_n / 2."""
    wax: int
    lax: int
    wpd: int
    lpd: int
    wpu: int
    lpu: int
    ptap: tuple         # left, bottom, width, height
    vss_top: int        # top of the VSS rail
    n_top: int          # top of the nMOS diffusions
    row_a: int          # bottom of the QB cross-couple contact row
    row_b: int          # bottom of the Q cross-couple and wordline contact row
    p_bottom: int       # bottom of the pMOS diffusion
    p_top: int
    nwell_bottom: int
    height: int
    bl_edge: int        # left edge of the bitline diffusion
    ax_left: int        # AX1 gate
    pd_left: int        # PD1 gate
    q_licon: int        # nMOS Q licon column
    qp_licon: int       # pMOS Q licon column
    wl_licon: int       # AX1 gate contact
    width_n: int        # mirror span of the devices
    ntap: tuple         # left, bottom, width, height
    width: int

    @property
    def ax_right(self):
        return self.ax_left + self.lax

    @property
    def pd_right(self):
        return self.pd_left + self.lpd

    @property
    def pu_left(self):
        return self.pd_right - self.lpu

    @property
    def vss_licon(self):
        return self.pd_right + nm("licon.11")

    def mirror(self, x):
        return self.width_n - x

    def area_um2(self):
        return um(self.width) * um(self.height)


def to_nm(value_um, what):
    value = round(value_um / rules.DBU_UM)
    prim.check_grid(what, value)
    return value


def plan(chosen):
    if not isinstance(chosen, sizing.Sizing):
        raise sizing.SizingError(f"bitcell needs a Sizing, not {type(chosen).__name__}")
    wax, lax = to_nm(chosen.access.w_um, "access w"), to_nm(chosen.access.l_um, "access l")
    wpd, lpd = to_nm(chosen.pull_down.w_um, "pull_down w"), to_nm(chosen.pull_down.l_um, "pull_down l")
    wpu, lpu = to_nm(chosen.pull_up.w_um, "pull_up w"), to_nm(chosen.pull_up.l_um, "pull_up l")
    for role, w, l in (("access", wax, lax), ("pull_down", wpd, lpd), ("pull_up", wpu, lpu)):
        rules.require(um(w), "difftap.2", f"{role} w")
        rules.require(um(l), "poly.1a", f"{role} l")
    rules.require(um(lpu), "poly.1b", "pull_up l")

    licon, to_gate = nm("licon.1"), nm("licon.11")
    diff_edge, poly_edge = half("difftap.3"), half("poly.2")

    # SUBSTRATE TAP AND VSS RAIL
    # The tap sits in the lower left corner under the narrower access diffusion, so the cell
    # grows for it only when the pull-down is less than a tap's height wider than the access device.
    ptap = (diff_edge, diff_edge, licon + 2 * nm("licon.7"), licon + 2 * nm("licon.5a"))
    ptap_right, ptap_top = ptap[0] + ptap[2], ptap[1] + ptap[3]
    vss_top = ptap[1] + nm("licon.5a") + licon + nm("m1.4")

    # ROWS
    n_top = max(wpd + nm("poly.8") + poly_edge, ptap_top + nm("difftap.3") + wax)
    row_a = n_top + max(nm("licon.14"), nm("npc.4") + nm("licon.15"))
    row_b = row_a + licon + nm("li.3")
    p_bottom = row_b + licon + max(nm("licon.9") + nm("n/psd.5a"), nm("licon.14"))
    p_top = p_bottom + wpu
    height = p_top + max(nm("poly.8") + poly_edge, nm("difftap.8"))
    nwell_bottom = min(p_bottom - nm("difftap.8"), height - nm("nwell.1"))
    if nwell_bottom < n_top + nm("difftap.9"):
        raise RuleError("n-well edge cannot keep difftap.9 from the nMOS row")

    # COLUMNS
    bl_licon = diff_edge + nm("licon.5a")
    ax_left = bl_licon + licon + to_gate
    while True:
        ax_right = ax_left + lax
        q_licon = ax_right + to_gate
        drain = max(nm("poly.7"), to_gate + licon + nm("licon.5a"))
        # The Q strip must clear the QB route's end at the PD1 gate contact in row A by li.3,
        # and the wider pull-up gate must clear the access poly, which rises to row B.
        pd_left = max(ax_right + drain + nm("poly.4"),
                      q_licon + 2 * licon + nm("li.3") + nm("licon.8") + CONTACT_LI - lpd,
                      ax_right + nm("poly.2") + lpu - lpd)
        if wpd > wax:
            pd_left = max(pd_left, ptap_right + nm("difftap.3") + nm("poly.7"))
        pu_left = pd_left + lpd - lpu
        qp_licon = min(q_licon, pu_left - to_gate - licon)
        strip = min(q_licon, qp_licon)
        wl_licon = min(ax_left + snap((lax - licon) // 2), strip - nm("li.3") - licon)
        shortfall = poly_edge + nm("licon.8") - wl_licon
        if shortfall <= 0:
            break
        ax_left += snap(shortfall + prim.GRID_NM - 1)
    width_n = 2 * (pd_left + lpd + to_gate + licon // 2)
    p_left = qp_licon - nm("licon.5a")
    if p_left < nm("difftap.8"):
        raise RuleError("pMOS diffusion cannot keep difftap.8 inside the cell edge")

    # N-WELL TAP
    # The tap stands beside the pMOS row at the right edge, which widens the cell when the
    # nMOS row leaves too little room there.
    ntap_width, ntap_height = licon + 2 * nm("licon.5a"), licon + 2 * nm("licon.7")
    ntap = (width_n - p_left + nm("difftap.3"), p_top - ntap_height, ntap_width, ntap_height)
    if ntap[1] < nwell_bottom + nm("difftap.10"):
        raise RuleError("n-well tap does not fit in the n-well band")
    width = max(width_n, ntap[0] + ntap_width + nm("difftap.10"))

    return Plan(wax, lax, wpd, lpd, wpu, lpu, ptap, vss_top, n_top, row_a, row_b, p_bottom, p_top,
                nwell_bottom, height, diff_edge, ax_left, pd_left, q_licon, qp_licon, wl_licon, width_n,
                ntap, width)


def bitcell_area_um2(chosen):
    """Bounding box area of the drawn cell, taps included, without drawing it."""
    return plan(chosen).area_um2()


def reach(box, width, height):
    """An implant box stretched to the cell edges it comes within half an implant spacing of."""
    limit = half("n/psd.2")
    left = 0 if box.left < limit else box.left
    bottom = 0 if box.bottom < limit else box.bottom
    right = width if width - box.right < limit else box.right
    top = height if height - box.top < limit else box.top
    return db.Box(left, bottom, right, top)


def draw(chosen, layout=None):
    """Draw the top cell into layout (a new one when None) and return (layout, cell, plan)."""
    p = plan(chosen)
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    cell = layout.create_cell(TOP)
    licon, to_gate, endcap = nm("licon.1"), nm("licon.11"), nm("poly.8")
    pad_top = p.row_b + licon + nm("licon.8a")

    # NMOS ROW
    common = (p.n_top - min(p.wax, p.wpd), p.n_top)
    ax_reach = p.pd_left if p.wax <= p.wpd else p.ax_right + max(nm("poly.7"), to_gate + licon + nm("licon.5a"))
    pd_reach = p.pd_left - nm("poly.7") if p.wpd > p.wax else p.ax_right
    source = 2 * to_gate + licon
    access = prim.mos(cell, "nfet", p.ax_left, p.n_top - p.wax, p.wax, p.lax,
                      Terminal(p.ax_left - p.bl_edge),
                      Terminal(ax_reach - p.ax_right, span_nm=common),
                      endcaps_nm=(endcap, pad_top - p.n_top))
    pull_down = prim.mos(cell, "nfet", p.pd_left, p.n_top - p.wpd, p.wpd, p.lpd,
                         Terminal(p.pd_left - pd_reach, contact=False),
                         Terminal(source, li_direction="x"))
    prim.mos(cell, "nfet", p.mirror(p.pd_right), p.n_top - p.wpd, p.wpd, p.lpd,
             Terminal(source, contact=False), Terminal(p.pd_left - pd_reach, contact=False))
    access_b = prim.mos(cell, "nfet", p.mirror(p.ax_right), p.n_top - p.wax, p.wax, p.lax,
                        Terminal(ax_reach - p.ax_right, span_nm=common),
                        Terminal(p.ax_left - p.bl_edge),
                        endcaps_nm=(endcap, pad_top - p.n_top))

    # PMOS ROW
    offset = p.pu_left - p.qp_licon - licon
    drain = offset + licon + nm("licon.5a")
    pull_up = prim.mos(cell, "pfet", p.pu_left, p.p_bottom, p.wpu, p.lpu,
                       Terminal(drain, offset_nm=offset), Terminal(source, li_direction="x"))
    pull_up_b = prim.mos(cell, "pfet", p.mirror(p.pd_right), p.p_bottom, p.wpu, p.lpu,
                         Terminal(source, contact=False), Terminal(drain, offset_nm=offset))

    # INVERTER GATES
    narrow = min(p.lpd, p.lpu)
    for left in (p.pd_right - narrow, p.mirror(p.pd_right)):
        rect(cell, "poly", left, p.n_top, left + narrow, p.p_bottom)
    pad = nm("licon.8")
    li_length = licon + 2 * CONTACT_LI
    prim.poly_contact(cell, p.pd_right - pad - licon, p.row_a, li_length_nm=li_length)
    prim.poly_contact(cell, p.mirror(p.pd_right) + pad, p.row_b, li_length_nm=li_length)
    pad_width = licon + 2 * pad
    notch = p.p_bottom - endcap - pad_top
    if 0 < notch < nm("poly.2"):
        rect(cell, "poly", p.mirror(p.pd_right), pad_top, p.mirror(p.pd_right) + pad_width, p.p_bottom - endcap)

    # WORDLINE CONTACTS
    for gate_left, contact in ((p.ax_left, p.wl_licon), (p.mirror(p.ax_right), p.mirror(p.wl_licon + licon))):
        prim.poly_contact(cell, contact, p.row_b, li_direction="y", li_length_nm=li_length)
        if contact + licon + pad < gate_left:
            rect(cell, "poly", contact + licon, p.row_b - nm("licon.8a"), gate_left, pad_top)
        elif contact - pad > gate_left + p.lax:
            rect(cell, "poly", gate_left + p.lax, p.row_b - nm("licon.8a"), contact, pad_top)
        prim.contact_stack(cell, contact, p.row_b, direction="x")

    # STORAGE NODES
    nq, pq = access.pin("right"), pull_up.pin("left")
    nqb, pqb = access_b.pin("left"), pull_up_b.pin("right")
    q_route_end = p.mirror(p.pd_right) + pad + licon + CONTACT_LI
    qb_route_end = p.pd_right - pad - licon - CONTACT_LI
    prim.wire(cell, "li", nq.left, nq.bottom, nq.right, pq.top)
    prim.wire(cell, "li", min(pq.left, nq.left), pq.bottom, nq.right, pq.top)
    prim.wire(cell, "li", nq.left, p.row_b, q_route_end, p.row_b + licon)
    prim.wire(cell, "li", nqb.left, nqb.bottom, nqb.right, pqb.top)
    prim.wire(cell, "li", nqb.left, pqb.bottom, max(pqb.right, nqb.right), pqb.top)
    prim.wire(cell, "li", qb_route_end, p.row_a, nqb.right, p.row_a + licon)

    # TAPS
    substrate = prim.tap(cell, "ptap", *p.ptap)
    well = prim.tap(cell, "ntap", *p.ntap)

    # SUPPLIES
    vss_li = pull_down.pin("right")
    mcon_row = p.vss_top - nm("m1.4") - licon
    prim.wire(cell, "li", vss_li.left, mcon_row, vss_li.right, vss_li.top)
    vss_cuts = [(p.vss_licon, mcon_row)] + [(c.left, c.bottom) for c in substrate.boxes("licon")]
    vdd_top_cut = max((c for c in pull_up.boxes("licon") if c.left == p.vss_licon), key=lambda c: c.top)
    vdd_cuts = [(vdd_top_cut.left, vdd_top_cut.bottom)] + [(c.left, c.bottom) for c in well.boxes("licon")]
    for x, y in vss_cuts + vdd_cuts:
        rect(cell, "mcon", x, y, x + licon, y + licon)
    vdd_bottom = min(y for _, y in vdd_cuts) - nm("m1.4")
    if vdd_bottom - (p.row_b + licon + nm("m1.4")) < nm("m1.2"):
        raise RuleError("VDD rail cannot keep m1.2 from the wordline")
    prim.wire(cell, "met1", 0, 0, p.width, p.vss_top)
    prim.wire(cell, "met1", 0, vdd_bottom, p.width, p.height)
    prim.wire(cell, "met1", 0, p.row_b - nm("m1.4"), p.width, p.row_b + licon + nm("m1.4"))

    # BITLINES
    bitlines = {}
    for name, device, side in (("BL", access, "left"), ("BLB", access_b, "right")):
        column = device.pin(side)
        top_cut = max((c for c in device.boxes("licon") if column.contains(c.center())), key=lambda c: c.top)
        stack = prim.contact_stack(cell, top_cut.left, top_cut.bottom, top="met2")
        line = stack.pin("met2")
        bitlines[name] = prim.wire(cell, "met2", line.left, 0, line.right, p.height).pin("wire")

    # WELLS, IMPLANT EDGES, NPC AND LVTN
    for implant in ("nsdm", "psdm"):
        for shape in list(cell.shapes(prim.layer_index(layout, implant)).each()):
            stretched = reach(shape.box, p.width, p.height)
            if stretched != shape.box:
                rect(cell, implant, stretched.left, stretched.bottom, stretched.right, stretched.top)
    rect(cell, "nwell", 0, p.nwell_bottom, p.width, p.height)
    rect(cell, "npc", 0, p.row_a - nm("licon.15"), p.width, p.row_b + licon + nm("licon.15"))
    rect(cell, "lvtn", 0, 0, p.width, p.height)

    # PORTS
    for name, line in bitlines.items():
        prim.label(cell, "met2.label", name, line.center().x, p.height // 2)
    prim.label(cell, "met1.label", "WL", p.width // 2, p.row_b + licon // 2)
    prim.label(cell, "met1.label", "VDD", p.width // 2, (vdd_bottom + p.height) // 2)
    prim.label(cell, "met1.label", "VSS", p.width // 2, p.vss_top // 2)

    bbox = cell.bbox()
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0, p.width, p.height):
        raise RuleError(f"drawn extent {bbox} differs from the plan's {p.width} x {p.height} nm")
    return layout, cell, p


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.layout.bitcell")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--sizing", type=Path, default=sizing.SIZING)
    args = parser.parse_args(argv)
    layout, cell, p = draw(sizing.load(args.sizing))
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.gds))
    print(f"{args.gds}: {TOP} {um(p.width):.3f} x {um(p.height):.3f} um = {p.area_um2():.3f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
