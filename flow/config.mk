export DESIGN_NAME = dt_logic
export DESIGN_NICKNAME = dt_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/dt_logic.sv $(DESIGN_DIR)/../rtl/dt_ctrl.sv $(DESIGN_DIR)/../rtl/dt_decim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/dt_logic.sdc

# both corners repaired, not the platform's typical one alone
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
