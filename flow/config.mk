# ============================================================================
# config.mk  ORFS configuration of the trim port
# ============================================================================

PORT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = trim_port
export DESIGN_NICKNAME    = trim_port
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PORT_FLOW_DIR)/../rtl/trim_map.sv \
                            $(PORT_FLOW_DIR)/../rtl/trim_port.sv
export SDC_FILE           = $(PORT_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================
# The kit's views nearest the slow and fast ends of the supply and
# temperature ranges. It has no 125 C view, so ss at 100 C stands in. Hold
# is repaired to a margin because the flow's own timer and a later one can
# differ by some tens of ps.

KIT_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# Floorplan
# ============================================================================
# 128 sites by 21 rows of core for 40 flops and their muxes

export DIE_AREA           = 0 0 70 68
export CORE_AREA          = 5.52 5.44 64.4 62.56
export PLACE_DENSITY      = 0.6
