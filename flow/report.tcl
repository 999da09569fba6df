# ============================================================================
# report.tcl  final slack at the slow and fast corners
# ============================================================================

# ----------------------------------------------------------------------------
# Final layout and parasitics
# ----------------------------------------------------------------------------

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------

set_cmd_units -time ns
set ::clock_tree_built 1
source $::env(MASH_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05
sta::set_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

check_setup -verbose
report_tns
foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -fields {slew cap input_pins} -digits 3
  report_checks -corner $corner -path_delay min -fields {slew cap input_pins} -digits 3
}

# ----------------------------------------------------------------------------
# Worst slack
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  puts "corner $corner setup [worst_slack -corner $corner -max] hold [worst_slack -corner $corner -min]"
}
puts "FIGURE setup_slack_ns [worst_slack -max]"
puts "FIGURE hold_slack_ns [worst_slack -min]"
