# Control block rules

CTRL_DIR   := blocks/ctrl
CTRL_OUT   := build/ctrl
CTRL_TOP   := grims12t_ctrl
CTRL_CELLS := $(CELLS)
CTRL_LEF   := views/lef/grims12t_site.lef $(CTRL_CELLS:%=build/lef/%.lef)
CTRL_GDS   := $(CTRL_CELLS:%=build/gds/%.gds)
CTRL_THREADS ?= 1
OPENROAD   ?= openroad
PYTHON_EXE ?= python3

.PHONY: ctrl
ctrl: $(CTRL_OUT)/$(CTRL_TOP).gds

# Place and route in one OpenROAD run (grouped targets need Make 4.3)
$(CTRL_OUT)/$(CTRL_TOP).odb $(CTRL_OUT)/$(CTRL_TOP).def $(CTRL_OUT)/$(CTRL_TOP).v &: \
		$(CTRL_DIR)/pnr.tcl $(CTRL_DIR)/ctrl.v tech/grims12t.tcl $(CTRL_LEF)
	@mkdir -p $(CTRL_OUT)
	THREADS=$(CTRL_THREADS) OUT_DIR=$(CTRL_OUT) CELL_LEFS="$(CTRL_CELLS:%=build/lef/%.lef)" \
	  $(OPENROAD) -exit -no_init -threads $(CTRL_THREADS) $(CTRL_DIR)/pnr.tcl \
	  > $(CTRL_OUT)/pnr.log 2>&1 || { tail -n 20 $(CTRL_OUT)/pnr.log; exit 1; }
	@grep '^STEP' $(CTRL_OUT)/pnr.log

$(CTRL_OUT)/$(CTRL_TOP).gds: $(CTRL_OUT)/$(CTRL_TOP).def $(CTRL_DIR)/stream.py $(CTRL_LEF) $(CTRL_GDS)
	$(PYTHON_EXE) $(CTRL_DIR)/stream.py --def $< --out $@ \
	  --lef $(CTRL_LEF) --gds $(CTRL_GDS) \
	  > $(CTRL_OUT)/stream.log 2>&1 || { cat $(CTRL_OUT)/stream.log; rm -f $@; exit 1; }
