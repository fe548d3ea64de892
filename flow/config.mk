# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of rx_logic on sky130hd
# ------------------------------------------------------------------------------

BONEDGE_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BONEDGE_ROOT := $(patsubst %/,%,$(dir $(BONEDGE_FLOW)))
HD_LIB_DIR   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(BONEDGE_ROOT)/rtl/*.sv))
export SDC_FILE      = $(BONEDGE_FLOW)/constraint.sdc

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang

# The platform's adder map turns every sum and count into chains of its full
# and half adder cells, which are slow at the slow corner. Without it the
# word-clock counts close there, and -noabc gave the better clk_ref slack of
# the two ABC settings.
export ADDER_MAP_FILE :=
export SYNTH_ARGS     ?= -noabc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The platform carries only the typical library, so both timing corners come
# from the kit.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55
