FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME = test_logic
export DESIGN_NICKNAME = test_logic
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(ROOT_DIR)/rtl/test_logic.sv $(ROOT_DIR)/rtl/clock_gate.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# B and T switch every sample in normal mode, so their pins drive the first
# register stage directly. Input buffers would add about 13 uW there.
export BUFFER_PORTS_ARGS = -outputs

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty limits every cell to a fanout of 8, clock buffers included. At
# 100 um between buffers the root drove all 32 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
# The ungated clock reaches only the synchroniser and the clock gate and
# toggles in normal mode, so the tree is built on the gated net alone. A tree
# and latency buffers on the ungated net would switch at the full clock rate.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -clk_nets gate.gated_clk -dont_use_dummy_load

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
