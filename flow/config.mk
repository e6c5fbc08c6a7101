# kolvi_ctrl on the stock sky130hd flow

export DESIGN_NAME = kolvi_ctrl
export DESIGN_NICKNAME = kolvi_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(KOLVI_ROOT)/rtl/kolvi_ctrl.sv
export SDC_FILE = $(KOLVI_ROOT)/flow/constraint.sdc

# floorplan
# About 70 cells would fit in 20 um, but the met4 and met5 straps of the platform grid are on a
# 27 um pitch, so the core must be wider than two of them.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.4

# corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export NUM_CORES = 2
