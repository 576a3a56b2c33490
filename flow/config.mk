# sar_sequencer in the stock flow on IHP SG13G2
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PLATFORM_LIB := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME     = sar_sequencer
export DESIGN_NICKNAME = sar_sequencer
export PLATFORM        = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND   = slang
export VERILOG_FILES        = $(PROJECT)/rtl/sar_sequencer.sv $(PROJECT)/rtl/clock_gate.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT)/rtl
export VERILOG_DEFINES      = -D SYNTHESIS
export SDC_FILE             = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Behind the root gate every group's clock arrives later, and with a 0.1 ns margin the routed
# removal slack of rst_n was 0.008 ns at the fast corner. 0.2 ns leaves 0.16 ns.
export HOLD_SLACK_MARGIN = 0.2

# At 1.6 MHz every path has hundreds of ns to spare, so ABC maps for area, which keeps decode
# logic from being duplicated and lowers the fanout buffering and the power.
export ABC_AREA = 1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too. The smallest buffer serves at 1.6 MHz
# (with sg13g2_buf_2 allowed, CTS took it everywhere and the logic drew 0.9 pJ more a
# conversion), and -no_insertion_delay keeps the tree from padding every branch with delay
# buffers to match the clock gates. CTS_ARGS replaces the flow's own argument list, so it
# carries the others.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_1
export CTS_ARGS         = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                          -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                          -distance_between_buffers $(CTS_BUF_DISTANCE) \
                          -buf_list {$(CTS_BUF_LIST)}

# The timing repair after the tree runs from post_cts.tcl, once the SDC has been read again with
# the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)

# Tracks on the cells' own grid and a layer adjustment of 0.3 cut the routing time to a third.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
