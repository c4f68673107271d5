# Gruldo test controller, OpenROAD flow

GRULDO_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = gruldo_ctrl
export DESIGN_NICKNAME = gruldo_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(GRULDO_ROOT)/rtl/gruldo_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GRULDO_ROOT)/flow/constraint.sdc

# Repair at the slow and fast corners, hold with 0.1 ns to spare
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is kept wider than the stock grid's 27 um strap pitch on met4 and
# met5, which leaves the 99 cells at about 38% utilisation.
export DIE_AREA = 0 0 72 72
export CORE_AREA = 5.52 5.44 66.24 65.28
export PLACE_DENSITY = 0.5
