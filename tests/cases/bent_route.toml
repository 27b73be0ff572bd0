cell = "trz16_inv_4"
class = "logic"
sites = 4

[[route]]
net = "Y"
points = [[4, 6], [7, 6], [4, 8]]
