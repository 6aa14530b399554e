import os
import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from buds import blocks, drawing, sizing
from buds.layout import rules

DRAWN = ("rwl_driver", "oneshot", "ratio8", "array8x8", "rcrt_column")
LABEL_LAYERS = ("li.label", "met1.label", "met2.label")


# NETLIST

def subcircuits(text):
    """Ports and instances of every .subckt in a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found[words[1]] = {"ports": tuple(words[2:]), "instances": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
            current["instances"].append(words[first_parameter - 1])
    return found


def flat_count(netlist, name):
    """Bitcells and kit devices in a subcircuit after flattening every own subcircuit but the bitcell."""
    counts = Counter()
    for model in netlist[name]["instances"]:
        if model == "bitcell":
            counts["bitcell"] += 1
        elif model in netlist:
            counts.update(flat_count(netlist, model))
        elif model.startswith("sky130_fd_pr__"):
            counts["device"] += 1
        else:
            raise AssertionError(f"{name}: instance of unknown model {model}")
    return counts


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    found = {}
    for name in DRAWN:
        subprocess.run(["xschem", "--rcfile", str(drawing.XSCHEM / "xschemrc"), "-n", "-s", "-q", "-x",
                        "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", f"{name}.spice",
                        str(drawing.XSCHEM / f"{name}.sch")],
                       cwd=sizing.ROOT, check=True, capture_output=True, env={**os.environ, "HOME": str(home)})
        text = (folder / f"{name}.spice").read_text()
        assert "IS MISSING" not in text, f"{name}.sch instances a symbol that xschem cannot find"
        found[name] = subcircuits(text)
    return found


# LAYOUT

@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    found = {}
    for name in DRAWN:
        gds = folder / f"{name}.gds"
        subprocess.run([sys.executable, "-m", f"buds.layout.{name}", str(gds)], cwd=sizing.ROOT, check=True,
                       capture_output=True)
        layout = db.Layout()
        layout.read(str(gds))
        found[name] = layout
    return found


def top_cell(layout, name):
    cell = layout.cell(name)
    assert cell is not None, f"no cell named {name} in its GDS"
    assert [top.name for top in layout.top_cells()] == [name]
    return cell


def port_labels(cell):
    labels = set()
    for layer_name in LABEL_LAYERS:
        index = cell.layout().find_layer(*rules.layer(layer_name))
        if index is None:
            continue
        labels.update(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())
    return labels


def bitcells_placed(cell):
    iterator = cell.begin_instances_rec()
    count = 0
    while not iterator.at_end():
        if iterator.inst_cell().name == "bitcell":
            count += 1
        iterator.next()
    return count


# AGREEMENT

@pytest.mark.parametrize("name", DRAWN)
def test_schematic_ports_and_cells(netlists, name):
    block = blocks.BLOCKS[name]
    netlist = netlists[name]
    assert netlist[name]["ports"] == block.ports
    counts = flat_count(netlist, name)
    assert counts["bitcell"] == block.bitcells
    assert counts["device"] == block.devices


@pytest.mark.parametrize("name", DRAWN)
def test_layout_ports_and_cells(layouts, name):
    block = blocks.BLOCKS[name]
    cell = top_cell(layouts[name], name)
    assert port_labels(cell) == set(block.ports)
    assert bitcells_placed(cell) == block.bitcells


def test_blocks_repeat_instances():
    for name in DRAWN:
        text = (drawing.XSCHEM / f"{name}.sch").read_text()
        assert not re.search(r"\bm=\d*[02-9]", text), f"{name}.sch multiplies an instance"
        assert not re.search(r"name=\w+\[", text), f"{name}.sch holds a vectored instance"


def test_committed_schematics_are_generated():
    for name, text in drawing.files().items():
        assert (drawing.XSCHEM / name).read_text() == text, f"xschem/{name} differs from python3 -m buds.drawing"


# READERS

def test_subcircuits_reader():
    text = (".subckt top A B\n+ VDD\nx1 A n1 VDD inner\nXM1 n1 B VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1\n"
            ".ends\n.subckt inner A Y VDD\nx2 A Y VDD VDD VDD bitcell\nx3 Y A VDD VDD VDD bitcell\n.ends\n")
    netlist = subcircuits(text)
    assert netlist["top"]["ports"] == ("A", "B", "VDD")
    assert flat_count(netlist, "top") == Counter(bitcell=2, device=1)


def test_flat_count_unknown_model():
    netlist = subcircuits(".subckt top A\nx1 A nokit_cell\n.ends\n")
    with pytest.raises(AssertionError, match="nokit_cell"):
        flat_count(netlist, "top")


def test_block_lookup():
    assert blocks.ports("ratio8")[:3] == ("BL", "BLB", "RWL0")
    with pytest.raises(KeyError, match="array9x9"):
        blocks.ports("array9x9")


def test_signoff_lists_every_block_with_its_ports():
    configuration = tomllib.loads((sizing.ROOT / "signoff" / "sram6t.toml").read_text())
    listed = {cell["name"]: tuple(cell["ports"].split()) for cell in configuration["cell"]}
    assert set(configuration["library"]["cells"]) == set(blocks.BLOCKS)
    assert listed == {name: block.ports for name, block in blocks.BLOCKS.items()}
