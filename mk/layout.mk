# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout

.PHONY: layout layout-rules layout-png

layout: $(LAYOUT_DIR)/slice.gds $(LAYOUT_DIR)/slice_lvs.spice

# Magic writes rppd without EXTBlock, so each GDS gets it afterwards.
$(LAYOUT_DIR)/slice.gds: layout/slice.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/slice.tcl > $(LAYOUT_DIR)/slice.log 2>&1 \
	  || { tail -20 $(LAYOUT_DIR)/slice.log; exit 1; }
	@test -f $@ || { tail -20 $(LAYOUT_DIR)/slice.log; echo "magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@
	$(KLAYOUT_PYTHON) layout/add_extblock.py $(LAYOUT_DIR)/slice_end.gds

# LVS schematic: the leaves' netlists without wire loads, and the slice itself
$(LAYOUT_DIR)/slice_lvs.spice: build/netlist/lvs/comparator.spice build/netlist/lvs/sr_latch.spice spice/slice.spice
	@mkdir -p $(@D)
	cat $^ > $@
