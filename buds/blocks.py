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

# RATIO WORDLINE DRIVER
# RWL = RWLIN or PULSE, as one NAND2 of the inverted inputs, so that the test pulse passes a single stage. The pulse
# comes in active low on PULSEB, whose pull-down sits next to the output.
RWL_DRIVER = {
    "MPA": Device(PFET, 0.42, 0.35, "rwlinb", "RWLIN", "VDD", "VDD"),
    "MNA": Device(NFET, 0.42, 0.15, "rwlinb", "RWLIN", "VSS", "VSS"),
    "MP1": Device(PFET, 1.65, 0.35, "RWL", "rwlinb", "VDD", "VDD"),
    "MP2": Device(PFET, 1.65, 0.35, "RWL", "PULSEB", "VDD", "VDD"),
    "MN2": Device(NFET, 1.26, 0.15, "RWL", "PULSEB", "mid", "VSS"),
    "MN1": Device(NFET, 1.26, 0.15, "mid", "rwlinb", "VSS", "VSS"),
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
    "rwl_driver": Block("rwl_driver", ("RWLIN", "PULSEB", "RWL", "VDD", "VSS"), 0, len(RWL_DRIVER)),
    "ratio8": Block("ratio8", ("BL", "BLB") + _numbered("RWL") + ("VDD", "VSS"), ROWS, 0),
    "array8x8": Block("array8x8",
                      tuple(name for column in range(COLUMNS) for name in (f"BL{column}", f"BLB{column}"))
                      + _numbered("WL") + ("VDD", "VSS"), ROWS * COLUMNS, 0),
    "rcrt_column": Block("rcrt_column",
                         ("BL", "BLB") + _numbered("WL") + _numbered("RWLIN") + ("PULSEB", "PREB", "VDD", "VSS"),
                         2 * ROWS, ROWS * len(RWL_DRIVER) + len(PRECHARGE)),
}


def ports(name):
    """The port order of a block, as its schematic, layout and signoff/sram6t.toml give it."""
    try:
        return BLOCKS[name].ports
    except KeyError:
        raise KeyError(f"no block named {name!r}") from None
