export DESIGN_NAME = trim
export DESIGN_NICKNAME = trim
export PLATFORM = sky130hd

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/trim.sv
export SDC_FILE = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow is cold at 1.6 V (slower than hot there), fast is cold at the highest supply characterised
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.65

export HOLD_SLACK_MARGIN = 0.0
export SETUP_SLACK_MARGIN = 0.0
export OR_SEED = 1
