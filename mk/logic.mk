# TEST LOGIC
LOGIC_RTL := rtl/test_logic.sv rtl/clock_gate.sv
LOGIC_TB := rtl/tb/test_logic_tb.sv
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: cosim logic-bench logic-check logic-lint logic-flow logic-png

# D_COSIM LIBRARY
# vlnggen names its output after the first argument that ends in .v, so the
# wrapper is linked in under that name. No -march flags reach the compiler.
cosim: build/cosim/test_logic_cosim.so

build/cosim/test_logic_cosim.so: cosim/test_logic_cosim.sv $(LOGIC_RTL) mk/logic.mk
	@mkdir -p $(@D)
	rm -rf $@ build/cosim/test_logic_cosim_obj_dir
	ln -sfn ../../cosim/test_logic_cosim.sv build/cosim/test_logic_cosim.v
	cd build/cosim && ngspice -- $(VLNGGEN) -Wall --top-module test_logic_cosim \
	  test_logic_cosim.v $(abspath $(LOGIC_RTL)) > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# SELF-CHECKING BENCH
logic-lint:
	verilator --lint-only -Wall --top-module test_logic $(LOGIC_RTL)

# Each sign-off run passes its own LOGIC_DIR, because two runs that share one
# folder overwrite each other's compiled bench.
LOGIC_DIR ?= build/logic

$(LOGIC_DIR)/test_logic_tb.vvp: $(LOGIC_RTL) $(LOGIC_TB)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $(LOGIC_RTL) $(LOGIC_TB)

# Sign-off judges the printed counts, so logic-bench exits 0 once the bench
# has run to its end, whatever it found. A planted fault would otherwise void
# the run instead of failing the row.
logic-bench: logic-lint $(LOGIC_DIR)/test_logic_tb.vvp
	cd $(LOGIC_DIR) && vvp -n test_logic_tb.vvp | tee test_logic_tb.log
	@grep -Eq '^unknown_outputs = [0-9]+$$' $(LOGIC_DIR)/test_logic_tb.log
	@grep -Eq '^failures = [0-9]+$$' $(LOGIC_DIR)/test_logic_tb.log

logic-check: logic-bench
	@grep -q '^failures = 0$$' $(LOGIC_DIR)/test_logic_tb.log

# OPENROAD FLOW
LOGIC_FLOW_DIR ?= build/flow
LOGIC_GDS := $(LOGIC_FLOW_DIR)/orfs/results/ihp-sg13g2/test_logic/base/6_final.gds

logic-flow:
	flow/run_flow.sh $(LOGIC_FLOW_DIR)

logic-png:
	@test -f $(LOGIC_GDS) || { echo "no $(LOGIC_GDS): run make logic-flow first"; exit 1; }
	klayout -zz -rd gds=$(LOGIC_GDS) -rd png=doc/plots/test_logic_routed.png -rd width=480 \
	  -r doc/plots/layout_png.py
