# a small device ahead of the one past the limit, so the error must name the second entry
[[cell]]
kind = "mos"
name = "small"
polarity = "n"
w_um = 4.0
l_um = 0.5
fingers = 2

[[cell]]
kind = "pair"
name = "long"
polarity = "p"
w_um = 20.0
l_um = 1000.0
fingers = 8
rows = 2
