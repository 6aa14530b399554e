"""Bits read wrong and the least read differential of the array pattern bench, from the samples that it writes.

Run as the bench's post script: it reads pattern.dat from $SIGNOFF_DIR, takes VDD from $SIGNOFF_VDD, and prints
failures (bits) and smallest_differential (mV).
"""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

from buds import post
from buds.blocks import COLUMNS, ROWS

SAMPLES = "pattern.dat"
HEADER = ("pattern", "row", "column", "written", "read")
PATTERNS = ("all 0", "all 1", "checkerboard", "inverse checkerboard")

# A written differential under half the supply means the drivers did not reach the bitline, so the bit is unknown.
WRITE_SHARE = 0.5

# A read counts only at this differential in the written sense, as a sense amplifier with an offset would need. With
# no threshold a cell that never reaches its bitlines reads by the sign of a few microvolts of solver noise.
SENSE_V = 0.05


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    pattern: int
    row: int
    column: int
    written: float  # V(BL) - V(BLB) at the end of the write, V
    read: float  # V(BL) - V(BLB) at the end of the read pulse, V

    @property
    def bit(self):
        return 1 if self.written > 0 else 0

    @property
    def differential(self):
        """The read differential in the sense of the written bit, V. A wrong read is negative."""
        return self.read if self.bit else -self.read

    @property
    def wrong(self):
        return self.differential < SENSE_V


def _index(word, name, count, where):
    try:
        value = float(word)
    except ValueError:
        raise PatternError(f"{where}: {name} '{word}' is not a number") from None
    if not value.is_integer() or not 0 <= value < count:
        raise PatternError(f"{where}: {name} {word} is not one of 0 to {count - 1}")
    return int(value)


def _level(word, name, where):
    try:
        value = float(word)
    except ValueError:
        raise PatternError(f"{where}: {name} '{word}' is not a number") from None
    if not math.isfinite(value):
        raise PatternError(f"{where}: {name} is {word}")
    return value


def read_samples(path, vdd):
    """Every sample of the file, checked for a full set of patterns, rows and columns."""
    path = Path(path)
    if not path.is_file():
        raise PatternError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PatternError(f"{path}: empty")
    if tuple(word.lower() for word in lines[0]) != HEADER:
        raise PatternError(f"{path}: header '{' '.join(lines[0])}' is not '{' '.join(HEADER)}'")

    samples = {}
    for number, words in enumerate(lines[1:], 2):
        where = f"{path}: line {number}"
        if len(words) != len(HEADER):
            raise PatternError(f"{where} has {len(words)} fields, not {len(HEADER)}")
        sample = Sample(_index(words[0], "pattern", len(PATTERNS), where), _index(words[1], "row", ROWS, where),
                        _index(words[2], "column", COLUMNS, where), _level(words[3], "written", where),
                        _level(words[4], "read", where))
        key = (sample.pattern, sample.row, sample.column)
        if key in samples:
            raise PatternError(f"{where}: pattern {key[0]} row {key[1]} column {key[2]} is given twice")
        if abs(sample.written) < WRITE_SHARE * vdd:
            raise PatternError(f"{where}: the write of pattern {key[0]} row {key[1]} column {key[2]} left only "
                               f"{abs(sample.written):.3f} V across the bitlines, under {WRITE_SHARE * vdd:.3f} V")
        samples[key] = sample

    expected = len(PATTERNS) * ROWS * COLUMNS
    if len(samples) != expected:
        missing = [f"{name} ({pattern})" for pattern, name in enumerate(PATTERNS)
                   if not any(key[0] == pattern for key in samples)]
        found = f"; no sample of {', '.join(missing)}" if missing else ""
        raise PatternError(f"{path}: {len(samples)} reads, not {expected}{found}")

    # Every pattern set worth running stores both values in every cell at some point.
    for row in range(ROWS):
        for column in range(COLUMNS):
            bits = {samples[(pattern, row, column)].bit for pattern in range(len(PATTERNS))}
            if len(bits) != 2:
                raise PatternError(f"{path}: the cell at row {row} column {column} was written {bits.pop()} in "
                                   f"every pattern")
    return [samples[key] for key in sorted(samples)]


def figures(folder, vdd):
    """{failures: bits read wrong, smallest_differential: mV} over all samples."""
    samples = read_samples(Path(folder) / SAMPLES, vdd)
    return {"failures": sum(sample.wrong for sample in samples),
            "smallest_differential": 1e3 * min(sample.differential for sample in samples)}


def main():
    given = post.run_folder("buds.pattern")
    if given is None:
        return 2
    folder, vdd = given
    try:
        found = figures(folder, vdd)
    except (PatternError, ValueError) as error:
        print(f"buds.pattern: {error}", file=sys.stderr)
        return 1
    print(f"failures = {found['failures']}")
    print(f"smallest_differential = {found['smallest_differential']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
