# ============================================================================
# constraint.sdc        Timing constraints of the sequencer
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 3.90625

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set static_inputs [get_ports {rst_n en hop_sel[*] chop_en}]

# Each output drives a kit buffer (sg13g2_buf_4, 3.7 fF) over a short wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the registers
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $static_inputs
set_input_delay  {*}$outside -min 0.0                         $static_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                         [all_outputs]
