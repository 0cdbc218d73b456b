# ------------------------------------------------------------------------------
# config.mk   Stock OpenROAD flow settings for the control port
# ------------------------------------------------------------------------------

export DESIGN_NAME     = control
export DESIGN_NICKNAME = control
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(ROOT_DIR)/rtl/control.sv
export SDC_FILE      = $(FLOW_DIR)control.sdc

# The SDC path under a name of its own, because the flow unsets SDC_FILE
# before the post-CTS hook runs
export CONTROL_SDC   = $(FLOW_DIR)control.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The Liberty corners bracket the sign-off corners of Minstep: ss at 1.60 V and
# 100 C is slower than ss_hot (1.62 V, 95 C), and ff at 1.95 V and -40 C is
# within 0.03 V of ff_cold (1.98 V, -40 C). The kit has no Liberty view at
# 1.98 V, so the fast corner is the nearest one below it, and the hold margin
# set below covers the difference.
PDK_ROOT   ?= /opt/pdk
SC_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 10 10 70 70
export PLACE_DENSITY  = 0.55

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# The tree builder pads le's register branch with delay buffers to match the
# state latch's gated branch (132 of them in a 120-cell block), which then
# cannot be legalised. No path needs that balance, so none are inserted.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

export HOLD_SLACK_MARGIN      = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)final_checks.tcl

# ------------------------------------------------------------------------------
# Legalisation padding
# ------------------------------------------------------------------------------

# A conb_1 beside some cells breaks the npc.2 rule, so it gets one site of
# padding on each side before every legalisation.
export CONTROL_PADDING_TCL  = $(FLOW_DIR)padding.tcl
export PRE_DETAIL_PLACE_TCL = $(CONTROL_PADDING_TCL)
export PRE_CTS_TCL          = $(CONTROL_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(CONTROL_PADDING_TCL)
