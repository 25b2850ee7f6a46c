# ----------------------------------------------------------------------------
# constraint.sdc  Clock, derates and port budgets of tiq_cal
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period  10.0
set io_pct  0.2

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads
set inputs  [get_ports {rst_n mid}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n mid}]
set_load 0.010 $outputs

# Port budgets
# The delays count from the tree's mean arrival at the registers, which is
# the ideal edge until the tree is built.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$period * $io_pct}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$period * $io_pct}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
