# ============================================================================
# mash_cancel.sdc  clock, port delays and derates
# ============================================================================

set period      100.0
set io_fraction 0.2
set decision_ns 51.0
set driver      sky130_fd_sc_hd__buf_2
set load_pf     0.01

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers, loads and derates
# ----------------------------------------------------------------------------

set inputs [get_ports {d1 d2 k[*] rst_n}]

set_driving_cell -lib_cell $driver -pin X [get_ports clk]
set_driving_cell -lib_cell $driver -pin X $inputs
set_load $load_pf [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port delays
# ----------------------------------------------------------------------------
# Delays count from the mean clock arrival at the registers once the tree is
# built, and from the clock port before. An input may change right at that
# arrival (-min 0), so every input path gets hold repair. rst_n is released
# with the same budget as k, so its recovery and removal stay timed. d1 and
# d2 come from the comparators, which strobe as p2d falls, about 47.5 ns
# after clk (p2) rises, and decide within 3 ns.

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {$io_fraction * $period}] $inputs
set_input_delay  {*}$outside -max $decision_ns                    [get_ports {d1 d2}]
set_input_delay  {*}$outside -min 0.0                             $inputs
set_output_delay {*}$outside -max [expr {$io_fraction * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                             [all_outputs]
