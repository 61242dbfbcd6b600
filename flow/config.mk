export DESIGN_NAME     = akips_holdctl
export DESIGN_NICKNAME = akips_holdctl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(AKIPS_ROOT)/rtl/akips_holdctl.sv
export SDC_FILE           = $(AKIPS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Repair at both sign-off corners, not only the typical library the platform names.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75

# TIMING REPAIR
# The port delays count from the built tree, so repair runs after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AKIPS_ROOT)/flow/post_cts.tcl
export AKIPS_SDC              = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# CLOCK TREE
# Buffers of 4x at most, no dummy loads, and no delay buffers to balance the clock gates against the
# free registers, because the tree drew most of the controller's power and 20 ns leaves room for the skew.
# 1x and 2x buffers saved 3 uW more but left 158 ps at the clock pins, over the 150 ps that sign-off allows.
export CTS_ARGS = -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}
