# acc16 at ONE clock target for both libraries (reports/synth_acc16.md): 5 ns.
create_clock -name clk -period 5.0 [get_ports clk]
set_input_delay 1.0 -clock clk [get_ports {rn en din*}]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.004 [all_outputs]
