import sys
from dataclasses import dataclass

import klayout.db as db

from buds import blocks
from buds.layout import bitcell, command, rowcell
from buds.layout import primitives as prim
from buds.layout import rules
from buds.layout.primitives import rect, um
from buds.layout.rowcell import VIA_LINE, mcon_box
from buds.layout.rules import RuleError, nm

TOP = "rwl_driver"
PORTS = blocks.ports(TOP)

# The nets that the drawing wires, and the parallel fingers each device is drawn as.
TOPOLOGY = {
    "MPA": (blocks.PFET, "rwlinb", "RWLIN", "VDD", "VDD"),
    "MNA": (blocks.NFET, "rwlinb", "RWLIN", "VSS", "VSS"),
    "MP1": (blocks.PFET, "RWL", "rwlinb", "VDD", "VDD"),
    "MP2": (blocks.PFET, "RWL", "PULSEB", "VDD", "VDD"),
    "MN2": (blocks.NFET, "RWL", "PULSEB", "mid", "VSS"),
    "MN1": (blocks.NFET, "mid", "rwlinb", "VSS", "VSS"),
}
FINGERS = {"MPA": 1, "MNA": 1, "MP1": 2, "MP2": 2, "MN2": 2, "MN1": 2}

# Gate columns left to right, each a pMOS finger over an nMOS finger. Contact columns 0 to 5 sit between them:
# nMOS VSS mid RWL mid VSS rwlinb and pMOS VDD RWL VDD RWL VDD rwlinb.
COLUMNS = (("MP1", "MN1"), ("MP2", "MN2"), ("MP2", "MN2"), ("MP1", "MN1"), ("MPA", "MNA"))
MIN_L_UM = {blocks.PFET: rules.rule("poly.1b"), blocks.NFET: rules.rule("poly.1a")}


# DEVICES

def check_devices(devices):
    """Each device's finger width and length in nm, or RuleError naming what does not fit the drawing."""
    if set(devices) != set(TOPOLOGY):
        raise RuleError(f"{TOP} needs devices {sorted(TOPOLOGY)}, not {sorted(devices)}")
    sizes = {}
    for name, (model, *nets) in TOPOLOGY.items():
        device = devices[name]
        if device.model != model:
            raise RuleError(f"{name}: model {device.model!r} is not {model}")
        if (device.drain, device.gate, device.source, device.body) != tuple(nets):
            raise RuleError(f"{name}: nets {device.drain} {device.gate} {device.source} {device.body} "
                            f"differ from the drawn {' '.join(nets)}")
        w, l = bitcell.to_nm(device.w_um, f"{name} w"), bitcell.to_nm(device.l_um, f"{name} l")
        finger = w // FINGERS[name]
        if finger * FINGERS[name] != w or finger % prim.GRID_NM:
            raise RuleError(f"{name}: w = {device.w_um} um does not split into {FINGERS[name]} fingers "
                            f"on the {rules.GRID_UM} um grid")
        rules.require(um(finger), "difftap.2", f"{name} finger w")
        if um(l) < MIN_L_UM[model] - 1e-9:
            raise RuleError(f"{name}: l = {um(l):.4g} um is below {MIN_L_UM[model]} um for {model}")
        sizes[name] = (finger, l)
    for first, second in (("MP1", "MP2"), ("MN1", "MN2")):
        if sizes[first][0] != sizes[second][0]:
            raise RuleError(f"{first} and {second} share one diffusion height, so their fingers must be equal, "
                            f"not {sizes[first][0]} and {sizes[second][0]} nm")
    for inverter, row in (("MPA", "MP1"), ("MNA", "MN1")):
        if sizes[inverter][0] > sizes[row][0]:
            raise RuleError(f"{inverter} is wider than the {row} fingers whose diffusion it shares")
    for pmos, nmos in set(COLUMNS):
        if sizes[nmos][1] > sizes[pmos][1]:
            raise RuleError(f"{nmos} gate is longer than {pmos}'s, which holds it in the same poly column")
    return sizes


# FLOORPLAN

@dataclass(frozen=True)
class Plan:
    """Every coordinate of the cell in nm."""
    frame: rowcell.Frame
    wn: int                 # NAND nMOS finger width
    wp: int                 # NAND pMOS finger width
    wna: int                # inverter nMOS width
    wpa: int                # inverter pMOS width
    gates: tuple            # (pMOS left, pMOS length, nMOS left, nMOS length) per gate column
    n_licons: tuple         # left edges of the six nMOS contact columns
    p_licons: tuple         # the same for the pMOS row
    n_bottom: int
    p_bottom: int           # NAND pMOS diffusion bottom
    pa_bottom: int          # inverter pMOS diffusion bottom, at most p_bottom
    pa_left: int            # where the inverter pMOS diffusion starts below the NAND row
    n_notch: int            # right edge of the NAND nMOS diffusion above the inverter's
    nwell_bottom: int
    nwell_step: int         # left edge of the lower n-well part under the inverter pMOS
    row: int                # bottom of the gate contacts, one row between the diffusions
    rwlinb_licons: tuple    # gate contacts of the first and last NAND columns
    pulseb_licon: int       # gate contact of the second column, which a poly bridge joins to the third
    rwlin_licon: int        # gate contact of the inverter
    strap: db.Box           # li joining the two mid contacts
    track: db.Box           # met1 carrying rwlinb from the inverter to both rwlinb gates
    jog: db.Box             # li joining the inverter's nMOS and pMOS drains
    ptap: tuple             # left, bottom, width, height
    ntap: tuple
    width: int

    @property
    def height(self):
        return self.frame.height

    @property
    def n_top(self):
        return self.n_bottom + self.wn

    @property
    def p_top(self):
        return self.p_bottom + self.wp

    @property
    def pa_top(self):
        return self.pa_bottom + self.wpa

    @property
    def na_top(self):
        return self.n_bottom + self.wna

    @property
    def p_notch(self):
        """Right edge of the NAND pMOS diffusion, where the narrower inverter diffusion goes on."""
        return self.p_licons[4] + nm("licon.1") + nm("licon.5a")

    def ports(self):
        return ports_of(self)


def plan(devices=None, chosen=None):
    devices = blocks.RWL_DRIVER if devices is None else devices
    sizes = check_devices(devices)
    edges = rowcell.frame(chosen)
    licon, to_gate, enclosure = nm("licon.1"), nm("licon.11"), nm("licon.5a")
    diff_edge, poly_edge = bitcell.half("difftap.3"), bitcell.half("poly.2")
    reach = rowcell.li_reach(licon)
    wn, wp = sizes["MN1"][0], sizes["MP1"][0]
    wna, wpa = sizes["MNA"][0], sizes["MPA"][0]

    # ROWS
    n_bottom = max(nm("poly.8") + poly_edge, diff_edge)
    n_top = n_bottom + wn
    # The n-well meets the bitcell's at the shared edge, where it must keep difftap.9 from the bitcell's
    # nMOS row as well as from ours.
    nwell_bottom = max(edges.n_top, n_top) + nm("difftap.9")
    p_bottom = nwell_bottom + nm("difftap.8")
    p_top = p_bottom + wp
    if p_top + max(nm("poly.8") + poly_edge, diff_edge) > edges.height:
        raise RuleError(f"pMOS row top {um(p_top):.4g} um leaves no room for its end caps under the "
                        f"{um(edges.height):.4g} um cell top")

    # COLUMNS
    left = max(diff_edge, nm("difftap.8"))
    licons = [left + enclosure]
    gates = []
    for pmos, nmos in COLUMNS[:4]:
        p_length, n_length = sizes[pmos][1], sizes[nmos][1]
        p_left = licons[-1] + licon + to_gate
        gates.append((p_left, p_length, p_left + prim.snap((p_length - n_length) // 2), n_length))
        licons.append(p_left + p_length + to_gate)
    # The inverter's diffusions are narrower than the NAND's, so its gate keeps poly.4 from the step where
    # the NAND diffusions end. In the nMOS row the shared VSS column stays within the inverter's height,
    # which lets the step come in to poly.7 from the last NAND gate.
    notch = licons[4] + licon + enclosure
    a_left = licons[4] + licon + to_gate
    if wpa < wp:
        a_left = max(a_left, notch + nm("poly.4"))
    n_notch = notch
    a_n_left = licons[4] + licon + to_gate
    if wna < wn:
        n_notch = gates[3][2] + gates[3][3] + nm("poly.7")
        a_n_left = max(a_n_left, n_notch + nm("poly.4"))
    a_p, a_n = sizes["MPA"][1], sizes["MNA"][1]
    a_n_left = min(a_n_left, a_left + a_p - a_n)
    if a_n_left + a_n <= a_left:
        raise RuleError("the inverter's nMOS and pMOS gates do not overlap to join in the contact row")
    gates.append((a_left, a_p, a_n_left, a_n))
    p_licons = tuple(licons) + (a_left + a_p + to_gate,)
    n_licons = tuple(licons) + (a_n_left + a_n + to_gate,)
    n_end = n_licons[5] + licon + enclosure
    p_end = p_licons[5] + licon + enclosure

    # TAPS
    # The n-well tap sits over the inverter pMOS, which drops below the NAND row where it must, and
    # the substrate tap follows the inverter nMOS.
    tap_long, tap_short = licon + 2 * nm("licon.7"), licon + 2 * enclosure
    ntap_bottom = edges.height - nm("difftap.10") - tap_short
    ntap = (notch + nm("difftap.3"), ntap_bottom, tap_long, tap_short)
    pa_bottom = min(p_bottom, ntap_bottom - nm("difftap.3") - wpa)
    if pa_bottom + wpa + nm("poly.8") + nm("poly.5") > ntap_bottom:
        raise RuleError("the inverter gate end cap cannot keep poly.5 from the n-well tap")
    # Where the inverter pMOS drops below the NAND row, the step stands poly.7 from the inverter's gate, and
    # poly.4 from the last NAND gate's poly, which runs on down past it to the contact row.
    pa_left = notch
    if pa_bottom < p_bottom:
        pa_left = min(notch, a_left - nm("poly.7"))
        if pa_left < gates[3][0] + gates[3][1] + nm("poly.4"):
            raise RuleError("the step under the inverter pMOS comes too near the last NAND gate")
    nwell_step = pa_left - nm("difftap.8")
    if pa_bottom < p_bottom and nwell_step < nm("difftap.9"):
        raise RuleError("the lower n-well part under the inverter comes too near the shared edge")
    if pa_bottom - nm("difftap.8") < n_top + nm("difftap.9"):
        raise RuleError("the n-well under the inverter pMOS cannot keep difftap.9 from the nMOS row")
    ptap = (n_end + nm("difftap.3"), diff_edge, tap_short, tap_long)
    width = max(ptap[0] + tap_short + diff_edge, ntap[0] + tap_long + nm("difftap.10"),
                p_end + nm("difftap.8"), n_end + diff_edge)

    # GATE CONTACT ROW
    # One row between the diffusions holds every gate contact. Its li keeps li.3 from the contact columns,
    # which end li.5 beyond their outermost licons.
    n_li_top = n_top - nm("licon.5c") + nm("li.5")
    p_li_bottom = min(p_bottom, pa_bottom) + nm("licon.5c") - nm("li.5")
    row = max(n_top + nm("licon.14"), n_top + nm("npc.4") + nm("licon.15"), n_li_top + nm("li.3") + reach)
    row_top = min(min(p_bottom, pa_bottom) - nm("licon.9") - nm("n/psd.5a"),
                  min(p_bottom, pa_bottom) - nm("npc.4") - nm("licon.15"),
                  p_li_bottom - nm("li.3") - reach)
    if row + licon > row_top:
        raise RuleError(f"the gate contacts need {um(row + licon - n_top):.4g} um between the diffusions, "
                        f"which have {um(row_top - n_top):.4g} um")

    # The rwlinb contacts sit mid-gate. The PULSEB contact keeps li.3 from the RWL column beside it and
    # m1.2 between its via pad and the RWL riser, and the RWLIN contact keeps li.3 from the rwlinb column.
    rwlinb_licons = tuple(prim.snap(gates[index][0] + (gates[index][1] - licon) // 2) for index in (0, 3))
    pad_half = nm("via.4a") + nm("via.1a") // 2
    pulseb_licon = min(prim.snap(gates[1][0] + (gates[1][1] - licon) // 2),
                       licons[2] - nm("li.3") - licon,
                       licons[2] - nm("m1.4") - nm("m1.2") - pad_half - licon // 2)
    if pulseb_licon - nm("licon.8") - (gates[0][0] + gates[0][1]) < nm("poly.2"):
        raise RuleError("the PULSEB gate contact cannot keep poly.2 from the rwlinb gate beside it")
    rwlin_licon = min(prim.snap(a_left + (a_p - licon) // 2), p_licons[5] - nm("li.3") - licon)
    if rwlin_licon - nm("licon.8") - (gates[3][0] + gates[3][1]) < nm("poly.2"):
        raise RuleError("the RWLIN gate contact cannot keep poly.2 from the rwlinb gate beside it")
    if rwlin_licon < a_left - nm("licon.8"):
        raise RuleError("the RWLIN gate contact does not fit on the inverter gate")

    # NMOS WIRING
    # mid is strapped in li under the RWL column, whose contacts stay in the upper part of the row.
    first_licon = n_bottom + nm("licon.5c")
    strap_bottom = first_licon - nm("li.5")
    strap = db.Box(licons[1], strap_bottom, licons[3] + licon, strap_bottom + nm("li.1"))
    if strap.top + nm("li.3") + nm("li.5") + licon + nm("licon.5c") > n_top:
        raise RuleError("the nMOS row is too narrow for both the mid strap and an RWL contact above it")
    track_bottom = edges.vss.top + nm("m1.2")
    track = db.Box(rwlinb_licons[0] - nm("m1.4"), track_bottom,
                   n_licons[5] + licon + nm("m1.5"), track_bottom + licon + 2 * nm("m1.4"))
    if track.top + nm("m1.2") > row - nm("m1.5"):
        raise RuleError("the rwlinb track cannot keep m1.2 from the gate contact pads")
    track_cut = track.bottom + nm("m1.4")
    if track_cut < first_licon - nm("li.5") or track_cut + licon > n_li_top:
        raise RuleError("the rwlinb track misses the inverter nMOS drain column")
    jog = db.Box(n_licons[5], n_li_top - nm("li.1"), p_licons[5] + licon, n_li_top)

    # METAL
    if edges.wl.bottom + nm("m1.4") < row + licon + reach + nm("li.3"):
        raise RuleError("the RWL contacts under the WL rail height cannot keep li.3 from the gate contacts")
    if max(edges.wl.top, edges.wl.bottom + VIA_LINE) + nm("m1.2") > edges.vdd.bottom:
        raise RuleError("the RWLIN line cannot keep m1.2 from the VDD rail")
    if rwlin_licon - nm("m1.4") - (licons[3] + licon + nm("m1.5")) < nm("m1.2"):
        raise RuleError("the RWL and RWLIN lines cannot keep m1.2 apart")
    pulseb_left = pulseb_licon + licon // 2 - nm("m2.4") - nm("via.1a") // 2
    if pulseb_left + edges.width - edges.bitlines["BLB"].right < nm("m2.2"):
        raise RuleError("the PULSEB line cannot keep m2.2 from the bitcell's BLB across the shared edge")

    return Plan(edges, wn, wp, wna, wpa, tuple(gates), n_licons, p_licons, n_bottom, p_bottom, pa_bottom,
                pa_left, n_notch, nwell_bottom, nwell_step, row, rwlinb_licons, pulseb_licon, rwlin_licon,
                strap, track, jog, ptap, ntap, width)


# PORTS

def ports_of(p):
    """Each port's layer and met1 or met2 box, where a level above can connect."""
    edges = p.frame
    licon = nm("licon.1")
    half_line = nm("m2.4") + nm("via.1a") // 2
    pulseb_centre = p.pulseb_licon + licon // 2
    rwl_right = p.p_licons[3] + licon + nm("m1.5")
    rwlin_left = p.rwlin_licon - nm("m1.4")
    rwlin_top = max(edges.wl.top, edges.wl.bottom + VIA_LINE)
    return {
        "RWLIN": ("met1", db.Box(rwlin_left, edges.wl.bottom, p.width, rwlin_top)),
        "PULSEB": ("met2", db.Box(pulseb_centre - half_line, 0, pulseb_centre + half_line, p.height)),
        "RWL": ("met1", db.Box(0, edges.wl.bottom, rwl_right, edges.wl.top)),
        "VDD": ("met1", db.Box(0, edges.vdd.bottom, p.width, p.height)),
        "VSS": ("met1", db.Box(0, 0, p.width, edges.vss.top)),
    }


def ports(devices=None, chosen=None):
    """Port boxes of the cell that draw() would draw, without drawing it."""
    return ports_of(plan(devices, chosen))


# DRAWING

def column(cell, x, low, high):
    """A licon column over [low, high] of a diffusion, licon.5c inside it; returns its li box."""
    _, cover = prim.licon_column(cell, prim.Drawn("column"), x, low + nm("licon.5c"), high - nm("licon.5c"))
    return cover


def draw(layout=None, devices=None, chosen=None):
    """Draw the top cell into layout (a new one when None) and return (layout, cell)."""
    p = plan(devices, chosen)
    edges = p.frame
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    cell = layout.create_cell(TOP)
    licon, endcap, enclosure = nm("licon.1"), nm("poly.8"), nm("licon.5a")
    reach = rowcell.li_reach(licon)
    n_top, p_top = p.n_top, p.p_top
    pins = ports_of(p)

    # DIFFUSIONS
    left = p.n_licons[0] - enclosure
    n_row = db.Box(left, p.n_bottom, p.n_notch, n_top)
    p_row = db.Box(left, p.p_bottom, p.p_notch, p_top)
    n_inverter = db.Box(min(p.n_notch, p.n_licons[4] - enclosure), p.n_bottom,
                        p.n_licons[5] + licon + enclosure, p.na_top)
    p_inverter = db.Box(p.pa_left, p.pa_bottom, p.p_licons[5] + licon + enclosure, p.pa_top)
    for box in (n_row, p_row, n_inverter, p_inverter):
        prim.wire(cell, "diff", box.left, box.bottom, box.right, box.top)

    # GATES
    # Each nMOS gate rises into the contact row, where the wider pMOS gate of its column comes down to meet it.
    pad_bottom = p.row - nm("licon.8a")
    for index, (p_left, p_length, n_left, n_length) in enumerate(p.gates):
        top = (p.pa_top if index == 4 else p_top) + endcap
        prim.check_grid("gate", p_left, p_length, n_left, n_length)
        rect(cell, "poly", n_left, p.n_bottom - endcap, n_left + n_length, pad_bottom + licon)
        rect(cell, "poly", p_left, pad_bottom, p_left + p_length, top)
    contact = dict(poly_direction="y", li_direction="y", li_length_nm=licon + 2 * reach, npc=False)
    for x in p.rwlinb_licons + (p.pulseb_licon, p.rwlin_licon):
        prim.poly_contact(cell, x, p.row, **contact)
    bridge = (p.gates[1][0] + p.gates[1][1], p.gates[2][0])
    rect(cell, "poly", bridge[0], pad_bottom, bridge[1], p.row + licon + nm("licon.8a"))

    # CONTACT COLUMNS
    vss_row, vdd_row = rowcell.supply_rows(edges)
    rwl_row = edges.wl.bottom + nm("m1.4")
    cuts = []
    for index, top in ((0, n_top), (4, min(n_top, p.na_top))):
        cover = column(cell, p.n_licons[index], p.n_bottom, top)
        prim.wire(cell, "li", cover.left, vss_row, cover.right, cover.top)
        cuts.append((p.n_licons[index], vss_row))
    for index in (1, 3):
        column(cell, p.n_licons[index], p.n_bottom, p.n_bottom + licon + 2 * nm("licon.5c"))
    prim.wire(cell, "li", p.strap.left, p.strap.bottom, p.strap.right, p.strap.top)
    # The RWL column's li runs up to the contact row, so it is drawn whole rather than grown for area.
    low = p.strap.top + nm("li.3") + nm("li.5")
    x = p.n_licons[2]
    bottoms = prim.spread(low, n_top - nm("licon.5c"), licon, nm("licon.2"))
    for y in bottoms:
        rect(cell, "licon", x, y, x + licon, y + licon)
    prim.wire(cell, "li", x, bottoms[0] - nm("li.5"), x + licon, p.row + licon)
    cuts.append((x, p.row))
    for index in (0, 2, 4):
        cover = column(cell, p.p_licons[index], p.p_bottom, p_top)
        prim.wire(cell, "li", cover.left, cover.bottom, cover.right, max(cover.top, vdd_row + licon))
        cuts.append((p.p_licons[index], vdd_row))
    for index in (1, 3):
        cover = column(cell, p.p_licons[index], p.p_bottom, p_top)
        prim.wire(cell, "li", cover.left, min(cover.bottom, rwl_row), cover.right, cover.top)
        cuts.append((p.p_licons[index], rwl_row))
    n_drain = column(cell, p.n_licons[5], p.n_bottom, p.na_top)
    p_drain = column(cell, p.p_licons[5], p.pa_bottom, p.pa_top)
    prim.wire(cell, "li", n_drain.left, n_drain.bottom, n_drain.right, p.jog.top)
    prim.wire(cell, "li", p.jog.left, p.jog.bottom, p.jog.right, p.jog.top)
    prim.wire(cell, "li", p_drain.left, p.jog.bottom, p_drain.right, p_drain.top)
    cuts.append((p.n_licons[5], p.track.bottom + nm("m1.4")))

    # TAPS AND RAILS
    substrate, well = rowcell.taps(cell, edges, p.ptap, p.ntap)
    rowcell.rails(cell, edges, p.width)

    # RWL
    rwl_line = pins["RWL"][1]
    prim.wire(cell, "met1", rwl_line.left, rwl_line.bottom, rwl_line.right, rwl_line.top)
    riser = mcon_box(p.n_licons[2], p.row, along="y")
    prim.wire(cell, "met1", riser.left, riser.bottom, riser.right, rwl_line.top)

    # RWLINB
    cuts += [(x, p.row) for x in p.rwlinb_licons]
    prim.wire(cell, "met1", p.track.left, p.track.bottom, p.track.right, p.track.top)
    for x in p.rwlinb_licons:
        drop = mcon_box(x, p.row, along="y")
        prim.wire(cell, "met1", drop.left, p.track.bottom, drop.right, drop.top)

    # PULSEB
    stack = prim.contact_stack(cell, p.pulseb_licon, p.row, top="met2")
    if stack.pin("met1").bottom - p.track.top < nm("m1.2"):
        raise RuleError("PULSEB via pad cannot keep m1.2 from the rwlinb track")
    pulseb = pins["PULSEB"][1]
    if stack.pin("met2").left < pulseb.left or stack.pin("met2").right > pulseb.right:
        raise RuleError("PULSEB via pad is wider than the PULSEB line")
    prim.wire(cell, "met2", pulseb.left, pulseb.bottom, pulseb.right, pulseb.top)

    # RWLIN
    cuts.append((p.rwlin_licon, p.row))
    rwlin = pins["RWLIN"][1]
    riser = mcon_box(p.rwlin_licon, p.row, along="y")
    prim.wire(cell, "met1", riser.left, riser.bottom, riser.right, rwlin.top)
    prim.wire(cell, "met1", rwlin.left, rwlin.bottom, rwlin.right, rwlin.top)

    for x, y in cuts:
        rect(cell, "mcon", x, y, x + licon, y + licon)

    # WELL, IMPLANTS, NPC AND LVTN
    grow = nm("n/psd.5a")
    boxes = [("nsdm", box.enlarged(grow, grow)) for box in (n_row, n_inverter)]
    boxes += [("psdm", box.enlarged(grow, grow)) for box in (p_row, p_inverter)]
    boxes += [substrate.pins["implant"], well.pins["implant"]]
    diffusions = [("nsdm", n_row), ("nsdm", n_inverter), ("psdm", p_row), ("psdm", p_inverter),
                  ("psdm", rowcell.tap_box(p.ptap)), ("nsdm", rowcell.tap_box(p.ntap))]
    rowcell.implants(cell, edges, p.width, boxes, diffusions)
    rect(cell, "nwell", 0, p.nwell_bottom, p.width, p.height)
    if p.pa_bottom < p.p_bottom:
        rect(cell, "nwell", p.nwell_step, p.pa_bottom - nm("difftap.8"), p.width, p.nwell_bottom)
    rowcell.npc_band(cell, edges, p.width, n_top + nm("npc.4"), min(p.p_bottom, p.pa_bottom) - nm("npc.4"))
    rect(cell, "lvtn", 0, 0, p.width, p.height)

    # LABELS
    for name, (layer_name, box) in pins.items():
        centre = box.center()
        if name == "RWLIN":
            centre = db.Point((p.ptap[0] + p.width) // 2, centre.y)
        prim.label(cell, f"{layer_name}.label", name, centre.x, centre.y)

    rowcell.check_extent(cell, p.width, p.height)
    return layout, cell


def main(argv=sys.argv[1:]):
    return command.write(TOP, lambda chosen: draw(chosen=chosen), argv)


if __name__ == "__main__":
    sys.exit(main())
