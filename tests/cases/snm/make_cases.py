"""Writes the butterfly curve cases of tests/test_snm.py: steep piecewise-linear VTCs with known lobes."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
STEP = 0.01
EDGE = 0.04  # width of the falling part of every VTC
HEADER = "v-sweep v(xdut.q) v(xdut.qb)"


def inverter(trip, high=VDD, low=0.0):
    return lambda level: np.interp(level, [0, trip - EDGE / 2, trip + EDGE / 2, VDD], [high, high, low, low])


def shallow_middle(level):
    """A VTC whose gain is below one where it crosses the diagonal, so the cell has a third stable point there."""
    return np.interp(level, [0, 0.40, 0.44, 0.76, 0.80, VDD], [VDD, VDD, 0.66, 0.54, 0, 0])


def curve(forced, driven):
    """Rows of one sweep: `driven` maps the forced node's level to the other node's."""
    sweep = np.round(np.arange(0, VDD + STEP / 2, STEP), 6)
    other = driven(sweep)
    q, qb = (sweep, other) if forced == "q" else (other, sweep)
    return [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(sweep, q, qb)]


def write(folder, name, rows):
    path = HERE / folder / name
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([f"# Written by tests/cases/snm/make_cases.py", HEADER, *rows]) + "\n")


def butterfly(folder, hold, read):
    """hold and read are (inverter from qb to q, inverter from q to qb)."""
    for mode, (first, second) in (("hold", hold), ("read", read)):
        write(folder, f"{mode}_force_q.dat", curve("q", second))
        write(folder, f"{mode}_force_qb.dat", curve("qb", first))


def main():
    bump = 0.15
    butterfly("equal", (inverter(0.6), inverter(0.6)), (inverter(0.6, low=bump), inverter(0.6, low=bump)))
    butterfly("smaller_q", (inverter(0.5), inverter(0.6)), (inverter(0.5, low=bump), inverter(0.6, low=bump)))
    butterfly("smaller_qb", (inverter(0.6), inverter(0.5)), (inverter(0.6, low=bump), inverter(0.5, low=bump)))
    butterfly("middle_stable", (inverter(0.6), inverter(0.6)), (shallow_middle, shallow_middle))
    butterfly("monostable", (inverter(0.6), inverter(0.6)), (inverter(0.6, high=0.4), inverter(0.6)))
    butterfly("never_cross", (inverter(0.6), inverter(0.6)), (lambda level: np.full_like(level, VDD), inverter(0.6)))

    # damaged copies of the equal case
    for folder in ("truncated_line", "truncated_rows", "nan", "missing"):
        butterfly(folder, (inverter(0.6), inverter(0.6)), (inverter(0.6, low=bump), inverter(0.6, low=bump)))
    rows = curve("qb", inverter(0.6, low=bump))
    write("truncated_line", "read_force_qb.dat", rows[:90] + [rows[90][:20]])
    write("truncated_rows", "read_force_qb.dat", rows[:90])
    rows[45] = rows[45].rsplit(" ", 1)[0] + " nan"
    write("nan", "read_force_qb.dat", rows)
    (HERE / "missing" / "read_force_qb.dat").unlink()


if __name__ == "__main__":
    main()
