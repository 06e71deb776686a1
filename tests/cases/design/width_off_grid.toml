[[cell]]
kind = "pair"
name = "p1"
polarity = "p"
w_um = 10.0025
l_um = 1.0
fingers = 4
