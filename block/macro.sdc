# VIRTUAL CLOCK
# A macro has no register, so a virtual clock times each path from an input to an output.
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
