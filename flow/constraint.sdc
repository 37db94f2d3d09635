# adc_logic at 2.86 MHz, 1.2 V

current_design adc_logic

create_clock -name clock -period 349.7 [get_ports clock]
set_clock_uncertainty -setup 0.2 [get_clocks clock]
set_clock_uncertainty -hold 0.05 [get_clocks clock]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets
# They count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]

# decision is valid at most 40 ns after the rising edge (strobe, comparator and
# down-shifter), and the decimator captures it on the falling edge.
set_input_delay {*}$outside -max 40.0 [get_ports decision]
set_input_delay {*}$outside -min 2.0 [get_ports decision]

set asynchronous [get_ports {reset_n long_conversion second_order}]
set_input_delay {*}$outside -max 0.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous

set outputs [all_outputs]
set_output_delay {*}$outside -max 50.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# reset_n, long_conversion and second_order change at any time, and each ends on a
# two-flop synchroniser (reset_n on its asynchronous reset), so only the wire is bounded.
set_max_delay 10.0 -ignore_clock_latency -from $asynchronous
# Their hold and removal checks have no meaning for the same reason.
set_false_path -hold -from $asynchronous
