import dataclasses

import klayout.db as db
import pytest

from buds import blocks, sizing
from buds.layout import bitcell, precharge, rowcell
from buds.layout.rules import RuleError, nm
from layout_shapes import changed, labelled_shape, shapes


@pytest.fixture(scope="module")
def cell_plan():
    return bitcell.plan(sizing.load())


@pytest.fixture(scope="module")
def pair_drawing():
    return precharge.draw()


# The layout owns its cells, so the drawing above stays alive for the module.
@pytest.fixture
def pair(pair_drawing):
    return pair_drawing[1]


# PRECHARGE

def test_precharge_bitlines_under_the_bitcell(pair, cell_plan):
    edges = rowcell.frame()
    top = pair.bbox().top
    for name in ("BL", "BLB"):
        box = max(labelled_shape(pair, "met2", name), key=lambda shape: shape.top)
        assert (box.left, box.right) == (edges.bitlines[name].left, edges.bitlines[name].right)
        assert box.top == top
    assert pair.bbox().width() == cell_plan.width


def test_precharge_ports(pair):
    for name, (metal, box) in precharge.ports().items():
        drawn = labelled_shape(pair, metal, name)
        assert any(shape.contains(box.center()) for shape in drawn), name
    for name in ("PREB", "VDD"):
        metal, box = precharge.ports()[name]
        assert (metal, box.left, box.right) == ("met1", 0, pair.bbox().width())


def test_precharge_well_keeps_off_the_bitcell_nmos(pair, cell_plan):
    well, = shapes(pair, "nwell")
    lowest = cell_plan.n_top - max(cell_plan.wax, cell_plan.wpd)
    assert pair.bbox().top - well.top + lowest >= nm("difftap.9")
    assert shapes(pair, "tap")


def test_precharge_metal1_keeps_off_the_vss_rail(pair):
    top = pair.bbox().top
    assert max(box.top for box in shapes(pair, "met1")) <= top - nm("m1.2")


def test_precharge_rejects_a_device_without_its_model():
    with pytest.raises(RuleError, match="MPRE2: model ''"):
        precharge.plan(changed(blocks.PRECHARGE, "MPRE2", model=""))


@pytest.mark.parametrize("first, second", [(1.0, 1.2), (1.2, 1.0)])
def test_precharge_unequal_devices(first, second):
    devices = changed(changed(blocks.PRECHARGE, "MPRE1", w_um=first), "MPRE2", w_um=second)
    with pytest.raises(RuleError, match="alike"):
        precharge.plan(devices)


def test_precharge_length_limit():
    devices = {name: dataclasses.replace(device, l_um=0.345) for name, device in blocks.PRECHARGE.items()}
    with pytest.raises(RuleError, match=r"poly\.1b"):
        precharge.plan(devices)


@pytest.mark.parametrize("l_um, fits", [(0.41, True), (0.415, False)])
def test_precharge_tap_between_the_devices(l_um, fits):
    devices = {name: dataclasses.replace(device, l_um=l_um) for name, device in blocks.PRECHARGE.items()}
    if fits:
        layout, cell = precharge.draw(devices=devices)
        assert cell.bbox().width() == bitcell.plan(sizing.load()).width
    else:
        with pytest.raises(RuleError, match="tap does not fit"):
            precharge.plan(devices)


@pytest.mark.parametrize("box, fails", [(db.Box(0, 0, 380, 10), False), (db.Box(0, 0, 375, 10), True),
                                        (db.Box(670 + 380, 0, 1500, 10), False),
                                        (db.Box(670 + 375, 0, 1500, 10), True)])
def test_precharge_top_edge_implant(box, fails):
    spans = {"psdm": [(0, 670)]}
    if fails:
        with pytest.raises(RuleError, match="psdm"):
            precharge.check_top_edge("psdm", box, spans)
    else:
        precharge.check_top_edge("psdm", box, spans)
