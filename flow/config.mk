export DESIGN_NAME = palmac_seq
export DESIGN_NICKNAME = palmac_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PALMAC_ROOT)/rtl/palmac_seq.sv
export SDC_FILE = $(PALMAC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners of the column's supply and temperature range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 60 cells; a fixed die leaves room for the power straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.45

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
