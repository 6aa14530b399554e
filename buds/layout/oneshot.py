import random
import sys
from dataclasses import dataclass

import klayout.db as db

from buds import blocks, sizing
from buds.layout import bitcell, command, rowcell, rwl_driver
from buds.layout import primitives as prim
from buds.layout import rules
from buds.layout.primitives import rect, um
from buds.layout.rules import RuleError, nm

TOP = "oneshot"
PORTS = blocks.ports(TOP)
BLOCK_GAP = 340
TAP_GAP = 300
MARGIN = 350            # left edge to the first diffusion, clear of the bitcell's n-well step
LINE = 260              # met2 line and via landing width
EDGE_METAL = 300        # nearest via centre to the shared edge, so met1 keeps m1.2 from the bitcell's wordline


# BLOCKS

@dataclass(frozen=True)
class Block:
    """Gate columns over two diffusion strips; nets and devices are listed left to right.

    Position i lies left of column i. A contact position beyond the last one (len(gates) + 1)
    puts the gate contact right of the island, as the MOS capacitors have it.
    """
    name: str
    kind: str            # "logic", or "caps" with nMOS in both strips
    gates: tuple
    lower: tuple
    upper: tuple
    lower_nets: tuple
    upper_nets: tuple
    contacts: tuple = ()
    joins: tuple = ()    # (track, net): the net's positions joined in met1 on that track


def inverter(name, gate, out, n, p, counts, contact=0, join=None):
    n_fingers, p_fingers = counts[n], counts[p]
    columns = max(n_fingers, p_fingers)

    def strip(device, fingers, supply):
        nets = tuple(supply if index % 2 == 0 else out for index in range(fingers + 1))
        return (device,) * fingers + (None,) * (columns - fingers), nets + (None,) * (columns - fingers)

    lower, lower_nets = strip(n, n_fingers, "VSS")
    upper, upper_nets = strip(p, p_fingers, "VDD")
    if contact == "end":
        contact = columns
    joins = tuple((track, out) for track in (join or ()))
    return Block(name, "logic", (gate,) * columns, lower, upper, lower_nets, upper_nets, (contact,), joins)


def half(name, gate, n, p, lower_in, upper_in, out, counts, side):
    """One gate net of a crossed transmission-gate pair: the nMOS of one gate over the pMOS of the other.

    The left half of a pair has its contact at its left end and joins only its lower strip in met1; the
    right half has its contact at its right end and joins both strips.
    """
    require_fingers(counts, (n, p), 2, name)
    if side == "left":
        contact, joins = 0, (("N", lower_in),)
    else:
        contact, joins = 2, (("N", lower_in), ("P", upper_in))
    return Block(name, "logic", (gate, gate), (n, n), (p, p), (lower_in, out, lower_in), (upper_in, out, upper_in),
                 (contact,), joins)


def capacitor(name, gate, device, counts):
    columns = (counts[device] + 1) // 2
    upper = counts[device] - columns
    return Block(name, "caps", (gate,) * columns, (device,) * columns,
                 (device,) * upper + (None,) * (columns - upper),
                 ("VSS",) * (columns + 1), ("VSS",) * (upper + 1) + (None,) * (columns - upper),
                 (columns + 1,))


def require_fingers(counts, names, count, where):
    for name in names:
        if counts[name] != count:
            raise RuleError(f"{where} is drawn for {count} fingers of {name}, which needs {counts[name]}")


def floorplan(counts):
    """The blocks of each row, bottom to top."""
    c = counts
    require_fingers(c, [f"M{kind}T{tap}" for kind in "NP" for tap in range(4)], 2, "TAPS")
    require_fingers(c, ("MNF1", "MNF2", "MPF1", "MPF2"), 2, "FORMER")
    taps = Block("TAPS", "logic", ("chain2",) * 8,
                 tuple(f"MNT{index // 2}" for index in range(8)), tuple(f"MPT{index // 2}" for index in range(8)),
                 tuple("VSS" if index % 2 == 0 else f"tap{index // 2}" for index in range(9)),
                 tuple("VDD" if index % 2 == 0 else f"tap{index // 2}" for index in range(9)), (8,))
    # The series node sits on positions 0, 2 and 4, so each input has one run of columns with a contact at its end.
    former = Block("FORMER", "logic", ("start", "start", "selected", "selected"), ("MNF1", "MNF1", "MNF2", "MNF2"),
                   ("MPF1", "MPF1", "MPF2", "MPF2"), ("former_mid", "former", "former_mid", "VSS", "former_mid"),
                   ("VDD", "former", "VDD", "former", "VDD"), (0, 4), (("N", "former_mid"), ("P", "former")))
    return (
        (inverter("I1", "TRIG", "trigb", "MNI1", "MPI1", c), inverter("I2", "trigb", "start", "MNI2", "MPI2", c),
         inverter("C1", "start", "chain1", "MNC1", "MPC1", c, join="N"),
         inverter("S1A", "T1", "sel1b", "MNS1A", "MPS1A", c), inverter("S1B", "sel1b", "sel1", "MNS1B", "MPS1B", c)),
        (inverter("C2", "chain1", "chain2", "MNC2", "MPC2", c, join="P"),
         inverter("S0A", "T0", "sel0b", "MNS0A", "MPS0A", c), inverter("S0B", "sel0b", "sel0", "MNS0B", "MPS0B", c)),
        (taps,),
        (capacitor("CAP1", "tap1", "MCAP1", c), capacitor("CAP2", "tap2", "MCAP2", c),
         capacitor("CAP3", "tap3", "MCAP3", c)),
        (half("HX01", "sel0b", "MNA0", "MPA1", "tap0", "tap1", "mux01", c, "left"),
         half("HY01", "sel0", "MNA1", "MPA0", "tap1", "tap0", "mux01", c, "right"), former),
        (half("HX23", "sel0b", "MNA2", "MPA3", "tap2", "tap3", "mux23", c, "left"),
         half("HY23", "sel0", "MNA3", "MPA2", "tap3", "tap2", "mux23", c, "right")),
        (half("HYB", "sel1", "MNB1", "MPB0", "mux23", "mux01", "selected", c, "left"),
         half("HXB", "sel1b", "MNB0", "MPB1", "mux01", "mux23", "selected", c, "right")),
        (inverter("O2", "pulse", "PULSEB", "MNO2", "MPO2", c, contact="end", join="N"),
         inverter("O1", "former", "pulse", "MNO1", "MPO1", c, contact="end")),
    )


# Each row's section, and the strip heights a finger may take there.
ROW_KINDS = ("logic", "wide", "logic", "caps", "logic", "logic", "logic", "wide")
ROWS = len(ROW_KINDS)
DEVICE_ROWS = {
    0: ("MNI1", "MPI1", "MNI2", "MPI2", "MNC1", "MPC1", "MNS1A", "MPS1A", "MNS1B", "MPS1B"),
    1: ("MNC2", "MPC2", "MNS0A", "MPS0A", "MNS0B", "MPS0B"),
    2: tuple(f"M{kind}T{tap}" for kind in "NP" for tap in range(4)),
    3: ("MCAP1", "MCAP2", "MCAP3"),
    4: ("MNA0", "MNA1", "MPA0", "MPA1", "MNF1", "MNF2", "MPF1", "MPF2"),
    5: ("MNA2", "MNA3", "MPA2", "MPA3"),
    6: ("MNB0", "MNB1", "MPB0", "MPB1"),
    7: ("MNO1", "MPO1", "MNO2", "MPO2"),
}


def upper_model(block):
    return blocks.NFET if block.kind == "caps" else blocks.PFET


def finger_count(name, device, limit):
    """The fewest equal fingers, on the grid and at least difftap.2 wide, that fit a strip limit nm high."""
    w = bitcell.to_nm(device.w_um, f"{name} w")
    for count in range(1, 64):
        finger = w // count
        if finger < nm("difftap.2"):
            break
        if finger * count == w and finger % prim.GRID_NM == 0 and finger <= limit:
            return count
    raise RuleError(f"{name}: w = {device.w_um} um does not fit as equal fingers of {rules.GRID_UM} um steps "
                    f"within the {um(limit):.4g} um strip")


def counts_for(devices, h):
    """Finger count of each device from the strip heights of its row."""
    limits = strip_limits(h)
    drawn = sorted(name for names in DEVICE_ROWS.values() for name in names)
    if sorted(devices) != drawn:
        raise RuleError(f"{TOP} needs devices {drawn}, not {sorted(devices)}")
    counts = {}
    for row, names in DEVICE_ROWS.items():
        lower, upper = limits[ROW_KINDS[row]]
        for name in names:
            device = devices[name]
            if ROW_KINDS[row] == "caps":
                limit = min(lower, upper)
            else:
                limit = lower if device.model == blocks.NFET else upper
            counts[name] = finger_count(name, device, limit)
    return counts


def fingers(plan_rows):
    """(block, strip, column) of every finger, per device."""
    found = {}
    for row in plan_rows:
        for block in row:
            for strip in ("lower", "upper"):
                for column, name in enumerate(getattr(block, strip)):
                    if name is not None:
                        found.setdefault(name, []).append((block, strip, column))
    return found


def expected_nets(block, strip, column):
    """The (drain and source as a set, gate, body, model) that the drawing gives a finger."""
    nets = getattr(block, f"{strip}_nets")
    model = blocks.NFET if strip == "lower" else upper_model(block)
    return {nets[column], nets[column + 1]}, block.gates[column], "VSS" if model == blocks.NFET else "VDD", model


def check_devices(devices, h):
    """(rows of blocks, each device's finger width and length in nm), or RuleError naming what does not fit."""
    counts = counts_for(devices, h)
    rows = floorplan(counts)
    places = fingers(rows)
    if set(places) != set(devices):
        raise RuleError(f"the floorplan draws {sorted(places)}, not {sorted(devices)}")
    sizes = {}
    for name, where in places.items():
        device = devices[name]
        for block, strip, column in where:
            terminals, gate, body, model = expected_nets(block, strip, column)
            if device.model != model:
                raise RuleError(f"{name}: model {device.model!r} is not {model}")
            if ({device.drain, device.source}, device.gate, device.body) != (terminals, gate, body):
                raise RuleError(f"{name}: nets {device.drain} {device.gate} {device.source} {device.body} "
                                f"differ from the drawn {'/'.join(sorted(terminals))} {gate} {body}")
        w, l = bitcell.to_nm(device.w_um, f"{name} w"), bitcell.to_nm(device.l_um, f"{name} l")
        rules.require(um(l), "poly.1b" if device.model == blocks.PFET else "poly.1a", f"{name} l")
        sizes[name] = (w // len(where), l)
    for row in rows:
        for block in row:
            for strip in ("lower", "upper"):
                widths = {sizes[name][0] for name in getattr(block, strip) if name is not None}
                if len(widths) > 1:
                    raise RuleError(f"{block.name}: the {strip} fingers share one diffusion height, "
                                    f"not {sorted(widths)} nm")
    return rows, sizes


def finger_width(block, strip, sizes):
    names = [name for name in getattr(block, strip) if name is not None]
    return sizes[names[0]][0] if names else 0


# CROSS-SECTIONS

@dataclass(frozen=True)
class Section:
    """Heights of one kind of block in a row, in nm, with the mcon rows of its met1 tracks."""
    kind: str
    n_top: int          # top of the lower diffusions
    p_bottom: int       # bottom of the upper diffusions
    row: int            # bottom of the gate contacts
    tracks: dict        # "N", "G", "P" -> bottom of the mcon row


@dataclass(frozen=True)
class Heights:
    """Heights shared by every row, from the bitcell."""
    height: int
    floor: int          # lowest diffusion bottom, which leaves an end cap and half a poly space to the edge
    ceiling: int        # highest diffusion top
    caps_ceiling: int   # highest nMOS diffusion top where the next row's n-well comes to the shared edge
    well_edge: int      # n-well bottom at the shared edge, difftap.9 above the bitcell's nMOS
    vss_top: int


def heights(edges):
    floor = nm("poly.8") + bitcell.half("poly.2")
    return Heights(edges.height, floor, edges.height - floor, edges.height - nm("difftap.9"),
                   edges.n_top + nm("difftap.9"), edges.vss.top)


WIDE_UPPER = 1050       # pMOS strip of the output row, which gives up nMOS height for it


def low_track(h, n_top):
    return max(h.vss_top + nm("m1.2") + (LINE - nm("ct.1")) // 2, n_top - 295)


def logic_section(h, p_bottom):
    licon = nm("licon.1")
    row = p_bottom - licon - nm("licon.9") - nm("n/psd.5a")
    n_top = row - nm("licon.14")
    return Section("logic", n_top, p_bottom, row,
                   {"N": low_track(h, n_top), "G": row, "P": p_bottom + 125})


def sections(h):
    """The logic, wide and caps sections of the rows."""
    caps_top = h.floor + CAPS_LOWER
    caps_row = caps_top + nm("licon.14")
    return {"logic": logic_section(h, h.well_edge + nm("difftap.8")),
            "wide": logic_section(h, h.ceiling - WIDE_UPPER),
            "caps": Section("caps", caps_top, caps_row + nm("licon.1") + nm("licon.14"), caps_row, {"G": caps_row})}


CAPS_LOWER = 800        # lower capacitor strip; the upper one ends where the poly end cap allows


def strip_limits(h):
    found = {}
    for kind, section in sections(h).items():
        found[kind] = (section.n_top - h.floor, ceiling(h, kind) - section.p_bottom)
    return found


def ceiling(h, kind):
    return h.caps_ceiling if kind == "caps" else h.ceiling


# PLACEMENT

# A gate contact right of an island keeps li.3 between its li, which reaches past the licon, and the last
# contact column's.
BEYOND = nm("li.3") + rowcell.li_reach(nm("licon.1")) - nm("licon.5a")


@dataclass
class Placed:
    block: Block
    section: Section
    x0: int
    pos: list           # licon left edge of each contact position
    cols: list          # (left, length) of each column
    lower: tuple        # (bottom, top) of the lower diffusion
    upper: tuple
    lower_span: tuple   # first and last position of each island
    upper_span: tuple

    def island(self, strip):
        first, last = getattr(self, f"{strip}_span")
        return self.pos[first] - nm("licon.5a"), self.pos[last] + nm("licon.1") + nm("licon.5a")

    @property
    def right(self):
        return max(self.island(strip)[1] for strip in ("lower", "upper") if getattr(self, f"{strip}_span"))

    def contact_x(self, position):
        if position == len(self.block.gates) + 1:
            return self.right + BEYOND
        return self.pos[position]

    @property
    def end(self):
        """Right edge of everything the block draws, gate contacts beyond the island included."""
        return max([self.right] + [self.contact_x(p) + nm("licon.1") + nm("licon.8a")
                                   for p in self.block.contacts if p == len(self.block.gates) + 1])


def span(nets):
    present = [index for index, net in enumerate(nets) if net is not None]
    if not present:
        return None
    if present != list(range(present[0], present[-1] + 1)):
        raise RuleError("a strip's island must be contiguous")
    return present[0], present[-1]


def place(block, section, x0, sizes):
    licon, to_gate = nm("licon.1"), nm("licon.11")
    pos, cols = [x0 + nm("licon.5a")], []
    for column in range(len(block.gates)):
        lengths = [sizes[name][1] for name in (block.lower[column], block.upper[column]) if name is not None]
        left = pos[-1] + licon + to_gate
        cols.append((left, max(lengths)))
        pos.append(left + max(lengths) + to_gate)
    wn, wp = finger_width(block, "lower", sizes), finger_width(block, "upper", sizes)
    placed = Placed(block, section, x0, pos, cols, (section.n_top - wn, section.n_top),
                    (section.p_bottom, section.p_bottom + wp), span(block.lower_nets), span(block.upper_nets))
    placed.joins = {}
    return placed


def check_fits(placed, h):
    """The finger heights against the row's strips."""
    block, section = placed.block, placed.section
    if placed.lower[0] < h.floor:
        raise RuleError(f"{block.name}: lower fingers of {um(placed.lower[1] - placed.lower[0]):.4g} um do not fit "
                        f"under the gate contacts ({um(section.n_top - h.floor):.4g} um)")
    highest = ceiling(h, section.kind)
    if placed.upper[1] > highest:
        raise RuleError(f"{block.name}: upper fingers of {um(placed.upper[1] - placed.upper[0]):.4g} um do not fit "
                        f"over the gate contacts ({um(highest - section.p_bottom):.4g} um)")


# DRAWING A BLOCK

class Row:
    """One row drawn in its own frame, VSS at the bottom, and the pins it leaves to the met2 lines."""

    def __init__(self, layout, index, edges, h, width):
        self.cell = layout.create_cell(f"{TOP}_row{index}")
        self.index, self.edges, self.h, self.width = index, edges, h, width
        self.pins = []          # (net, met1 box, lowest and highest x of a via centre on it)
        self.implants = []
        self.diffusions = []
        self.placed = []

    def mcon(self, x, y):
        rect(self.cell, "mcon", x, y, x + nm("ct.1"), y + nm("ct.1"))

    def pad(self, x, y):
        """mcon at (x, y) under a met1 landing wide enough for a via."""
        self.mcon(x, y)
        low = (LINE - nm("ct.1")) // 2
        return db.Box(x - 80, y - low, x + nm("ct.1") + 80, y - low + LINE)

    def met1(self, *boxes):
        hull = boxes[0]
        for box in boxes[1:]:
            hull += box
        rect(self.cell, "met1", hull.left, hull.bottom, hull.right, hull.top)
        return hull

    def pin(self, placed, position, track):
        if track == "G":
            return self.met1(self.pad(placed.contact_x(position), placed.section.tracks[track]))
        return self.met1(self.contact_pad(placed, position, track))

    def contact_pad(self, placed, position, track):
        """mcon and met1 on a source or drain column, its li lengthened to the mcon where it falls short."""
        x, y = placed.pos[position], placed.section.tracks[track]
        cover = placed.covers["lower" if track == "N" else "upper", position]
        if y < cover.bottom or y + nm("ct.1") > cover.top:
            rect(self.cell, "li", x, min(y, cover.bottom), x + nm("licon.1"), max(y + nm("ct.1"), cover.top))
        return self.pad(x, y)

    def connect(self, first, second):
        return self.met1(first, second)

    def leave(self, net, box, low, high):
        """Offer net to a met2 line, by a via centred between low and high on box's track."""
        self.pins.append((net, box, low, high))

    def block(self, placed):
        """Diffusions, gates, contacts and in-block wiring of one placed block."""
        cell, block, s = self.cell, placed.block, placed.section
        licon = nm("licon.1")
        self.placed.append(placed)
        check_fits(placed, self.h)

        # DIFFUSIONS
        islands = {}
        for strip, ys in (("lower", placed.lower), ("upper", placed.upper)):
            if getattr(placed, f"{strip}_span") is None:
                continue
            left, right = placed.island(strip)
            islands[strip] = db.Box(left, ys[0], right, ys[1])
            prim.wire(cell, "diff", left, ys[0], right, ys[1])
            kind = "nsdm" if strip == "lower" or block.kind == "caps" else "psdm"
            self.diffusions.append((kind, islands[strip]))

        # GATES
        self.contact_row_gates(placed)

        # SOURCE AND DRAIN CONTACTS
        vss_row, vdd_row = rowcell.supply_rows(self.edges)
        covers = {}
        for strip, ys in (("lower", placed.lower), ("upper", placed.upper)):
            nets = getattr(block, f"{strip}_nets")
            for position, net in enumerate(nets):
                if net is None:
                    continue
                _, cover = prim.licon_column(cell, prim.Drawn("column"), placed.pos[position],
                                             ys[0] + nm("licon.5c"), ys[1] - nm("licon.5c"))
                covers[strip, position] = cover
        for position in range(len(block.gates) + 1):
            lower, upper = covers.get(("lower", position)), covers.get(("upper", position))
            x = placed.pos[position]
            if lower and upper and block.lower_nets[position] == block.upper_nets[position]:
                prim.wire(cell, "li", x, lower.bottom, x + licon, upper.top)
            if lower and block.lower_nets[position] == "VSS":
                prim.wire(cell, "li", x, vss_row, x + licon, lower.top)
                self.mcon(x, vss_row)
            if upper and block.upper_nets[position] == "VDD":
                prim.wire(cell, "li", x, upper.bottom, x + licon, max(upper.top, vdd_row + licon))
                self.mcon(x, vdd_row)

        # JOINS
        placed.covers = covers
        for track, net in block.joins:
            strip = "lower" if track == "N" else "upper"
            nets = getattr(block, f"{strip}_nets")
            boxes = [self.contact_pad(placed, index, track) for index, name in enumerate(nets) if name == net]
            placed.joins[net] = self.met1(*boxes)

        # IMPLANTS
        # Boxes enclose their islands by n/psd.5a and run to the row edge, where the neighbouring row's implant
        # of the same kind takes them up.
        grow = nm("n/psd.5a")
        if block.kind == "caps":
            left = min(box.left for box in islands.values()) - grow
            right = max(box.right for box in islands.values()) + grow
            self.implants.append(["nsdm", left, 0, right, self.h.height])
        else:
            if "lower" in islands:
                box = islands["lower"]
                self.implants.append(["nsdm", box.left - grow, 0, box.right + grow, box.top + grow])
            if "upper" in islands:
                box = islands["upper"]
                self.implants.append(["psdm", box.left - grow, box.bottom - grow, box.right + grow, self.h.height])

    def contact_row_gates(self, placed):
        cell, block, s = self.cell, placed.block, placed.section
        licon, endcap = nm("licon.1"), nm("poly.8")
        bar_bottom, bar_top = s.row - nm("licon.8"), s.row + licon + nm("licon.8")
        for column, (left, length) in enumerate(placed.cols):
            for strip, ys in (("lower", placed.lower), ("upper", placed.upper)):
                name = getattr(block, strip)[column]
                if name is None:
                    continue
                gate = self.sizes[name][1]
                offset = prim.snap((length - gate) // 2)
                if strip == "lower":
                    rect(cell, "poly", left + offset, ys[0] - endcap, left + offset + gate, bar_bottom + licon)
                else:
                    rect(cell, "poly", left + offset, bar_top - licon, left + offset + gate, ys[1] + endcap)

        # Same-net neighbours share one bar along the contact row, and each contact sits on its run's bar.
        runs, start = [], 0
        for column in range(1, len(block.gates) + 1):
            if column == len(block.gates) or block.gates[column] != block.gates[start]:
                runs.append((start, column - 1))
                start = column
        for first, last in runs:
            left, right = placed.cols[first][0], sum(placed.cols[last])
            for position in block.contacts:
                x = placed.contact_x(position)
                if first <= position <= last + 1 or (position == len(block.gates) + 1 and last == len(block.gates) - 1):
                    left = min(left, x - nm("licon.8a"))
                    right = max(right, x + licon + nm("licon.8a"))
            rect(cell, "poly", left, bar_bottom, right, bar_top)
        for position in block.contacts:
            self.check_contact(placed, position)
            x = placed.contact_x(position)
            rect(cell, "licon", x, s.row, x + licon, s.row + licon)
            reach = rowcell.li_reach(licon)
            prim.wire(cell, "li", x - reach, s.row, x + licon + reach, s.row + licon)

    def check_contact(self, placed, position):
        block = placed.block
        if position == len(block.gates) + 1:
            return
        if 0 < position < len(block.gates) and block.gates[position - 1] != block.gates[position]:
            raise RuleError(f"{block.name}: a gate contact at position {position} would join two gate nets")
        if block.lower_nets[position] is not None and block.lower_nets[position] == block.upper_nets[position]:
            raise RuleError(f"{block.name}: the gate contact at position {position} sits on a drain strap")

    # ROW FRAME

    def finish(self, taps, npc=None, well=True):
        """Rails, taps, implants, n-well, npc and lvtn of the row."""
        cell, h, edges = self.cell, self.h, self.edges
        rowcell.rails(cell, edges, self.width)
        ptap, ntap = taps
        drawn = []
        if ptap is not None:
            substrate = prim.tap(cell, "ptap", *ptap)
            vss_row, _ = rowcell.supply_rows(edges)
            for cut in substrate.boxes("licon"):
                self.mcon(cut.left, vss_row)
            drawn.append(substrate)
            self.diffusions.append(("psdm", rowcell.tap_box(ptap)))
        if ntap is not None:
            tied = prim.tap(cell, "ntap", *ntap)
            for cut in tied.boxes("licon"):
                self.mcon(cut.left, cut.bottom)
            drawn.append(tied)
            self.diffusions.append(("nsdm", rowcell.tap_box(ntap)))

        # Each implant runs to halfway to its neighbours, the first one from the shared edge.
        boxes = sorted(self.implants, key=lambda item: item[1])
        for kind in ("nsdm", "psdm"):
            own = [box for box in boxes if box[0] == kind]
            for index, box in enumerate(own):
                if index == 0 and not taps_left(taps, box):
                    box[1] = 0
                if index + 1 < len(own):
                    middle = prim.snap((box[3] + own[index + 1][1]) // 2)
                    box[3], own[index + 1][1] = middle, middle
        implants = [(kind, db.Box(left, bottom, right, top)) for kind, left, bottom, right, top in boxes]
        implants = [(kind, trimmed(box, drawn, kind)) for kind, box in implants]
        implants += [tap.pins["implant"] for tap in drawn]
        # An nsdm box that stops short of the shared edge by less than n/psd.2 runs on to it, where the
        # bitcell's nsdm is.
        implants = [(kind, db.Box(0, box.bottom, box.right, box.top) if kind == "nsdm" and box.left < nm("n/psd.2")
                     else box) for kind, box in implants]
        rowcell.implants(cell, edges, self.width, implants, self.diffusions)

        if well:
            bottom = min(placed.section.p_bottom for placed in self.placed) - nm("difftap.8")
            if bottom < h.well_edge:
                # Near the shared edge the well keeps difftap.9 from the bitcell's nMOS row.
                step = 170
                rect(cell, "nwell", 0, h.well_edge, step, h.height)
                rect(cell, "nwell", step, bottom, self.width, h.height)
            else:
                rect(cell, "nwell", 0, bottom, self.width, h.height)
        if npc is not None:
            # One band covers every gate contact of the row. Where it would meet the bitcell's band by less
            # than npc.1 it stops npc.2 short of the shared edge instead.
            bottom, top = npc.row - nm("licon.15"), npc.row + nm("licon.1") + nm("licon.15")
            left = 0
            try:
                rowcell.check_edge_band("npc", (bottom, top), edges.right_edge["npc"], "npc.1", "npc.2")
            except RuleError:
                left = nm("npc.2")
            rect(cell, "npc", left, bottom, self.width, top)
        rect(cell, "lvtn", 0, 0, self.width, h.height)


def taps_left(taps, box):
    return any(tap is not None and tap[0] < box[1] for tap in taps)


def trimmed(box, taps, kind):
    """An implant box cut back where a tap of the other implant stands."""
    for tap in taps:
        other, tap_implant = tap.pins["implant"]
        if other == kind or not box.overlaps(tap_implant):
            continue
        if tap_implant.left >= box.center().x:
            box = db.Box(box.left, box.bottom, tap_implant.left, box.top)
        else:
            box = db.Box(tap_implant.right, box.bottom, box.right, box.top)
    return box


# ROWS

VIA_REACH = 160         # via centre to the end of the met1 or met2 around it (via.1a / 2 + via.5a)
RISER = 300             # right half's island to the li riser that brings the left half's upper input down


def flow(row, section, blocks_in_row, x, sizes):
    placed = []
    for block in blocks_in_row:
        one = place(block, section, x, sizes)
        row.block(one)
        placed.append(one)
        x = one.end + BLOCK_GAP
    return placed


def tap_column(row, left, well=True):
    """A substrate tap, and an n-well tap when well, stacked at left; returns the column's right edge."""
    licon = nm("licon.1")
    long_side, short_side = licon + 2 * nm("licon.7"), licon + 2 * nm("licon.5a")
    ptap = (left, bitcell.half("difftap.3"), long_side, short_side)
    ntap = (left, row.h.height - nm("difftap.10") - short_side, long_side, short_side) if well else None
    row.taps = (ptap, ntap)
    return left + long_side + (nm("difftap.10") if well else bitcell.half("difftap.3"))


def pair(row, left, right):
    """Wire a crossed pair: a is the left half's lower and the right half's upper input, b the others.

    a leaves on a line over the left half, b on a line right of the pair, where an li riser brings the
    left half's upper contacts down from an li bar over both halves.
    """
    licon = nm("licon.1")
    a, b = left.block.lower_nets[0], left.block.upper_nets[0]
    out = left.block.lower_nets[1]
    pos_l, pos_r = left.pos, right.pos

    # b over the top
    over = left.covers["upper", 1].top + nm("li.3")
    riser = right.right + RISER
    prim.wire(row.cell, "li", pos_l[0], over, riser + licon, over + nm("li.1"))
    for position in (0, 2):
        prim.wire(row.cell, "li", pos_l[position], left.covers["upper", position].bottom, pos_l[position] + licon,
                  over + nm("li.1"))
    p_track = right.section.tracks["P"]
    prim.wire(row.cell, "li", riser, p_track - 10, riser + licon, over + nm("li.1"))
    landing = row.met1(row.pad(riser, p_track))
    window = (riser + 85, riser + 185)
    row.leave(b, landing, *window)
    row.leave(b, right.joins[b], *window)

    # a over the left half
    window = (pos_l[0] + 85, pos_l[2] + 85)
    row.leave(a, left.joins[a], *window)
    row.leave(a, right.joins[a], *window)

    # output and gates
    joined = row.connect(row.pin(left, 1, "G"), row.pin(right, 1, "G"))
    row.leave(out, joined, pos_l[2] + 85 + LINE + nm("m2.2"), pos_r[1] + 165)
    row.leave(left.block.gates[0], row.pin(left, 0, "G"), pos_l[0] + 85 - 215, pos_l[0] + 85)
    row.leave(right.block.gates[0], row.pin(right, 2, "G"), pos_r[1] + 250 + nm("m1.2") + VIA_REACH, pos_r[2] + 195)
    return riser + 500


def input_row(row, sizes, section, blocks_in_row):
    i1, i2, c1, s1a, s1b = flow(row, section, blocks_in_row, MARGIN, sizes)
    trigb = row.connect(row.pin(i1, 1, "G"), row.pin(i2, 0, "G"))
    trig = row.pin(i1, 0, "G")
    row.leave("TRIG", trig, EDGE_METAL, trigb.left - nm("m1.2") - VIA_REACH)
    row.connect(row.pin(i2, 1, "G"), row.pin(c1, 0, "G"))
    row.leave("start", row.pin(i2, 1, "N"), EDGE_METAL, c1.joins["chain1"].left - nm("m1.2") - VIA_REACH)
    row.leave("chain1", c1.joins["chain1"], c1.pos[1] + 85, c1.joins["chain1"].right - 85)
    t1 = row.pin(s1a, 0, "G")
    row.leave("T1", t1, c1.end + 200, t1.left + 165)
    row.connect(row.pin(s1a, 1, "G"), row.pin(s1b, 0, "G"))
    sel1b = row.pin(s1a, 1, "N")
    row.leave("sel1b", sel1b, c1.joins["chain1"].right + nm("m1.2") + VIA_REACH, None)
    row.leave("sel1", row.pin(s1b, 1, "P"), EDGE_METAL, None)
    return s1b.end


def select_row(row, sizes, section, blocks_in_row):
    c2, s0a, s0b = flow(row, section, blocks_in_row, MARGIN, sizes)
    chain1 = row.pin(c2, 0, "G")
    row.leave("chain1", chain1, EDGE_METAL, chain1.left + 165)
    chain2 = c2.joins["chain2"]
    row.leave("chain2", chain2, chain2.left + 165, chain2.right - 165)
    t0 = row.pin(s0a, 0, "G")
    row.leave("T0", t0, chain1.right + nm("m1.2") + VIA_REACH, t0.left + 165)
    row.connect(row.pin(s0a, 1, "G"), row.pin(s0b, 0, "G"))
    row.leave("sel0b", row.pin(s0a, 1, "N"), EDGE_METAL, None)
    row.leave("sel0", row.pin(s0b, 1, "P"), chain2.right + nm("m1.2") + VIA_REACH, None)
    return tap_column(row, s0b.end + TAP_GAP)


def tap_row(row, sizes, section, blocks_in_row):
    taps, = flow(row, section, blocks_in_row, MARGIN, sizes)
    row.leave("chain2", row.pin(taps, 8, "G"), taps.pos[8] + 85, None)
    for index in range(4):
        x = taps.pos[2 * index + 1]
        row.leave(f"tap{index}", row.pin(taps, 2 * index + 1, "G"), x - 300, x + (240 if index == 3 else 385))
    return tap_column(row, taps.end + TAP_GAP)


def caps_row(row, sizes, section, caps):
    x, placed = MARGIN, []
    for block in caps:
        one = place(block, section, x, sizes)
        row.block(one)
        placed.append(one)
        x = one.end + 150
    pads = [row.pin(one, len(one.block.gates) + 1, "G") for one in placed]
    # The capacitors' sources are VSS, and the neighbouring rows tap the substrate, so this row has no tap.
    for index, (one, pad) in enumerate(zip(placed, pads)):
        following = pads[index + 1] if index + 1 < len(pads) else None
        high = None if following is None else following.left - nm("m1.2") - VIA_REACH
        low = EDGE_METAL if index == 0 else pads[index - 1].right + 2 * nm("m1.2") + 2 * VIA_REACH + 450
        row.leave(one.block.gates[0], pad, low, high)
    return placed[-1].end + bitcell.half("difftap.3")


def mux_row(row, sizes, section, blocks_in_row, left_edge=MARGIN):
    left = place(blocks_in_row[0], section, left_edge, sizes)
    row.block(left)
    right = place(blocks_in_row[1], section, left.end + BLOCK_GAP, sizes)
    row.block(right)
    end = pair(row, left, right)
    rest = flow(row, section, blocks_in_row[2:], end, sizes)
    return rest, end


def former_row(row, sizes, section, blocks_in_row):
    (nand,), end = mux_row(row, sizes, section, blocks_in_row)
    row.leave("start", row.pin(nand, 0, "G"), end - 350, nand.pos[1])
    row.leave("selected", row.pin(nand, 4, "G"), nand.pos[3] + 250, nand.pos[4] + 85 + 300)
    row.leave("former", nand.joins["former"], nand.joins["former"].left + 165, nand.joins["former"].right - 165)
    return nand.end


def second_mux_row(row, sizes, section, blocks_in_row):
    _, end = mux_row(row, sizes, section, blocks_in_row)
    return tap_column(row, end)


def last_mux_row(row, sizes, section, blocks_in_row):
    tap_column(row, MARGIN)
    _, end = mux_row(row, sizes, section, blocks_in_row, left_edge=PAIR_B_LEFT)
    return end


def output_row(row, sizes, section, blocks_in_row):
    o2, o1 = flow(row, section, blocks_in_row, MARGIN, sizes)
    row.connect(row.pin(o1, 1, "G"), row.pin(o2, len(o2.block.gates), "G"))
    row.leave("PULSEB", o2.joins["PULSEB"], row.pulseb_x, row.pulseb_x)
    former = row.pin(o1, len(o1.block.gates), "G")
    row.leave("former", former, former.left + 85, None)
    row.leave("pulse", row.pin(o1, 1, "N"), o1.pos[1] - 200, o1.pos[1] + 250)
    return o1.end


BUILDERS = (input_row, select_row, tap_row, caps_row, former_row, second_mux_row, last_mux_row, output_row)
PAIR_B_LEFT = 2100      # puts the last pair's sel1b contact under row 0's sel1b, which saves that line a jog


# MET2 LINES

@dataclass
class Line:
    net: str
    vias: list          # (y of the via centre, met1 box in the top frame, lowest and highest x)
    bottom: int = None  # line runs on to here without a via (an edge)
    top: int = None
    x: int = None

    @property
    def span(self):
        ys = [y for y, *_ in self.vias]
        low = min(ys) - VIA_REACH if self.bottom is None else self.bottom
        high = max(ys) + VIA_REACH if self.top is None else self.top
        return low, high

    @property
    def window(self):
        low = max(via[2] for via in self.vias)
        high = min(via[3] for via in self.vias)
        return low, high


def assign(lines, width):
    """Give every line an x inside each of its vias' windows and m2.2 from every line beside it."""
    pitch = JOG_PAD[0] // 2 + LINE // 2 + nm("m2.2")
    # Lines go in order of the right end of their windows, each as far left as it can, which packs them
    # the way the earliest deadline packs a schedule.
    placed = []
    # The supply straps may go anywhere, so they take what is left.
    for line in sorted(lines, key=lambda one: (one.net in ("VDD", "VSS"), min(one.window[1], width - EDGE_METAL),
                                               one.window[0])):
        low, high = line.window
        high = min(high, width - EDGE_METAL)
        if low > high:
            raise RuleError(f"no x serves every via of {line.net}")
        bottom, top = line.span
        beside = [other for other in placed
                  if other.span[0] < top + nm("m2.2") and bottom < other.span[1] + nm("m2.2")]
        x = low + (-low) % prim.GRID_NM
        for other in sorted(beside, key=lambda one: one.x):
            if abs(x - other.x) < pitch:
                x = other.x + pitch
        if x <= high and all(abs(x - other.x) >= pitch for other in beside):
            line.x = x
            placed.append(line)
        else:
            blockers = {other.net for other in placed
                        if other.span[0] < top + nm("m2.2") and bottom < other.span[1] + nm("m2.2")
                        and low - pitch < other.x < high + pitch}
            raise Crowded(f"no met2 track is left for {line.net}", line.net, blockers)
    return lines


class Crowded(RuleError):
    def __init__(self, message, net, blockers):
        super().__init__(message)
        self.net, self.blockers = net, blockers


JOG_PAD = (nm("via2.1a") + 2 * nm("via2.4"), nm("via2.1a") + 2 * nm("via2.4a"))  # met2 at a via2, x and y
JOG_WIRE = nm("via2.1a") + 2 * nm("m3.4")
JOG_SPACE = 700         # between jogs in y, so that no two met3 jogs come near whatever their x


def split(net, vias, width, jogs, low_jog=False):
    """Lines for one net: vias whose windows meet share a line, and a met3 jog joins each line to the next.

    A jog sits just below the upper line's first via, or just above the lower line's last one when low_jog.
    """
    vias = sorted(vias, key=lambda via: via[0])
    groups = [[vias[0]]]
    for via in vias[1:]:
        trial = groups[-1] + [via]
        if max(v[2] for v in trial) <= min(min(v[3] for v in trial), width - EDGE_METAL):
            groups[-1].append(via)
        else:
            groups.append([via])
    lines = [Line(net, group) for group in groups]
    for lower, upper in zip(lines, lines[1:]):
        y = prim.snap(max(v[0] for v in lower.vias) + 500 if low_jog else min(v[0] for v in upper.vias) - 500)
        for step in range(0, 20000, prim.GRID_NM):
            for trial in (y + step, y - step):
                if all(abs(trial - other[0]) >= JOG_SPACE for other in jogs):
                    y = trial
                    break
            else:
                continue
            break
        lower.top = max(lower.span[1], y + JOG_PAD[1] // 2)
        upper.bottom = min(upper.span[0], y - JOG_PAD[1] // 2)
        jogs.append((y, lower, upper))
    return lines


def to_top(index, height, box):
    if index % 2:
        return db.Box(box.left, (index + 1) * height - box.top, box.right, (index + 1) * height - box.bottom)
    return db.Box(box.left, index * height + box.bottom, box.right, index * height + box.top)


def supply_lines(rows, height, width):
    """One met2 strap per supply with a via on every rail piece, so that the cell holds together alone."""
    lines = []
    for net, rail in (("VSS", rows[0].edges.vss), ("VDD", rows[0].edges.vdd)):
        pieces = db.Region()
        for index in range(ROWS):
            pieces.insert(to_top(index, height, db.Box(0, rail.bottom, width, rail.top)))
        vias = [(prim.snap(piece.bbox().center().y), None, EDGE_METAL, width - EDGE_METAL)
                for piece in pieces.merged().each()]
        lines.append(Line(net, vias))
    return lines


# CELL

def build(layout, devices, chosen):
    """Draw the rows into their own cells and plan the met2 lines; returns (rows, lines, width, height)."""
    edges = rowcell.frame(chosen)
    h = heights(edges)
    plan_rows, sizes = check_devices(devices, h)
    kinds = sections(h)
    pulseb = rwl_driver.ports(chosen=chosen)["PULSEB"][1]
    rows, ends = [], []
    for index, (builder, blocks_in_row) in enumerate(zip(BUILDERS, plan_rows)):
        row = Row(layout, index, edges, h, None)
        row.sizes = sizes
        row.taps = (None, None)
        row.pulseb_x = pulseb.center().x
        section = kinds[ROW_KINDS[index]]
        ends.append(builder(row, sizes, section, blocks_in_row))
        row.npc = section
        rows.append(row)
    if pulseb.width() != LINE:
        raise RuleError("the rwl_driver's PULSEB line is not one met2 line wide")
    vias = {}
    for row in rows:
        for net, box, low, high in row.pins:
            top_box = to_top(row.index, h.height, box)
            vias.setdefault(net, []).append((top_box.center().y, top_box, low, high))

    # The cell widens in grid steps until its met2 lines fit.
    base = max(ends) + (-max(ends)) % prim.GRID_NM
    for width in range(base, base + WIDEN_LIMIT, 50):
        try:
            all_lines, jogs = route(vias, rows, h, width)
            break
        except RuleError:
            continue
    else:
        raise RuleError(f"the met2 lines do not fit within {um(base + WIDEN_LIMIT):.4g} um")
    for row in rows:
        row.width = width
        row.finish(row.taps, npc=row.npc, well=ROW_KINDS[row.index] != "caps")
    return rows, all_lines, jogs, width, ROWS * h.height


WIDEN_LIMIT = 1500


def route(vias, rows, h, width):
    """Met2 lines and met3 jogs for every net at one cell width, or RuleError."""
    # Where the lines do not fit, the jog of the crowded net or of one in its way moves to the other end of its
    # gap, picked by a seeded draw so that the search cannot cycle on one pair.
    low_jogs, draw_order = set(), random.Random(1)
    for attempt in range(200):
        jogs, all_lines = [], []
        for net, found in vias.items():
            windows = [(y, box, low, width if high is None else high) for y, box, low, high in found]
            all_lines += split(net, windows, width, jogs, net in low_jogs)
        for line in all_lines:
            if line.net == "PULSEB":
                line.top = ROWS * h.height
        try:
            return assign(all_lines + supply_lines(rows, h.height, width), width), jogs
        except Crowded as crowded:
            jogged = {one.net for one in all_lines if one.top is not None or one.bottom is not None}
            movable = sorted((crowded.blockers | {crowded.net}) & jogged)
            if not movable:
                raise
            low_jogs ^= {draw_order.choice(movable)}
    raise RuleError("the met2 lines do not fit however their jogs are placed")


def draw(layout=None, devices=None, chosen=None):
    """Draw the top cell into layout (a new one when None) and return (layout, cell)."""
    devices = blocks.ONESHOT if devices is None else devices
    chosen = sizing.load() if chosen is None else chosen
    if layout is None:
        layout = db.Layout()
        layout.dbu = rules.DBU_UM
    rows, lines, jogs, width, height = build(layout, devices, chosen)
    cell = layout.create_cell(TOP)
    for row in rows:
        if row.index % 2:
            trans = db.Trans(db.Trans.M0, db.Vector(0, (row.index + 1) * row.h.height))
        else:
            trans = db.Trans(db.Vector(0, row.index * row.h.height))
        cell.insert(db.CellInstArray(row.cell.cell_index(), trans))

    # MET2 LINES
    half, via = LINE // 2, nm("via.1a") // 2
    for line in lines:
        bottom, top = line.span
        rect(cell, "met2", line.x - half, bottom, line.x + half, top)
        for y, box, _, _ in line.vias:
            rect(cell, "via", line.x - via, y - via, line.x + via, y + via)
            landing = db.Box(line.x - VIA_REACH, y - half, line.x + VIA_REACH, y + half)
            if box is not None:
                landing += box
            rect(cell, "met1", landing.left, landing.bottom, landing.right, landing.top)

    # MET3 JOGS
    pad_x, pad_y = JOG_PAD[0] // 2, JOG_PAD[1] // 2
    cut, reach = nm("via2.1a") // 2, JOG_WIRE // 2
    for y, lower, upper in jogs:
        left, right = sorted((lower.x, upper.x))
        while um(right - left + 2 * reach) * um(JOG_WIRE) < rules.rule("m3.6") + prim.AREA_MARGIN_UM2:
            left, right = left - prim.GRID_NM, right + prim.GRID_NM
        rect(cell, "met3", left - reach, y - reach, right + reach, y + reach)
        for x in (lower.x, upper.x):
            rect(cell, "via2", x - cut, y - cut, x + cut, y + cut)
            rect(cell, "met2", x - pad_x, y - pad_y, x + pad_x, y + pad_y)

    # LABELS
    found = {}
    for line in lines:
        found.setdefault(line.net, line)
    for name in PORTS:
        line = found[name]
        bottom, top = line.span
        if name == "PULSEB":
            y = (max(y for y, *_ in line.vias) + top) // 2
        elif name in ("VDD", "VSS"):
            y = line.vias[0][0]
        else:
            y = (bottom + min(y for y, *_ in line.vias)) // 2
        prim.label(cell, "met2.label", name, line.x, y)

    cell.flatten(-1, True)
    rowcell.check_extent(cell, width, height)
    return layout, cell


def ports(devices=None, chosen=None):
    """Each port's layer and met2 box, as draw() labels it."""
    layout, cell = draw(devices=devices, chosen=chosen)
    return {name: ("met2", box) for name, box in port_boxes(cell).items()}


def port_boxes(cell):
    boxes = [shape.box for shape in cell.shapes(prim.layer_index(cell.layout(), "met2")).each() if shape.is_box()]
    found = {}
    for shape in cell.shapes(prim.layer_index(cell.layout(), "met2.label")).each(db.Shapes.STexts):
        point = db.Point(shape.text.x, shape.text.y)
        found[shape.text.string] = max((box for box in boxes if box.contains(point)), key=lambda box: box.area())
    return found


def main(argv=sys.argv[1:]):
    return command.write(TOP, lambda chosen: draw(chosen=chosen), argv)


if __name__ == "__main__":
    sys.exit(main())
