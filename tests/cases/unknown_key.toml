cell = "trz16_tap_1"
class = "tap"
sites = 1
site = 1
