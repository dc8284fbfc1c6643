ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
include $(ROOT)/flow/logic.mk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = $(LOGIC_TOP)
export DESIGN_NICKNAME = kowhai_logic
export VERILOG_FILES = $(addprefix $(ROOT)/,$(LOGIC_SOURCES))
export SDC_FILE = $(ROOT)/flow/logic.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# repair against both library corners, as the report times them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
