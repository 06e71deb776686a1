# a capacitor array has no Metal3 risers at its north and south edges for a stack to join
[[cell]]
kind = "pair"
name = "pair_p"
polarity = "p"
w_um = 10.0
l_um = 1.0
fingers = 4

[[cell]]
kind = "cap_array"
name = "cap_small"
units = [4, 2]
roles = ["cint", "cin"]
unit_um = 5.8

[[cell]]
kind = "stack"
name = "cap_on_pair"
lower = "pair_p"
upper = "cap_small"
