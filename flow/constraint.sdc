current_design trim_decoder

# The decoder is static combinational logic between pins, so a virtual clock
# gives its pin-to-pin paths a budget.
set period 10.0
create_clock -name virtual_clock -period $period

set_input_delay [expr {0.2 * $period}] -clock virtual_clock [all_inputs]
set_output_delay [expr {0.2 * $period}] -clock virtual_clock [all_outputs]

# The trim pins are held by weak pull resistors and a bond pad, so their edges
# are slow.
set_input_transition 0.5 [all_inputs]

# one inverter or switch gate in bias_gen, plus wire
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
