# a small device ahead of the one past the limit, so the error must name the second entry
[[cell]]
kind = "mos"
name = "small"
polarity = "n"
w_um = 4.0
l_um = 0.5
fingers = 2

[[cell]]
kind = "mos"
name = "comb"
polarity = "n"
w_um = 100000.0
l_um = 0.5
fingers = 100000
