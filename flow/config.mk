# March C- self-test controller on sky130hd, with PROJECT_ROOT from flow/run.sh
export DESIGN_NAME     = mbist
export DESIGN_NICKNAME = orolinestore_mbist
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/mbist.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# With the default 1 um margin the pins on the east edge sat within met3 spacing of the
# grid's VSS, and the router still had seven violations after ten iterations.
export CORE_MARGIN = 4

# slow and fast Liberty, as the sign-off's sky130hd corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# worst slack of each corner into the final reports
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
