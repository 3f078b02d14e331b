# Conversion control on sky130_fd_sc_hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk

export DESIGN_NAME = ramp_ctrl
export DESIGN_NICKNAME = ramp_ctrl
export PLATFORM = sky130hd

# Read the design
N_MAX := $(shell sed -n 's/^\.param n_max *= *\([0-9]*\).*/\1/p' $(PROJECT_DIR)/cells/window.spice)
C_MAX := $(shell sed -n 's/^\.param c_max *= *\([0-9]*\).*/\1/p' $(PROJECT_DIR)/cells/window.spice)
ifeq ($(N_MAX),)
  $(error no n_max in cells/window.spice)
endif
ifeq ($(C_MAX),)
  $(error no c_max in cells/window.spice)
endif
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ramp_ctrl.sv
export VERILOG_TOP_PARAMS = N_MAX $(N_MAX) C_MAX $(C_MAX)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Time at both ends
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The die is as wide as the channel's 20 um pitch, and 157 rows tall. Vertical tracks run short
# in so narrow a die: the platform's routing setup (20 % off every layer, clock from met3 up) left
# gcells over capacity, so the layers are only trimmed by 10 % and the clock may use met2.
export DIE_AREA = 0 0 20 432.48
export CORE_AREA = 1.38 2.72 18.86 429.76
export PLACE_DENSITY = 0.6
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.1
