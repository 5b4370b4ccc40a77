# hushqa_parity8 timed from port to port against a virtual clock, in the active mode
create_clock -name vclk -period 10.0

set data_inputs [get_ports {d[*]}]
set_input_delay 0.0 -clock vclk $data_inputs
set_output_delay 0.0 -clock vclk [all_outputs]

# slp and slpb hold the active mode; the sleep arcs are the characteriser's and the benches' to judge
set_case_analysis 0 [get_ports slp]
set_case_analysis 1 [get_ports slpb]

# the middle input slew of the kit's tables, and four srinv_1 inputs on every output
set_input_transition 0.1317 [all_inputs]
set_load 0.0077 [all_outputs]
