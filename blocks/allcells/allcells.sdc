# allcells: a virtual clock times every input-to-output path of the logic; the flip-flops
# run on clk (the same 2 ns).
create_clock -name vclk -period 2.0
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.2 -clock vclk [get_ports {a b c d e rn}]
set_output_delay 0.2 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.004 [all_outputs]
