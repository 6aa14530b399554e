import klayout.db as db
import pytest

from buds import sizing
from buds.layout import bitcell, rules
from buds.layout import primitives as prim
from buds.layout.primitives import Terminal
from buds.layout.rules import RuleError, nm


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = rules.DBU_UM
    return layout


@pytest.fixture
def cell(layout):
    return layout.create_cell("probe")


def shapes(cell, layer_name):
    return [shape.box for shape in cell.shapes(prim.layer_index(cell.layout(), layer_name)).each()]


# RULES

def test_rule_lookup():
    assert nm("poly.7") == 250
    assert rules.layer("met1.label") == (68, 5)
    with pytest.raises(RuleError, match="poly.99"):
        rules.rule("poly.99")
    with pytest.raises(RuleError, match="met9"):
        rules.layer("met9")


# WIRES

@pytest.mark.parametrize("layer_name, rule_name", [("li", "li.1"), ("met1", "m1.1"), ("met2", "m2.1"), ("poly", "poly.1a")])
def test_wire_width(cell, layer_name, rule_name):
    width = nm(rule_name)
    with pytest.raises(RuleError, match=rule_name.replace(".", r"\.")):
        prim.wire(cell, layer_name, 0, 0, width - 5, 2000)
    drawn = prim.wire(cell, layer_name, 0, 0, width, 2000)
    assert drawn.size["width_um"] == pytest.approx(rules.rule(rule_name))
    assert drawn.pin("wire") == db.Box(0, 0, width, 2000)


def test_wire_area(cell):
    with pytest.raises(RuleError, match=r"m1\.6"):
        prim.wire(cell, "met1", 0, 0, 140, 590)
    prim.wire(cell, "met1", 0, 0, 140, 595)


def test_wire_off_grid(cell):
    with pytest.raises(RuleError, match="grid"):
        prim.wire(cell, "met1", 0, 0, 142, 1000)


# MOS DEVICE

def nfet(cell, w_nm=420, l_nm=150, left=265, right=265, **options):
    return prim.mos(cell, "nfet", 1000, 1000, w_nm, l_nm, Terminal(left), Terminal(right), **options)


def test_mos_width(cell):
    with pytest.raises(RuleError, match=r"difftap\.2"):
        nfet(cell, w_nm=415)
    drawn = nfet(cell, w_nm=420)
    assert drawn.size["w_um"] == pytest.approx(0.42)
    assert drawn.pin("diff").height() == 420


def test_mos_length(cell):
    with pytest.raises(RuleError, match=r"poly\.1a"):
        nfet(cell, l_nm=145)
    gate = nfet(cell, l_nm=150).pin("gate")
    assert gate.width() == 150
    assert gate.height() == 420 + 2 * nm("poly.8")


def test_pfet_length_under_lvtn(cell):
    with pytest.raises(RuleError, match=r"poly\.1b"):
        prim.mos(cell, "pfet", 0, 0, 420, 345, Terminal(265), Terminal(265), lvtn=True)
    drawn = prim.mos(cell, "pfet", 0, 0, 420, 350, Terminal(265), Terminal(265), lvtn=True, well=True)
    lvtn, = drawn.boxes("lvtn")
    assert lvtn == db.Box(-180, -180, 530, 600)
    nwell, = drawn.boxes("nwell")
    assert nwell.left == drawn.pin("diff").left - nm("difftap.8")


def test_mos_extension(cell):
    with pytest.raises(RuleError, match=r"poly\.7"):
        prim.mos(cell, "nfet", 0, 0, 420, 150, Terminal(245, contact=False), Terminal(265))
    drawn = prim.mos(cell, "nfet", 0, 0, 420, 150, Terminal(250, contact=False), Terminal(265))
    assert drawn.enclosures["poly.7_left_um"] == pytest.approx(0.25)
    assert "left" not in drawn.pins


def test_mos_contacted_extension(cell):
    with pytest.raises(RuleError, match=r"licon\.5a"):
        nfet(cell, left=260)
    drawn = nfet(cell, left=265)
    contact = drawn.pin("left")
    cut = min(drawn.boxes("licon"), key=lambda box: box.left)
    assert cut.left - drawn.pin("diff").left == nm("licon.5a")
    assert drawn.pin("gate").left - cut.right == nm("licon.11")
    assert contact.contains(cut.p1) and contact.contains(cut.p2)
    assert cut.bottom - contact.bottom >= nm("li.5")


def test_mos_end_cap(cell):
    with pytest.raises(RuleError, match=r"poly\.8"):
        nfet(cell, endcaps_nm=(125, None))
    drawn = nfet(cell, endcaps_nm=(130, 600))
    assert drawn.pin("gate").bottom == 1000 - 130
    assert drawn.pin("gate").top == 1420 + 600


def test_mos_contacts_grow_with_width(cell):
    assert nfet(cell, w_nm=420).size["left_contacts"] == 1
    assert nfet(cell, w_nm=800).size["left_contacts"] == 2


def test_mos_kind(cell):
    with pytest.raises(RuleError, match="kind"):
        prim.mos(cell, "jfet", 0, 0, 420, 150, Terminal(265), Terminal(265))


# POLY CONTACT

def test_poly_contact_li_length(cell):
    with pytest.raises(RuleError, match=r"li\.5"):
        prim.poly_contact(cell, 0, 0, li_length_nm=325)
    drawn = prim.poly_contact(cell, 0, 0, li_length_nm=340)
    assert drawn.pin("li") == db.Box(-85, 0, 255, 170)
    assert drawn.pin("poly") == db.Box(-50, -80, 220, 250)
    assert drawn.enclosures["licon.8a_um"] == pytest.approx(0.08)
    npc, = drawn.boxes("npc")
    assert npc == db.Box(-100, -100, 270, 270)


def test_poly_contact_at_the_rules(cell):
    drawn = prim.poly_contact(cell, 0, 0, poly_direction="x", li_direction="y")
    li = drawn.pin("li")
    assert (li.width(), li.height()) == (nm("licon.1"), nm("licon.1") + 2 * nm("li.5"))
    assert prim.um(li.width()) * prim.um(li.height()) == pytest.approx(rules.rule("li.6"))
    assert drawn.pin("poly") == db.Box(-80, -50, 250, 220)


# CONTACT STACK

def test_contact_stack_to_met2(cell):
    drawn = prim.contact_stack(cell, 0, 0, top="met2")
    assert drawn.enclosures["m1.4_um"] >= rules.rule("m1.4")
    assert drawn.enclosures["m1.5_um"] >= rules.rule("m1.5")
    assert drawn.enclosures["via.4a_um"] >= rules.rule("via.4a")
    assert drawn.enclosures["via.5a_um"] >= rules.rule("via.5a")
    assert drawn.enclosures["m2.5_um"] >= rules.rule("m2.5")
    met1 = drawn.pin("met1")
    assert prim.um(met1.width()) * prim.um(met1.height()) >= rules.rule("m1.6")
    via, = drawn.boxes("via")
    assert via.width() == nm("via.1a")


def test_contact_stack_end(cell):
    with pytest.raises(RuleError, match="met3"):
        prim.contact_stack(cell, 0, 0, top="met3")
    with pytest.raises(RuleError, match="grid"):
        prim.contact_stack(cell, 2, 0)


# TAPS

def test_tap_length(cell):
    with pytest.raises(RuleError, match=r"licon\.7"):
        prim.tap(cell, "ptap", 0, 0, 405, 250)
    drawn = prim.tap(cell, "ptap", 0, 0, 410, 250)
    cut, = drawn.boxes("licon")
    assert cut.left == nm("licon.7") and cut.bottom == nm("licon.5a")
    implant = drawn.pin("implant")
    assert implant == db.Box(-125, -125, 535, 375)


def test_tap_width(cell):
    with pytest.raises(RuleError, match=r"licon\.5a"):
        prim.tap(cell, "ntap", 0, 0, 245, 410)
    drawn = prim.tap(cell, "ntap", 0, 0, 250, 410, well=True)
    assert drawn.pins["implant"][0] == "nsdm"
    assert drawn.pin("nwell") == db.Box(-180, -180, 430, 590)


def test_tap_kind(cell):
    with pytest.raises(RuleError, match="n-well"):
        prim.tap(cell, "ptap", 0, 0, 410, 250, well=True)


# BITCELL

def test_bitcell_area_equals_drawn_box():
    chosen = sizing.load()
    layout, top, plan = bitcell.draw(chosen)
    box = top.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert prim.um(box.width()) * prim.um(box.height()) == pytest.approx(bitcell.bitcell_area_um2(chosen), abs=1e-9)


@pytest.mark.parametrize("pull_down, access, pull_up", [
    ((0.42, 0.15), (0.42, 0.15), (0.42, 0.35)),
    ((1.2, 0.5), (0.6, 0.5), (0.5, 0.5)),
    ((0.42, 0.5), (0.6, 0.15), (0.45, 0.35)),
    ((1.005, 0.165), (0.455, 0.185), (0.47, 0.365)),
])
def test_bitcell_area_across_sizes(pull_down, access, pull_up):
    chosen = sizing.Sizing(sizing.Device(*pull_down), sizing.Device(*access), sizing.Device(*pull_up))
    layout, top, plan = bitcell.draw(chosen)
    box = top.bbox()
    assert prim.um(box.width()) * prim.um(box.height()) == pytest.approx(bitcell.bitcell_area_um2(chosen), abs=1e-9)


def test_bitcell_ports_on_metal():
    layout, top, plan = bitcell.draw(sizing.load())
    found = {}
    for layer_name, metal in (("met1.label", "met1"), ("met2.label", "met2")):
        for shape in top.shapes(prim.layer_index(layout, layer_name)).each():
            point = db.Point(shape.text.x, shape.text.y)
            assert any(box.contains(point) for box in shapes(top, metal)), shape.text.string
            found[shape.text.string] = metal
    assert found == {"BL": "met2", "BLB": "met2", "WL": "met1", "VDD": "met1", "VSS": "met1"}


def test_bitcell_one_lvtn_over_the_cell():
    layout, top, plan = bitcell.draw(sizing.load())
    assert shapes(top, "lvtn") == [top.bbox()]


def test_bitcell_rejects_other_objects():
    with pytest.raises(sizing.SizingError, match="Sizing"):
        bitcell.bitcell_area_um2({"pull_down": (0.84, 0.15)})


def test_bitcell_rejects_size_below_bins():
    chosen = sizing.Sizing(sizing.Device(0.84, 0.15), sizing.Device(0.415, 0.15), sizing.Device(0.42, 0.35))
    with pytest.raises(RuleError, match=r"difftap\.2"):
        bitcell.plan(chosen)
