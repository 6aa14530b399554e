
import klayout.db as db
import pytest

from buds import blocks, sizing
from buds.layout import array8x8, bitcell, ratio8, rcrt_column, rules, tiling
from buds.layout import primitives as prim
from buds.layout.rules import RuleError, nm


@pytest.fixture(scope="module")
def drawn():
    layout, cell, plan = bitcell.draw(sizing.load())
    yield cell, tiling.footprint(cell), plan
    del layout


LAYOUTS = []


def new_layout():
    """A layout kept alive for the session, since its cells die with it."""
    layout = db.Layout()
    layout.dbu = rules.DBU_UM
    LAYOUTS.append(layout)
    return layout


def shapes(cell, layer_name):
    return [shape.box for shape in cell.shapes(prim.layer_index(cell.layout(), layer_name)).each() if shape.is_box()]


def flat(cell, layer_name):
    return db.Region(cell.begin_shapes_rec(prim.layer_index(cell.layout(), layer_name)))


def labels(cell, layer_name):
    return {shape.text.string: db.Point(shape.text.x, shape.text.y)
            for shape in cell.shapes(prim.layer_index(cell.layout(), layer_name)).each(db.Shapes.STexts)}


def toy_cell(rails=("VSS", "WL", "VDD"), bitlines=("BL", "BLB"), rail_right=1000):
    """A 1 x 2 um cell with the bitcell's kind of port shapes."""
    cell = new_layout().create_cell("toy")
    heights = {"VSS": (0, 200), "WL": (900, 1100), "VDD": (1800, 2000)}
    for name in rails:
        bottom, top = heights[name]
        prim.rect(cell, "met1", 0, bottom, rail_right, top)
        prim.label(cell, "met1.label", name, 500, (bottom + top) // 2)
    for name, left in (("BL", 100), ("BLB", 700)):
        prim.rect(cell, "met2", left, 0, left + 200, 2000)
        if name in bitlines:
            prim.label(cell, "met2.label", name, left + 100, 1000)
    prim.rect(cell, "lvtn", 0, 0, 1000, 2000)
    return cell


# FOOTPRINT

def test_footprint_follows_the_plan(drawn):
    cell, footprint, plan = drawn
    assert (footprint.width, footprint.height) == (plan.width, plan.height)
    assert footprint.rails["VSS"] == db.Box(0, 0, plan.width, plan.vss_top)
    assert footprint.rails["VDD"].top == plan.height
    assert footprint.rails["WL"].bottom == plan.row_b - nm("m1.4")
    assert footprint.bitlines["BL"].right < footprint.bitlines["BLB"].left


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_port_shape_is_the_largest_under_the_label(order):
    cell = new_layout().create_cell("probe")
    boxes = [db.Box(0, 0, 300, 300), db.Box(0, 0, 3000, 300)]
    for index in order:
        box = boxes[index]
        prim.rect(cell, "met1", box.left, box.bottom, box.right, box.top)
    prim.label(cell, "met1.label", "VSS", 150, 150)
    assert tiling.port_shapes(cell, "met1") == {"VSS": boxes[1]}


def test_footprint_of_a_toy_cell():
    footprint = tiling.footprint(toy_cell())
    assert (footprint.width, footprint.height) == (1000, 2000)
    assert footprint.bitlines["BLB"] == db.Box(700, 0, 900, 2000)


@pytest.mark.parametrize("options, message", [
    ({"rails": ("VSS", "VDD")}, "rail labelled WL"),
    ({"bitlines": ("BL",)}, "bitline labelled BLB"),
    ({"rail_right": 900}, "does not span the cell width"),
])
def test_footprint_missing_or_short_port(options, message):
    with pytest.raises(RuleError, match=message):
        tiling.footprint(toy_cell(**options))


def test_footprint_label_off_metal():
    cell = toy_cell()
    prim.label(cell, "met2.label", "BL", 50, 1000)
    with pytest.raises(RuleError, match="on no met2 shape"):
        tiling.footprint(cell)


def test_footprint_off_origin():
    cell = toy_cell()
    prim.rect(cell, "lvtn", -100, 0, 0, 2000)
    with pytest.raises(RuleError, match="origin"):
        tiling.footprint(cell)


# PLACEMENT

def test_rows_alternate_with_their_mirror(drawn):
    cell, footprint, plan = drawn
    placed = tiling.grid(footprint, 4)
    height = footprint.height
    assert [one.trans for one in placed] == [
        db.Trans(db.Trans.R0, db.Vector(0, 0)), db.Trans(db.Trans.M0, db.Vector(0, 2 * height)),
        db.Trans(db.Trans.R0, db.Vector(0, 2 * height)), db.Trans(db.Trans.M0, db.Vector(0, 4 * height))]
    for one in placed:
        assert one.trans * cell.bbox() == db.Box(0, one.row * height, footprint.width, (one.row + 1) * height)
    vdd = [one.trans * footprint.rails["VDD"] for one in placed]
    vss = [one.trans * footprint.rails["VSS"] for one in placed]
    assert vdd[0].top == vdd[1].bottom == height
    assert vss[1].top == vss[2].bottom == 2 * height


@pytest.mark.parametrize("rows", [0, -2, 1, 7])
def test_row_count_must_be_positive_and_even(drawn, rows):
    cell, footprint, plan = drawn
    with pytest.raises(RuleError, match="even row count"):
        tiling.grid(footprint, rows)


def test_two_rows_are_allowed(drawn):
    cell, footprint, plan = drawn
    assert len(tiling.grid(footprint, 2)) == 2


def test_no_columns(drawn):
    cell, footprint, plan = drawn
    with pytest.raises(RuleError, match="columns"):
        tiling.grid(footprint, 2, 0)


def test_odd_columns_mirror_in_x(drawn):
    cell, footprint, plan = drawn
    width = footprint.width
    placed = tiling.grid(footprint, 2, 3, mirror_columns=True)
    codes = {(one.row, one.column): one.trans for one in placed}
    assert codes[0, 1] == db.Trans(db.Trans.M90, db.Vector(2 * width, 0))
    assert codes[1, 1] == db.Trans(db.Trans.R180, db.Vector(2 * width, 2 * footprint.height))
    assert codes[0, 2] == db.Trans(db.Trans.R0, db.Vector(2 * width, 0))
    facing = tiling.column_line(footprint, placed, 0, "BLB"), tiling.column_line(footprint, placed, 1, "BLB")
    assert facing[1].left - facing[0].right >= nm("m2.2")
    assert facing[0].left + facing[1].right == 2 * width


def test_columns_repeat_without_mirror(drawn):
    cell, footprint, plan = drawn
    placed = tiling.grid(footprint, 2, 2)
    assert placed[1].trans == db.Trans(db.Trans.R0, db.Vector(footprint.width, 0))


def test_row_rail_spans_the_columns(drawn):
    cell, footprint, plan = drawn
    placed = tiling.grid(footprint, 2, 3, mirror_columns=True)
    rail = tiling.row_rail(footprint, placed, 1)
    assert (rail.left, rail.right) == (0, 3 * footprint.width)
    assert rail.top == 2 * footprint.height - footprint.rails["WL"].bottom
    with pytest.raises(RuleError, match="row 2"):
        tiling.row_rail(footprint, placed, 2)


def test_rail_pieces_are_shared_at_row_edges(drawn):
    cell, footprint, plan = drawn
    placed = tiling.grid(footprint, 8)
    vss, vdd = tiling.rail_pieces(footprint, placed, "VSS"), tiling.rail_pieces(footprint, placed, "VDD")
    assert len(vss) == 5 and len(vdd) == 4
    assert vss[0].height() == vss[-1].height() == footprint.rails["VSS"].height()
    assert all(piece.height() == 2 * footprint.rails["VSS"].height() for piece in vss[1:-1])
    assert all(piece.height() == 2 * footprint.rails["VDD"].height() for piece in vdd)


# SUPPLY STRAPS

@pytest.mark.parametrize("rows, columns", [(2, 1), (8, 1), (4, 3)])
def test_straps_reach_every_rail(drawn, rows, columns):
    cell, footprint, plan = drawn
    top = cell.layout().create_cell(f"strapped_{rows}_{columns}")
    placed = tiling.grid(footprint, rows, columns, mirror_columns=True)
    straps = tiling.strap(top, footprint, cell, placed)
    metal1 = db.Region(shapes(top, "met1"))
    for name in tiling.SUPPLIES:
        line, other = straps.lines[name], straps.lines[{"VSS": "VDD", "VDD": "VSS"}[name]]
        pieces = tiling.rail_pieces(footprint, placed, name)
        assert straps.rails[name] == pieces
        assert len(straps.vias[name]) == len(pieces)
        for piece, cuts in zip(pieces, straps.vias[name]):
            assert cuts
            for cut in cuts:
                assert line.contains(cut.p1) and line.contains(cut.p2)
                assert not cut.overlaps(other)
                assert piece.bottom <= cut.bottom and cut.top <= piece.top
            reach = db.Region(db.Box(line.left, piece.bottom, piece.left, piece.top))
            assert (reach - metal1).is_empty()
        assert line.bottom <= pieces[0].bottom and line.top >= pieces[-1].top


def test_straps_keep_clear_of_the_bitlines(drawn):
    cell, footprint, plan = drawn
    top = cell.layout().create_cell("strapped_clear")
    placed = tiling.grid(footprint, 2)
    straps = tiling.strap(top, footprint, cell, placed)
    nearest = max(line.right for line in straps.lines.values())
    assert footprint.bitlines["BL"].left - nearest >= tiling.CLEARANCE
    lines = sorted(straps.lines.values(), key=lambda line: line.left)
    assert lines[1].left - lines[0].right >= nm("m2.2")


def test_extra_rail_pieces_are_strapped(drawn):
    cell, footprint, plan = drawn
    top = cell.layout().create_cell("strapped_extra")
    placed = tiling.grid(footprint, 2)
    below = db.Box(0, -1000, footprint.width, -600)
    straps = tiling.strap(top, footprint, cell, placed, extra={"VDD": [below]})
    assert straps.lines["VDD"].bottom == -1000
    assert below in straps.rails["VDD"]
    assert len(straps.vias["VDD"]) == len(straps.rails["VDD"])


def test_rail_too_low_for_a_via():
    cell = toy_cell()
    footprint = tiling.footprint(cell)
    top = cell.layout().create_cell("strapped_toy")
    placed = tiling.grid(footprint, 2)
    with pytest.raises(RuleError, match="too low for a via"):
        tiling.strap(top, footprint, cell, placed, extra={"VSS": [db.Box(0, -500, 1000, -300)]})


# BLOCKS

@pytest.mark.parametrize("module", [ratio8, array8x8, rcrt_column])
def test_block_ports_are_labelled_on_metal(module):
    layout, top = module.draw(sizing.load())
    found = {}
    for metal in ("li", "met1", "met2"):
        metal_region = flat(top, metal)
        for name, point in labels(top, f"{metal}.label").items():
            assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))), name
            found[name] = metal
    assert sorted(found) == sorted(blocks.ports(module.TOP))
    assert all(found[name] == "met2" for name in ("VDD", "VSS"))


def test_ratio8_wordlines_in_row_order():
    layout, top = ratio8.draw(sizing.load())
    points = labels(top, "met1.label")
    heights = [points[f"RWL{row}"].y for row in range(blocks.ROWS)]
    assert heights == sorted(heights)


def test_array_shares_one_bitcell():
    layout, top = array8x8.draw(sizing.load())
    assert top.child_cells() == 1
    assert sum(1 for _ in top.each_inst()) == blocks.ROWS * blocks.COLUMNS





def test_rcrt_column_places_one_bitcell_and_one_ratio_group():
    layout, top = rcrt_column.draw(sizing.load())
    names = sorted(layout.cell(index).name for index in top.called_cells())
    assert names == ["bitcell", "oneshot", "precharge", "ratio8", "rwl_driver"]


def test_rcrt_column_drivers_follow_the_ratio_rows():
    chosen = sizing.load()
    layout, top = rcrt_column.draw(chosen)
    footprint = tiling.footprint(layout.cell(bitcell.TOP))
    drivers = [inst for inst in top.each_inst() if inst.cell.name == "rwl_driver"]
    rows = sorted(inst.bbox().bottom // footprint.height for inst in drivers)
    assert rows == list(range(blocks.ROWS, 2 * blocks.ROWS))
    for inst in drivers:
        row = inst.bbox().bottom // footprint.height
        assert inst.bbox().left == footprint.width + tiling.CLEARANCE
        assert inst.trans.is_mirror() == (row % 2 == 1)
    ratio, = [inst.trans for inst in top.each_inst() if inst.cell.name == ratio8.TOP]
    assert ratio.disp == db.Vector(0, blocks.ROWS * footprint.height)
    pair, = [inst for inst in top.each_inst() if inst.cell.name == "precharge"]
    assert pair.bbox().top == 0


@pytest.mark.parametrize("module", [ratio8, rcrt_column])
def test_other_metal_keeps_clear_of_the_bitlines(module):
    """Beside the rows, no met2 but the bitlines' own comes within CLEARANCE of BL or BLB."""
    layout, top = module.draw(sizing.load())
    footprint = tiling.footprint(layout.cell(bitcell.TOP))
    placed = tiling.grid(footprint, 2 * blocks.ROWS if module is rcrt_column else blocks.ROWS)
    lines = [tiling.column_line(footprint, placed, 0, name) for name in tiling.BITLINES]
    band = db.Region(db.Box(top.bbox().left, 0, top.bbox().right, lines[0].top))
    metal2 = flat(top, "met2") & band
    others = metal2 - metal2.interacting(db.Region(lines))
    for line in lines:
        near = others & db.Region(line.enlarged(tiling.CLEARANCE - 1, 0))
        assert near.is_empty(), f"{line}: {list(near.each())[:3]}"


def test_label_lookup_needs_the_label():
    cell = toy_cell()
    with pytest.raises(RuleError, match="no label PREB"):
        rcrt_column.labelled(cell, "PREB")
    assert rcrt_column.labelled(cell, "BLB") == ("met2", db.Point(800, 1000))
