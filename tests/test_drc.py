import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from buds import sizing
from buds.layout import drc
from buds.layout import primitives as prim
from buds.layout import rules

CASES = Path(__file__).parent / "cases" / "drc"
CELLS = ("bitcell", "rwl_driver", "oneshot", "ratio8", "array8x8", "rcrt_column")


def written(tmp_path, shapes, name="case"):
    """A GDS of one cell holding (layer, left, bottom, right, top) boxes in nm."""
    layout = db.Layout()
    layout.dbu = rules.DBU_UM
    cell = layout.create_cell(name)
    for layer_name, *box in shapes:
        prim.rect(cell, layer_name, *box)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def failing(path):
    _, findings = drc.check(path)
    return {finding.rule: len(finding.pairs) for finding in findings if finding.pairs}


def nfet(extension=250, enclosure=125, gate=150):
    """An nMOS with its gate at x = 0, diffusion extension each side and nsdm enclosure all round."""
    left, right = -extension, gate + extension
    return [("diff", left, 0, right, 420), ("poly", 0, -130, gate, 550),
            ("nsdm", left - enclosure, -enclosure, right + enclosure, 420 + enclosure)]


# IMPLANT ENCLOSURE

def test_enclosure_at_the_limit_passes(tmp_path):
    assert failing(written(tmp_path, nfet())) == {}


@pytest.mark.parametrize("side", range(4))
def test_enclosure_just_under_the_limit_fails_on_each_side(tmp_path, side):
    shapes = nfet()
    box = list(shapes[2][1:])
    box[side] += 5 if side < 2 else -5
    shapes[2] = ("nsdm", *box)
    assert failing(written(tmp_path, shapes)) == {"nsd.5a": 1}


def test_implant_flush_with_the_diffusion_fails(tmp_path):
    shapes = nfet()
    shapes[2] = ("nsdm", -375, -125, 400, 545)
    assert failing(written(tmp_path, shapes)) == {"nsd.5a": 1}


def test_tap_enclosure(tmp_path):
    tap = ("tap", 0, 0, 410, 250)
    shapes = [("diff", 1000, 0, 1550, 420), ("nsdm", 875, -125, 1675, 545), tap]
    assert failing(written(tmp_path, shapes + [("psdm", -125, -125, 535, 375)])) == {}
    assert failing(written(tmp_path, shapes + [("psdm", -125, -125, 530, 375)])) == {"psd.5b": 1}
    assert failing(written(tmp_path, shapes + [("psdm", -120, -125, 535, 375)])) == {"psd.5b": 1}


def test_pmos_enclosure(tmp_path):
    shapes = [("diff", 0, 0, 650, 420), ("psdm", -125, -125, 775, 545)]
    assert failing(written(tmp_path, shapes)) == {}
    shapes[1] = ("psdm", -125, -125, 775, 540)
    assert failing(written(tmp_path, shapes)) == {"psd.5a": 1}


def test_butting_edge_is_exempt(tmp_path):
    # An nMOS source butted to a substrate tap, each implant stopping at the junction.
    shapes = [("diff", -250, 0, 400, 420), ("poly", 0, -130, 150, 550), ("nsdm", -375, -125, 400, 545),
              ("tap", 400, 0, 800, 420), ("psdm", 400, -125, 925, 545)]
    assert failing(written(tmp_path, shapes)) == {}


def test_junction_without_the_other_implant_is_not_exempt(tmp_path):
    shapes = [("diff", -250, 0, 400, 420), ("poly", 0, -130, 150, 550), ("nsdm", -375, -125, 400, 545),
              ("tap", 400, 0, 800, 420)]
    assert failing(written(tmp_path, shapes)) == {"nsd.5a": 1}


# GATE EXTENSION

def test_extension_at_the_limit_passes(tmp_path):
    assert failing(written(tmp_path, nfet(extension=250))) == {}


def test_extension_just_under_the_limit_fails(tmp_path):
    assert failing(written(tmp_path, nfet(extension=245))) == {"poly.7": 2}


def test_extension_short_on_one_side_only(tmp_path):
    shapes = nfet()
    shapes[0] = ("diff", -250, 0, 395, 420)
    assert failing(written(tmp_path, shapes)) == {"poly.7": 1}
    shapes[0] = ("diff", -245, 0, 400, 420)
    assert failing(written(tmp_path, shapes)) == {"poly.7": 1}


def test_diffusion_ending_under_the_gate_fails(tmp_path):
    shapes = nfet()
    shapes[0] = ("diff", -250, 0, 150, 420)
    assert failing(written(tmp_path, shapes)) == {"poly.7": 1}


def test_step_beside_a_gate_fails(tmp_path):
    # A 15 nm step in the diffusion 0.15 um left of the gate, as two diffusions of unequal bottoms join.
    def stepped(step):
        return nfet()[1:2] + [("diff", step, 0, 400, 420), ("diff", -600, 15, step + 50, 420),
                               ("nsdm", -725, -125, 525, 545)]

    assert failing(written(tmp_path, stepped(-150))) == {"poly.7": 1}
    assert failing(written(tmp_path, stepped(-250))) == {}


def test_series_gates_share_their_diffusion(tmp_path):
    shapes = nfet() + [("poly", 360, -130, 510, 550)]
    shapes[0] = ("diff", -250, 0, 760, 420)
    shapes[2] = ("nsdm", -375, -125, 885, 545)
    assert failing(written(tmp_path, shapes)) == {}


# REPORT AND INPUT

def test_report_counts_and_places(tmp_path):
    shapes = nfet() + [(layer, left + 2000, bottom, right + 2000, top)
                       for layer, left, bottom, right, top in nfet(extension=240)]
    shapes += [(layer, left + 4000, bottom, right + 4000, top)
               for layer, left, bottom, right, top in nfet(extension=200)]
    name, findings = drc.check(written(tmp_path, shapes))
    lines = drc.report(name, findings)
    assert "PASS  case/nsd.5a" in lines
    assert "FAIL  case/poly.7: 4 at (1.88, 0.21), (2.27, 0.21), (3.9, 0.21) and 1 more" in lines


def test_main_exit_codes(tmp_path, capsys):
    good = written(tmp_path, nfet(), "good")
    bad = written(tmp_path, nfet(extension=245), "bad")
    assert drc.main([str(good)]) == 0
    assert drc.main([str(good), str(bad)]) == 1
    assert drc.main([str(bad), str(good)]) == 1
    assert "FAIL  bad/poly.7: 2" in capsys.readouterr().out
    assert drc.main([str(good), str(tmp_path / "missing.gds")]) == 2
    assert "missing.gds: no such file" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    with pytest.raises(drc.CheckError, match="no such file"):
        drc.check(tmp_path / "missing.gds")


def test_garbled_file_fails():
    with pytest.raises(drc.CheckError, match="not a readable layout"):
        drc.check(CASES / "garbled.txt")


def test_layout_without_diffusion_fails(tmp_path):
    with pytest.raises(drc.CheckError, match="no diffusion"):
        drc.check(written(tmp_path, [("poly", 0, 0, 150, 500)]))


def test_other_database_unit_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.005
    layout.create_cell("coarse").shapes(layout.layer(*rules.layer("diff"))).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "coarse.gds"
    layout.write(str(path))
    with pytest.raises(drc.CheckError, match="database unit 0.005 um"):
        drc.check(path)


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    layout.dbu = rules.DBU_UM
    for name in ("first", "second"):
        prim.rect(layout.create_cell(name), "diff", 0, 0, 500, 500)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(drc.CheckError, match="2 top cells"):
        drc.check(path)


# OUR LAYOUTS

@pytest.mark.parametrize("cell", CELLS)
def test_built_layouts_pass(cell):
    path = sizing.ROOT / "build" / "gds" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"no {path}; run make layout")
    name, findings = drc.check(path)
    assert name == cell
    assert [line for line in drc.report(name, findings) if not line.startswith("PASS")] == []


@pytest.mark.parametrize("patch, cell, rule", [
    ("step_near_gate", "rwl_driver", "poly.7"),
    ("implant_flush", "oneshot", "nsd.5a"),
])
def test_planted_bug_is_found(tmp_path, patch, cell, rule):
    for folder in ("buds", "design"):
        shutil.copytree(sizing.ROOT / folder, tmp_path / folder)
    subprocess.run(["patch", "-p1", "-i", str(CASES / f"{patch}.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    subprocess.run([sys.executable, "-m", f"buds.layout.{cell}", "planted.gds"], cwd=tmp_path, check=True,
                   capture_output=True, env=dict(os.environ, PYTHONPATH=str(tmp_path)))
    assert rule in failing(tmp_path / "planted.gds")
