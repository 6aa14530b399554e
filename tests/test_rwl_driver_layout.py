import dataclasses

import klayout.db as db
import pytest

from buds import blocks, sizing
from buds.layout import bitcell, rowcell, rwl_driver
from buds.layout import primitives as prim
from buds.layout.rules import RuleError, nm
from layout_shapes import changed, labelled_shape, labels, shapes


@pytest.fixture(scope="module")
def cell_plan():
    return bitcell.plan(sizing.load())


@pytest.fixture(scope="module")
def edges():
    return rowcell.frame()


@pytest.fixture(scope="module")
def drawing():
    return rwl_driver.draw()


# The layout owns its cells, so the drawing above stays alive for the module.
@pytest.fixture
def driver(drawing):
    return drawing[1]


def region(cell, layer_name):
    return db.Region(cell.begin_shapes_rec(prim.layer_index(cell.layout(), layer_name))).merged()


def resized(kind, w_um):
    return {name: dataclasses.replace(device, w_um=w_um) if device.model == kind and name[2] != "A" else device
            for name, device in blocks.RWL_DRIVER.items()}


# FRAME

def test_driver_is_one_bitcell_high(driver, cell_plan):
    box = driver.bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, cell_plan.height)


def test_driver_rails_at_bitcell_heights(driver, edges):
    width = driver.bbox().width()
    for name, rail in (("VSS", edges.vss), ("VDD", edges.vdd)):
        box, = labelled_shape(driver, "met1", name)
        assert (box.left, box.bottom, box.right, box.top) == (0, rail.bottom, width, rail.top)


def test_driver_output_meets_the_wordline(driver, edges):
    box, = labelled_shape(driver, "met1", "RWL")
    assert box.left == 0
    assert (box.bottom, box.top) == (edges.wl.bottom, edges.wl.top)


def test_driver_input_reaches_the_right_edge(driver):
    box, = labelled_shape(driver, "met1", "RWLIN")
    assert box.right == driver.bbox().right
    assert box.height() >= rowcell.VIA_LINE


def test_driver_pulse_line_spans_the_cell(driver, edges):
    box = max(labelled_shape(driver, "met2", "PULSEB"), key=lambda shape: shape.height())
    assert (box.bottom, box.top) == (0, edges.height)
    assert box.left + edges.width - edges.bitlines["BLB"].right >= nm("m2.2")


def test_driver_ports_labelled_once(driver):
    names = list(labels(driver, "met1.label")) + list(labels(driver, "met2.label"))
    assert sorted(names) == sorted(blocks.ports("rwl_driver"))


def test_driver_ports_match_drawing(driver):
    for name, (metal, box) in rwl_driver.ports().items():
        assert any(drawn.contains(box.center()) for drawn in labelled_shape(driver, metal, name)), name


def test_driver_well_and_lvtn(driver, cell_plan):
    lvtn, = shapes(driver, "lvtn")
    assert lvtn == driver.bbox()
    well = region(driver, "nwell")
    at_edge = well & db.Region(db.Box(0, 0, 1, cell_plan.height))
    assert at_edge.bbox().bottom == cell_plan.n_top + nm("difftap.9")
    assert well.bbox().top == cell_plan.height


@pytest.mark.parametrize("pull_down_w", [0.85, 1.2])
def test_driver_follows_the_bitcell_sizing(pull_down_w):
    chosen = sizing.load()
    chosen = dataclasses.replace(chosen, pull_down=sizing.Device(pull_down_w, chosen.pull_down.l_um))
    other = bitcell.plan(chosen)
    layout, cell = rwl_driver.draw(chosen=chosen)
    assert cell.bbox().height() == other.height


# FINGERS

def gate_widths(cell, plan):
    """Summed channel width and the lengths of every finger, per device, from the drawn poly over diffusion."""
    channels = region(cell, "poly") & region(cell, "diff")
    well = region(cell, "nwell")
    found = {}
    for channel in channels.each():
        box = channel.bbox()
        pmos = not (db.Region(box) & well).is_empty()
        column = [index for index, (p_left, p_length, n_left, n_length) in enumerate(plan.gates)
                  if (p_left, p_left + p_length) == (box.left, box.right) or
                  (n_left, n_left + n_length) == (box.left, box.right)]
        assert len(column) == 1, box
        name = rwl_driver.COLUMNS[column[0]][0 if pmos else 1]
        width, lengths = found.get(name, (0, set()))
        found[name] = (width + box.height(), lengths | {box.width()})
    return found


def test_driver_fingers_add_up_to_the_devices(driver):
    found = gate_widths(driver, rwl_driver.plan())
    assert set(found) == set(blocks.RWL_DRIVER)
    for name, device in blocks.RWL_DRIVER.items():
        width, lengths = found[name]
        assert width == round(device.w_um * 1000), name
        assert lengths == {round(device.l_um * 1000)}, name


def test_driver_finger_count(driver):
    channels = region(driver, "poly") & region(driver, "diff")
    assert channels.count() == sum(rwl_driver.FINGERS.values())


def test_driver_mid_is_one_net(driver):
    plan = rwl_driver.plan()
    li = region(driver, "li")
    licons = [box for box in shapes(driver, "licon") if box.top <= plan.n_top]
    mid = [box for box in licons if box.left in (plan.n_licons[1], plan.n_licons[3])]
    assert len(mid) == 2
    pieces = [piece for piece in li.each() if any(piece.bbox().contains(box.center()) for box in mid)]
    assert len(pieces) == 1
    others = [box for box in licons if box not in mid and pieces[0].inside(box.center())]
    assert others == []


# DEVICES

def test_driver_rejects_a_device_without_its_model():
    with pytest.raises(RuleError, match=r"MN2: model '' is not sky130_fd_pr__nfet_01v8_lvt"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MN2", model=""))


def test_driver_rejects_a_swapped_model():
    with pytest.raises(RuleError, match="MPA: model"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MPA", model=blocks.NFET))


def test_driver_rejects_other_nets():
    with pytest.raises(RuleError, match="MN1: nets"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MN1", source="mid2"))


def test_driver_rejects_missing_device():
    devices = dict(blocks.RWL_DRIVER)
    del devices["MNA"]
    with pytest.raises(RuleError, match="needs devices"):
        rwl_driver.plan(devices)


def test_driver_rejects_other_objects():
    with pytest.raises(sizing.SizingError, match="Sizing"):
        rwl_driver.draw(chosen={"pull_down": 0.85})


def test_driver_width_that_does_not_split():
    with pytest.raises(RuleError, match="MP2: w = 1.655 um does not split into 2 fingers"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MP2", w_um=1.655))


def test_driver_off_grid_size():
    with pytest.raises(RuleError, match="grid"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MN1", l_um=0.152))


def test_driver_pfet_length_limit():
    with pytest.raises(RuleError, match="MP1: l = 0.345 um is below 0.35"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MP1", l_um=0.345))
    assert rwl_driver.plan().gates[0][1] == 350


def test_driver_inverter_finger_limit():
    with pytest.raises(RuleError, match=r"MNA finger w = 0.415 um is below difftap\.2"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MNA", w_um=0.415))
    assert rwl_driver.plan().wna == 420


def test_driver_step_beside_the_inverter_gate():
    p = rwl_driver.plan()
    assert p.pa_bottom < p.p_bottom
    assert p.gates[4][0] - p.pa_left == nm("poly.7")
    assert p.pa_left - (p.gates[3][0] + p.gates[3][1]) == nm("poly.4") + 15


def test_driver_step_too_near_the_last_nand_gate():
    # An inverter pMOS as wide as a NAND finger leaves its gate unpushed, 0.28 um from the last NAND gate.
    with pytest.raises(RuleError, match="the step under the inverter pMOS comes too near the last NAND gate"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MPA", w_um=0.825))


@pytest.mark.parametrize("first, second", [(1.6, 1.65), (1.65, 1.6)])
def test_driver_unequal_pmos_fingers(first, second):
    devices = changed(changed(blocks.RWL_DRIVER, "MP1", w_um=first), "MP2", w_um=second)
    with pytest.raises(RuleError, match="MP1 and MP2 share one diffusion height"):
        rwl_driver.plan(devices)


@pytest.mark.parametrize("first, second", [(1.2, 1.26), (1.26, 1.2)])
def test_driver_unequal_nmos_fingers(first, second):
    devices = changed(changed(blocks.RWL_DRIVER, "MN1", w_um=first), "MN2", w_um=second)
    with pytest.raises(RuleError, match="MN1 and MN2 share one diffusion height"):
        rwl_driver.plan(devices)


def test_driver_inverter_wider_than_the_row():
    with pytest.raises(RuleError, match="MNA is wider than the MN1 fingers"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MNA", w_um=0.64))


def test_driver_nmos_longer_than_its_pmos():
    with pytest.raises(RuleError, match="MN2 gate is longer"):
        rwl_driver.plan(changed(blocks.RWL_DRIVER, "MN2", l_um=0.4))


@pytest.mark.parametrize("w_um, fits", [(1.26, True), (1.25, False)])
def test_driver_nmos_strap_limit(w_um, fits):
    if fits:
        assert rwl_driver.plan(resized(blocks.NFET, w_um)).wn == 630
    else:
        with pytest.raises(RuleError, match="too narrow for both the mid strap"):
            rwl_driver.plan(resized(blocks.NFET, w_um))


@pytest.mark.parametrize("w_um, fits", [(1.31, True), (1.32, False)])
def test_driver_nmos_height_limit(w_um, fits):
    if fits:
        layout, cell = rwl_driver.draw(devices=resized(blocks.NFET, w_um))
        assert cell.bbox().height() == bitcell.plan(sizing.load()).height
    else:
        with pytest.raises(RuleError, match="the gate contacts need"):
            rwl_driver.plan(resized(blocks.NFET, w_um))


@pytest.mark.parametrize("w_um, fits", [(1.74, True), (1.75, False)])
def test_driver_pmos_height_limit(w_um, fits):
    if fits:
        layout, cell = rwl_driver.draw(devices=resized(blocks.PFET, w_um))
        assert cell.bbox().height() == bitcell.plan(sizing.load()).height
    else:
        with pytest.raises(RuleError, match="pMOS row top"):
            rwl_driver.plan(resized(blocks.PFET, w_um))


# SHARED ROW CELL PARTS

@pytest.mark.parametrize("top, fails", [(1195 + 270, False), (1195 + 265, True)])
def test_edge_band_join(top, fails):
    check = lambda: rowcell.check_edge_band("npc", (700, top), [(1195, 1905)], "npc.1", "npc.2")
    if fails:
        with pytest.raises(RuleError, match=r"npc\.1"):
            check()
    else:
        check()


@pytest.mark.parametrize("top, fails", [(1195 - 270, False), (1195 - 265, True), (1195, False)])
def test_edge_band_space(top, fails):
    check = lambda: rowcell.check_edge_band("npc", (700, top), [(1195, 1905)], "npc.1", "npc.2")
    if fails:
        with pytest.raises(RuleError, match=r"npc\.2"):
            check()
    else:
        check()


def test_edge_piece_widens_a_narrow_join():
    implants = [("nsdm", db.Box(0, 0, 2000, 780))]
    assert rowcell.edge_pieces(implants, {"nsdm": [(780 - 380, 1230)]}, []) == []
    pieces = rowcell.edge_pieces(implants, {"nsdm": [(780 - 375, 1230)]}, [])
    assert pieces == [("nsdm", db.Box(0, 0, nm("n/psd.1"), 1230))]


def test_edge_piece_keeps_off_the_other_type():
    implants = [("nsdm", db.Box(0, 0, 2000, 780))]
    near = [("psdm", db.Box(100, 1230 + 125, 900, 2000))]
    clear = [("psdm", db.Box(100, 1230 + 130, 900, 2000))]
    assert rowcell.edge_pieces(implants, {"nsdm": [(530, 1230)]}, clear)
    with pytest.raises(RuleError, match=r"n/psd\.7"):
        rowcell.edge_pieces(implants, {"nsdm": [(530, 1230)]}, near)


@pytest.mark.parametrize("ntap_bottom, fails", [(2300, False), (1900, True)])
def test_well_tap_under_the_vdd_rail(edges, ntap_bottom, fails):
    layout = db.Layout()
    cell = layout.create_cell("taps")
    place = lambda: rowcell.taps(cell, edges, (3710, 135, 250, 410), (3220, ntap_bottom, 410, 250))
    if fails:
        with pytest.raises(RuleError, match="not under the VDD rail"):
            place()
    else:
        place()


def test_substrate_tap_reaches_the_vss_row(edges):
    layout = db.Layout()
    cell = layout.create_cell("taps")
    with pytest.raises(RuleError, match="does not reach the VSS rail"):
        rowcell.taps(cell, edges, (3710, 600, 250, 410), (3220, 2300, 410, 250))


def test_extent_differs():
    layout = db.Layout()
    cell = layout.create_cell("extent")
    prim.rect(cell, "met1", 0, 0, 100, 200)
    rowcell.check_extent(cell, 100, 200)
    with pytest.raises(RuleError, match="differs"):
        rowcell.check_extent(cell, 100, 210)
