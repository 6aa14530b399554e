import argparse
import re
import sys
from pathlib import Path

from buds import blocks, corners, ngspice, sizing

# CAPACITANCE
# The gate oxide is the kit's 4.15 nm, and the overlap, junction and sidewall figures are the low-Vt models' own at
# zero bias. The drains carry the schematic's 0.29 um diffusion, as its ad and pd do.
COX_FF_UM2 = 8.3
OVERLAP_FF_UM = 0.24
JUNCTION_FF_UM2 = {"nfet": 0.79, "pfet": 1.24}
SIDEWALL_FF_UM = {"nfet": 0.01, "pfet": 0.37}
DIFFUSION_UM = 0.29

# The eight rwl_driver cells' PULSEB gates and their wire, as the pulse bench loads PULSEB.
LOAD_GATES = [blocks.RWL_DRIVER["MP2"], blocks.RWL_DRIVER["MN2"]] * blocks.ROWS
LOAD_WIRE_FF = 10.0

# An edge crosses half supply after C * VDD / (2 I_eff), with the effective drive current of an inverter driven by
# a ramp, the mean of I(Vgs = VDD, Vds = VDD/2) and I(Vgs = VDD/2, Vds = VDD). The second is taken on the fit made
# near threshold at Vds = VDD/2. Two devices in series give about half the current of one.
SERIES_SHARE = 0.5


def kind(device):
    return "nfet" if device.model == blocks.NFET else "pfet"


def key(device):
    return (kind(device), device.w_um, device.l_um)


def keys(devices=blocks.ONESHOT):
    """The (kind, W, L) of every device, for buds.equations.fit_corners."""
    return sorted({key(device) for device in devices.values()})


def gate_ff(device):
    return COX_FF_UM2 * device.w_um * device.l_um + 2 * OVERLAP_FF_UM * device.w_um


def junction_ff(device):
    return (JUNCTION_FF_UM2[kind(device)] * device.w_um * DIFFUSION_UM
            + SIDEWALL_FF_UM[kind(device)] * 2 * (device.w_um + DIFFUSION_UM))


def node_ff(net, devices=blocks.ONESHOT):
    """Gates on the net, and drains and sources on it that are not tied to a supply."""
    total = 0.0
    for device in devices.values():
        if device.gate == net:
            total += gate_ff(device)
        total += junction_ff(device) * ((device.drain == net) + (device.source == net))
    if net == "PULSEB":
        total += sum(gate_ff(device) for device in LOAD_GATES) + LOAD_WIRE_FF
    return total


def effective_ua(device, fits, vdd):
    fit, squares = fits[key(device)], device.w_um / device.l_um
    high = fit.saturated(squares, vdd)
    low = 0.5 * fit.k_trip * squares * max(vdd / 2 - fit.vt_trip, 0.0) ** 2
    return 1e6 * (high + low) / 2


def edge_ps(net, drivers, fits, vdd, devices=blocks.ONESHOT, load_ff=0.0):
    """Half-supply delay of one edge of a net and any load beyond it, pulled by the named device or two in series."""
    current = min(effective_ua(devices[name], fits, vdd) for name in drivers)
    if len(drivers) == 2:
        current *= SERIES_SHARE
    return 1e3 * (node_ff(net, devices) + load_ff) * vdd / (2 * current)


def on_kohm(device, fits, vdd):
    """Linear-region resistance of a device whose gate is at the supply, small drain bias."""
    fit = fits[key(device)]
    return 1e-3 / (fit.k_lin * device.w_um / device.l_um * (vdd - fit.vt_lin))


def gate_pair_kohm(nmos, pmos, fits, vdd, devices=blocks.ONESHOT):
    return 1 / (1 / on_kohm(devices[nmos], fits, vdd) + 1 / on_kohm(devices[pmos], fits, vdd))


def tap0_width_ps(fits, vdd, devices=blocks.ONESHOT):
    """Width of the tap 0 pulse on PULSEB: the delay from START to the selected tap through the chain and the
    multiplexer, plus the output path's trailing edge less its leading edge."""
    # The tap inverter pulls the multiplexer's nodes down with its tap, and the two transmission gates add their
    # Elmore delay.
    beyond = node_ff("mux01", devices) + node_ff("selected", devices)
    chain = (edge_ps("chain1", ["MNC1"], fits, vdd, devices) + edge_ps("chain2", ["MPC2"], fits, vdd, devices)
             + edge_ps("tap0", ["MNT0"], fits, vdd, devices, beyond))
    first = gate_pair_kohm("MNA0", "MPA0", fits, vdd, devices)
    second = gate_pair_kohm("MNB0", "MPB0", fits, vdd, devices)
    multiplexer = 0.69 * (first * (node_ff("mux01", devices) + node_ff("selected", devices))
                          + second * node_ff("selected", devices))

    trailing = (edge_ps("former", ["MPF2"], fits, vdd, devices) + edge_ps("pulse", ["MNO1"], fits, vdd, devices)
                + edge_ps("PULSEB", ["MPO2"], fits, vdd, devices))
    leading = (edge_ps("former", ["MNF1", "MNF2"], fits, vdd, devices) + edge_ps("pulse", ["MPO1"], fits, vdd, devices)
               + edge_ps("PULSEB", ["MNO2"], fits, vdd, devices))
    return chain + multiplexer + trailing - leading



# TAP AND CODE LADDER
# The bitline level that each ratio code and tap leaves, on the schematic column with the one-shot, and the largest
# gap between neighbouring levels near each corner's weak-cell flip level. The flip levels are the search's, with the
# bitline held (doc/search.md), and the window runs from 0.1 V above to 0.3 V below them.
FLIP_V = {"tt": 0.60, "ss_cold": 0.41, "ff_hot": 0.75, "sf_hot": 0.61, "fs_cold": 0.41}
WINDOW_V = (0.1, 0.3)
COLUMN = sizing.ROOT / "build" / "netlist" / "rcrt_column.spice"
CODES = range(1, blocks.ROWS)
MIDDLE_CODE = blocks.ROWS // 2
TAPS = range(4)

# The missing 112 rows of a 128-row bitline, as off access devices with the extracted cell's bitline-side diffusion,
# half of them over a stored 0 and half over a 1, and the extracted cell's 0.50 fF of bitline wire a row.
LOAD_ROWS = 128 - 2 * blocks.ROWS
ACCESS_AS_UM2 = 0.119
ACCESS_PS_UM = 1.43
WIRE_FF_PER_ROW = 0.50

# The step is capped at 100 ps, and the charge tolerance is lowered so that the truncation error shortens it at the
# edges, as in benches/pulse.sp. At ss_cold, code 4 and tap 3, the level and width stay within 1 mV and 1 ps of a
# 1 ps maximum step (doc/steps.md).
LADDER = """* ratio code {code} at tap {tap}
xcolumn bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 trig {t0} {t1} vdd vdd vss rcrt_column
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vtrig trig 0 pwl(0 0 300p 0 330p {{vdd}})
{load}
.ic {ic}
.option chgtol=1e-17 trtol=1 reltol=1e-4
.control
tran 10p 3n 0 100p
meas tran bl_end find v(bl) at=2.9n
meas tran rise when v(xcolumn.rwl0)={{vdd/2}} rise=1
meas tran fall when v(xcolumn.rwl0)={{vdd/2}} fall=1
let rwl = 1e12 * (fall - rise)
echo "rwl_ps = $&rwl"
.endc
"""


class LadderError(ValueError):
    pass


def ladder_deck(cells, corner, code, tap):
    access = sizing.load().access
    load = []
    for line in ("bl", "blb"):
        for stored, source in (("zero", "0"), ("one", "vdd")):
            load.append(f"xload_{line}_{stored} {line} 0 {source} 0 {blocks.NFET} w={access.w_um} l={access.l_um} "
                        f"ad={ACCESS_AS_UM2} pd={ACCESS_PS_UM} m={LOAD_ROWS // 2}")
        load.append(f"cwire_{line} {line} 0 {LOAD_ROWS * WIRE_FF_PER_ROW:g}f")
    ic = ["v(bl)={vdd}", "v(blb)={vdd}"]
    for row in range(blocks.ROWS):
        low, high = ("q", "qb") if row < code else ("qb", "q")
        ic += [f"v(xcolumn.xratio.xrow{row}.{low})=0", f"v(xcolumn.xratio.xrow{row}.{high})={{vdd}}"]
        low, high = ("q", "qb") if row % 2 else ("qb", "q")
        ic += [f"v(xcolumn.xcell{row}.{low})=0", f"v(xcolumn.xcell{row}.{high})={{vdd}}"]
    levels = {0: "0", 1: "vdd"}
    body = LADDER.format(code=code, tap=tap, t0=levels[tap & 1], t1=levels[tap >> 1], load="\n".join(load),
                         ic=" ".join(ic))
    return "\n".join([body, cells, *corners.model_lines(corner), ".end"])


def largest_gap(levels, flip):
    """(gap, upper level, lower level) of the widest gap between neighbouring levels inside the flip level's window."""
    inside = sorted({level for level in levels if flip - WINDOW_V[1] <= level <= flip + WINDOW_V[0]}, reverse=True)
    if len(inside) < 2:
        raise LadderError(f"{len(inside)} levels within {flip - WINDOW_V[1]:.2f} to {flip + WINDOW_V[0]:.2f} V")
    return max((upper - lower, upper, lower) for upper, lower in zip(inside, inside[1:]))


def with_oneshot(column, oneshot_netlist):
    """The column netlist with its oneshot subcircuit replaced by the one in oneshot_netlist (an extraction)."""
    pattern = re.compile(r"^\.subckt oneshot .*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
    found = pattern.findall(oneshot_netlist)
    if len(found) != 1 or len(pattern.findall(column)) != 1:
        raise LadderError("the column and the one-shot netlist must each hold one oneshot subcircuit")
    return pattern.sub(lambda match: found[0], column)


def ladder(corner_names, folder, workers, oneshot_path=None):
    cells = COLUMN.read_text()
    if oneshot_path is not None:
        cells = with_oneshot(cells, Path(oneshot_path).read_text())
    decks = {f"{name}_k{code}_t{tap}": ladder_deck(cells, corners.get(name), code, tap)
             for name in corner_names for code in CODES for tap in TAPS}
    results = ngspice.run_many(decks, folder, workers, expected=("bl_end", "rwl_ps"))
    levels = {name: {(code, tap): results[f"{name}_k{code}_t{tap}"].values["bl_end"] for code in CODES for tap in TAPS}
              for name in corner_names}
    widths = {name: [results[f"{name}_k{MIDDLE_CODE}_t{tap}"].values["rwl_ps"] for tap in TAPS] for name in corner_names}
    return levels, widths


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.oneshot",
                                     description="bitline level of every ratio code and tap on the schematic column")
    parser.add_argument("--corners", default=",".join(FLIP_V))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--folder", type=Path, default=sizing.ROOT / "build" / "ladder")
    parser.add_argument("--oneshot", type=Path, help="a oneshot netlist to use in the column, such as its extraction")
    args = parser.parse_args(argv)
    names = args.corners.split(",")
    unknown = [name for name in names if name not in FLIP_V]
    if unknown:
        parser.error(f"no flip level for {', '.join(unknown)}; corners are {', '.join(FLIP_V)}")
    if not COLUMN.is_file():
        parser.error(f"{COLUMN} is missing; run make netlists")
    if args.oneshot is not None and not args.oneshot.is_file():
        parser.error(f"{args.oneshot} is missing")
    try:
        levels, widths = ladder(names, args.folder, args.workers, args.oneshot)
    except LadderError as error:
        parser.error(str(error))
    print(f"| corner | " + " | ".join(f"RWL0 tap {tap} (ps)" for tap in TAPS) + " |")
    print("| --- | " + " | ".join("---" for _ in TAPS) + " |")
    for name in names:
        print(f"| {name} | " + " | ".join(f"{width:.0f}" for width in widths[name]) + " |")
    print()
    print("| corner | code | " + " | ".join(f"tap {tap} (V)" for tap in TAPS) + " |")
    print("| --- | --- | " + " | ".join("---" for _ in TAPS) + " |")
    for name in names:
        for code in CODES:
            print(f"| {name} | {code} | " + " | ".join(f"{levels[name][(code, tap)]:.3f}" for tap in TAPS) + " |")
    print()
    print("| corner | flip level (V) | largest gap (mV) | between (V) |")
    print("| --- | --- | --- | --- |")
    for name in names:
        gap, upper, lower = largest_gap(levels[name].values(), FLIP_V[name])
        print(f"| {name} | {FLIP_V[name]:.2f} | {1e3 * gap:.0f} | {upper:.3f} and {lower:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
