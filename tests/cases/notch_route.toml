# The first connection of Q in trz16_dcvs_ao221_1 (trenza retarget --fold 1), with the shapes that steer it.
# Q leaves its latch drain strap at node (6, 14) for its tree contact at column 8. The Q_N gate pad at row 7 keeps
# Q off columns 5 and 6 there, so Q must cross to column 7 above it. Turning down column 7 at row 14 leaves a
# 0.06 um notch below the wire, between the strap (which ends 0.055 um lower) and the column 7 wire.
# Units are 5 nm; nodes are (half-site column, track row).
net = "Q"
terminals = [[[6, 14]], [[8, 1], [8, 2], [8, 3], [8, 4]]]
shapes = [
    ["locali", "X", 75, 53, 109, 1034],         # output strap of X
    ["locali", "Q_N", 216, 493, 250, 527],      # Q_N gate pad of the left stage
    ["locali", "Q_N", 397, 561, 477, 595],      # Q_N crossing at row 8
    ["locali", "Q", 259, 958, 293, 1024],       # latch drain strap of Q
    ["locali", "Q", 351, 55, 385, 313],         # tree contact strap of Q
]
contacts = []

# the path that the router took before the notch check
notched_path = [
    ["locali", 6, 14], ["locali", 7, 14], ["locali", 7, 13], ["locali", 7, 12], ["locali", 7, 11],
    ["locali", 7, 10], ["locali", 7, 9], ["locali", 7, 8], ["metal1", 7, 8], ["metal1", 7, 7], ["metal1", 7, 6],
    ["metal1", 7, 5], ["locali", 7, 5], ["locali", 7, 4], ["locali", 8, 4],
]
notch = [293, 958, 305, 969]

[grid]
columns = [1, 44]
rows = [1, 15]
x_pitch = 46
y_offset = 34
y_pitch = 68
limits = [17, 0, 2007, 1088]

[costs]
locali = 2
metal1 = 2
