export DESIGN_NAME = palmac_seq
export DESIGN_NICKNAME = palmac_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PALMAC_ROOT)/rtl/palmac_seq.sv
export SDC_FILE = $(PALMAC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SLOW_LIB_FILES and FAST_LIB_FILES come from flow/run.tcl, which times the
# routed design at the same corners
export CORNERS = slow fast

# about 50 cells before repair; a fixed die leaves room for the power straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.45

export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
