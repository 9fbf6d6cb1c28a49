# Grims 12-track library for SKY130

include tech/grims12t.mk

SHELL := /bin/bash
.SECONDEXPANSION:
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PYTHON ?= python3

# Check the environment and list the cells
# Every target but deps, clean and pending needs the kit, the flow scripts, the tools and the
# cell list; make stops on the first one missing, with one line that names it. deps runs before
# the Python packages that the cell list reads are installed.
TOOLS := magic xschem netgen ngspice openroad klayout signoff
ifneq ($(filter-out deps clean pending,$(or $(MAKECMDGOALS),all)),)
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: set it to the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech),)
$(error PDK_ROOT=$(PDK_ROOT) holds no sky130A kit)
endif
ifeq ($(FLOW_HOME),)
$(error FLOW_HOME is not set: set it to the flow folder of OpenROAD-flow-scripts, whose sky130hd platform the control block reads)
endif
ifeq ($(wildcard $(FLOW_HOME)/platforms/sky130hd),)
$(error FLOW_HOME=$(FLOW_HOME) holds no platforms/sky130hd)
endif
$(foreach tool,$(TOOLS),$(if $(shell command -v $(tool)),,$(error $(tool) is not on PATH: the build needs $(TOOLS))))
CELLS := $(shell $(PYTHON) -m grims.celldef list)
ifneq ($(.SHELLSTATUS),0)
$(error no cell list: '$(PYTHON) -m grims.celldef list' failed, see its message above)
endif
ifeq ($(strip $(CELLS)),)
$(error no cell list: '$(PYTHON) -m grims.celldef list' printed no cell)
endif
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC) tech/batch.tcl </dev/null
SIGNOFF_CONFIG := signoff/grims12t.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGS := $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/$(GRIMS_SITE).lef

.PHONY: all build cells views mag signoff test deps clean pending
all: build signoff

build: cells views ctrl models

cells: build/celldef.ok $(NETLISTS) $(GDS) $(LEFS) $(CELLS:%=build/mag/%.mag)

# Check each definition against its symbol and layout
build/celldef.ok: $(foreach c,$(CELLS),cells/$(c)/cell.toml cells/$(c)/$(c).sym cells/$(c)/$(c).mag) grims/celldef.py
	mkdir -p build
	$(PYTHON) -m grims.celldef check $(CELLS)
	touch $@

# Mirror the template numbers for Tcl
tech/grims12t.tcl: tech/grims12t.mk
	{ echo "# Generated from tech/grims12t.mk by 'make tech/grims12t.tcl'; do not edit."; \
	  grep -E '^(#|GRIMS_|$$)' $< | sed -E 's/^(GRIMS_[A-Z0-9_]+) := (.*)$$/set \1 \2/'; } > $@

# Netlist the schematics
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/netlist.sh
	scripts/netlist.sh $* build/netlist

# Write the layouts. 'make mag' rewrites the committed .mag files, and build/mag/ holds fresh
# copies that the committed ones must equal.
mag: tech/grims12t.tcl
	for c in $(CELLS); do GRIMS_SCRIPT=cells/$$c/$$c.tcl $(MAGIC) > /dev/null; done

build/mag/%.mag: cells/$$*/$$*.tcl tech/draw.tcl tech/flopcore.tcl tech/grims12t.tcl
	mkdir -p build/mag
	GRIMS_MAG_DIR=build/mag GRIMS_SCRIPT=$< $(MAGIC) > build/mag/$*.log

# Write GDS and LEF
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag tech/views.tcl
	mkdir -p build/gds build/lef
	GRIMS_CELL=$* GRIMS_GDS=build/gds/$*.gds GRIMS_LEF=build/lef/$*.lef GRIMS_SCRIPT=tech/views.tcl $(MAGIC) > build/lef/$*.log

build/lef/$(GRIMS_SITE).lef: views/lef/$(GRIMS_SITE).lef
	mkdir -p build/lef
	cp $< $@

# Refresh the committed views
views: $(LEFS)
.PHONY: views-update
views-update: $(LEFS) $(LIBS) build/char/grims12t.waveform.toml
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(LIBS) views/lib/
	cp build/char/grims12t.waveform.toml signoff/grims12t.waveform.toml
	$(MAKE) --no-print-directory $(VERILOG)
	cp $(VERILOG) views/verilog/

# Extract as signoff does, in one run for all cells because signoff extract works in one folder
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
$(EXTRACTED) &: $(MAGS) $(NETLISTS)
	signoff extract $(SIGNOFF_CONFIG) $(CELLS) > /dev/null

# Extract as the lab does
build/labext/%.spice: cells/$$*/$$*.mag tech/labext.tcl tech/extract.tcl
	mkdir -p build/labext
	GRIMS_CELL=$* GRIMS_OUT=build/labext GRIMS_SCRIPT=tech/labext.tcl $(MAGIC) > build/labext/$*.log 2>&1

.PHONY: labext extracted
extracted: $(EXTRACTED)
labext: $(CELLS:%=build/labext/%.spice)

# Characterise, then write Liberty, Verilog and signoff's edge (doc/characteriser.md)
CORNERS := tt_025C_1v80 ss_100C_1v60
CHAR_SOURCES := $(wildcard grims/char/*.py) grims/celldef.py $(CELLS:%=cells/%/cell.toml)
LIBS := $(CORNERS:%=build/lib/grims12t__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

build/char/waveform.json: build/extracted/grims12t_inv_1.spice $(CHAR_SOURCES)
	mkdir -p build/char
	$(PYTHON) -m grims.char.waveform > build/char/waveform.log

# Keep the results, which make would delete as intermediates, because the Liberty fault and later runs
# read them.
.SECONDARY: $(CORNERS:%=build/char/%/results.json)
build/char/%/results.json: build/char/waveform.json $(EXTRACTED) $(CHAR_SOURCES)
	$(PYTHON) -m grims.char.run --corner $*

build/lib/grims12t__%.lib: build/char/%/results.json grims/liberty.py $(CELLS:%=views/lef/%.lef)
	mkdir -p build/lib
	$(PYTHON) -m grims.liberty --results $< --lef-dir views/lef --out $@

$(VERILOG) &: views/lib/grims12t__tt_025C_1v80.lib grims/verilog.py
	$(PYTHON) -m grims.verilog --lib $< --out-dir build/verilog

build/char/grims12t.waveform.toml: build/char/waveform.json grims/waveform_config.py
	$(PYTHON) -m grims.waveform_config $< $@

.PHONY: models
models: $(LIBS) $(VERILOG) build/char/grims12t.waveform.toml labext

-include blocks/ctrl/ctrl.mk

# Sign off and list what is pending
signoff: build
	$(MAKE) --no-print-directory signoff-run pending

.PHONY: signoff-run
signoff-run:
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built"
	@cat signoff/pending

test: cells ctrl
	$(PYTHON) -m pytest -v --durations=10 tests

deps:
	scripts/deps.sh

clean:
	rm -rf build
