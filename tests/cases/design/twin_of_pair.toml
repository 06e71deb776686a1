# a twin places a single device with ports d, g, s and one supply, not a pair
[[cell]]
kind = "pair"
name = "pair_n"
polarity = "n"
w_um = 10.0
l_um = 1.0
fingers = 4

[[cell]]
kind = "twin"
name = "twin_n"
device = "pair_n"
