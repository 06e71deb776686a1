# a stack must come after both cells it places
[[cell]]
kind = "pair"
name = "pair_p"
polarity = "p"
w_um = 10.0
l_um = 1.0
fingers = 4

[[cell]]
kind = "stack"
name = "pair_stack"
lower = "pair_p"
upper = "pair_n"

[[cell]]
kind = "pair"
name = "pair_n"
polarity = "n"
w_um = 10.0
l_um = 1.0
fingers = 4
