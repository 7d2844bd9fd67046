export DESIGN_NAME = selftest
export DESIGN_NICKNAME = selftest
export PLATFORM = sky130hd

export VERILOG_FILES = $(BUNLO_ROOT)/rtl/selftest.sv
export SDC_FILE = $(BUNLO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The test domain runs at 1.6 V and 0 C when slow, 1.95 V and 70 C when fast. The kit has ss
# at 1.60 V only at -40 C and 100 C: the -40 C view is nearer, and also the slower of the two
# (dfxtp_1 clock to Q 0.61 against 0.57 ns). The fast corner takes ff at 100 C, 30 C away, over
# -40 C, 110 C away; their clock to Q differs by under 4%.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# Timing is repaired after the tree with the SDC read again, so port delays follow the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BUNLO_ROOT)/flow/post_cts.tcl
export BUNLO_SDC = $(SDC_FILE)
export POST_FINAL_REPORT_TCL = $(BUNLO_ROOT)/flow/corner_slack.tcl
