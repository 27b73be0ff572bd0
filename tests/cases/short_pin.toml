cell = "trz16_inv_4"
class = "logic"
sites = 4

[[pin]]
name = "A"
at = [3]
