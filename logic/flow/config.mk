# trim_sar through the stock OpenROAD flow (sky130hd)

FLOW_SRC := $(realpath $(dir $(DESIGN_CONFIG)))
RESET_CODE ?= 12

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = sky130hd

# the same RTL and reset code as logic/Makefile's synthesis, read by slang
export VERILOG_FILES      = $(FLOW_SRC)/../trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = RESET_CODE $(RESET_CODE)
export SDC_FILE           = $(FLOW_SRC)/constraint.sdc

# repair at both ends of the kit's Liberty (the tt view stays the synthesis library)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired 100 ps beyond zero, so the routed slack keeps a margin after extraction
export HOLD_SLACK_MARGIN = 0.1

# about 100 cells and 31 pins: a loose core, so the pins fit its edge
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5
