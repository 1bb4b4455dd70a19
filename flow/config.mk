# ------------------------------------------------------------------------
# config.mk   ORFS design configuration of cutlo_ctrl
# ------------------------------------------------------------------------
FLOW_DESIGN := $(abspath $(dir $(DESIGN_CONFIG)))
FLOW_ROOT   := $(abspath $(FLOW_DESIGN)/..)

# ------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------
export DESIGN_NAME        = cutlo_ctrl
export DESIGN_NICKNAME    = cutlo_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(addprefix $(FLOW_ROOT)/rtl/, cutlo_ctrl.sv cutlo_regs.sv \
    cutlo_sequencer.sv cutlo_search.sv cutlo_amplitude.sv cutlo_lock_detect.sv \
    cutlo_edge_counter.sv cutlo_sync.sv cutlo_reset_sync.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DESIGN)/cutlo_ctrl.sdc

# ------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.50

# A buffer on the clk_logic port would share the net of the logic clock's
# root, and the tree builder skips a net that holds a buffer already
export BUFFER_PORTS_ARGS  = -inputs

# ------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. The tree is built
# without its default wide-spacing rule: on the clock inputs that rule
# broke spacing to the ring's via stacks at the die edge, which took the
# detailed router up to ten more iterations to mend.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -apply_ndr none

# ------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------
# The platform's tracks miss the cells' grid
export MAKE_TRACKS        = $(FLOW_DESIGN)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DESIGN)/fastroute.tcl

# Decap cells placed after routing break the rules, so fill only
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN)/final_timing.tcl

# The flow's make lvs fails as installed, so no LVS of the routed logic is
# run or claimed
