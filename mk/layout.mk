# LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/slice.gds $(LAYOUT_DIR)/slice_array.gds
LAYOUT_LVS := $(LAYOUT_DIR)/slice_lvs.spice $(LAYOUT_DIR)/slice_array_lvs.spice

.PHONY: layout layout-rules layout-png

layout: $(LAYOUT_GDS) $(LAYOUT_LVS)

# Magic writes rppd without EXTBlock, so each GDS gets it afterwards.
$(LAYOUT_DIR)/slice.gds: layout/slice.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	rm -f $@ $(LAYOUT_DIR)/slice_end.gds
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/slice.tcl > $(LAYOUT_DIR)/slice.log 2>&1 \
	  || { tail -20 $(LAYOUT_DIR)/slice.log; exit 1; }
	@test -f $@ -a -f $(LAYOUT_DIR)/slice_end.gds || { tail -20 $(LAYOUT_DIR)/slice.log; echo "magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@
	$(KLAYOUT_PYTHON) layout/add_extblock.py $(LAYOUT_DIR)/slice_end.gds

$(LAYOUT_DIR)/slice_array.gds: layout/array.tcl $(LAYOUT_DIR)/slice.gds
	rm -f $@
	LAYOUT_DIR=$(LAYOUT_DIR) $(MAGIC) layout/array.tcl > $(LAYOUT_DIR)/array.log 2>&1 \
	  || { tail -20 $(LAYOUT_DIR)/array.log; exit 1; }
	@test -f $@ || { tail -20 $(LAYOUT_DIR)/array.log; echo "magic wrote no $@"; exit 1; }
	$(KLAYOUT_PYTHON) layout/add_extblock.py $@

# LVS schematics: the leaves' netlists without wire loads, and the levels above
$(LAYOUT_DIR)/slice_lvs.spice: build/netlist/lvs/comparator.spice build/netlist/lvs/sr_latch.spice \
    build/netlist/lvs/tap_cap.spice spice/slice.spice
	@mkdir -p $(@D)
	cat $^ > $@

$(LAYOUT_DIR)/slice_array_lvs.spice: $(LAYOUT_DIR)/slice_lvs.spice layout/array_netlist.py
	{ cat $<; $(PYTHON) layout/array_netlist.py; } > $@

# OWN RULE CHECKS: LU.b and the space beside wide metal
layout-rules: $(LAYOUT_GDS)
	$(PYTHON) -m dash_thermo.layout_rules $(LAYOUT_GDS)

# PICTURE FOR THE NOTES
layout-png: $(LAYOUT_DIR)/slice.gds
	klayout -zz -rd gds=$< -rd png=doc/plots/slice_layout.png -rd width=360 -r doc/plots/layout_png.py

# The converter's benches simulate the extracted slice, and CI checks the rules.
all: layout
signoff sim testmode mc: layout
test: layout-rules
