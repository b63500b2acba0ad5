export DESIGN_NAME = tank_ctrl
export DESIGN_NICKNAME = tank_ctrl
export PLATFORM = sky130hd

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(DESIGN_DIR)/../../rtl/tank_ctrl.sv)
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree runs in POST_CTS_TCL, against the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export TANK_CTRL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# a fixed floor plan wide enough for two met4 and met5 power stripes
export DIE_AREA = 0 0 70 70
export CORE_AREA = 7.36 8.16 62.56 62.56
export PLACE_DENSITY = 0.45
