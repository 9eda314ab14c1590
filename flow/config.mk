# Decimator on sky130hd for the stock OpenROAD flow (flow/run.py)

FLOW_SOURCE := $(dir $(abspath $(DESIGN_CONFIG)))

export DESIGN_NAME = decimator
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCE)../rtl/decimator.sv
export SDC_FILE = $(FLOW_SOURCE)decimator.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners that bound vdig (1.6 to 1.95 V) and 0 to 70 C
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 1
