"""Hold and read SNM from the butterfly bench's VTCs, by the largest square of each lobe in rotated coordinates.

Run as the bench's post script: it reads the curves from $SIGNOFF_DIR, takes VDD from $SIGNOFF_VDD and prints
every figure in mV.
"""

import math
import sys
from pathlib import Path

import numpy as np

from buds import post

MODES = ("hold", "read")
COLUMNS = ("v(xdut.q)", "v(xdut.qb)")
MIN_POINTS = 20
END_TOLERANCE_V = 1e-3
LOBE_TOLERANCE_V = 1e-3
GRID_POINTS = 4001


class SnmError(ValueError):
    pass


def curve_file(mode, forced):
    return f"{mode}_force_{forced}.dat"


def read_curve(path, forced, vdd):
    """(q, qb) of one sweep, with the forced node running from 0 to vdd in rising steps."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise SnmError(f"{path}: empty")

    header = [word.lower() for word in lines[0]]
    try:
        columns = [header.index(name) for name in COLUMNS]
    except ValueError:
        raise SnmError(f"{path}: header {' '.join(lines[0])} lacks {' and '.join(COLUMNS)}") from None
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(header):
            raise SnmError(f"{path}: line {number} has {len(words)} columns, not {len(header)}")
        try:
            row = [float(words[column]) for column in columns]
        except ValueError:
            raise SnmError(f"{path}: line {number} is not numeric: {' '.join(words)}") from None
        if not all(map(math.isfinite, row)):
            raise SnmError(f"{path}: line {number} holds {' '.join(words)}")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise SnmError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")

    q, qb = np.array(rows).T
    swept = q if forced == "q" else qb
    if np.any(np.diff(swept) <= 0):
        raise SnmError(f"{path}: the forced node {forced} does not rise at every step")
    if abs(swept[0]) > END_TOLERANCE_V or abs(swept[-1] - vdd) > END_TOLERANCE_V:
        raise SnmError(f"{path}: {forced} runs from {swept[0]:.4f} to {swept[-1]:.4f} V, not 0 to {vdd:g} V")
    return q, qb


def _runs(sign, gap):
    """[(sign, largest |gap|)] of the stretches where the gap keeps one sign, gaps within the tolerance left out."""
    runs = []
    for value, size in zip(sign, gap):
        if value == 0:
            continue
        if runs and runs[-1][0] == value:
            runs[-1][1] = max(runs[-1][1], size)
        else:
            runs.append([value, size])
    return [tuple(run) for run in runs]


def lobes(forced_q, forced_qb, notes=None):
    """Largest-square sides (V) of the two lobes as (state q high, state qb high).

    forced_q is (q, qb) with q forced, forced_qb is (q, qb) with qb forced. In coordinates turned by 45 degrees
    (u along the diagonal, v across it) the diagonal of a square between the curves is the gap u_a(v) - u_b(v),
    and the side is that gap over sqrt(2).
    """
    root2 = math.sqrt(2)
    u_a, v_a = (forced_q[0] + forced_q[1]) / root2, (forced_q[1] - forced_q[0]) / root2
    u_b, v_b = (forced_qb[0] + forced_qb[1]) / root2, (forced_qb[1] - forced_qb[0]) / root2
    if np.any(np.diff(v_a) >= 0) or np.any(np.diff(v_b) <= 0):
        raise SnmError("a VTC does not fall monotonically, so the lobes are not defined")

    low, high = max(v_a.min(), v_b.min()), min(v_a.max(), v_b.max())
    if high <= low:
        raise SnmError("the two VTCs do not overlap")
    v = np.linspace(low, high, GRID_POINTS)
    gap = np.interp(v, v_a[::-1], u_a[::-1]) - np.interp(v, v_b, u_b)
    sign = np.where(np.abs(gap) <= LOBE_TOLERANCE_V, 0, np.sign(gap)).astype(int)
    runs = _runs(sign, np.abs(gap))

    # Along rising v the gap turns from - to + at a metastable point and from + to - at a stable one. A leading
    # + run and a trailing - run lie beyond the outer stable points, and what is left must alternate from - to +.
    # Runs between the first and the last surround extra stable points near the middle (a read VTC with little
    # gain there), so they hold neither stored state and are left out.
    pattern = "".join("+" if value > 0 else "-" for value, _ in runs)
    first = 1 if pattern.startswith("+") else 0
    last = len(pattern) - 2 if pattern.endswith("-") else len(pattern) - 1
    inner = pattern[first:last + 1]
    if len(inner) < 2 or inner != "-+" * (len(inner) // 2):
        raise SnmError(f"the VTCs do not form two lobes (gap signs {pattern or 'none'} along the diagonal)")
    if len(inner) > 2 and notes is not None:
        notes.append(f"the VTCs cross {len(inner) + 1} times, so the cell has {len(inner) // 2 - 1} more stable "
                     f"point(s) between the stored states; the lobes next to the stored states are measured")
    return runs[first][1] / root2, runs[last][1] / root2


def figures(folder, vdd, notes=None):
    """{name: mV} for both modes: the SNM (smaller lobe) and each lobe under its own name."""
    found = {}
    for mode in MODES:
        forced_q = read_curve(Path(folder) / curve_file(mode, "q"), "q", vdd)
        forced_qb = read_curve(Path(folder) / curve_file(mode, "qb"), "qb", vdd)
        found_notes = []
        try:
            lobe_q, lobe_qb = lobes(forced_q, forced_qb, found_notes)
        except (SnmError, ValueError) as error:
            raise SnmError(f"{mode}: {error}") from None
        if notes is not None:
            notes += [f"{mode}: {note}" for note in found_notes]
        found[f"{mode}_snm"] = 1e3 * min(lobe_q, lobe_qb)
        found[f"{mode}_snm_lobe_q"] = 1e3 * lobe_q  # state with q high
        found[f"{mode}_snm_lobe_qb"] = 1e3 * lobe_qb  # state with qb high
    return found


def main():
    given = post.run_folder("buds.snm")
    if given is None:
        return 2
    folder, vdd = given
    notes = []
    try:
        found = figures(folder, vdd, notes)
    except (SnmError, ValueError) as error:
        print(f"buds.snm: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"buds.snm: note: {note}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
