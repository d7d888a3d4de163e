# ------------------------------------------------------------------
# constraint.sdc   Timing constraints of both sequencers
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design $::env(DESIGN_NAME)

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

set period 20.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------

set code         [get_ports {CODE[*]}]
set asynchronous [get_ports {PD TEST}]
set outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [get_ports {D[*]}]
set_load 0.020 [get_ports {PDA TEN DONE}]

# ------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------

# Budgets count from the ideal clock before the tree and from the
# registers' mean clock arrival after it.
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max 10.0 $code
set_input_delay  {*}$outside -min  0.0 $code

# RST_N also releases the register clocked on the falling edge, so it
# must rise within the first fifth of the period.
set_input_delay  {*}$outside -max  4.0 [get_ports RST_N]
set_input_delay  {*}$outside -min  0.0 [get_ports RST_N]
set_input_delay  {*}$outside       0.0 $asynchronous
set_output_delay {*}$outside -max  0.0 $outputs

# ------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------

# PD and TEST are asynchronous. Each reaches the registers through a
# two-flop synchroniser or an asynchronous clear, and every register that
# one of them clears holds its reset value at the release or sees no gated
# edge then. Their paths keep a bound and lose the hold and removal checks.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The wake-up latches are open while PD is high and close as it falls.
# CODE and RST_N are held around that edge by the interface, not by CLK,
# so the latches' data and reset inputs are not timed.
set_false_path -to [all_registers -level_sensitive -data_pins]
