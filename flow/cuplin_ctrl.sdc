# ============================================================================
# cuplin_ctrl.sdc    Cuplin control logic timing constraints
# ============================================================================

source /opt/signoff/sdc.tcl

set reference_period 20.0
set divided_period   5.0
set crossing_bound   10.0
set port_delay       [expr {0.2 * $reference_period}]

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

create_clock -name clk -period $reference_period [get_ports clk]

# The divided clock runs at 40 to 50 MHz in lock, but a band search visits
# bands far above the target, so its domain is timed at 200 MHz.
create_clock -name fb -period $divided_period [get_ports fb]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $port_delay $inputs
set_input_delay  {*}$outside -min 0.0         $inputs
set_output_delay {*}$outside -max $port_delay $outputs
set_output_delay {*}$outside -min 0.0         $outputs

# ----------------------------------------------------------------------------
# Clock crossing
# ----------------------------------------------------------------------------

# The two clocks are asynchronous. The window toggle and the done toggle each
# pass two flip-flops, and the count is read only after done, while it is
# static. Each crossing keeps a bound of half a reference period and loses
# only its hold check, which no common edge defines.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks fb]  $crossing_bound
set_max_delay -ignore_clock_latency -from [get_clocks fb]  -to [get_clocks clk] $crossing_bound
set_false_path -hold -from [get_clocks clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb]  -to [get_clocks clk]
