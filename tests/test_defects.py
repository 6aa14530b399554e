import pytest

from buds import defects, sizing

CASES = sizing.ROOT / "tests" / "cases" / "defects"


def case(name):
    return (CASES / f"{name}.spice").read_text()


def changed(before, after):
    """The lines of before that after replaces, and the lines it puts in their place."""
    old, new = before.splitlines(keepends=True), after.splitlines(keepends=True)
    start = 0
    while start < min(len(old), len(new)) and old[start] == new[start]:
        start += 1
    end = 0
    while end < min(len(old), len(new)) - start and old[-1 - end] == new[-1 - end]:
        end += 1
    return old[start:len(old) - end], new[start:len(new) - end]


def fields(line):
    """The name=value fields of a SPICE line."""
    return dict(word.split("=") for word in line.split() if "=" in word)


# OPEN PULL-UP

def test_open_with_q_on_the_drain():
    before = case("q_drain")
    after = defects.insert_open(before)
    assert changed(before, after) == (
        ["X1 xcell0_q xcell0_qb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 "
         "w=0.455 l=0.48\n"],
        ["X1 xcell0_q_open xcell0_qb VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 "
         "w=0.455 l=0.48\n",
         "Ropen xcell0_q_open xcell0_q {r_open}\n"])


def test_open_with_q_on_the_source_in_upper_case():
    before = case("q_source")
    after = defects.insert_open(before, value=2e5)
    assert changed(before, after) == (
        ["X1 VDD XCELL0_QB XCELL0_Q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 "
         "w=0.455 l=0.48\n"],
        ["X1 VDD XCELL0_QB xcell0_q_open VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 "
         "w=0.455 l=0.48\n",
         "Ropen xcell0_q_open xcell0_q 200000\n"])


def test_open_on_the_qb_side():
    before = case("q_drain")
    old, new = changed(before, defects.insert_open(before, side="qb"))
    assert old == [before.splitlines(keepends=True)[5]]
    assert old[0].startswith("X3 xcell0_qb xcell0_q VDD VDD ")
    assert new == [old[0].replace("X3 xcell0_qb ", "X3 xcell0_qb_open ", 1), "Ropen xcell0_qb_open xcell0_qb {r_open}\n"]


def test_open_of_another_cell():
    before = case("q_drain")
    old, new = changed(before, defects.insert_open(before, cut="xcell1"))
    assert old[0].startswith("X7 VDD xcell1_qb xcell1_q VDD ")
    assert new[1] == "Ropen xcell1_q_open xcell1_q {r_open}\n"


def test_open_keeps_crlf_line_ends():
    before = case("q_drain").replace("\n", "\r\n")
    old, new = changed(before, defects.insert_open(before))
    assert old[0].startswith("X1 xcell0_q ")
    assert new[1] == "Ropen xcell0_q_open xcell0_q {r_open}\r\n"


def test_open_after_a_continued_device():
    before = case("continued")
    old, new = changed(before, defects.insert_open(before))
    assert old == ["+ xcell0_q VDD sky130_fd_pr__pfet_01v8_lvt\n",
                   "+ ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48\n"]
    assert new == ["+ xcell0_q_open VDD sky130_fd_pr__pfet_01v8_lvt\n",
                   "+ ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48\n",
                   "Ropen xcell0_q_open xcell0_q {r_open}\n"]


@pytest.mark.parametrize("name, options, message", [
    ("none", {}, r"no pull-up of xcell0 side q in rcrt_column: no pfet with gate xcell0_qb between xcell0_q and VDD; "
                 r"pfets on xcell0_q: X1 \(VDD xcell1_qb xcell0_q VDD\)$"),
    ("two", {}, r"2 pull-ups of xcell0 side q in rcrt_column, where one was expected: X1 .*, X2 "),
    ("bitcell_decoy", {}, "no pull-up of xcell0 side q in rcrt_column"),
    ("other_subcircuit", {}, "no pull-up of xcell0 side q in rcrt_column"),
    ("q_drain", {"cut": "xcell2"}, "no pull-up of xcell2 side q in rcrt_column"),
    ("missing", {}, "the netlist holds no subcircuit rcrt_column"),
    ("garbled", {}, r"line 6 \(X4 xcell0_qb xcell0_q sky130_fd_pr__nfet_01v8_lvt .*\) has too few fields"),
])
def test_open_without_one_pull_up_raises(name, options, message):
    with pytest.raises(defects.DefectError, match=message):
        defects.insert_open(case(name), **options)


def test_open_is_a_value_error():
    with pytest.raises(ValueError):
        defects.insert_open(case("none"))


def test_open_on_no_side_raises():
    with pytest.raises(ValueError, match="side 'bl'"):
        defects.insert_open(case("q_drain"), side="bl")


def test_open_twice_raises():
    with pytest.raises(defects.DefectError, match="already holds a resistor Ropen"):
        defects.insert_open(defects.insert_open(case("q_drain")), cut="xcell1")


def test_open_in_the_extraction(extraction):
    old, new = changed(extraction, defects.insert_open(extraction))
    assert len(old) == 1
    assert old[0].split()[1:5] == ["VDD", "xcell0_qb", "xcell0_q", "VDD"]
    assert new == [old[0].replace(" xcell0_q VDD ", " xcell0_q_open VDD ", 1), "Ropen xcell0_q_open xcell0_q {r_open}\n"]


@pytest.mark.parametrize("cut", [f"xcell{row}" for row in range(8)] + [f"xratio_xrow{row}" for row in range(8)])
@pytest.mark.parametrize("side", ["q", "qb"])
def test_every_extracted_pull_up_is_found_once(extraction, cut, side):
    old, new = changed(extraction, defects.insert_open(extraction, cut=cut, side=side))
    assert len(old) == 1 and len(new) == 2
    assert new[1] == f"Ropen {cut}_{side}_open {cut}_{side} {{r_open}}\n"


# BITLINE LOAD

def test_load_with_the_bitline_on_the_source_and_the_drain():
    load = defects.bitline_load(case("q_drain"), 10, drawn_rows=2)
    assert load.lines == (
        "xload_bl_zero bl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.355 ad=0.11925 pd=1.43 as=0.17263 ps=1.395 m=4",
        "xload_bl_one bl 0 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.355 ad=0.11925 pd=1.43 as=0.17263 ps=1.395 m=4",
        "cload_bl_wire bl 0 2.092e-15",
        "xload_blb_zero blb 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.355 ad=0.11925 pd=1.43 as=0.17263 ps=1.395 "
        "m=4",
        "xload_blb_one blb 0 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.355 ad=0.11925 pd=1.43 as=0.17263 ps=1.395 "
        "m=4",
        "cload_blb_wire blb 0 2.06e-15",
        "cload_between bl blb 2.24e-16")
    assert load.access["bl"].name == "X5" and load.access["blb"].name == "X6"
    # 0.2895 fF on BL and 0.2855 fF on BLB, of which 0.028 fF lies between the two
    assert load.wire_ff_per_row == {"bl": pytest.approx(0.2895), "blb": pytest.approx(0.2855)}
    assert load.between_ff_per_row == pytest.approx(0.028)


@pytest.mark.parametrize("heavier, lighter, difference_ff", [("bl", "blb", 0.204), ("blb", "bl", 0.196)])
def test_each_bitline_keeps_its_own_wire(heavier, lighter, difference_ff):
    """0.4 fF more to VSS over the two drawn rows makes one bitline 0.2 fF a row heavier, and only that one."""
    netlist = case("q_drain").replace(".ends rcrt_column", f"Cw9 {heavier.upper()} VSS 4e-16\n.ends rcrt_column", 1)
    load = defects.bitline_load(netlist, 10, drawn_rows=2)
    assert load.wire_ff_per_row[heavier] - load.wire_ff_per_row[lighter] == pytest.approx(difference_ff)
    wire = {line.split()[1]: float(line.split()[3]) for line in load.lines if line.split()[0].endswith("_wire")}
    assert wire[heavier] - wire[lighter] == pytest.approx(8e-15 * difference_ff)


def test_load_without_a_card_between_the_bitlines():
    load = defects.bitline_load(case("q_drain").replace("Cw0 BL BLB 5.6e-17\n", "", 1), 10, drawn_rows=2)
    assert load.between_ff_per_row == 0
    assert not [line for line in load.lines if line.startswith("cload_between")]


def test_load_in_upper_case_with_deck_names():
    load = defects.bitline_load(case("q_source"), 4, nets=("bit", "bitb"), supply="vcc", drawn_rows=2)
    assert load.access["bit"].name == "X3" and load.access["bitb"].name == "X4"
    assert load.lines[1].startswith("xload_bit_one bit 0 vcc 0 ")
    assert fields(load.lines[1]) == {"w": "0.45", "l": "0.355", "ad": "0.11925", "pd": "1.43", "as": "0.17263",
                                     "ps": "1.395", "m": "1"}
    assert load.lines[5] == "cload_bitb_wire bitb 0 5.15e-16"
    assert load.lines[6] == "cload_between bit bitb 5.6e-17"


@pytest.mark.parametrize("name, message", [
    ("none", r"0 access devices of xcell0 between BL and xcell0_q on WL0 in rcrt_column, where one was expected; "
             r"nfets on WL0: X4 \(BLB WL0 xcell0_qb VSS\)"),
    ("two", "2 access devices of xcell0 between BL and xcell0_q on WL0"),
    ("missing", "the netlist holds no subcircuit rcrt_column"),
    ("garbled", "has too few fields"),
])
def test_load_without_one_access_device_raises(name, message):
    with pytest.raises(defects.DefectError, match=message):
        defects.bitline_load(case(name), 128)


@pytest.mark.parametrize("rows", [127, 16, 14, 0, -2, 128.0, "128", True])
def test_load_of_rows_not_even_and_above_the_drawn_raises(rows):
    with pytest.raises(ValueError, match="rows must be an even whole number above the 16 drawn"):
        defects.bitline_load(case("q_drain"), rows)


def test_load_of_the_extraction(extraction):
    load = defects.bitline_load(extraction, 128)
    for net in ("bl", "blb"):
        zero, one, wire = [line for line in load.lines if line.split()[0].startswith(f"cload_{net}_")
                           or line.split()[0].startswith(f"xload_{net}_")]
        assert zero.split()[:6] == [f"xload_{net}_zero", net, "0", "0", "0", "sky130_fd_pr__nfet_01v8_lvt"]
        assert one.split()[:6] == [f"xload_{net}_one", net, "0", "vdd", "0", "sky130_fd_pr__nfet_01v8_lvt"]
        for line in (zero, one):
            assert fields(line) == {"w": "0.45", "l": "0.355", "ad": "0.11925", "pd": "1.43", "as": "0.17263",
                                    "ps": "1.395", "m": "56"}
            assert "mult" not in line
        assert 0.2 < load.wire_ff_per_row[net] < 1.5
        assert float(wire.split()[3]) == pytest.approx(112e-15 * load.wire_ff_per_row[net], rel=1e-5)

    # BL on the access device's source, BLB on its drain
    assert load.access["bl"].name == "X72" and load.access["blb"].name == "X270"


def ratio_group_wire():
    """{bitline: fF a row} of every capacitor card on each bitline of the extracted ratio8, over its eight rows."""
    path = sizing.ROOT / "build" / "extracted" / "ratio8.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; run make extract")
    lines = path.read_text().splitlines(keepends=True)
    cards = defects.capacitors(lines, *defects.subcircuit(lines, "ratio8"))
    return {net: 1e15 * sum(defects.spice_value(value) for one, other, value in cards if net in (one, other)) / 8
            for net in defects.BITLINES}


def test_wire_per_row_against_the_ratio_group(extraction):
    """The bench reads the wire per row from the column, whose rows have the one-shot, the drivers and the
    precharge beside them; ratio8 has eight rows and nothing else. Each bitline agrees within 5%."""
    load = defects.bitline_load(extraction, 128)
    for net, femtofarads in ratio_group_wire().items():
        assert load.wire_ff_per_row[net] == pytest.approx(femtofarads, rel=0.05), net


def test_bitlines_carry_the_same_wire_per_row():
    """No strap or neighbour runs beside one bitline only: in ratio8 the two differ by under 0.05 fF a row."""
    wire = ratio_group_wire()
    assert abs(wire["bl"] - wire["blb"]) < 0.05, wire


def test_load_of_every_extracted_row(extraction):
    rows = [(f"xcell{row}", f"WL{row}") for row in range(8)] + [(f"xratio_xrow{row}", f"rwl{row}") for row in range(8)]
    for cut, wordline in rows:
        load = defects.bitline_load(extraction, 128, cut=cut, wordline=wordline)
        assert load.access["bl"].bitline_area_um2 == 0.11925
        assert load.access["blb"].bitline_area_um2 == 0.11925


# ESTIMATE

def test_estimate_by_hand():
    load = defects.bitline_load(case("q_drain"), 10, drawn_rows=2)
    per_row = 0.79 * 0.11925 + 0.01 * 1.43 + 0.24 * 0.45
    assert defects.estimate_bitline_ff(load, 10) == {"bl": pytest.approx(10 * (per_row + 0.2895)),
                                                     "blb": pytest.approx(10 * (per_row + 0.2855))}


def test_estimate_of_the_extraction(extraction):
    load = defects.bitline_load(extraction, 128)
    for net, femtofarads in defects.estimate_bitline_ff(load, 128).items():
        assert 60 < femtofarads < 200, net


def test_estimate_of_no_rows_raises():
    with pytest.raises(ValueError, match="rows must be a whole number above 0"):
        defects.estimate_bitline_ff(defects.bitline_load(case("q_drain"), 10, drawn_rows=2), 0)


def test_periphery_coupling_is_left_out_of_the_wire_per_row():
    extra = "Cw9 BLB xoneshot_sel0b 9.1e-16\nCw10 BL pulseb 7.8e-16\nCw11 BL PREB 2.9e-17\n.ends rcrt_column"
    netlist = case("q_drain").replace(".ends rcrt_column", extra, 1)
    assert defects.bitline_load(netlist, 10, drawn_rows=2).wire_ff_per_row == \
        defects.bitline_load(case("q_drain"), 10, drawn_rows=2).wire_ff_per_row
