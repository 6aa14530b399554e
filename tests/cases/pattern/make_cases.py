"""Writes the sample files of tests/test_pattern.py in the format of benches/pattern.sp, at a 1.2 V supply."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
HEADER = "pattern row column written read"
READ_V = 0.3  # read differential of an ordinary cell


def bit(pattern, row, column):
    return (0, 1, (row + column) % 2, 1 - (row + column) % 2)[pattern]


def samples(changes=None):
    """{(pattern, row, column): (written, read)} of a run in which every bit reads right.

    The differentials differ a little from cell to cell, so that the least of them is exactly one sample.
    changes maps a sample to the read differential in the sense of its written bit.
    """
    found = {}
    for pattern in range(4):
        for row in range(8):
            for column in range(8):
                sign = 1 if bit(pattern, row, column) else -1
                margin = READ_V + 1e-3 * (pattern * 64 + row * 8 + column)
                margin = (changes or {}).get((pattern, row, column), margin)
                found[(pattern, row, column)] = (sign * (VDD - 1e-3), sign * margin)
    return found


def lines(found):
    return [f"{p} {r} {c} {written:g} {read:g}" for (p, r, c), (written, read) in sorted(found.items())]


def write(name, rows, header=HEADER):
    (HERE / name).write_text("\n".join([header, *rows]) + "\n")


def main():
    write("good.dat", lines(samples()))

    # one wrong bit in each pattern, and all four at once
    wrong = {(0, 0, 0): -0.05, (1, 3, 5): -0.12, (2, 6, 1): -0.02, (3, 7, 7): -0.2}
    for place, margin in wrong.items():
        write(f"wrong_in_pattern{place[0]}.dat", lines(samples({place: margin})))
    write("wrong_in_every_pattern.dat", lines(samples(wrong)))
    write("zero_differential.dat", lines(samples({(2, 4, 4): 0.0})))
    write("least_just_positive.dat", lines(samples({(2, 4, 4): 1e-5})))
    write("sense_just_under.dat", lines(samples({(1, 2, 3): 0.0499})))
    write("sense_just_over.dat", lines(samples({(1, 2, 3): 0.0501})))

    # a cell that never reaches its bitlines, read by the sign of the solver's noise
    dead = {(0, 3, 2): -1.53e-4, (1, 3, 2): 1.15e-4, (2, 3, 2): -3.8e-5, (3, 3, 2): -1e-6}
    write("dead_cell.dat", lines(samples(dead)))

    # the least read as the first sample, a written 0, and as the last, a written 1
    write("least_first.dat", lines(samples({(0, 0, 0): 0.11, (3, 7, 7): 0.12})))
    write("least_last.dat", lines(samples({(0, 0, 0): 0.12, (3, 7, 7): 0.11})))

    # damaged files
    good = lines(samples())
    write("truncated_line.dat", good[:-1] + [good[-1].rsplit(" ", 1)[0]])
    write("truncated_rows.dat", good[:200])
    write("nan.dat", good[:100] + [good[100].rsplit(" ", 1)[0] + " nan"] + good[101:])
    write("garbled.dat", good[:10] + ["0 1 2 -1.199 -0.3x"] + good[11:])
    write("missing_pattern.dat", [line for line in good if not line.startswith("2 ")])
    write("duplicate.dat", good[:-1] + [good[-2]])
    write("extra_read.dat", good + ["3 8 0 1.199 0.3"])
    write("wrong_header.dat", good, "pattern row column read written")
    write("weak_write.dat", good[:70] + [good[70].replace("1.199", "0.41")] + good[71:])
    write("write_just_under.dat", good[:70] + [good[70].replace("1.199", "0.599")] + good[71:])
    write("write_just_over.dat", good[:70] + [good[70].replace("1.199", "0.601")] + good[71:])
    write("empty.dat", [], "")

    # a cell that holds 1 in every pattern
    stuck = samples()
    for pattern in range(4):
        stuck[(pattern, 2, 3)] = (VDD - 1e-3, READ_V)
    write("one_value.dat", lines(stuck))


if __name__ == "__main__":
    main()
