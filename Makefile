PYTHON ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG = signoff/sram6t.toml
CELLS = bitcell

NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.PHONY: all size netlists layout picture extract signoff test clean

all: netlists layout extract signoff

# SIZING
size:
	$(PYTHON) -m buds.equations --write design/sizing.toml

# NETLISTS
netlists: $(NETLISTS)

xschem/bitcell.sch: design/sizing.toml
	$(PYTHON) -m buds.schematic xschem/bitcell.sch
	touch $@

# xschem can exit 0 without writing a netlist, so the file is checked afterwards.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	test -s $@

# LAYOUT
layout: $(LAYOUTS)

build/gds/bitcell.gds: design/sizing.toml $(wildcard buds/layout/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m buds.layout.bitcell $@

doc/bitcell.png: build/gds/bitcell.gds buds/layout/picture.py
	$(PYTHON) -m buds.layout.picture $< $@

picture: doc/bitcell.png

# SIGN-OFF
extract: netlists layout
	signoff extract $(CONFIG) $(CELLS)

signoff: netlists layout
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
