[[cell]]
kind = "mos"
name = "m1"
polarity = "p"
w_um = 0.4
l_um = 0.5
fingers = 4
