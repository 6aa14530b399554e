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

# TEST ONE-SHOT
# A rising TRIG gives one low pulse on PULSEB, as wide as the delay from START through the chain, the selected tap and
# the multiplexer. The four tap inverters are alike, and the MOS capacitors on taps 1 to 3 set steps of about 8%, so
# that the taps fall between the ratio codes. Both senses of each select come from local inverters, because with T0
# itself on one gate of each pair the steps came out 21, 32 and 19 ps at tt.
ONESHOT = {
    # input buffer
    "MNI1": Device(NFET, 0.42, 0.15, "trigb", "TRIG", "VSS", "VSS"),
    "MPI1": Device(PFET, 0.84, 0.35, "trigb", "TRIG", "VDD", "VDD"),
    "MNI2": Device(NFET, 0.84, 0.15, "start", "trigb", "VSS", "VSS"),
    "MPI2": Device(PFET, 1.68, 0.35, "start", "trigb", "VDD", "VDD"),
    # chain, skewed for the rising edge of START
    "MNC1": Device(NFET, 1.68, 0.15, "chain1", "start", "VSS", "VSS"),
    "MPC1": Device(PFET, 0.42, 0.35, "chain1", "start", "VDD", "VDD"),
    "MNC2": Device(NFET, 0.42, 0.15, "chain2", "chain1", "VSS", "VSS"),
    "MPC2": Device(PFET, 3.78, 0.35, "chain2", "chain1", "VDD", "VDD"),
    # tap inverters and their loads
    **{name: device for tap in range(4) for name, device in (
        (f"MNT{tap}", Device(NFET, 1.26, 0.15, f"tap{tap}", "chain2", "VSS", "VSS")),
        (f"MPT{tap}", Device(PFET, 1.26, 0.35, f"tap{tap}", "chain2", "VDD", "VDD")))},
    "MCAP1": Device(NFET, 1.3, 0.5, "VSS", "tap1", "VSS", "VSS"),
    "MCAP2": Device(NFET, 5.4, 0.5, "VSS", "tap2", "VSS", "VSS"),
    "MCAP3": Device(NFET, 7.7, 0.5, "VSS", "tap3", "VSS", "VSS"),
    # tap select, both senses
    "MNS0A": Device(NFET, 0.42, 0.15, "sel0b", "T0", "VSS", "VSS"),
    "MPS0A": Device(PFET, 0.84, 0.35, "sel0b", "T0", "VDD", "VDD"),
    "MNS0B": Device(NFET, 0.42, 0.15, "sel0", "sel0b", "VSS", "VSS"),
    "MPS0B": Device(PFET, 0.84, 0.35, "sel0", "sel0b", "VDD", "VDD"),
    "MNS1A": Device(NFET, 0.42, 0.15, "sel1b", "T1", "VSS", "VSS"),
    "MPS1A": Device(PFET, 0.84, 0.35, "sel1b", "T1", "VDD", "VDD"),
    "MNS1B": Device(NFET, 0.42, 0.15, "sel1", "sel1b", "VSS", "VSS"),
    "MPS1B": Device(PFET, 0.84, 0.35, "sel1", "sel1b", "VDD", "VDD"),
    # multiplexer: T0 picks within each pair, T1 between the pairs
    "MNA0": Device(NFET, 1.26, 0.15, "tap0", "sel0b", "mux01", "VSS"),
    "MPA0": Device(PFET, 1.26, 0.35, "tap0", "sel0", "mux01", "VDD"),
    "MNA1": Device(NFET, 1.26, 0.15, "tap1", "sel0", "mux01", "VSS"),
    "MPA1": Device(PFET, 1.26, 0.35, "tap1", "sel0b", "mux01", "VDD"),
    "MNA2": Device(NFET, 1.26, 0.15, "tap2", "sel0b", "mux23", "VSS"),
    "MPA2": Device(PFET, 1.26, 0.35, "tap2", "sel0", "mux23", "VDD"),
    "MNA3": Device(NFET, 1.26, 0.15, "tap3", "sel0", "mux23", "VSS"),
    "MPA3": Device(PFET, 1.26, 0.35, "tap3", "sel0b", "mux23", "VDD"),
    "MNB0": Device(NFET, 1.26, 0.15, "mux01", "sel1b", "selected", "VSS"),
    "MPB0": Device(PFET, 1.26, 0.35, "mux01", "sel1", "selected", "VDD"),
    "MNB1": Device(NFET, 1.26, 0.15, "mux23", "sel1", "selected", "VSS"),
    "MPB1": Device(PFET, 1.26, 0.35, "mux23", "sel1b", "selected", "VDD"),
    # pulse former, NAND2 of START and the selected tap
    "MNF1": Device(NFET, 1.26, 0.15, "former", "start", "former_mid", "VSS"),
    "MNF2": Device(NFET, 1.26, 0.15, "former_mid", "selected", "VSS", "VSS"),
    "MPF1": Device(PFET, 1.68, 0.35, "former", "start", "VDD", "VDD"),
    "MPF2": Device(PFET, 1.68, 0.35, "former", "selected", "VDD", "VDD"),
    # output driver for the eight rwl_driver cells
    "MNO1": Device(NFET, 0.84, 0.15, "pulse", "former", "VSS", "VSS"),
    "MPO1": Device(PFET, 2.1, 0.35, "pulse", "former", "VDD", "VDD"),
    "MNO2": Device(NFET, 2.52, 0.15, "PULSEB", "pulse", "VSS", "VSS"),
    "MPO2": Device(PFET, 6.3, 0.35, "PULSEB", "pulse", "VDD", "VDD"),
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
    "oneshot": Block("oneshot", ("TRIG", "T0", "T1", "PULSEB", "VDD", "VSS"), 0, len(ONESHOT)),
    "rcrt_column": Block("rcrt_column",
                         ("BL", "BLB") + _numbered("WL") + _numbered("RWLIN") + ("TRIG", "T0", "T1", "PREB", "VDD", "VSS"),
                         2 * ROWS, ROWS * len(RWL_DRIVER) + len(PRECHARGE) + len(ONESHOT)),
}


def ports(name):
    """The port order of a block, as its schematic, layout and signoff/sram6t.toml give it."""
    try:
        return BLOCKS[name].ports
    except KeyError:
        raise KeyError(f"no block named {name!r}") from None
