import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from buds.layout import rules
from buds.layout.rules import nm

# Kit rules that the sign-off decks do not hold our cells to. The kit's sky130A_mr.drc codes none of them, Magic
# reads the implants only as device types, and its poly.7 overhang rule passes a diffusion step 15 nm high that
# stands 0.15 um from a gate.
RULES = ("nsd.5a", "nsd.5b", "psd.5a", "psd.5b", "poly.7")
IMPLANTS = {"nsd": ("nsdm", "psdm"), "psd": ("psdm", "nsdm")}
ENCLOSED = {"5a": "diff", "5b": "tap"}
LAYERS = ("diff", "tap", "poly", "nsdm", "psdm")
SHOWN = 3       # places printed for each rule


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finding:
    rule: str
    pairs: list     # db.EdgePair, in database units

    def places(self):
        """Centres of the failing edge pairs in um, sorted by x, then y."""
        centres = [pair.bbox().center() for pair in self.pairs]
        return sorted((round(point.x * rules.DBU_UM, 3), round(point.y * rules.DBU_UM, 3)) for point in centres)


def read(path):
    """The one top cell of a GDS file, with its layout."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({error})") from None
    if abs(layout.dbu - rules.DBU_UM) > 1e-12:
        raise CheckError(f"{path}: database unit {layout.dbu} um, not {rules.DBU_UM} um")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def regions(layout, cell):
    found = {}
    for name in LAYERS:
        number, datatype = rules.layer(name)
        index = layout.find_layer(number, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    if found["diff"].is_empty():
        raise CheckError(f"{cell.name}: no diffusion on {rules.layer('diff')}, so nothing can be judged")
    return found


def implant_enclosure(found, prefix, suffix):
    """Edge pairs where the implant of prefix encloses its diffusion (5a) or tap (5b) by less than the rule.

    A butting edge, where the other implant's diffusion or tap goes on across the implant edge, is exempt.
    """
    implant, other = IMPLANTS[prefix]
    active = (found["diff"] + found["tap"]).merged()
    covered = found[ENCLOSED[suffix]] & found[implant]
    butting = (active & found[other]).edges()
    checked = covered.edges() - butting
    distance = nm(f"n/psd.{suffix}")
    return list(found[implant].edges().enclosing_check(checked, distance, False, db.Metrics.Projection).each())


def gate_extension(found):
    """Edge pairs where diffusion extends beyond a gate's source or drain side by less than poly.7."""
    gates = found["diff"] & found["poly"]
    sides = gates.edges() & found["poly"].edges()
    pairs = found["diff"].edges().enclosing_check(sides, nm("poly.7"), False, db.Metrics.Projection)
    return list(pairs.each())


def check(path):
    """Findings of every rule on the GDS at path, failing ones and passing ones, in RULES order."""
    layout, cell = read(path)
    found = regions(layout, cell)
    findings = []
    for rule in RULES:
        prefix, suffix = rule.split(".")
        pairs = gate_extension(found) if prefix == "poly" else implant_enclosure(found, prefix, suffix)
        findings.append(Finding(rule, pairs))
    return cell.name, findings


def report(name, findings):
    lines = []
    for finding in findings:
        places = finding.places()
        if not places:
            lines.append(f"PASS  {name}/{finding.rule}")
            continue
        shown = ", ".join(f"({x:g}, {y:g})" for x, y in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        lines.append(f"FAIL  {name}/{finding.rule}: {len(places)} at {shown}{more}")
    return lines


def main(argv=sys.argv[1:]):
    parser = argparse.ArgumentParser(prog="python3 -m buds.layout.drc")
    parser.add_argument("gds", type=Path, nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, findings = check(path)
        except CheckError as error:
            print(f"ERROR {error}", file=sys.stderr)
            return 2
        for line in report(name, findings):
            print(line)
        failed = failed or any(finding.pairs for finding in findings)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
