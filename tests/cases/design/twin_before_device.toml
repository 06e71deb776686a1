# a block must come after the cell it places
[[cell]]
kind = "twin"
name = "twin_n"
device = "mos_n"

[[cell]]
kind = "mos"
name = "mos_n"
polarity = "n"
w_um = 9.0
l_um = 0.5
fingers = 3
