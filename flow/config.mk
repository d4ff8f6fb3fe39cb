# maksin_ctrl on sky130hd, read by the stock flow
export DESIGN_NAME = maksin_ctrl
export DESIGN_NICKNAME = maksin_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(MAKSIN_ROOT)/rtl/maksin_pkg.sv $(MAKSIN_ROOT)/rtl/maksin_ctrl.sv
export SDC_FILE = $(MAKSIN_ROOT)/flow/maksin_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# The cells are slower cold at 1.60 V and faster hot at 1.95 V, so those views make the corners.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export POST_FINAL_REPORT_TCL = $(MAKSIN_ROOT)/flow/corner_slack.tcl
