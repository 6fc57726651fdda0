# sar_ctrl on the stock flow

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/sar_ctrl.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the hand-placed clock gates
# The platform lists sg13g2_lgcp_1 as a cell not to use, and the kit's Liberty
# marks it dont_use at every corner without a reason in its release notes. The
# list is set here without it, and the platform's own additions are ignored.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2

# Repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Work around the platform's track grid
# The stock tracks miss the cell pins, so Metal1 to Metal5 get the cells'
# pitches and global routing a layer adjustment of 0.3.
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Build the clock tree from the smallest buffer
# Without -no_insertion_delay the tree builder takes the clock gates for
# macros and balances them with delay buffers that toggle on every edge.
# Clusters of 8 keep every buffer within the fanout limit.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -dont_use_dummy_load -distance_between_buffers 100 -sink_clustering_size 8 \
  -buf_list sg13g2_buf_1
export PRE_CTS_TCL = $(FLOW_SOURCE)/cts.tcl

# Fill without decap cells, which break detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
