[[cell]]
kind = "pair"
name = "pair_x"
polarity = "q"
w_um = 10.0
l_um = 1.0
fingers = 4
