name = "t16"
tech = "sky130A"

[rails
met1_width = 0.48
