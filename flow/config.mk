export DESIGN_NAME = tfc_ctrl
export DESIGN_NICKNAME = tfc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(TFC_ROOT)/rtl/tfc_ctrl.sv
export SDC_FILE = $(TFC_ROOT)/flow/tfc_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners that bracket 0 to 70 C at 1.62 to 1.98 V
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1
