# a stack names both of its cells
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
