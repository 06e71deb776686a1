[[cell]]
kind = "pair"
name = "pair_n"
polarity = "n"
w_um = "ten"
