"""Square-law hand relations of the bitcell, with device parameters fitted to the kit's models at every corner."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from buds import corners, netlist, ngspice, sizing, snm

FIT_FOLDER = sizing.ROOT / "build" / "equations"
LINEAR_DRAIN_V = 0.05
STRONG_WINDOW_V = 0.4
TRIP_WINDOW_V = 0.15
SWEEP_STEPS = 240

# CANDIDATE GRID
PULL_DOWN_W_UM = (0.60, 0.70, 0.84, 1.00, 1.20)
PULL_DOWN_L_UM = (0.15, 0.25)
ACCESS_W_UM = (0.42, 0.50, 0.60, 0.70)
ACCESS_L_UM = (0.15, 0.20, 0.25)
PULL_UP_W_UM = (0.42,)
PULL_UP_L_UM = (0.35, 0.50, 0.70)

# SPECIFICATION ROWS AND GUARD BANDS
HOLD_SNM_MV = 300
READ_SNM_MV = 100
WRITE_MARGIN_MV = 200
READ_CURRENT_UA = 10
GUARD_MV = 40  # mismatch and layout parasitics, taken off every margin in mV
GUARD_CURRENT = 2.0  # the read current of the hand relations must reach twice the limit
MODELS = {"nfet": sizing.MODEL["pull_down"], "pfet": sizing.MODEL["pull_up"]}
KIND = {"pull_down": "nfet", "access": "nfet", "pull_up": "pfet"}


class FitError(RuntimeError):
    pass


# DEVICE PARAMETERS

@dataclass(frozen=True)
class Fit:
    """Threshold (V, magnitude) and transconductance factor (A/V2 for one square) in three bias windows."""
    vt_lin: float  # gm-peak extrapolation at |Vds| = 50 mV
    k_lin: float  # at |Vgs| = VDD, |Vds| = 50 mV
    vt_sat: float  # sqrt(Id) line over the top 0.4 V of |Vgs|, |Vds| = VDD
    k_sat: float
    vt_trip: float  # sqrt(Id) line within 0.15 V of vt_lin, |Vds| = VDD/2
    k_trip: float

    def linear(self, squares, vgs, vds):
        """Square-law current on the linear-region parameters, saturating at vds = vgs - vt."""
        overdrive = vgs - self.vt_lin
        if overdrive <= 0:
            return 0.0
        vds = min(vds, overdrive)
        return self.k_lin * squares * (overdrive * vds - vds * vds / 2)

    def saturated(self, squares, vgs):
        return 0.5 * self.k_sat * squares * max(vgs - self.vt_sat, 0.0) ** 2


def device_keys():
    """Every (kind, W, L) of the candidate grid."""
    grids = {"pull_down": (PULL_DOWN_W_UM, PULL_DOWN_L_UM), "access": (ACCESS_W_UM, ACCESS_L_UM),
             "pull_up": (PULL_UP_W_UM, PULL_UP_L_UM)}
    keys = []
    for role, (widths, lengths) in grids.items():
        keys += [(KIND[role], w, l) for w in widths for l in lengths]
    return sorted(set(keys))


def fit_deck(corner, keys):
    """Single-device DC sweeps: each device three times, at a small drain bias, at VDD and at VDD/2."""
    lines = ["* device sweeps for buds.equations", "vsupply vdd 0 {vdd}", "vgaten gn 0 0", "vgatep gp 0 {vdd}"]
    drains = {"lin": (f"{LINEAR_DRAIN_V}", f"{{vdd-{LINEAR_DRAIN_V}}}"), "sat": ("{vdd}", "0"), "trip": ("{vdd/2}", "{vdd/2}")}
    columns = {"nfet": [], "pfet": []}
    for number, (kind, w_um, l_um) in enumerate(keys):
        for bias, (n_drain, p_drain) in drains.items():
            name = f"{kind[0]}{number}{bias}"
            if kind == "nfet":
                lines += [f"vd{name} d{name} 0 {n_drain}", f"x{name} d{name} gn 0 0 {MODELS[kind]} w={w_um} l={l_um}"]
            else:
                lines += [f"vd{name} d{name} 0 {p_drain}", f"x{name} d{name} gp vdd vdd {MODELS[kind]} w={w_um} l={l_um}"]
            columns[kind].append(f"i(vd{name})")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "let top = @vsupply[dc]", f"let step = top / {SWEEP_STEPS}"]
    if columns["nfet"]:
        lines += ["dc vgaten 0 $&top $&step", "wrdata nfet.dat " + " ".join(columns["nfet"])]
    if columns["pfet"]:
        lines += ["dc vgatep $&top 0 -$&step", "wrdata pfet.dat " + " ".join(columns["pfet"])]
    lines += ["let points = length(i(vsupply))", 'echo "fit_points = $&points"', ".endc"]
    lines += corners.model_lines(corner) + [".end"]
    return "\n".join(lines)


def _line(vgs, current, window):
    """Threshold and k*squares of the line sqrt(Id) = sqrt(k*squares/2) (Vgs - Vt) over a window."""
    if np.count_nonzero(window) < 5:
        raise FitError("fewer than five points in a fit window")
    slope, intercept = np.polyfit(vgs[window], np.sqrt(current[window]), 1)
    if slope <= 0:
        raise FitError("sqrt(Id) does not rise with Vgs")
    return -intercept / slope, 2 * slope * slope


def fit_device(vgs, currents, squares, vdd):
    """Fit of one device from its three sweeps {bias: |Id|} over |Vgs| rising from 0 to VDD."""
    lin, sat, trip = (np.abs(currents[bias]) for bias in ("lin", "sat", "trip"))
    gm = np.gradient(lin, vgs)
    peak = int(np.argmax(gm))
    if not gm[peak] > 0:
        raise FitError("the linear-region current never rises")
    vt_lin = vgs[peak] - lin[peak] / gm[peak] - LINEAR_DRAIN_V / 2
    k_lin = lin[-1] / (squares * ((vdd - vt_lin) * LINEAR_DRAIN_V - LINEAR_DRAIN_V ** 2 / 2))
    vt_sat, k_sat = _line(vgs, sat, vgs >= vdd - STRONG_WINDOW_V)
    vt_trip, k_trip = _line(vgs, trip, np.abs(vgs - vt_lin) <= TRIP_WINDOW_V)
    fit = Fit(vt_lin, k_lin, vt_sat, k_sat / squares, vt_trip, k_trip / squares)
    if not all(math.isfinite(value) for value in vars(fit).values()) or min(k_lin, k_sat, k_trip) <= 0:
        raise FitError(f"fit is not usable: {fit}")
    return fit


def _read_sweep(path):
    try:
        lines = Path(path).read_text().splitlines()
        header = [word.lower() for word in lines[0].split()]
        data = np.loadtxt(lines[1:], ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != len(header) or data.shape[0] != SWEEP_STEPS + 1 or not np.all(np.isfinite(data)):
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not {SWEEP_STEPS + 1} of {len(header)}")
    return {name: data[:, column] for column, name in enumerate(header)}


def fit_corners(corner_list, keys=None, folder=FIT_FOLDER, workers=3):
    """{corner name: {(kind, W, L): Fit}} from one ngspice run per corner."""
    keys = keys or device_keys()
    decks = {corner.name: fit_deck(corner, keys) for corner in corner_list}
    results = ngspice.run_many(decks, folder, workers, expected=("fit_points",))
    fits = {}
    for corner in corner_list:
        run = results[corner.name]
        sweeps = {kind: _read_sweep(run.folder / f"{kind}.dat") for kind in {key[0] for key in keys}}
        fits[corner.name] = {}
        for number, key in enumerate(keys):
            kind, w_um, l_um = key
            sweep = sweeps[kind]
            vgs = sweep["v-sweep"] if kind == "nfet" else corner.vdd - sweep["v-sweep"]
            order = np.argsort(vgs)
            currents = {bias: sweep[f"i(vd{kind[0]}{number}{bias})"][order] for bias in ("lin", "sat", "trip")}
            try:
                fits[corner.name][key] = fit_device(vgs[order], currents, w_um / l_um, corner.vdd)
            except FitError as error:
                raise FitError(f"{corner.name} {key}: {error}") from None
    return fits


# HAND RELATIONS

def squares(device):
    return device.w_um / device.l_um


def read_bump(access, access_fit, pull_down, pull_down_fit, vdd):
    """Level of the 0 node in a read: the saturated access device against the linear pull-down, gate at VDD."""
    def excess(level):
        return access_fit.saturated(squares(access), vdd - level) - pull_down_fit.linear(squares(pull_down), vdd, level)

    top = vdd - access_fit.vt_sat
    if top <= 0:
        return 0.0
    return brentq(excess, 0.0, top, xtol=1e-6)


def write_level(access, access_fit, pull_up, pull_up_fit, vdd):
    """Level of the 1 node with BL at 0: the linear access device against the saturated pull-up. nan if it never gets down."""
    pull = pull_up_fit.saturated(squares(pull_up), vdd)
    overdrive = vdd - access_fit.vt_lin
    factor = access_fit.k_lin * squares(access)
    root = overdrive * overdrive - 2 * pull / factor if overdrive > 0 else -1.0
    return overdrive - math.sqrt(root) if root >= 0 else math.nan


def trip_point(pull_down, pull_down_fit, pull_up, pull_up_fit, vdd):
    """Input level at which both devices of an inverter carry the same saturated current."""
    ratio = math.sqrt(pull_down_fit.k_trip * squares(pull_down) / (pull_up_fit.k_trip * squares(pull_up)))
    return (vdd - pull_up_fit.vt_trip + ratio * pull_down_fit.vt_trip) / (1 + ratio)


def write_margin(access, access_fit, pull_up, pull_up_fit, trip, vdd):
    """Highest BL level at which the access device still holds the 1 node at the opposite trip point. nan if none."""
    pull = pull_up_fit.linear(squares(pull_up), vdd, vdd - trip)

    def excess(level):
        return access_fit.linear(squares(access), vdd - level, trip - level) - pull

    if excess(-vdd) <= 0:
        return math.nan
    return brentq(excess, -vdd, trip, xtol=1e-6)


@dataclass(frozen=True)
class Hand:
    cell_ratio: float
    pull_up_ratio: float
    read_bump: float  # V
    pull_down_vt: float  # V
    read_current: float  # A
    write_level: float  # V
    trip: float  # V
    write_margin: float  # V

    def checks(self):
        """{check: passed} with the guard band taken off every margin. A nan figure fails."""
        guard = GUARD_MV / 1e3
        return {
            "read bump below pull-down threshold": self.read_bump < self.pull_down_vt - guard,
            "write level below trip point": self.write_level < self.trip - guard,
            "write margin": self.write_margin >= (WRITE_MARGIN_MV + GUARD_MV) / 1e3,
            "read current": self.read_current >= GUARD_CURRENT * READ_CURRENT_UA * 1e-6,
        }

    def passes(self):
        return all(self.checks().values())


def fits_of(chosen, fits):
    return {role: fits[(KIND[role], chosen.device(role).w_um, chosen.device(role).l_um)] for role in KIND}


def hand(chosen, fits, vdd):
    """Hand figures of a sizing at one corner, from that corner's fits."""
    fit = fits_of(chosen, fits)
    pd, ax, pu = chosen.pull_down, chosen.access, chosen.pull_up
    bump = read_bump(ax, fit["access"], pd, fit["pull_down"], vdd)
    trip = trip_point(pd, fit["pull_down"], pu, fit["pull_up"], vdd)
    return Hand(
        cell_ratio=chosen.cell_ratio(),
        pull_up_ratio=chosen.pull_up_ratio(),
        read_bump=bump,
        pull_down_vt=fit["pull_down"].vt_lin,
        read_current=fit["pull_down"].linear(squares(pd), vdd, bump),
        write_level=write_level(ax, fit["access"], pu, fit["pull_up"], vdd),
        trip=trip,
        write_margin=write_margin(ax, fit["access"], pu, fit["pull_up"], trip, vdd),
    )


# CHOICE

def gate_area(chosen):
    return 2 * sum(chosen.device(role).w_um * chosen.device(role).l_um for role in KIND)


def candidates():
    """Every sizing of the grid, smallest gate area first."""
    grid = itertools.product(PULL_DOWN_W_UM, PULL_DOWN_L_UM, ACCESS_W_UM, ACCESS_L_UM, PULL_UP_W_UM, PULL_UP_L_UM)
    found = []
    for pd_w, pd_l, ax_w, ax_l, pu_w, pu_l in grid:
        devices = {"pull_down": (pd_w, pd_l), "access": (ax_w, ax_l), "pull_up": (pu_w, pu_l)}
        found.append(sizing.Sizing(**{role: sizing.check(role, *size) for role, size in devices.items()}))
    return sorted(found, key=lambda chosen: (gate_area(chosen), chosen.pull_down.w_um, chosen.access.w_um))


def screened(fits_by_corner, corner_list):
    """Candidates whose hand figures pass at every corner, smallest first."""
    return [chosen for chosen in candidates()
            if all(hand(chosen, fits_by_corner[corner.name], corner.vdd).passes() for corner in corner_list)]


# SCHEMATIC CHECK

BUTTERFLY = sizing.ROOT / "benches" / "butterfly.sp"
CHECK_CELLS = """
* READ: q holds 0, bitlines and wordline at VDD
xread blread blbread wlread vdd vss bitcell
vblread blread 0 {vdd}
vblbread blbread 0 {vdd}
vwlread wlread 0 {vdd}
.nodeset v(xread.q)=0 v(xread.qb)={vdd}

* WRITE LEVEL: BL at 0 against the pull-up, qb held at 0
xlevel bllevel bllevelb wllevel vdd vss bitcell
vbllevel bllevel 0 0
vbllevelb bllevelb 0 {vdd}
vwllevel wllevel 0 {vdd}
vqblevel xlevel.qb 0 0

* WRITE MARGIN: q holds 1, BL swept down from VDD with WL and BLB at VDD
xwrite blwrite blwriteb wlwrite vdd vss bitcell
vblwrite blwrite 0 {vdd}
vblwriteb blwriteb 0 {vdd}
vwlwrite wlwrite 0 {vdd}
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0

.control
op
let read_current = -i(vblread)
let read_bump = v(xread.q)
let read_held = v(xread.qb) - v(xread.q)
let write_level = v(xlevel.q)
echo "read_current = $&read_current"
echo "read_bump = $&read_bump"
echo "read_held = $&read_held"
echo "write_level = $&write_level"
dc vblwrite $&supply 0 -1m
let write_held = v(xwrite.q)[0] - v(xwrite.qb)[0]
echo "write_held = $&write_held"
meas dc write_margin find v(blwrite) when v(xwrite.q)=v(xwrite.qb)
.endc
"""
CHECK_VALUES = ("read_current", "read_bump", "read_held", "write_level", "write_held", "write_margin")


@dataclass(frozen=True)
class Simulated:
    hold_snm: float  # mV
    read_snm: float  # mV
    write_margin: float  # mV
    read_current: float  # uA
    read_bump: float  # V
    write_level: float  # V
    trip: float  # V, where the hold VTC of the q-driven half crosses qb = q

    def rows(self):
        """(row, figure, limit, guarded limit) of the cell rows that the schematic check covers."""
        return [("hold_snm", self.hold_snm, HOLD_SNM_MV, HOLD_SNM_MV + GUARD_MV),
                ("read_snm", self.read_snm, READ_SNM_MV, READ_SNM_MV + GUARD_MV),
                ("write_margin", self.write_margin, WRITE_MARGIN_MV, WRITE_MARGIN_MV + GUARD_MV),
                ("read_current", self.read_current, READ_CURRENT_UA, GUARD_CURRENT * READ_CURRENT_UA)]

    def passes(self):
        return all(figure >= guarded for _, figure, _, guarded in self.rows())


def check_deck(chosen, corner, seed=None):
    """The butterfly bench with the read, write-level and write-margin cells beside it, at one corner."""
    return "\n".join(["* schematic check for buds.equations", netlist.bitcell(chosen), *ngspice.bench_body(BUTTERFLY), CHECK_CELLS,
                      *corners.model_lines(corner, seed), ".end"])


def simulate(chosen, corner_list, folder=FIT_FOLDER / "check", workers=3, seeds=(None,)):
    """{(corner name, seed): Simulated} of one sizing."""
    decks = {}
    for corner in corner_list:
        for seed in seeds:
            decks[f"{corner.name}_{seed or 'nominal'}"] = (corner, seed, check_deck(chosen, corner, seed))
    results = ngspice.run_many({name: deck for name, (_, _, deck) in decks.items()}, folder, workers, CHECK_VALUES)
    found = {}
    for name, (corner, seed, _) in decks.items():
        values = results[name].values
        for state in ("read_held", "write_held"):
            if values[state] < corner.vdd / 2:
                raise ngspice.NgspiceError(f"{name}: the cell did not take its starting state ({state} = {values[state]:.3f} V)")
        figures = snm.figures(results[name].folder, corner.vdd)
        q, qb = snm.read_curve(results[name].folder / snm.curve_file("hold", "q"), "q", corner.vdd)
        found[(corner.name, seed)] = Simulated(figures["hold_snm"], figures["read_snm"], 1e3 * values["write_margin"],
                                               1e6 * values["read_current"], values["read_bump"], values["write_level"],
                                               float(np.interp(0.0, (qb - q)[::-1], q[::-1])))
    return found


# REPORT

def _fit_table(chosen, fits_by_corner, corner_list):
    lines = ["device parameters (Vt in V, k in uA/V2 per square)",
             f"{'corner':8} {'device':10} {'W/L um':>10} {'vt_lin':>7} {'k_lin':>6} {'vt_sat':>7} {'k_sat':>6} {'vt_trip':>7} {'k_trip':>6}"]
    for corner in corner_list:
        for role, fit in fits_of(chosen, fits_by_corner[corner.name]).items():
            device = chosen.device(role)
            lines.append(f"{corner.name:8} {role:10} {f'{device.w_um:g}/{device.l_um:g}':>10} {fit.vt_lin:7.3f} {1e6 * fit.k_lin:6.1f} "
                         f"{fit.vt_sat:7.3f} {1e6 * fit.k_sat:6.1f} {fit.vt_trip:7.3f} {1e6 * fit.k_trip:6.1f}")
    return lines


def _figure_table(chosen, fits_by_corner, corner_list, simulated):
    lines = [f"CR = {chosen.cell_ratio():.2f}, PR = {chosen.pull_up_ratio():.2f}, gate area {gate_area(chosen):.3f} um2",
             "hand / schematic (V unless marked)",
             f"{'corner':8} {'bump':>11} {'pd vt':>6} {'write lvl':>11} {'trip':>11} {'wm mV':>9} {'iread uA':>11} "
             f"{'hold mV':>7} {'read mV':>7}"]
    for corner in corner_list:
        figures = hand(chosen, fits_by_corner[corner.name], corner.vdd)
        sim = simulated[(corner.name, None)]
        lines.append(f"{corner.name:8} {figures.read_bump:5.3f}/{sim.read_bump:5.3f} {figures.pull_down_vt:6.3f} "
                     f"{figures.write_level:5.3f}/{sim.write_level:5.3f} {figures.trip:5.3f}/{sim.trip:5.3f} "
                     f"{1e3 * figures.write_margin:4.0f}/{sim.write_margin:4.0f} {1e6 * figures.read_current:5.1f}/{sim.read_current:5.1f} "
                     f"{sim.hold_snm:7.1f} {sim.read_snm:7.1f}")
    return lines


def _sample_table(samples, corner_list):
    lines = ["mismatch samples: least, mean and standard deviation (mV, uA)"]
    for corner in corner_list:
        rows = [sim.rows() for (name, _), sim in samples.items() if name == corner.name]
        if not rows:
            continue
        for index, (row, _, limit, _) in enumerate(rows[0]):
            values = np.array([entry[index][1] for entry in rows])
            lines.append(f"{corner.name:8} {row:13} least {values.min():7.1f} mean {values.mean():7.1f} sd {values.std():5.1f} "
                         f"limit {limit:g} over {len(values)} samples")
    return lines


# CHOICE AND MAIN

def choose(corner_list, sample_corners, samples, workers, tries, say=print):
    """Fit, screen with the hand relations, and confirm in schematic simulation. Returns (sizing, fits, nominal, samples)."""
    fits_by_corner = fit_corners(corner_list, workers=workers)
    passing = screened(fits_by_corner, corner_list)
    say(f"{len(passing)} of {len(candidates())} grid sizings pass the hand checks at every corner")
    for number, chosen in enumerate(passing[:tries], 1):
        nominal = simulate(chosen, corner_list, workers=workers)
        failed = [f"{row} {figure:.1f} at {name}" for (name, _), sim in nominal.items()
                  for row, figure, _, guarded in sim.rows() if figure < guarded]
        if not failed:
            seeds = tuple(range(1, samples + 1))
            drawn = simulate(chosen, sample_corners, workers=workers, seeds=seeds) if samples else {}
            failed = [f"{row} {figure:.1f} at {name} sample {seed}" for (name, seed), sim in drawn.items()
                      for row, figure, limit, _ in sim.rows() if figure < limit]
            if not failed:
                return chosen, fits_by_corner, nominal, drawn
        say(f"candidate {number} {_describe(chosen)} fails in simulation: {'; '.join(failed[:3])}")
    raise sizing.SizingError(f"none of the first {tries} hand-screened sizings passed in simulation")


def _describe(chosen):
    return ", ".join(f"{role} {chosen.device(role).w_um:g}/{chosen.device(role).l_um:g}" for role in KIND)


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.equations", description=__doc__)
    parser.add_argument("--write", metavar="SIZING_TOML", help="write the chosen sizing there")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples in the confirmation")
    parser.add_argument("--sample-corners", default="tt", help="corners of the mismatch samples, comma separated")
    parser.add_argument("--tries", type=int, default=10, help="hand-screened sizings simulated at most")
    options = parser.parse_args(argv)

    try:
        corner_list = list(corners.load().values())
        sample_corners = [corners.get(name) for name in options.sample_corners.split(",") if name]
        chosen, fits_by_corner, nominal, drawn = choose(corner_list, sample_corners, options.samples, options.workers, options.tries)
    except (sizing.SizingError, corners.CornerError, ngspice.NgspiceError, FitError, snm.SnmError) as error:
        print(f"buds.equations: {error}", file=sys.stderr)
        return 1

    print(f"chosen: {_describe(chosen)}")
    print("\n".join(_fit_table(chosen, fits_by_corner, corner_list)))
    print("\n".join(_figure_table(chosen, fits_by_corner, corner_list, nominal)))
    if drawn:
        print("\n".join(_sample_table(drawn, sample_corners)))
    if options.write:
        Path(options.write).write_text(chosen.as_toml("Written by buds.equations (first sizing from the hand equations)."))
        print(f"wrote {options.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
