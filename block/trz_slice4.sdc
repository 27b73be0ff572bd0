# VIRTUAL CLOCK
# trz_slice4 has no register, so a virtual clock times each path from an input to an output.
create_clock -name vclk -period 2.0
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]

# PORTS
# Inputs ramp at the middle slew of the Liberty grid. Each output carries the input load of a column's X1
# (sky130_fd_sc_hd__inv_2 A, trz_dcvs_oa22_1 A1 and trz_dcvs_ao221_1 A1 at tt).
set_input_transition 0.122 [all_inputs]
set_load 0.008 [all_outputs]
