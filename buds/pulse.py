"""Pulse count and tap widths of the one-shot bench, from the PULSEB waveform that it writes.

Run as the bench's post script: it reads pulse.dat from $SIGNOFF_DIR, takes VDD from $SIGNOFF_VDD, and prints pulses,
width_tap0 to width_tap3 (ps), tap_step_min (ps) and tap_ratio_max.
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from buds import post

WAVEFORM = "pulse.dat"
HEADER = ("time", "v(pulseb)", "v(vdd)")
TAPS = 4

# The supply counts as up once it is this close to the corner's supply.
SUPPLY_UP = 0.99


class PulseError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    fall: float  # s, PULSEB falling through half supply
    rise: float  # s, and rising back; nan for a pulse still open at the end of the run

    @property
    def width_ps(self):
        return 1e12 * (self.rise - self.fall)


def read_waveform(path):
    """(times, PULSEB, VDD) of the file, checked for a header, numbers and rising times."""
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PulseError(f"{path}: empty")
    if tuple(word.lower() for word in lines[0]) != HEADER:
        raise PulseError(f"{path}: header '{' '.join(lines[0])}' is not '{' '.join(HEADER)}'")

    columns = ([], [], [])
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(HEADER):
            raise PulseError(f"{path}: line {number} has {len(words)} fields, not {len(HEADER)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PulseError(f"{path}: line {number} '{' '.join(words)}' is not three numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise PulseError(f"{path}: line {number} holds {' '.join(words)}")
        if columns[0] and values[0] <= columns[0][-1]:
            raise PulseError(f"{path}: line {number} goes back in time, to {words[0]} s")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise PulseError(f"{path}: {len(columns[0])} samples, too few for a waveform")
    return columns


def crossings(times, values, level):
    """(time, +1 rising or -1 falling) of every crossing of the level, interpolated between samples.

    A sample that sits exactly on the level belongs to the side that it came from.
    """
    found, side, last = [], None, None
    for index, (time, value) in enumerate(zip(times, values)):
        if value == level:
            continue
        new = 1 if value > level else -1
        if side is not None and new != side:
            share = (level - values[last]) / (value - values[last])
            found.append((times[last] + share * (time - times[last]), new))
        side, last = new, index
    return found


def pulses(times, pulseb, supply, vdd):
    """Every low pulse of PULSEB through half the corner's supply, in order.

    PULSEB starts at 0 with the supply, so its first rise is the output coming up, not the end of a pulse. If that rise
    comes only after the supply is up, PULSEB sat low at a working supply, and the power-up counts as a pulse.
    """
    level = vdd / 2
    if pulseb[0] > level:
        raise PulseError(f"PULSEB starts at {pulseb[0]:.3f} V, above half supply; the run must ramp the supply from 0")
    edges = crossings(times, pulseb, level)
    if not edges:
        raise PulseError("PULSEB never rises through half supply")

    found = []
    supply_up = next((time for time, value in zip(times, supply) if value >= SUPPLY_UP * vdd), None)
    if supply_up is None:
        raise PulseError(f"the supply never reaches {SUPPLY_UP * vdd:.3f} V")
    powered = edges[0][0]
    if powered > supply_up:
        found.append(Pulse(supply_up, powered))

    rest = edges[1:]
    for index in range(0, len(rest), 2):
        fall = rest[index][0]
        rise = rest[index + 1][0] if index + 1 < len(rest) else math.nan
        found.append(Pulse(fall, rise))
    return found


def figures(folder, vdd):
    """{pulses, width_tap0..3, tap_step_min, tap_ratio_max}; the widths only with exactly four closed pulses."""
    times, pulseb, supply = read_waveform(Path(folder) / WAVEFORM)
    found = pulses(times, pulseb, supply, vdd)
    result = {"pulses": len(found)}
    if len(found) != TAPS or any(math.isnan(pulse.rise) for pulse in found):
        return result
    widths = [pulse.width_ps for pulse in found]
    result.update({f"width_tap{tap}": width for tap, width in enumerate(widths)})
    result["tap_step_min"] = min(later - earlier for earlier, later in zip(widths, widths[1:]))
    result["tap_ratio_max"] = max(later / earlier for earlier, later in zip(widths, widths[1:]))
    return result


def main():
    given = post.run_folder("buds.pulse")
    if given is None:
        return 2
    folder, vdd = given
    try:
        found = figures(folder, vdd)
    except (PulseError, ValueError) as error:
        print(f"buds.pulse: {error}", file=sys.stderr)
        return 1
    print(f"pulses = {found['pulses']}")
    if "tap_step_min" not in found:
        print(f"buds.pulse: {found['pulses']} pulses, so the widths cannot be given to taps 0 to {TAPS - 1}",
              file=sys.stderr)
        return 1
    for tap in range(TAPS):
        print(f"width_tap{tap} = {found[f'width_tap{tap}']:.1f}")
    print(f"tap_step_min = {found['tap_step_min']:.1f}")
    print(f"tap_ratio_max = {found['tap_ratio_max']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
