cell = "trz16_inv_4"
class = "logic"
sites = 4

[[contact]]
net = "A"
columns = [3, 4]
row = 7
