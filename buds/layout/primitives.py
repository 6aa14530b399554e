"""Drawing primitives on klayout.db. Positions and sizes are integer nanometres (1 nm database units)."""

from dataclasses import dataclass, field

import klayout.db as db

from buds.layout import rules
from buds.layout.rules import RuleError, nm

GRID_NM = round(rules.GRID_UM / rules.DBU_UM)

# Shapes grown for an area rule stop this far above it, so that none lands exactly on the limit.
AREA_MARGIN_UM2 = 0.001

MIN_WIDTH = {"poly": "poly.1a", "li": "li.1", "met1": "m1.1", "met2": "m2.1", "diff": "difftap.1",
             "tap": "difftap.1", "npc": "npc.1", "nsdm": "n/psd.1", "psdm": "n/psd.1", "lvtn": "lvtn.1a",
             "nwell": "nwell.1"}
MIN_AREA = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "nsdm": "n/psd.10a", "psdm": "n/psd.10b",
            "lvtn": "lvtn.13"}


@dataclass
class Drawn:
    """What a primitive drew: its extent, named pins (layer and box), enclosures and sizes in um."""
    kind: str
    box: db.Box = field(default_factory=db.Box)
    pins: dict = field(default_factory=dict)
    enclosures: dict = field(default_factory=dict)
    size: dict = field(default_factory=dict)
    shapes: list = field(default_factory=list)

    def add(self, layer_name, shape_box):
        self.shapes.append((layer_name, shape_box))
        self.box += shape_box
        return shape_box

    def pin(self, name):
        return self.pins[name][1]

    def boxes(self, layer_name):
        return [shape for name, shape in self.shapes if name == layer_name]

    @property
    def width_um(self):
        return self.box.width() * rules.DBU_UM

    @property
    def height_um(self):
        return self.box.height() * rules.DBU_UM


def um(value_nm):
    return value_nm * rules.DBU_UM


def snap(value_nm):
    """Round down to the manufacturing grid."""
    return value_nm - value_nm % GRID_NM


def layer_index(layout, layer_name):
    number, datatype = rules.layer(layer_name)
    return layout.layer(number, datatype)


def rect(cell, layer_name, left, bottom, right, top):
    shape_box = db.Box(left, bottom, right, top)
    cell.shapes(layer_index(cell.layout(), layer_name)).insert(shape_box)
    return shape_box


def label(cell, layer_name, text, x, y):
    cell.shapes(layer_index(cell.layout(), layer_name)).insert(db.Text(text, db.Trans(x, y)))


def check_grid(what, *values_nm):
    for value in values_nm:
        if value % GRID_NM:
            raise RuleError(f"{what} = {um(value):.4g} um is off the {rules.GRID_UM} um manufacturing grid")


# WIRES

def wire(cell, layer_name, left, bottom, right, top):
    """A rectangle on one layer, checked against the layer's width and area rules."""
    check_grid(f"{layer_name} wire", left, bottom, right, top)
    width = min(right - left, top - bottom)
    if layer_name in MIN_WIDTH:
        rules.require(um(width), MIN_WIDTH[layer_name], f"{layer_name} wire width")
    if layer_name in MIN_AREA:
        rules.require_area(um(right - left) * um(top - bottom), MIN_AREA[layer_name], f"{layer_name} wire")
    drawn = Drawn("wire", size={"width_um": um(width), "length_um": um(max(right - left, top - bottom))})
    drawn.pins["wire"] = (layer_name, drawn.add(layer_name, rect(cell, layer_name, left, bottom, right, top)))
    return drawn


# CONTACT ROWS

def spread(low, high, size, space):
    """Positions (lower edges) of as many cuts of one size as fit in [low, high], centred on the grid."""
    if high - low < size:
        return []
    count = (high - low - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = low + snap((high - low - used) // 2)
    return [start + index * (size + space) for index in range(count)]


def licon_column(cell, drawn, x, low, high, li_direction="y"):
    """Licons stacked in y from x within [low, high], with li covering them.

    li encloses the column by li.5 along li_direction and is lengthened where li.6 needs it.
    """
    size, space, enclosure = nm("licon.1"), nm("licon.2"), nm("li.5")
    bottoms = spread(low, high, size, space)
    if not bottoms:
        raise RuleError(f"contact span {um(high - low):.4g} um is below licon.1 ({rules.rule('licon.1')} um)")
    cuts = [drawn.add("licon", rect(cell, "licon", x, y, x + size, y + size)) for y in bottoms]
    left, right, bottom, top = x, x + size, bottoms[0], bottoms[-1] + size
    if li_direction == "y":
        bottom, top = bottom - enclosure, top + enclosure
        while um(right - left) * um(top - bottom) < rules.rule("li.6") + AREA_MARGIN_UM2:
            bottom, top = bottom - GRID_NM, top + GRID_NM
    else:
        left, right = left - enclosure, right + enclosure
        while um(right - left) * um(top - bottom) < rules.rule("li.6") + AREA_MARGIN_UM2:
            left, right = left - GRID_NM, right + GRID_NM
    cover = drawn.add("li", rect(cell, "li", left, bottom, right, top))
    return cuts, cover


# MOS DEVICE

@dataclass
class Terminal:
    """One diffusion side of a MOS device.

    extension_nm is the diffusion drawn beyond the gate. A contact column is placed
    offset_nm from the gate (licon.11 when None) over span_nm (y range, the whole width when None),
    and li encloses it by li.5 along li_direction.
    """
    extension_nm: int
    contact: bool = True
    offset_nm: int = None
    span_nm: tuple = None
    li_direction: str = "y"


def mos(cell, kind, gate_x, diff_y, w_nm, l_nm, left, right, endcaps_nm=(None, None),
        implant=True, lvtn=False, well=False):
    """A MOS device with a vertical gate: diffusion, poly with end caps, S/D contacts, implant.

    gate_x is the gate's left edge and diff_y the diffusion's bottom edge. endcaps_nm gives the
    poly beyond the diffusion below and above (poly.8 when None). The pins are "gate" (poly),
    "left" and "right" (li over the contacts, when drawn) and "diff".
    """
    if kind not in ("nfet", "pfet"):
        raise RuleError(f"unknown device kind {kind!r}")
    check_grid(f"{kind} size", w_nm, l_nm, gate_x, diff_y)
    rules.require(um(w_nm), "difftap.2", f"{kind} w")
    rules.require(um(l_nm), "poly.1a", f"{kind} l")
    if kind == "pfet" and lvtn:
        rules.require(um(l_nm), "poly.1b", "pfet l under lvtn")
    endcap_below, endcap_above = (nm("poly.8") if cap is None else cap for cap in endcaps_nm)
    rules.require(um(endcap_below), "poly.8", f"{kind} poly end cap below")
    rules.require(um(endcap_above), "poly.8", f"{kind} poly end cap above")

    drawn = Drawn("mos", size={"w_um": um(w_nm), "l_um": um(l_nm)})
    gate_right = gate_x + l_nm
    diff_top = diff_y + w_nm
    for side, terminal in (("left", left), ("right", right)):
        rules.require(um(terminal.extension_nm), "poly.7", f"{kind} {side} diffusion extension")
        if terminal.contact:
            offset = nm("licon.11") if terminal.offset_nm is None else terminal.offset_nm
            rules.require(um(offset), "licon.11", f"{kind} {side} contact to gate")
            needed = offset + nm("licon.1") + nm("licon.5a")
            rules.require(um(terminal.extension_nm), "licon.11 + licon.1 + licon.5a",
                          f"{kind} {side} contacted extension", minimum_um=um(needed))

    diff_box = drawn.add("diff", rect(cell, "diff", gate_x - left.extension_nm, diff_y,
                                      gate_right + right.extension_nm, diff_top))
    drawn.pins["diff"] = ("diff", diff_box)
    gate_box = db.Box(gate_x, diff_y, gate_right, diff_top)
    poly_box = drawn.add("poly", rect(cell, "poly", gate_x, diff_y - endcap_below, gate_right, diff_top + endcap_above))
    drawn.pins["gate"] = ("poly", poly_box)

    for side, terminal in (("left", left), ("right", right)):
        if not terminal.contact:
            continue
        offset = nm("licon.11") if terminal.offset_nm is None else terminal.offset_nm
        x = gate_x - offset - nm("licon.1") if side == "left" else gate_right + offset
        low, high = terminal.span_nm or (diff_y, diff_top)
        low, high = max(low, diff_y) + nm("licon.5c"), min(high, diff_top) - nm("licon.5c")
        cuts, cover = licon_column(cell, drawn, x, low, high, terminal.li_direction)
        drawn.pins[side] = ("li", cover)
        drawn.size[f"{side}_contacts"] = len(cuts)

    implant_layer = "nsdm" if kind == "nfet" else "psdm"
    if implant:
        grow = nm("n/psd.5a")
        drawn.pins["implant"] = (implant_layer, drawn.add(implant_layer, rect(
            cell, implant_layer, diff_box.left - grow, diff_box.bottom - grow, diff_box.right + grow, diff_box.top + grow)))
    if lvtn:
        grow = nm("lvtn.4b")
        drawn.add("lvtn", rect(cell, "lvtn", gate_x - grow, diff_y - grow, gate_right + grow, diff_top + grow))
    if well:
        if kind != "pfet":
            raise RuleError("only a pfet sits in an n-well")
        grow = nm("difftap.8")
        drawn.add("nwell", rect(cell, "nwell", diff_box.left - grow, diff_box.bottom - grow,
                                diff_box.right + grow, diff_box.top + grow))

    drawn.enclosures = {"poly.8_below_um": um(endcap_below), "poly.8_above_um": um(endcap_above),
                        "poly.7_left_um": um(left.extension_nm), "poly.7_right_um": um(right.extension_nm),
                        "n/psd.5a_um": rules.rule("n/psd.5a")}
    drawn.size["gate"] = gate_box
    return drawn


# POLY CONTACT

def poly_contact(cell, x, y, poly_direction="y", li_direction="x", li_length_nm=None, npc=True):
    """A licon on poly at lower-left (x, y): poly pad, npc and li.

    The pad encloses the licon by licon.8a along poly_direction and licon.8 across it, and li
    encloses it by li.5 along li_direction. li_length_nm lengthens the li along that direction.
    """
    check_grid("poly contact", x, y)
    size = nm("licon.1")
    wide, narrow = nm("licon.8a"), nm("licon.8")
    drawn = Drawn("poly_contact")
    ex, ey = (narrow, wide) if poly_direction == "y" else (wide, narrow)
    pad = drawn.add("poly", rect(cell, "poly", x - ex, y - ey, x + size + ex, y + size + ey))
    cut = drawn.add("licon", rect(cell, "licon", x, y, x + size, y + size))
    li_enclosure = nm("li.5")
    length = size + 2 * li_enclosure if li_length_nm is None else li_length_nm
    if length < size + 2 * li_enclosure:
        raise RuleError(f"poly contact li length {um(length):.4g} um is below licon.1 + 2 * li.5 "
                        f"({um(size + 2 * li_enclosure):.4g} um)")
    reach = snap((length - size) // 2)
    if li_direction == "x":
        cover = db.Box(x - reach, y, x + size + (length - size - reach), y + size)
    else:
        cover = db.Box(x, y - reach, x + size, y + size + (length - size - reach))
    cover = drawn.add("li", rect(cell, "li", cover.left, cover.bottom, cover.right, cover.top))
    if npc:
        grow = nm("licon.15")
        drawn.add("npc", rect(cell, "npc", x - grow, y - grow, x + size + grow, y + size + grow))
    drawn.pins = {"poly": ("poly", pad), "li": ("li", cover), "licon": ("licon", cut)}
    drawn.enclosures = {"licon.8_um": um(min(ex, ey)), "licon.8a_um": um(max(ex, ey)),
                        "li.5_um": rules.rule("li.5"), "licon.15_um": rules.rule("licon.15") if npc else 0.0}
    drawn.size = {"pad_w_um": um(pad.width()), "pad_h_um": um(pad.height())}
    return drawn


# CONTACT STACK

def contact_stack(cell, x, y, top="met1", direction="y", li_pad=False):
    """mcon from li at lower-left (x, y) up to met1, and a via to met2 when top is "met2".

    Every pad encloses its cuts by the one-direction rule (m1.5, via.5a, m2.5) along
    direction and by the all-round rule (m1.4, via.4a, m2.4) across it, and grows along
    direction to its area rule.
    """
    if top not in ("met1", "met2"):
        raise RuleError(f"contact stack cannot end on {top!r}")
    check_grid("contact stack", x, y)
    drawn = Drawn("contact_stack")
    cut = nm("ct.1")
    centre_x, centre_y = x + cut // 2, y + cut // 2
    drawn.add("mcon", rect(cell, "mcon", x, y, x + cut, y + cut))
    if li_pad:
        length = cut
        while um(cut) * um(length) < rules.rule("li.6") + AREA_MARGIN_UM2:
            length += 2 * GRID_NM
        half = length // 2
        li_box = (db.Box(centre_x - half, y, centre_x + half, y + cut) if direction == "x"
                  else db.Box(x, centre_y - half, x + cut, centre_y + half))
        drawn.pins["li"] = ("li", drawn.add("li", rect(cell, "li", li_box.left, li_box.bottom, li_box.right, li_box.top)))

    along = nm("m1.5") + cut // 2
    across = nm("m1.4") + cut // 2
    if top == "met2":
        via = nm("via.1a")
        along = max(along, nm("via.5a") + via // 2)
        across = max(across, nm("via.4a") + via // 2)
    while um(2 * along) * um(2 * across) < rules.rule("m1.6") + AREA_MARGIN_UM2:
        along += GRID_NM
    m1 = pad_box(centre_x, centre_y, along, across, direction)
    drawn.pins["met1"] = ("met1", drawn.add("met1", rect(cell, "met1", m1.left, m1.bottom, m1.right, m1.top)))
    drawn.enclosures = {"m1.4_um": um(across - cut // 2), "m1.5_um": um(along - cut // 2)}
    if top == "met2":
        via = nm("via.1a")
        drawn.add("via", rect(cell, "via", centre_x - via // 2, centre_y - via // 2,
                              centre_x + via // 2, centre_y + via // 2))
        along2, across2 = nm("m2.5") + via // 2, nm("m2.4") + via // 2
        while um(2 * along2) * um(2 * across2) < rules.rule("m2.6") + AREA_MARGIN_UM2:
            along2 += GRID_NM
        m2 = pad_box(centre_x, centre_y, along2, across2, direction)
        drawn.pins["met2"] = ("met2", drawn.add("met2", rect(cell, "met2", m2.left, m2.bottom, m2.right, m2.top)))
        drawn.enclosures.update({"via.4a_um": um(across - via // 2), "via.5a_um": um(along - via // 2),
                                 "m2.4_um": um(across2 - via // 2), "m2.5_um": um(along2 - via // 2)})
    drawn.size = {"met1_w_um": um(m1.width()), "met1_h_um": um(m1.height())}
    return drawn


def pad_box(centre_x, centre_y, along, across, direction):
    if direction == "x":
        return db.Box(centre_x - along, centre_y - across, centre_x + along, centre_y + across)
    return db.Box(centre_x - across, centre_y - along, centre_x + across, centre_y + along)


# TAPS

def tap(cell, kind, left, bottom, width_nm, height_nm, well=False):
    """A contacted substrate tap ("ptap", to VSS) or n-well tap ("ntap", to VDD).

    One licon row runs along the longer side. The tap encloses it by licon.7 along that side and
    by licon.5a across it (the kit gives no tap value across). li encloses the row by li.5 along
    the same side, and the implant encloses the tap by n/psd.5b. well=True draws the n-well around an ntap by difftap.10.
    """
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"unknown tap kind {kind!r}")
    check_grid(f"{kind} size", left, bottom, width_nm, height_nm)
    size, along_enclosure, across_enclosure = nm("licon.1"), nm("licon.7"), nm("licon.5a")
    horizontal = width_nm >= height_nm
    long_side, short_side = (width_nm, height_nm) if horizontal else (height_nm, width_nm)
    rules.require(um(long_side), "licon.1 + 2 * licon.7", f"{kind} length", minimum_um=um(size + 2 * along_enclosure))
    rules.require(um(short_side), "licon.1 + 2 * licon.5a", f"{kind} width",
                  minimum_um=um(size + 2 * across_enclosure))

    drawn = Drawn(kind, size={"w_um": um(width_nm), "h_um": um(height_nm)})
    right, top = left + width_nm, bottom + height_nm
    tap_box = drawn.add("tap", rect(cell, "tap", left, bottom, right, top))
    if horizontal:
        offsets = spread(left + along_enclosure, right - along_enclosure, size, nm("licon.2"))
        across = bottom + snap((height_nm - size) // 2)
        cuts = [db.Box(x, across, x + size, across + size) for x in offsets]
    else:
        offsets = spread(bottom + along_enclosure, top - along_enclosure, size, nm("licon.2"))
        across = left + snap((width_nm - size) // 2)
        cuts = [db.Box(across, y, across + size, y + size) for y in offsets]
    for cut in cuts:
        drawn.add("licon", rect(cell, "licon", cut.left, cut.bottom, cut.right, cut.top))
    reach = nm("li.5")
    while True:
        if horizontal:
            cover = db.Box(cuts[0].left - reach, cuts[0].bottom, cuts[-1].right + reach, cuts[0].top)
        else:
            cover = db.Box(cuts[0].left, cuts[0].bottom - reach, cuts[0].right, cuts[-1].top + reach)
        if um(cover.width()) * um(cover.height()) >= rules.rule("li.6") + AREA_MARGIN_UM2:
            break
        reach += GRID_NM
    cover = drawn.add("li", rect(cell, "li", cover.left, cover.bottom, cover.right, cover.top))
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = nm("n/psd.5b")
    drawn.pins = {"tap": ("tap", tap_box), "li": ("li", cover),
                  "implant": (implant, drawn.add(implant, rect(cell, implant, left - grow, bottom - grow,
                                                              right + grow, top + grow)))}
    if well:
        if kind != "ntap":
            raise RuleError("only an ntap sits in an n-well")
        grow = nm("difftap.10")
        drawn.pins["nwell"] = ("nwell", drawn.add("nwell", rect(cell, "nwell", left - grow, bottom - grow,
                                                                right + grow, top + grow)))
    drawn.size["contacts"] = len(cuts)
    drawn.enclosures = {"licon.7_um": rules.rule("licon.7"), "licon.5a_um": rules.rule("licon.5a"),
                        "n/psd.5b_um": rules.rule("n/psd.5b")}
    return drawn
