import math
from dataclasses import dataclass

from buds import corners, netlist

# DESIGN VALUES
T_START_NS = 1.0
T_STRESS_NS = 10.0  # wordline high with the bitline held
T_READ_NS = 5.0  # from the wordline falling to the read-out
EDGE_NS = 0.05
STEP_V = 0.01
# Without a maximum step ngspice holds its internal step to the 20 ps print step. Only the last point is read, and at
# ss_cold with a 200 ps cap every copy's V(QB) - V(Q) stays within 1 mV of a 1 ps cap (doc/steps.md).
MAX_STEP_PS = 200
TOP_OF_SUPPLY = 0.8  # the grid runs from 0 V to this share of VDD
BAR_V = 0.5  # a flip or a hold counts only past the rows' 500 mV bar


class ContrastError(ValueError):
    pass


@dataclass(frozen=True)
class Level:
    flip_v: float  # highest grid level at which the cell flipped
    undecided: tuple  # grid levels at which it ended between the bars
    beyond: bool = False  # the top of the grid flipped, so flip_v is a lower bound


def levels(vdd):
    """Grid of bitline levels, in V, from 0 to TOP_OF_SUPPLY of the supply."""
    count = int(math.floor(TOP_OF_SUPPLY * vdd / STEP_V + 1e-9)) + 1
    return [round(index * STEP_V, 6) for index in range(count)]


def value_name(index):
    return f"split_{index:03d}"


def deck(chosen, corner, weak, seed=None, grid=None):
    """One transient of a row of cells under test, all holding Q = 1, each with its BL held at one level.

    The levels are the corner's grid unless given. A weak cell carries the corner's r_open in the drain of its
    Q-side pull-up. Each copy prints V(QB) - V(Q) after the stress.
    """
    if weak and "r_open" not in corner.params:
        raise ContrastError(f"corner {corner.name} has no r_open parameter")
    cell = "bitcell_weak" if weak else "bitcell"
    grid = levels(corner.vdd) if grid is None else grid
    end_ns = T_START_NS + 2 * EDGE_NS + T_STRESS_NS + T_READ_NS
    lines = [f"* detection contrast: {'weak' if weak else 'sound'} cell under test with BL held at {len(grid)} levels",
             netlist.bitcell(chosen, cell, corner.params["r_open"] if weak else None),
             ".param vdd=1.2",
             f".param t_start={T_START_NS:g}n t_stress={T_STRESS_NS:g}n t_read={T_READ_NS:g}n edge={EDGE_NS:g}n",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             "vblb blb 0 {vdd}",
             "vwl wl 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd} {t_start+edge+t_stress} {vdd} {t_start+2*edge+t_stress} 0)"]
    for index, level in enumerate(grid):
        lines += [f"vbl{index:03d} bl{index:03d} 0 {level:g}",
                  f"xcut{index:03d} bl{index:03d} blb wl vdd vss {cell}",
                  f".ic v(xcut{index:03d}.q)={{vdd}} v(xcut{index:03d}.qb)=0"]
    lines += [".control", f"tran 20p {end_ns:g}n 0 {MAX_STEP_PS}p", "let last = length(time) - 1"]
    for index in range(len(grid)):
        lines += [f"let split = v(xcut{index:03d}.qb)[last] - v(xcut{index:03d}.q)[last]",
                  f'echo "{value_name(index)} = $&split"']
    lines += [".endc", *corners.model_lines(corner, seed), ".end"]
    return "\n".join(lines)


def splits(values, count):
    """V(QB) - V(Q) of each copy, in grid order."""
    try:
        found = [values[value_name(index)] for index in range(count)]
    except KeyError as error:
        raise ContrastError(f"no value {error.args[0]} in the contrast run") from None
    if not all(isinstance(split, (int, float)) and math.isfinite(split) for split in found):
        raise ContrastError("a contrast value is not a number")
    return found


def flip_level(values, vdd, weak=False):
    """Level of one run from its {name: V(QB) - V(Q)} values. A run where no copy flips fails.

    Where the top copy flips, the level lies beyond the grid. For a weak cell the top is then taken, which can only
    understate the contrast, and for a sound cell the run fails.
    """
    grid = levels(vdd)
    measured = splits(values, len(grid))
    flipped = [level for level, split in zip(grid, measured) if split >= BAR_V]
    if not flipped:
        raise ContrastError(f"no copy flipped down to a bitline at {grid[0]:g} V")
    beyond = flipped[-1] == grid[-1]
    if beyond and not weak:
        raise ContrastError(f"the sound copy at the top of the grid ({grid[-1]:g} V) flipped, so its level lies beyond it")
    undecided = tuple(level for level, split in zip(grid, measured) if -BAR_V < split < BAR_V)
    return Level(flipped[-1], undecided, beyond)
