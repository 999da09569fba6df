# ============================================================================
# bias1.tcl  first-stage bias, three times the vcp leg
# ============================================================================

# Drawn by the bias cell's script, with three fingers in each device of the
# vcp leg.

set cell   bias1
set vcp_nf 3

source [file join [file dirname [info script]] bias.tcl]
