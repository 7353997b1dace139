ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ROOT)/flow/sar_ctrl.sdc

# the flow drops SDC_FILE before the tree is built, so the hook reads it under this name
export CONTROLLER_SDC = $(ROOT)/flow/sar_ctrl.sdc

# repaired at both ends of the library, each end hot and cold: at 1.6 V the slow cells are
# slower at -40 C than at 100 C
export CORNERS = slow_cold slow_hot fast_cold fast_hot
export SLOW_COLD_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_COLD_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES = $(LIBRARY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# a tree for the sample clock and the comparator's strobe only: dly_out clocks two registers,
# and the tree the flow built for them (a register split and two levels of clkbuf_16, 0.77 ns
# at ss_n40C_1v60) took a quarter of the 3 ns from a dly_out edge to dly_in
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {clk valid}

# the platform holds the repair to cells of the same footprint, which left an a221o_1 on a
# plate output and a dfrtp_1 on dly_in at ss_n40C_1v60; detailed placement follows the repair
override export MATCH_CELL_FOOTPRINT = 0

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROOT)/flow/post_cts.tcl

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
