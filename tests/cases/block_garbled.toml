design = "slice4"

[cells
inverter = "trz16_inv_4"
