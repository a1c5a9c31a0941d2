# DESIGN
export DESIGN_NAME = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Without both corners the stock flow repairs timing at the typical library only.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOOR PLAN AND REPAIR
# The margins cover the difference between the flow's parasitic estimate and the extraction at
# the corners' maximum and minimum RC.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
