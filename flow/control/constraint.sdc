# ==============================================================================
# constraint.sdc  Clock, port budgets and derates for control
# ==============================================================================

current_design control

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clock_period 10000.0
set port_budget  [expr {0.2 * $clock_period}]

create_clock -name clock -period $clock_period [get_ports clock]
set_clock_uncertainty -setup 0.2  [get_clocks clock]
set_clock_uncertainty -hold  0.05 [get_clocks clock]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The request and both flags are asynchronous and enter two-flop synchronisers,
# so their budget only bounds the wire to the first stage.
set_input_delay  $port_budget -clock clock [get_ports {reset_n range_request ovl under}]
set_output_delay $port_budget -clock clock [get_ports {range settle}]
