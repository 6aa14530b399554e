"""The blocks built from the bitcell: their ports, their cell counts and the periphery device sizes."""

from dataclasses import dataclass

ROWS = 8
COLUMNS = 8


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float
    drain: str
    gate: str
    source: str
    body: str


NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"

# WORDLINE OR GATE
# A NOR2 and an inverter. The pulse goes to B, whose pull-up sits next to the output, so the falling pulse edge
# does not wait for the series node to charge.
WL_OR2 = {
    "MP1": Device(PFET, 0.84, 0.35, "n1", "A", "VDD", "VDD"),
    "MP2": Device(PFET, 0.84, 0.35, "nor", "B", "n1", "VDD"),
    "MN1": Device(NFET, 0.42, 0.15, "nor", "A", "VSS", "VSS"),
    "MN2": Device(NFET, 0.42, 0.15, "nor", "B", "VSS", "VSS"),
    "MP3": Device(PFET, 0.84, 0.35, "X", "nor", "VDD", "VDD"),
    "MN3": Device(NFET, 0.42, 0.15, "X", "nor", "VSS", "VSS"),
}

# BITLINE PRECHARGE
PRECHARGE = {
    "MPRE1": Device(PFET, 1.0, 0.35, "BL", "PREB", "VDD", "VDD"),
    "MPRE2": Device(PFET, 1.0, 0.35, "BLB", "PREB", "VDD", "VDD"),
}


@dataclass(frozen=True)
class Block:
    name: str
    ports: tuple
    bitcells: int
    devices: int  # kit devices outside the bitcells, after flattening


def _numbered(prefix, count=ROWS):
    return tuple(f"{prefix}{index}" for index in range(count))


BLOCKS = {
    "bitcell": Block("bitcell", ("BL", "BLB", "WL", "VDD", "VSS"), 1, 0),
    "wl_or2": Block("wl_or2", ("A", "B", "X", "VDD", "VSS"), 0, len(WL_OR2)),
    "ratio8": Block("ratio8", ("BL", "BLB") + _numbered("RWL") + ("VDD", "VSS"), ROWS, 0),
    "array8x8": Block("array8x8",
                      tuple(name for column in range(COLUMNS) for name in (f"BL{column}", f"BLB{column}"))
                      + _numbered("WL") + ("VDD", "VSS"), ROWS * COLUMNS, 0),
    "rcrt_column": Block("rcrt_column",
                         ("BL", "BLB") + _numbered("WL") + _numbered("RWLIN") + ("PULSE", "PREB", "VDD", "VSS"),
                         2 * ROWS, ROWS * len(WL_OR2) + len(PRECHARGE)),
}


def ports(name):
    """The port order of a block, as its schematic, layout and signoff/sram6t.toml give it."""
    try:
        return BLOCKS[name].ports
    except KeyError:
        raise KeyError(f"no block named {name!r}") from None
