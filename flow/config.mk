# sram_ctrl behind its clock gate through the stock flow, read by $(FLOW_HOME)/Makefile (tclsh flow/flow.tcl)
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sram_ctrl_gated
export DESIGN_NICKNAME = sram_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT)/rtl/sram_ctrl.sv $(PROJECT)/rtl/sram_ctrl_gated.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT)/flow/constraint.sdc


# the kit's full adders ripple at about 1 ns a bit at the slow corner; plain gates map faster
export ADDER_MAP_FILE =

# slow and fast repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# typical, for area and power after routing (flow/report.tcl)
export TYPICAL_LIB_FILE = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib

# timing repair after the tree, on the constraints read again (post_cts.tcl); the flow has
# unset SDC_FILE by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT)/flow/post_cts.tcl
export CONTROLLER_SDC = $(PROJECT)/flow/constraint.sdc

# with pins next to the core's edge the detailed router spent minutes on met3 spacing to VSS
export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60
