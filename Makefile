# Tutbrick build

PYTHON ?= python3
SOURCES := $(shell find tutbrick -name '*.py')
CELLS := $(shell $(PYTHON) -m tutbrick.build list)
ifeq ($(strip $(CELLS)),)
$(error no cells listed: '$(PYTHON) -m tutbrick.build list' failed)
endif

# cells with a schematic and a symbol but no layout yet, none in this release
SCHEMATICS := $(shell $(PYTHON) -m tutbrick.build schematics || echo FAILED)
ifneq ($(filter FAILED,$(SCHEMATICS)),)
$(error '$(PYTHON) -m tutbrick.build schematics' failed)
endif

# cells of the own checks, as their lists name them
CHECKED := $(shell $(PYTHON) -m tutbrick.build listed --file design/layout_check.toml)
SYMMETRIC := $(shell $(PYTHON) -m tutbrick.build listed --file design/symmetry.toml)
ifeq ($(strip $(CHECKED)),)
$(error no cells read from design/layout_check.toml)
endif
ifeq ($(strip $(SYMMETRIC)),)
$(error no cells read from design/symmetry.toml)
endif

# cells with a picture in the docs (doc/images/CELL.png), drawn from their GDS
PICTURES := ota chopamp

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
CHECKS := $(CHECKED:%=build/check/%.txt)
SYMMETRY := $(SYMMETRIC:%=build/check/%.symmetry.txt)
IMAGES := $(PICTURES:%=doc/images/%.png)
BENCHES := $(patsubst xschem/tb/%.sch,build/bench/%.spice,$(wildcard xschem/tb/*.sch))

PIP = $(PYTHON) -m pip install --quiet --disable-pip-version-check
TOOLS = magic xschem ngspice netgen klayout signoff

.DELETE_ON_ERROR:
.SECONDARY:
.PHONY: all setup test-setup views layouts netlists benches check pictures symmetry lut sizing resize test clean
all: sizing layouts netlists benches check pictures

# set-up: the package where python does not import it from this checkout, and the folder xschem needs
# The check runs as a script, so that the working directory is not on its path.
setup:
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "$$tool is not on the path"; exit 1; }; done
	@$(PYTHON) scripts/check_install.py || { $(PIP) -e . && $(PYTHON) scripts/check_install.py --after-install; }
	@mkdir -p "$(HOME)/.xschem"

# test set-up: the test tools too
test-setup: setup
	@$(PYTHON) -c "import pytest" 2> /dev/null || { echo "installing the test tools"; $(PIP) -e ".[test]"; }

# views: Magic Tcl, symbols and schematics, written as python3 -m tutbrick writes a user's cells
views: build/views.stamp
build/views.stamp: $(SOURCES) design/chopamp.toml | setup
	$(PYTHON) -m tutbrick.build views --out build
	@touch $@

# layouts, each drawn with Magic and its top cell checked with KLayout
layouts: $(GDS)
build/gds/%.gds: build/views.stamp | setup
	$(PYTHON) -m tutbrick layout $* --out build

# netlists
netlists: $(NETLISTS)
build/netlist/%.spice: build/views.stamp xschem/xschemrc | setup
	$(PYTHON) -m tutbrick netlist $* --out build --rcfile xschem/xschemrc

# testbench decks, netlisted as top levels against the cells' symbols
benches: $(BENCHES)
build/bench/%.spice: xschem/tb/%.sch build/views.stamp xschem/xschemrc | setup
	$(PYTHON) -m tutbrick bench $< --out build --rcfile xschem/xschemrc

# own layout check
check: $(CHECKS)
build/check/%.txt: build/gds/%.gds design/layout_check.toml
	@mkdir -p build/check
	$(PYTHON) -m tutbrick.check.layout --gds $< --cell $* --list design/layout_check.toml --out $@

# layout pictures for the docs
pictures: $(IMAGES)
doc/images/%.png: build/gds/%.gds tutbrick/render.py | setup
	$(PYTHON) -m tutbrick.render --gds $< --cell $* --out $@

# parasitic symmetry of the extracted pairs
symmetry: $(SYMMETRY)
build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	signoff extract signoff/chopamp.toml $*
build/check/%.symmetry.txt: build/extracted/%.spice design/symmetry.toml
	@mkdir -p build/check
	$(PYTHON) -m tutbrick.check.symmetry --netlist $< --cell $* --list design/symmetry.toml --out $@

# device and passives tables of the sizing code, one ngspice run a job
LUT_JOBS ?= 2
lut: build/lut/index.toml
build/lut/index.toml: tutbrick/sizing/points.py tutbrick/sizing/tables.py | setup
	$(PYTHON) -m tutbrick.sizing.tables --out build/lut --jobs $(LUT_JOBS)

# sizing: the block's sizes and predicted figures from the tables. The committed
# design/chopamp.toml must equal the one written here (signoff's rebuilt check), and
# make resize copies it over after a change.
sizing: build/sizing/chopamp.toml
build/sizing/chopamp.toml: build/lut/index.toml $(wildcard tutbrick/sizing/*.py) signoff/chopamp.limits.toml | setup
	$(PYTHON) -m tutbrick.sizing.design --tables build/lut --out $@ --report build/sizing/report.txt
resize: build/sizing/chopamp.toml
	cp $< design/chopamp.toml

# unit tests, own checks on the extracted pairs, then sign-off on what was built
test: all test-setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) symmetry
	signoff run signoff/chopamp.toml

clean:
	rm -rf build
