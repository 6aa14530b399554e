"""The bitcell as a SPICE subcircuit for any sizing, with the devices, nets and junction areas of xschem/bitcell.sch."""

from buds import sizing

PORTS = "BL BLB WL VDD VSS"
CONNECTIONS = {  # drain gate source body
    "PU1": "q qb VDD VDD", "PD1": "q qb VSS VSS", "PU2": "qb q VDD VDD", "PD2": "qb q VSS VSS",
    "AX1": "BL WL q VSS", "AX2": "BLB WL qb VSS",
}
DIFFUSION_UM = 0.29


def bitcell(chosen, name="bitcell", open_ohm=None):
    """The cell, or with open_ohm a weak cell whose Q-side pull-up reaches Q through a resistive open in its drain."""
    lines = [f".subckt {name} {PORTS}"]
    for device, nodes in CONNECTIONS.items():
        role = sizing.DEVICES[device]
        size = chosen.device(role)
        area = size.w_um * DIFFUSION_UM
        perimeter = 2 * (size.w_um + DIFFUSION_UM)
        if device == "PU1" and open_ohm is not None:
            nodes = nodes.replace("q ", "q_open ", 1)
        lines.append(f"X{device} {nodes} {sizing.MODEL[role]} L={size.l_um:g} W={size.w_um:g} nf=1 "
                     f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} "
                     f"nrd={DIFFUSION_UM / size.w_um:.6g} nrs={DIFFUSION_UM / size.w_um:.6g} sa=0 sb=0 sd=0")
    if open_ohm is not None:
        if not open_ohm > 0:
            raise ValueError(f"an open of {open_ohm} Ohm is no resistance")
        lines.append(f"Ropen q_open q {open_ohm:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
