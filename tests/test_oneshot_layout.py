import subprocess
import sys

import klayout.db as db
import pytest

from buds import blocks, sizing
from buds.layout import oneshot, rcrt_column, rowcell, rwl_driver, tiling
from buds.layout import primitives as prim
from buds.layout.rules import RuleError, nm
from layout_shapes import changed, labelled_shape, labels, shapes

CASES = sizing.ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def edges():
    return rowcell.frame()


@pytest.fixture(scope="module")
def drawing():
    return oneshot.draw()


# The layout owns its cells, so the drawing above stays alive for the module.
@pytest.fixture
def shot(drawing):
    return drawing[1]


@pytest.fixture(scope="module")
def column():
    return rcrt_column.draw(sizing.load())


def region(cell, layer_name):
    return db.Region(cell.begin_shapes_rec(prim.layer_index(cell.layout(), layer_name))).merged()


# PORTS AND EXTENT

def test_ports_labelled_once_on_met2(shot):
    assert sorted(labels(shot, "met2.label")) == sorted(blocks.ports("oneshot"))
    for name in blocks.ports("oneshot"):
        assert labelled_shape(shot, "met2", name), name


def test_ports_match_drawing(shot):
    for name, (metal, box) in oneshot.ports().items():
        assert any(drawn.contains(box.center()) for drawn in labelled_shape(shot, metal, name)), name


# A listed miss: the cell was planned at most 8 um wide, and the tap capacitors set on extraction widened it.
@pytest.mark.xfail(reason="the capacitors of 5.4 and 7.7 um widen the cell to 10.73 um", strict=True)
def test_extent_is_eight_rows_and_under_eight_um(shot, edges):
    box = shot.bbox()
    assert (box.left, box.bottom, box.top) == (0, 0, oneshot.ROWS * edges.height)
    assert oneshot.ROWS <= blocks.ROWS
    assert nm("difftap.2") * 12 <= box.width() <= 8000


def test_supply_straps_reach_every_rail(shot, edges):
    for name, rail in (("VSS", edges.vss), ("VDD", edges.vdd)):
        strap = max(labelled_shape(shot, "met2", name), key=lambda box: box.height())
        vias = [box for box in shapes(shot, "via") if strap.contains(box.center())]
        assert len(vias) == (5 if name == "VSS" else 4), name


# ABUTMENT

@pytest.mark.parametrize("row", range(oneshot.ROWS))
def test_rows_meet_the_bitcell_rails(shot, edges, row):
    met1 = region(shot, "met1")
    for rail in (edges.vss, edges.vdd):
        box = oneshot.to_top(row, edges.height, db.Box(0, rail.bottom, 1, rail.top))
        assert (db.Region(box) - met1).is_empty(), (row, rail)


@pytest.mark.parametrize("row", range(oneshot.ROWS))
def test_edge_keeps_clear_of_the_bitcell(shot, edges, row):
    """Within m1.2 of the shared edge only the rails are met1, and the n-well keeps difftap.9 from the bitcell's nMOS."""
    frame = oneshot.to_top(row, edges.height, db.Box(0, 0, nm("m1.2"), edges.height))
    rails = db.Region([oneshot.to_top(row, edges.height, box) for box in (edges.vss, edges.vdd)])
    assert ((region(shot, "met1") & db.Region(frame)) - rails).is_empty()
    well = (region(shot, "nwell") & db.Region(frame)).bbox()
    if oneshot.ROW_KINDS[row] == "caps":
        assert well.empty()
    else:
        bottom = well.bottom - row * edges.height if row % 2 == 0 else (row + 1) * edges.height - well.top
        assert bottom >= edges.n_top + nm("difftap.9")


def test_pulseb_leaves_the_top_edge_under_the_drivers_line(shot, edges):
    line = max(labelled_shape(shot, "met2", "PULSEB"), key=lambda box: box.height())
    driver_line = rwl_driver.ports()["PULSEB"][1]
    assert line.top == oneshot.ROWS * edges.height
    assert (line.left, line.right) == (driver_line.left, driver_line.right)


def test_column_joins_the_pulse_line(column, edges):
    layout, top = column
    width = layout.cell("bitcell").bbox().width()
    driver_line = rwl_driver.ports()["PULSEB"][1]
    seam = blocks.ROWS * edges.height
    x = width + tiling.CLEARANCE + driver_line.center().x
    met2 = region(top, "met2")
    below = db.Region(db.Box(x, seam - 10, x + 1, seam - 9))
    above = db.Region(db.Box(x, seam + 9, x + 1, seam + 10))
    joined = [piece for piece in met2.each() if not (db.Region(piece) & below).is_empty()]
    assert len(joined) == 1 and not (db.Region(joined[0]) & above).is_empty()
    placed, = [inst for inst in top.each_inst() if inst.cell.name == oneshot.TOP]
    assert placed.trans.disp == db.Vector(width + tiling.CLEARANCE, 0)


def test_column_labels_the_inputs_not_the_pulse(column):
    layout, top = column
    names = set(labels(top, "met2.label")) | set(labels(top, "met1.label"))
    assert {"TRIG", "T0", "T1"} <= names
    assert "PULSEB" not in names


@pytest.mark.parametrize("shift", [0, 5])
def test_pulse_joint_must_line_up(shift):
    shot_line = db.Box(1050 + shift, 0, 1310 + shift, 21840)
    driver_line = db.Box(1050, 21840, 1310, 24570)
    if shift:
        with pytest.raises(RuleError, match="does not meet"):
            rcrt_column.pulse_joint(shot_line, driver_line)
    else:
        rcrt_column.pulse_joint(shot_line, driver_line)


# DEVICES

def test_every_device_drawn_in_fingers_that_add_up():
    h = oneshot.heights(rowcell.frame())
    rows, sizes = oneshot.check_devices(blocks.ONESHOT, h)
    places = oneshot.fingers(rows)
    assert set(places) == set(blocks.ONESHOT)
    for name, device in blocks.ONESHOT.items():
        assert sizes[name][0] * len(places[name]) == round(device.w_um * 1000), name


def test_refuses_other_nets():
    with pytest.raises(RuleError, match="MNA1: nets"):
        oneshot.draw(devices=changed(blocks.ONESHOT, "MNA1", source="mux23"))


def test_refuses_a_swapped_model():
    with pytest.raises(RuleError, match="MPO2: model"):
        oneshot.draw(devices=changed(blocks.ONESHOT, "MPO2", model=blocks.NFET))


def test_refuses_a_missing_device():
    devices = dict(blocks.ONESHOT)
    del devices["MCAP2"]
    with pytest.raises(RuleError, match="needs devices"):
        oneshot.draw(devices=devices)


@pytest.mark.parametrize("w_um, fits", [(1.59, True), (1.605, False)])
def test_tap_inverter_finger_limit(w_um, fits):
    devices = blocks.ONESHOT
    for tap in range(4):
        devices = changed(devices, f"MNT{tap}", w_um=w_um)
    if fits:
        assert oneshot.check_devices(devices, oneshot.heights(rowcell.frame()))[1]["MNT0"][0] == 795
    else:
        with pytest.raises(RuleError, match="TAPS is drawn for 2 fingers of MNT0, which needs 3"):
            oneshot.draw(devices=devices)


def test_pfet_length_limit():
    with pytest.raises(RuleError, match=r"MPI1 l = 0.345 um is below poly\.1b"):
        oneshot.draw(devices=changed(blocks.ONESHOT, "MPI1", l_um=0.345))


@pytest.mark.parametrize("limit, count", [(840, 1), (835, 2)])
def test_finger_count_at_the_strip_limit(limit, count):
    device = blocks.Device(blocks.PFET, 0.84, 0.35, "d", "g", "s", "VDD")
    assert oneshot.finger_count("M", device, limit) == count


def test_finger_count_refuses_a_width_with_no_split():
    device = blocks.Device(blocks.PFET, 0.845, 0.35, "d", "g", "s", "VDD")
    with pytest.raises(RuleError, match="does not fit as equal fingers"):
        oneshot.finger_count("M", device, 420)


# MET2 LINES

def line(net, x_low, x_high, y):
    return oneshot.Line(net, [(y, None, x_low, x_high)])


@pytest.mark.parametrize("high, fits", [(1410, True), (1405, False)])
def test_lines_keep_their_pitch(high, fits):
    lines = [line("a", 1000, 1000, 500), line("b", 1000, high, 600)]
    if fits:
        assert [one.x for one in oneshot.assign(lines, 10000)] == [1000, 1410]
    else:
        with pytest.raises(oneshot.Crowded, match="no met2 track is left for b"):
            oneshot.assign(lines, 10000)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_lines_apart_in_y_share_an_x(order):
    lines = [line(order[0], 1000, 1000, 500), line(order[1], 1000, 1000, 500 + 2 * oneshot.VIA_REACH + nm("m2.2"))]
    assert [one.x for one in oneshot.assign(lines, 10000)] == [1000, 1000]


def test_split_jogs_between_windows_that_do_not_meet():
    jogs = []
    lines = oneshot.split("n", [(500, None, 1000, 2000), (9000, None, 3000, 4000)], 10000, jogs)
    assert len(lines) == 2 and len(jogs) == 1
    assert lines[0].span[1] >= jogs[0][0] >= lines[1].span[0]


# COMMAND

def test_command_writes_one_top_cell(tmp_path):
    gds = tmp_path / "oneshot.gds"
    result = subprocess.run([sys.executable, "-m", "buds.layout.oneshot", str(gds)], cwd=sizing.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["oneshot"]


def test_command_garbled_sizing(tmp_path):
    gds = tmp_path / "oneshot.gds"
    result = subprocess.run([sys.executable, "-m", "buds.layout.oneshot", str(gds), "--sizing",
                             str(CASES / "sizing_garbled.toml")], cwd=sizing.ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SizingError" in result.stderr
    assert not gds.exists()
