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
CELLS := grims12t_inv_1 grims12t_tap_1
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC) tech/batch.tcl </dev/null
SIGNOFF_CONFIG := signoff/grims12t.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
MAGS := $(foreach c,$(CELLS),cells/$(c)/$(c).mag)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/$(GRIMS_SITE).lef

.PHONY: all build cells views mag signoff test deps clean pending
all: build signoff

build: cells views ctrl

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
views-update: $(LEFS)
	cp $(CELLS:%=build/lef/%.lef) views/lef/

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
