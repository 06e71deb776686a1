[[cell]]
kind = "mos"
name = "twin"
polarity = "n"
w_um = 2.0
l_um = 0.5
fingers = 1

[[cell]]
kind = "pair"
name = "twin"
polarity = "n"
w_um = 10.0
l_um = 1.0
fingers = 4
