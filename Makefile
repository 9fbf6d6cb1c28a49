# Grims 12-track library for SKY130.
#   make         build the cells, views and blocks, then run signoff on the library
#   make test    the project's own tests (pytest)
#   make deps    install what is missing
# Every number shared by tools comes from tech/grims12t.mk.

include tech/grims12t.mk

SHELL := /bin/bash
.SECONDEXPANSION:
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds sky130A)
endif

PYTHON ?= python3
# Library cells: [library] cells of the sign-off configuration, each with its cells/CELL/cell.toml.
CELLS := $(shell $(PYTHON) -m grims.celldef list)
ifneq ($(.SHELLSTATUS),0)
$(error no cell list: '$(PYTHON) -m grims.celldef list' failed, see its message above)
endif
ifeq ($(strip $(CELLS)),)
$(error no cell list: '$(PYTHON) -m grims.celldef list' printed no cell)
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

cells: $(NETLISTS) $(GDS) $(LEFS) $(CELLS:%=build/mag/%.mag)

# Template numbers for Tcl (Magic, OpenROAD), generated from the Make file.
tech/grims12t.tcl: tech/grims12t.mk
	{ echo "# Generated from tech/grims12t.mk by 'make tech/grims12t.tcl'; do not edit."; \
	  grep -E '^(#|GRIMS_|$$)' $< | sed -E 's/^(GRIMS_[A-Z0-9_]+) := (.*)$$/set \1 \2/'; } > $@

# Schematic netlists (xschem, lvs_netlist mode).
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/netlist.sh
	scripts/netlist.sh $* build/netlist

# Layouts: each committed .mag is its script's output. 'make mag' rewrites
# them in place; build/mag/ holds a fresh copy for comparison (tests).
mag: tech/grims12t.tcl
	for c in $(CELLS); do GRIMS_SCRIPT=cells/$$c/$$c.tcl $(MAGIC) > /dev/null; done

build/mag/%.mag: cells/$$*/$$*.tcl tech/draw.tcl tech/grims12t.tcl
	mkdir -p build/mag
	GRIMS_MAG_DIR=build/mag GRIMS_SCRIPT=$< $(MAGIC) > build/mag/$*.log

# GDS and LEF from the committed layout.
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.mag tech/views.tcl
	mkdir -p build/gds build/lef
	GRIMS_CELL=$* GRIMS_GDS=build/gds/$*.gds GRIMS_LEF=build/lef/$*.lef GRIMS_SCRIPT=tech/views.tcl $(MAGIC) > build/lef/$*.log

build/lef/$(GRIMS_SITE).lef: views/lef/$(GRIMS_SITE).lef
	mkdir -p build/lef
	cp $< $@

# Committed views, refreshed from the build: 'make views-update', then commit.
views: $(LEFS)
.PHONY: views-update
views-update: $(LEFS) $(LIBS) build/char/grims12t.waveform.toml
	cp $(CELLS:%=build/lef/%.lef) views/lef/
	cp $(LIBS) views/lib/
	cp build/char/grims12t.waveform.toml signoff/grims12t.waveform.toml
	$(MAKE) --no-print-directory $(VERILOG)
	cp $(VERILOG) views/verilog/

# The netlists that signoff simulates: characterise on these. One run for all
# cells, since signoff extract works in one folder.
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
$(EXTRACTED) &: $(MAGS) $(NETLISTS)
	signoff extract $(SIGNOFF_CONFIG) $(CELLS) > /dev/null

# The lab's own extraction (Magic extract all, ext2spice cthresh 0), for the lab study.
build/labext/%.spice: cells/$$*/$$*.mag tech/labext.tcl tech/extract.tcl
	mkdir -p build/labext
	GRIMS_CELL=$* GRIMS_OUT=build/labext GRIMS_SCRIPT=tech/labext.tcl $(MAGIC) > build/labext/$*.log 2>&1

.PHONY: labext extracted
extracted: $(EXTRACTED)
labext: $(CELLS:%=build/labext/%.spice)

# Characterisation (grims/char): the input edge from an inv_1 cascade at tt,
# then one ngspice session per corner; Liberty per corner; Verilog from the
# committed tt Liberty; signoff's [models] waveform from the edge.
CORNERS := tt_025C_1v80 ss_100C_1v60
CHAR_SOURCES := $(wildcard grims/char/*.py)
LIBS := $(CORNERS:%=build/lib/grims12t__%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)

build/char/waveform.json: build/extracted/grims12t_inv_1.spice $(CHAR_SOURCES)
	mkdir -p build/char
	$(PYTHON) -m grims.char.waveform > build/char/waveform.log

# Kept after the build: the Liberty fault and later runs read them (make would
# delete them as intermediate files of the Liberty's chain).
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

# Sign-off: the verdict is signoff's last line; SIGNOFF OPEN passes only with
# every failure on signoff/pending.
signoff: build
	$(MAKE) --no-print-directory signoff-run pending

.PHONY: signoff-run
signoff-run:
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "== signoff/pending: what is not met or not built"
	@cat signoff/pending

test: cells ctrl
	$(PYTHON) -m pytest -q tests

deps:
	scripts/deps.sh

clean:
	rm -rf build
