export DESIGN_NAME = tanlix_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/tanlix_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The stock flow repairs one corner unless both are named.
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# A fixed die, because a block this small at a utilisation would leave less
# than one pitch of the met4 and met5 straps. The 52 flip-flops of the gain
# and trim word failed detailed placement in CTS on a 60 um die.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 5.52 5.44 74.06 73.44
export PLACE_DENSITY = 0.35
