# VIRTUAL CLOCK
# slice4 has no register, so a virtual clock times each path from an input to an output.
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# PORTS
# Inputs ramp at the middle slew of the Liberty grid. Each output carries the input load of a column's X1
# (trz16_inv_4 A, trz16_dcvs_oa22_2 A1 and trz16_dcvs_ao221_2 A1 at tt).
set_input_transition 0.122 [all_inputs]
set_load 0.016 [all_outputs]
