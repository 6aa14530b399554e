PYTHON ?= python3
XSCHEMRC ?= xschem/xschemrc
CONFIG = signoff/sram6t.toml
CELLS = bitcell rwl_driver oneshot ratio8 array8x8 rcrt_column
DRAWN = $(filter-out bitcell,$(CELLS))
SEARCH_EVALUATIONS ?= 300
SEARCH_SEED ?= 1
WORKERS ?= $(shell nproc)
FRESH_SAMPLES ?= 200
FRESH_SEED ?= 1

NETLISTS = $(CELLS:%=build/netlist/%.spice)
LAYOUTS = $(CELLS:%=build/gds/%.gds)

.PHONY: all packages start size netlists layout rules picture extract signoff shmoo calibrate steps test clean

all: packages build/search/evaluations.csv netlists layout rules extract build/calibrate/settings.md signoff

# PACKAGES
# The packages that Buds imports are listed once, in pyproject.toml. Only they are installed, not Buds itself,
# which runs from this folder.
packages: build/packages.stamp

build/packages.stamp: pyproject.toml
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $$($(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))')
	touch $@

# SIZING
# The search starts from the hand equations' sizing in design/start.toml and rewrites design/sizing.toml. It runs
# once in a fresh build folder, and again on `make size`.
start:
	$(PYTHON) -m buds.equations --write design/start.toml

size: packages
	$(PYTHON) -m buds.search --evaluations $(SEARCH_EVALUATIONS) --seed $(SEARCH_SEED) --workers $(WORKERS) --write design/sizing.toml
	$(PYTHON) -m buds.search --plot build/search/evaluations.csv doc/search.png

build/search/evaluations.csv:
	$(MAKE) size

# NETLISTS
netlists: $(NETLISTS)

xschem/bitcell.sch: design/sizing.toml
	$(PYTHON) -m buds.schematic xschem/bitcell.sch
	touch $@

# The block schematics and their symbols are written by buds.drawing from buds/blocks.py and committed.
SYMBOLS = xschem/ratio8.sym xschem/rwl_driver.sym xschem/oneshot.sym
$(DRAWN:%=xschem/%.sch) $(SYMBOLS) &: buds/drawing.py buds/blocks.py
	$(PYTHON) -m buds.drawing xschem
	touch $(DRAWN:%=xschem/%.sch) $(SYMBOLS)

build/netlist/ratio8.spice build/netlist/array8x8.spice: xschem/bitcell.sch xschem/bitcell.sym
build/netlist/rcrt_column.spice: xschem/bitcell.sch xschem/ratio8.sch xschem/ratio8.sym xschem/rwl_driver.sch xschem/rwl_driver.sym \
	xschem/oneshot.sch xschem/oneshot.sym

# xschem can exit 0 without writing a netlist, so the file is checked afterwards.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1' -o $(@D) -N $(@F) $<
	test -s $@
	! grep -q "IS MISSING" $@

# LAYOUT
layout: $(LAYOUTS)

build/gds/%.gds: design/sizing.toml buds/blocks.py $(wildcard buds/layout/*.py)
	@mkdir -p $(@D)
	$(PYTHON) -m buds.layout.$* $@

# The kit rules that the sign-off decks do not hold our cells to, checked by our own script.
rules: $(LAYOUTS)
	$(PYTHON) -m buds.layout.drc $(LAYOUTS)

# Picture sizes in pixels, width and height, for the tall and wide blocks
PICTURE_rwl_driver = --width 600 --height 420
PICTURE_oneshot = --width 560 --height 1140
PICTURE_ratio8 = --width 200 --height 1000
PICTURE_array8x8 = --width 640 --height 540
PICTURE_rcrt_column = --width 360 --height 1100

doc/%.png: build/gds/%.gds buds/layout/picture.py
	$(PYTHON) -m buds.layout.picture $< $@ $(PICTURE_$*)

picture: $(CELLS:%=doc/%.png)

# SIGN-OFF
extract: netlists layout
	signoff extract $(CONFIG) $(CELLS)

signoff: netlists layout
	signoff run $(CONFIG)

# CALIBRATION
# The shmoo runs every ratio code at every one-shot tap, weak and nominal sound CUT, at every corner through signoff
# sim, one corner after the other. It rewrites calibration/shmoo.csv and doc/shmoo.png, and keeps its runs in
# build/shmoo. The calibration runs the 40 sound and 40 weak samples of sign-off at every candidate of that table and
# at the neighbouring taps its margins need. It then runs the form check, the weak samples in the full and in the
# short form at each chosen setting and at its weak-side edge, and a fresh draw of both kinds at each chosen setting.
# It rewrites calibration/codes.toml, report.md and candidates.csv and doc/shmoo.png, and its runs stay in
# build/calibrate. The main job runs both once in a fresh build folder, as it does the search.
shmoo: packages netlists layout
	$(PYTHON) -m buds.calibrate --workers $(WORKERS) --samples 0

calibrate: packages netlists layout
	$(PYTHON) -m buds.calibrate --from-table calibration/shmoo.csv --workers $(WORKERS) \
		--fresh-samples $(FRESH_SAMPLES) --fresh-seed $(FRESH_SEED)

build/shmoo/settings.md:
	$(MAKE) shmoo

build/calibrate/settings.md: build/shmoo/settings.md
	$(MAKE) calibrate

# STEPS
# Every transient deck at ss_cold as written and with a 1 ps maximum step, each figure against its tolerance, and the
# CPU seconds of one search evaluation with and without the contrast deck's cap (doc/steps.md).
steps: packages extract
	$(PYTHON) -m buds.steps --workers $(WORKERS) --evaluation contrast pulse pattern ladder rcrt

test: packages extract
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
