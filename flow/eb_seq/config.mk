export DESIGN_NAME = eb_seq
export DESIGN_NICKNAME = eb_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/eb_seq.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repaired at both corners that the timing rows judge: ss at 1.6 V and -40 C is the
# project's slow corner, ff at 1.95 V and -40 C the fastest Liberty within the supply range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7
export NUM_CORES = 2
