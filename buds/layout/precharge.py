"""The bitline precharge pair, one bitcell wide, placed under the bottom edge of an unmirrored bitcell."""

import sys
from dataclasses import dataclass

import klayout.db as db

from buds import blocks, sizing
from buds.layout import bitcell, command
from buds.layout import primitives as prim
from buds.layout import rules
from buds.layout.primitives import Terminal, rect, um
from buds.layout.rules import RuleError, nm
from buds.layout.rowcell import VIA_LINE, Frame, frame, li_reach

TOP = "precharge"
PORTS = ("BL", "BLB", "PREB", "VDD")
TOPOLOGY = {
    "MPRE1": (blocks.PFET, "BL", "PREB", "VDD", "VDD"),
    "MPRE2": (blocks.PFET, "BLB", "PREB", "VDD", "VDD"),
}


def check_devices(devices):
    """The common (w, l) of the two devices in nm, or RuleError naming what does not fit the drawing."""
    if set(devices) != set(TOPOLOGY):
        raise RuleError(f"{TOP} needs devices {sorted(TOPOLOGY)}, not {sorted(devices)}")
    sizes = set()
    for name, (model, *nets) in TOPOLOGY.items():
        device = devices[name]
        if device.model != model:
            raise RuleError(f"{name}: model {device.model!r} is not {model}")
        if (device.drain, device.gate, device.source, device.body) != tuple(nets):
            raise RuleError(f"{name}: nets {device.drain} {device.gate} {device.source} {device.body} "
                            f"differ from the drawn {' '.join(nets)}")
        w, l = bitcell.to_nm(device.w_um, f"{name} w"), bitcell.to_nm(device.l_um, f"{name} l")
        rules.require(um(w), "difftap.2", f"{name} w")
        rules.require(um(l), "poly.1b", f"{name} l")
        sizes.add((w, l))
    if len(sizes) > 1:
        raise RuleError(f"{TOP} draws MPRE1 and MPRE2 alike, not at {sorted(sizes)} nm")
    return sizes.pop()


@dataclass(frozen=True)
class Plan:
    """Every coordinate of the cell in nm. MPRE2 mirrors MPRE1 about the middle of the bitlines."""
    frame: Frame
    w: int
    l: int
    drain_licon: int        # MPRE1 drain contact column
    stack_x: int            # MPRE1 bitline stack, under the bitcell's BL
    gate_left: int
    source_licon: int
    strip: tuple            # bottom and top of the PREB poly strip
    diff_bottom: int
    nwell_bottom: int
    nwell_top: int
    ntap: tuple             # left, bottom, width, height
    mirror_sum: int
    height: int

    @property
    def width(self):
        return self.frame.width

    @property
    def diff_top(self):
        return self.diff_bottom + self.w

    def mirror(self, x):
        return self.mirror_sum - x

    def ports(self):
        return ports_of(self)


def plan(devices=None, chosen=None):
    devices = blocks.PRECHARGE if devices is None else devices
    w, l = check_devices(devices)
    chosen = sizing.load() if chosen is None else chosen
    edges, cell_plan = frame(chosen), bitcell.plan(chosen)
    licon, to_gate = nm("licon.1"), nm("licon.11")
    poly_edge = bitcell.half("poly.2")

    # COLUMNS
    bl, blb = edges.bitlines["BL"], edges.bitlines["BLB"]
    mirror_sum = bl.center().x + blb.center().x
    if (mirror_sum - blb.right, mirror_sum - blb.left) != (bl.left, bl.right):
        raise RuleError("the bitcell's BL and BLB are not mirror images")
    stack_x = bl.center().x - licon // 2
    # The drain contacts stay difftap.8 inside the cell's side edge, and li carries them out to the
    # stack under the bitline.
    drain_licon = max(stack_x, nm("difftap.8") + nm("licon.5a"))
    gate_left = drain_licon + licon + to_gate
    source_licon = gate_left + l + to_gate
    source_right = source_licon + licon + nm("licon.5a")
    if mirror_sum - source_right - source_right < 2 * nm("difftap.3") + licon + 2 * nm("licon.7"):
        raise RuleError("the n-well tap does not fit between the two devices")

    # ROWS
    # Up the shared edge the n-well keeps difftap.9 from the bitcell's nMOS and difftap.11 from its tap.
    edge_gap = max(0, nm("difftap.9") - edges.n_bottom, nm("difftap.11") - cell_plan.ptap[1])
    strip_height = licon + 2 * nm("licon.8")
    diff_bottom = poly_edge + strip_height + nm("poly.8")
    diff_top = diff_bottom + w
    height = diff_top + max(edge_gap + nm("difftap.8"), nm("poly.8") + poly_edge)
    nwell_top = height - edge_gap
    strip = (diff_bottom - nm("poly.8") - strip_height, diff_bottom - nm("poly.8"))

    # N-WELL TAP
    # The tap's contact row lines up with the lowest source contact, under the VDD rail.
    cuts = prim.spread(diff_bottom + nm("licon.5c"), diff_top - nm("licon.5c"), licon, nm("licon.2"))
    tap_width, tap_height = licon + 2 * nm("licon.7"), licon + 2 * nm("licon.5a")
    ntap = (mirror_sum // 2 - tap_width // 2, cuts[0] - nm("licon.5a"), tap_width, tap_height)
    prim.check_grid("precharge n-well tap", ntap[0])
    if ntap[1] - strip[1] < nm("licon.14") - nm("licon.8"):
        raise RuleError("the n-well tap cannot keep licon.14 from the PREB contact")
    nwell_bottom = min(diff_bottom - nm("difftap.8"), ntap[1] - nm("difftap.10"))
    return Plan(edges, w, l, drain_licon, stack_x, gate_left, source_licon, strip, diff_bottom, nwell_bottom,
                nwell_top, ntap, mirror_sum, height)


# PORTS

def line_over(cut, width):
    """A met1 line across the cell over a contact row at cut, tall enough for a via from above."""
    licon = nm("licon.1")
    reach = max(nm("m1.4"), prim.snap((VIA_LINE - licon + prim.GRID_NM) // 2))
    return db.Box(0, cut - reach, width, cut + licon + reach)


def ports_of(p):
    """Each port's layer and box: bitlines on met2, PREB and VDD on met1 across the cell."""
    stack = bitline_stack(p)
    bl = db.Box(stack.left, stack.bottom, stack.right, p.height)
    blb = db.Box(p.mirror(stack.right), stack.bottom, p.mirror(stack.left), p.height)
    return {
        "BL": ("met2", bl),
        "BLB": ("met2", blb),
        "PREB": ("met1", line_over(p.strip[0] + nm("licon.8"), p.width)),
        "VDD": ("met1", line_over(p.ntap[1] + nm("licon.5a"), p.width)),
    }


def ports(devices=None, chosen=None):
    """Port boxes of the cell that draw() would draw, without drawing it."""
    return ports_of(plan(devices, chosen))


def bitline_stack(p):
    """The met2 pad of MPRE1's drain stack, on its top drain contact."""
    scratch = db.Layout()
    scratch.dbu = rules.DBU_UM
    cuts = prim.spread(p.diff_bottom + nm("licon.5c"), p.diff_top - nm("licon.5c"), nm("licon.1"), nm("licon.2"))
    return prim.contact_stack(scratch.create_cell("stack"), p.stack_x, cuts[-1], top="met2").pin("met2")


# DRAWING

def draw(layout=None, devices=None, chosen=None):
    """Draw the top cell into layout (a new one when None) and return (layout, cell)."""
    p = plan(devices, chosen)
    edges = p.frame
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    cell = layout.create_cell(TOP)
    licon, endcap = nm("licon.1"), nm("poly.8")
    pins = ports_of(p)

    # DEVICES
    drain_extension = p.gate_left - p.drain_licon + nm("licon.5a")
    source_extension = p.source_licon - p.gate_left - p.l + licon + nm("licon.5a")
    caps = (p.diff_bottom - p.strip[1] + endcap, endcap)
    left = prim.mos(cell, "pfet", p.gate_left, p.diff_bottom, p.w, p.l,
                    Terminal(drain_extension), Terminal(source_extension, li_direction="y"),
                    endcaps_nm=caps, implant=False)
    right = prim.mos(cell, "pfet", p.mirror(p.gate_left + p.l), p.diff_bottom, p.w, p.l,
                     Terminal(source_extension, li_direction="y"), Terminal(drain_extension),
                     endcaps_nm=caps, implant=False)

    # PREB
    strip_left, strip_right = p.gate_left, p.mirror(p.gate_left)
    prim.wire(cell, "poly", strip_left, p.strip[0], strip_right, p.strip[1])
    centre = p.mirror_sum // 2
    preb_line = pins["PREB"][1]
    cut_x, cut_y = centre - licon // 2, p.strip[0] + nm("licon.8")
    prim.poly_contact(cell, cut_x, cut_y, poly_direction="x", li_direction="x",
                      li_length_nm=licon + 2 * li_reach(licon))
    rect(cell, "mcon", cut_x, cut_y, cut_x + licon, cut_y + licon)
    prim.wire(cell, "met1", preb_line.left, preb_line.bottom, preb_line.right, preb_line.top)

    # SUPPLY
    well = prim.tap(cell, "ntap", *p.ntap)
    vdd_line = pins["VDD"][1]
    cuts = [(c.left, c.bottom) for c in well.boxes("licon")]
    for device, side in ((left, "right"), (right, "left")):
        column = device.pin(side)
        lowest = min((c for c in device.boxes("licon") if column.contains(c.center())), key=lambda c: c.bottom)
        cuts.append((lowest.left, lowest.bottom))
    for x, y in cuts:
        if y != vdd_line.bottom + (vdd_line.height() - licon) // 2:
            raise RuleError("a VDD contact is off the VDD rail's contact row")
        rect(cell, "mcon", x, y, x + licon, y + licon)
    prim.wire(cell, "met1", vdd_line.left, vdd_line.bottom, vdd_line.right, vdd_line.top)
    if vdd_line.bottom - preb_line.top < nm("m1.2"):
        raise RuleError("the VDD rail cannot keep m1.2 from the PREB line")

    # BITLINES
    for name, device, side in (("BL", left, "left"), ("BLB", right, "right")):
        column = device.pin(side)
        top_cut = max((c for c in device.boxes("licon") if column.contains(c.center())), key=lambda c: c.top)
        x = p.stack_x if name == "BL" else p.mirror(p.stack_x + licon)
        prim.wire(cell, "li", min(x, column.left), column.bottom, max(x + licon, column.right), column.top)
        stack = prim.contact_stack(cell, x, top_cut.bottom, top="met2")
        if stack.pin("met1").bottom - vdd_line.top < nm("m1.2"):
            raise RuleError(f"{name} stack cannot keep m1.2 from the VDD rail")
        if p.height - stack.pin("met1").top < nm("m1.2"):
            raise RuleError(f"{name} stack cannot keep m1.2 from the bitcell's VSS rail")
        line = pins[name][1]
        if (line.left, line.right) != (edges.bitlines[name].left, edges.bitlines[name].right):
            raise RuleError(f"{name} line is not under the bitcell's {name}")
        prim.wire(cell, "met2", line.left, line.bottom, line.right, line.top)

    # WELL, IMPLANTS AND LVTN
    grow = nm("n/psd.5a")
    implants = [("psdm", device.pin("diff").enlarged(grow, grow)) for device in (left, right)]
    implants.append(well.pins["implant"])
    for name, box in implants:
        stretched = bitcell.reach(box, p.width, p.height)
        if stretched.top == p.height:
            check_top_edge(name, stretched, edges.bottom_edge)
        rect(cell, name, stretched.left, stretched.bottom, stretched.right, stretched.top)
    rect(cell, "nwell", 0, p.nwell_bottom, p.width, p.nwell_top)
    rect(cell, "lvtn", 0, 0, p.width, p.height)

    # LABELS
    for name, (layer_name, box) in pins.items():
        point = box.center()
        if name in ("PREB", "VDD"):
            point = db.Point(p.gate_left, point.y)
        prim.label(cell, f"{layer_name}.label", name, point.x, point.y)

    bbox = cell.bbox()
    if (bbox.left, bbox.bottom, bbox.right, bbox.top) != (0, 0, p.width, p.height):
        raise RuleError(f"drawn extent {bbox} differs from the plan's {p.width} x {p.height} nm")
    return layout, cell


def check_top_edge(name, box, spans):
    """An implant of ours at the top edge must join each of the bitcell's of its kind by n/psd.1, or keep n/psd.2."""
    for other_left, other_right in spans[name]:
        overlap = min(box.right, other_right) - max(box.left, other_left)
        if 0 < overlap < nm("n/psd.1") or 0 < -overlap < nm("n/psd.2"):
            raise RuleError(f"{name} at the top edge meets the bitcell's {um(overlap):.4g} um apart or across")


def main(argv=sys.argv[1:]):
    return command.write(TOP, lambda chosen: draw(chosen=chosen), argv)


if __name__ == "__main__":
    sys.exit(main())
