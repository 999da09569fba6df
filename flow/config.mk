# ============================================================================
# config.mk  ORFS settings for the cancellation logic
# ============================================================================

MASH_FLOW  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MASH_ROOT ?= $(abspath $(MASH_FLOW)/..)
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = mash_cancel
export DESIGN_NICKNAME = mash_cancel
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(MASH_ROOT)/rtl/mash_cancel.sv
export SDC_FILE        = $(MASH_FLOW)/mash_cancel.sdc

# Yosys's own reader keeps "signed" on the declaration of y in the netlist,
# which OpenROAD's Verilog reader rejects. The slang reader leaves it out.
export SYNTH_HDL_FRONTEND = slang

# The flow drops SDC_FILE before clock tree synthesis, so the hook after it
# finds the constraints under this name.
export MASH_SDC        = $(MASH_FLOW)/mash_cancel.sdc

# Synthesis takes its period from a literal -period in the SDC, and this SDC
# gives it as a variable, so the period is set here in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# The port delays follow the mean clock arrival, which exists only once the
# tree is built. Repair after the tree therefore runs in the hook, after the
# SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MASH_FLOW)/post_cts.tcl
