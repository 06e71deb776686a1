[[cell]]
kind = "mos"
name = "m1"
polarity = "n"
w_um = 2.0
l_um = 0.5004
fingers = 1
