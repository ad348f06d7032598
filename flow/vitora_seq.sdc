# ==============================================================================
# vitora_seq.sdc   Sequencer timing constraints for the stock flow
# ==============================================================================

set period        15625.0
set strobe_period [expr {3 * $period}]
set budget        [expr {0.2 * $period}]

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

# The strobe clocks its own toggle, so a pulse shorter than a clock period is
# still counted. Strobes come at least three clocks apart.
create_clock -name strobe -period $strobe_period [get_ports strobe]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------

# Budgets count from the mean clock arrival at the registers once the tree is
# built, so the SDC is read again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [get_ports {en pol test}]

set_input_delay  {*}$outside -max $budget $inputs
set_input_delay  {*}$outside -min 0.0     $inputs
set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0.0     [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The strobe toggle is synchronised in the clk domain: bound its wire, drop
# the hold check.
set_max_delay 1000.0 -ignore_clock_latency -from [get_clocks strobe] -to [get_clocks clk]
set_false_path -hold -from [get_clocks strobe] -to [get_clocks clk]

# en resets the strobe toggle asynchronously while the strobe is idle: bound
# the reset wire, drop the removal check. The bound counts from the port, so
# it holds en's input budget too.
set_max_delay [expr {$budget + 1000.0}] -ignore_clock_latency -from [get_clocks clk] -to [get_clocks strobe]
set_false_path -hold -from [get_clocks clk] -to [get_clocks strobe]
