export DESIGN_NAME = orcvi_tap
export PLATFORM    = sky130hd

# The flow includes this file from its own folder, so paths start from here.
ORCVI_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ORCVI_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(ORCVI_ROOT)/rtl/orcvi_tap.sv
export SDC_FILE           = $(ORCVI_ROOT)/flow/orcvi_tap/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ORCVI_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(ORCVI_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
